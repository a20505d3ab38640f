Limiting amplifier and CML buffer with data
.include ../../circuits/la_stage.spice
.include ../../circuits/cml_buffer.spice

* Supply
VDD VDD 0 {vdd}

* TIA output level at zero light, from a dark TIA core at the corner
.include tia_level.inc
BCM CM 0 V = v(lvl_top)

* Pattern of 0101 and 0011 at 1.25 Gb/s, 60 ps edges, unit amplitude
VPAT PAT 0 PWL(
+ 0p -1 800p -1 860p 1 1600p 1 1660p -1 2400p -1
+ 2460p 1 3200p 1 3260p -1 4000p -1 4060p 1 4800p 1
+ 4860p -1 5600p -1 5660p 1 6400p 1 6460p -1 8000p -1
+ 8060p 1 9600p 1 9660p -1 11200p -1 11260p 1 12800p 1
+ 12860p -1 13600p -1 13660p 1 14400p 1 14460p -1 15200p -1
+ 15260p 1 16000p 1 16060p -1 16800p -1 16860p 1 17600p 1
+ 17660p -1 18400p -1 18460p 1 19200p 1 19260p -1 20800p -1
+ 20860p 1 22400p 1 22460p -1 24000p -1 24060p 1 25600p 1
+ 25660p -1 26400p -1 26460p 1 27200p 1 27260p -1 28000p -1
+ 28060p 1 28800p 1 28860p -1 29600p -1 29660p 1 30400p 1
+ 30460p -1 31200p -1 31260p 1 32000p 1 32060p -1 33600p -1
+ 33660p 1 35200p 1 35260p -1 36800p -1 36860p 1 )

* Two chains, 25 mVpp and 250 mVpp differential, 600 ohm per side
ESPS SPS CM PAT 0 6.25m
ESNS SNS CM PAT 0 -6.25m
ESPL SPL CM PAT 0 62.5m
ESNL SNL CM PAT 0 -62.5m
RSPS SPS TOPS 600
RSNS SNS TONS 600
RSPL SPL TOPL 600
RSNL SNL TONL 600

* Small-signal chain
IB1S VDD IB1S 100u
IB2S VDD IB2S 100u
IB3S VDD IB3S 100u
IBCS VDD IBCS 25u
X1S TOPS TONS A1PS A1NS IB1S VDD 0 la_stage pair=15 tail=60 rlength=4.2
X2S A1PS A1NS A2PS A2NS IB2S VDD 0 la_stage pair=30 tail=80 rlength=2.0
X3S A2PS A2NS LOPS LONS IB3S VDD 0 la_stage pair=80 tail=100 rlength=0.55
XCS LOPS LONS OUTPS OUTNS IBCS VDD 0 cml_buffer
CAPS LOPS 0 20f
CANS LONS 0 20f
RLS OUTPS OUTNS 100
CPPS OUTPS 0 200f
CPNS OUTNS 0 200f

* Large-signal chain
IB1L VDD IB1L 100u
IB2L VDD IB2L 100u
IB3L VDD IB3L 100u
IBCL VDD IBCL 25u
X1L TOPL TONL A1PL A1NL IB1L VDD 0 la_stage pair=15 tail=60 rlength=4.2
X2L A1PL A1NL A2PL A2NL IB2L VDD 0 la_stage pair=30 tail=80 rlength=2.0
X3L A2PL A2NL LOPL LONL IB3L VDD 0 la_stage pair=80 tail=100 rlength=0.55
XCL LOPL LONL OUTPL OUTNL IBCL VDD 0 cml_buffer
CAPL LOPL 0 20f
CANL LONL 0 20f
RLL OUTPL OUTNL 100
CPPL OUTPL 0 200f
CPNL OUTNL 0 200f

.control
set num_threads=1
save v(LOPS) v(OUTPS) v(OUTNS) v(LOPL) v(OUTPL) v(OUTNL)
tran 2p 38.6n 0 5p
set transient = $curplot

* Measure each chain over the third pattern
foreach chain 25 250
  setplot $transient
  if $chain = 25
    let lo = v(LOPS)
    let od = v(OUTPS) - v(OUTNS)
  else
    let lo = v(LOPL)
    let od = v(OUTPL) - v(OUTNL)
  end
  linearize lo od

  * Find the chain delay from the 0 to 1 edge at 33.6 ns
  meas tran tcross when od=0 rise=1 from=33.6n
  let delay = tcross - 33.63n

  * Sample every bit centre plus the delay
  let pattern = 0 * vector(16)
  let pattern[1] = 1
  let pattern[3] = 1
  let pattern[5] = 1
  let pattern[7] = 1
  let pattern[10] = 1
  let pattern[11] = 1
  let pattern[14] = 1
  let pattern[15] = 1
  let high_lo = 10
  let low_lo = -10
  let high_od = 10
  let low_od = -10
  let k = 0
  while k < 16
    let tk = (32 + k + 0.5) * 800p + delay
    let index = floor(tk / 2p + 0.5)
    let slo = lo[index]
    let sod = od[index]
    if pattern[k] > 0.5
      if slo < high_lo
        let high_lo = slo
      end
      if sod < high_od
        let high_od = sod
      end
    else
      if slo > low_lo
        let low_lo = slo
      end
      if sod > low_od
        let low_od = sod
      end
    end
    let k = k + 1
  end
  let swing_lo = (high_lo - low_lo) * 1000
  let swing_od = (high_od - low_od) * 1000

  * Time the rise from the settled 00 level to the settled 11 level
  let low_level = od[floor((33.2n + delay) / 2p + 0.5)]
  let high_level = od[floor((34.8n + delay) / 2p + 0.5)]
  let v20 = low_level + 0.2 * (high_level - low_level)
  let v80 = low_level + 0.8 * (high_level - low_level)
  meas tran t20 when od=$&v20 rise=1 from=33.4n
  meas tran t80 when od=$&v80 rise=1 from=33.4n
  let rise = (t80 - t20) * 1e12

  if $chain = 25
    echo "la_swing_small_mv = $&swing_lo"
    echo "cml_swing_small_mvppd = $&swing_od"
    echo "cml_rise_small_ps = $&rise"
  else
    echo "la_swing_mv = $&swing_lo"
    echo "cml_swing_mvppd = $&swing_od"
    echo "cml_rise_ps = $&rise"
  end
end
.endc
.end
