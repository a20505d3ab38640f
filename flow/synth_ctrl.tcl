# Map the control logic to sky130_fd_sc_hd cells

yosys -import
set liberty $::env(CTRL_LIBERTY)
set out $::env(CTRL_OUT)

read_liberty -lib $liberty
read_slang rtl/bourx_ctrl.sv
synth -top bourx_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkinvlp*
opt_clean -purge

# buffer ports tied straight to ports or constants
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
stat -liberty $liberty
write_json $out/bourx_ctrl.json
write_verilog -noattr $out/bourx_ctrl.v
