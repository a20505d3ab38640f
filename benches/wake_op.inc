* Operating-point help for the wake benches
* The acquisition hold switches the gear on TOP, and at ss_hot the settled burst's operating point
* failed in gmin and source stepping. 500 Newton iterations a step, and 1e15 ohm from every node
* to ground (1 fA at 1 V, far below the loop's nanoampere currents), find it at every corner.
* Without the shunt the wake bench at tt, ff_hot and ss_cold gave the same figures within 0.001 mV
* (signoff sim of 2026-12-22); at ss_hot it has no operating point to compare.
.option itl1=500 itl2=500 rshunt=1e15

* The light mark of the gear decay compares a copy of the INP sink with a reference and drives an
* inverter. Without a first guess the settled 500 uA burst's operating point failed at tt and
* ss_cold. Its nodes start at the high-light state, which is also the state in power-down; a
* nodeset is only the solver's start, and the settled 50 uA point still ends at the low-light state.
.nodeset v(xdut.xaz.lit)=0 v(xdut.xaz.bright)=1.8
