Signal-level monitor in test mode
.include ../../circuits/peak_detector.spice

* Supply and bias
VDD VDD 0 {vdd}
IB VDD IB 25u

* TIA output level at zero light, from a dark TIA core at the corner
.include tia_level.inc
BCM CM 0 V = v(lvl_top)

* TIA output step per code: 10 uA times Zt, lowest at fast and hot
BSTEP STEP 0 V = {vdd} > 1.85 ? 25m : ({vdd} < 1.75 ? 30m : 36m)

* Injector clock at 10 MHz and codes 1 to 7, 1.2 us each
VCLK CLK 0 PULSE(0 1 0 1n 1n 49n 100n)
VCODE CODE 0 PWL(0 1 1.2u 1 1.201u 2 2.4u 2 2.401u 3 3.6u 3 3.601u 4
+ 4.8u 4 4.801u 5 6u 5 6.001u 6 7.2u 6 7.201u 7)

* TIA stand-in: only the INP half sees the injector, whose current enters INP
* like photocurrent and pulls TOP down; 600 ohm per side
BTOP SP 0 V = v(CM) - v(CODE) * v(STEP) * v(CLK)
VAC SP SPAC DC 0 AC 1
RSP SPAC TOP 600
RSN CM TON 600

XPK TOP TON MON REFMON IB VDD 0 peak_detector

* Pads and tester probe
CMON MON 0 2p
CREF REFMON 0 2p

.control
set num_threads=1

* Input capacitance on TOP at 100 MHz
ac lin 1 100e6 100e6
let cin = imag((v(SPAC) - v(TOP)) / 600 / v(TOP)) / (2 * pi * 100e6) * 1e15
echo "pk_cin_ff = $&cin"

save v(MON) v(REFMON)
tran 0.5n 8.4u 0 2n
let monitor = v(MON) - v(REFMON)

* Average each code over its last 0.5 us
let level = 0 * vector(7)
let code = 0
while code < 7
  let t_start = code * 1.2u + 0.7u
  let t_stop = (code + 1) * 1.2u
  meas tran average avg monitor from=$&t_start to=$&t_stop
  let level[code] = average
  let code = code + 1
end

* Step between consecutive codes
let min_step_mv = 1e6
let code = 1
while code < 7
  let step = (level[code] - level[code - 1]) * 1000
  echo "step$&code = $&step"
  if step < min_step_mv
    let min_step_mv = step
  end
  let code = code + 1
end
let code1_mv = level[0] * 1000
echo "code1_mv = $&code1_mv"
echo "min_step_mv = $&min_step_mv"
.endc
.end
