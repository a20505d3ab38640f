# BOURX build, tests and sign-off

PYTHON ?= python3
LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(CONFIGS))
BENCHES := ac noise offset stability burst wake wake_long testmode powerdown
CORNER ?= tt
JOBS ?= 2

.PHONY: all build stimuli ctrl model layout test signoff check pending logic flow crossings wake-mismatch wake-long wake-points powerup az-study $(BENCHES)

all: build

build: stimuli ctrl model layout

stimuli:
	$(PYTHON) benches/stimuli.py build/stimuli

# compile the receiver's behavioural model
model:
	mkdir -p build/model
	openvaf model/bourx_rx.va -o build/model/bourx_rx.osdi

# draw the TIA core with KLayout's Python module
layout:
	mkdir -p build/gds
	$(PYTHON) layout/tia_core.py build/gds/tia_core.gds

# map the control logic to kit cells and write its transistor netlist
ctrl:
	mkdir -p build/ctrl
	CTRL_LIBERTY=$(LIBERTY) CTRL_OUT=build/ctrl TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c flow/synth_ctrl.tcl
	$(PYTHON) flow/ctrl_spice.py build/ctrl/bourx_ctrl.json circuits/ctrl.spice

# logic testbench and reset test, on the RTL and on the mapped cells
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_SIM := -DFUNCTIONAL -DUNIT_DELAY=\#1 build/ctrl/bourx_ctrl.v $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
logic: ctrl
	mkdir -p build/logic
	@echo "logic: RTL"
	iverilog -g2012 -o build/logic/rtl.vvp tb/ctrl_tb.sv rtl/bourx_ctrl.sv
	vvp -n build/logic/rtl.vvp
	iverilog -g2012 -o build/logic/rtl_reset.vvp tb/ctrl_reset_tb.sv rtl/bourx_ctrl.sv
	vvp -n build/logic/rtl_reset.vvp
	@echo "logic: mapped cells"
	iverilog -g2012 -o build/logic/gates.vvp tb/ctrl_tb.sv $(GATE_SIM)
	vvp -n build/logic/gates.vvp
	iverilog -g2012 -o build/logic/gates_reset.vvp tb/ctrl_reset_tb.sv $(GATE_SIM)
	vvp -n build/logic/gates_reset.vvp

flow:
	bash flow/run.sh

test:
	$(PYTHON) -m pytest -v tests

# run every configuration whole, then print what is still open
signoff: build
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: build test signoff

# each block's shortest bench at the corner crossings, outside CI; rewrites doc/crossings.rst
crossings: build
	$(PYTHON) benches/crossings.py

# the wake bench with mismatch samples at ss_cold and ff_hot, outside CI; rewrites doc/wake_mismatch.rst
wake-mismatch: build
	$(PYTHON) -m benches.wake_mismatch --jobs $(JOBS)

# the long burst after a wake at every corner, outside CI; rewrites doc/wake_long.rst
wake-long: build
	$(PYTHON) -m benches.wake_long --jobs $(JOBS)

# the wake released at every 16th bit of the data, at every corner, outside CI; rewrites doc/wake_points.rst
wake-points: build
	$(PYTHON) -m benches.wake_points --jobs $(JOBS)

# power-up with PD held high and light present, at every corner, outside CI
powerup: build
	signoff sim benches/powerup.toml powerup --corner tt,ss_hot,ss_cold,ff_hot -j 2 --out build/powerup

# behavioural acquisition study of the auto-zero loop, outside CI
az-study: stimuli
	cd benches/behavioural && ngspice -b az_acquisition.sp

# one receiver bench at one corner, e.g. make burst CORNER=ss_hot
$(BENCHES): build
	signoff sim signoff/bourx.toml $@ --corner $(CORNER)
