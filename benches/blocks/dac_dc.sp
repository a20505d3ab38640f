Test injector DAC currents
.include ../../circuits/test_dac.spice

* Supply and bias
VDD VDD 0 {vdd}
IB VDD IB 25u

* TIA input level
VOUT OUT 0 DC 0.5 AC 1

* Steering controls through 100 ohm drivers
VS0 S0D 0 0
VS0B S0BD 0 {vdd}
VS1 S1D 0 0
VS1B S1BD 0 {vdd}
VS2 S2D 0 0
VS2B S2BD 0 {vdd}
RS0 S0D S0 100
RS0B S0BD S0B 100
RS1 S1D S1 100
RS1B S1BD S1B 100
RS2 S2D S2 100
RS2B S2BD S2B 100

XDAC OUT S0 S0B S1 S1B S2 S2B IB VDD 0 test_dac

.control
set num_threads=1
op
set high = "$&v(VDD)"
set worst = 0
set off_worst = 0
foreach level 0.5 0.8
  alter VOUT dc = $level
  foreach code 0 1 2 3 4 5 6 7
    let b2 = floor($code / 4)
    let b1 = floor(($code - 4 * b2) / 2)
    let b0 = $code - 4 * b2 - 2 * b1
    let s0 = b0 * $high
    let s0b = (1 - b0) * $high
    let s1 = b1 * $high
    let s1b = (1 - b1) * $high
    let s2 = b2 * $high
    let s2b = (1 - b2) * $high
    alter VS0 dc = $&s0
    alter VS0B dc = $&s0b
    alter VS1 dc = $&s1
    alter VS1B dc = $&s1b
    alter VS2 dc = $&s2
    alter VS2B dc = $&s2b
    op

    * Compare the current driven into OUT per code step with 10 uA
    let source_ua = i(VOUT) * 1e6
    if $code > 0
      let error_pct = abs(source_ua / $code - 10) / 10 * 100
      if error_pct > $worst
        set worst = "$&error_pct"
      end
    end
    if $level = 0.5
      echo "i_0v5_code$code = $&source_ua"
    else
      echo "i_0v8_code$code = $&source_ua"
    end

    * Keep the largest current into OUT with no cell steered
    if $code = 0
      let leak_na = abs(source_ua) * 1000
      if leak_na > $off_worst
        set off_worst = "$&leak_na"
      end
    end
  end
end
echo "lsb_error_pct = $worst"
echo "off_na = $off_worst"

* Capacitance on OUT with every cell steered to it, then with none
ac lin 1 100e6 100e6
let cout_on = -imag(i(VOUT)) / (2 * pi * 100e6) * 1e15
echo "cout_on_ff = $&cout_on"
set cout_on = "$&cout_on"
foreach source VS0 VS1 VS2
  alter $source dc = 0
end
foreach source VS0B VS1B VS2B
  alter $source dc = $high
end
ac lin 1 100e6 100e6
let cout_off = -imag(i(VOUT)) / (2 * pi * 100e6) * 1e15
echo "cout_off_ff = $&cout_off"
let cout_max_ff = max($cout_on, cout_off)
echo "cout_max_ff = $&cout_max_ff"

* Stop the reference, as in power-down, with every cell steered
alter IB dc = 0
foreach source VS0 VS1 VS2
  alter $source dc = $high
end
foreach source VS0B VS1B VS2B
  alter $source dc = 0
end
op
let ipd_na = -i(VDD) * 1e9
let out_pd_na = i(VOUT) * 1e9
echo "ipd_na = $&ipd_na"
echo "out_pd_na = $&out_pd_na"
.endc
.end
