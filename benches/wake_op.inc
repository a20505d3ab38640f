* Operating-point help for the wake benches
* The acquisition hold switches the gear on TOP, and at ss_hot the settled burst's operating point
* failed in gmin and source stepping. 500 Newton iterations a step, and 1e15 ohm from every node
* to ground (1 fA at 1 V, far below the loop's nanoampere currents), find it at every corner.
* Without the shunt the wake bench at tt, ff_hot and ss_cold gave the same figures within 0.001 mV
* (signoff sim of 2026-12-22); at ss_hot it has no operating point to compare.
.option itl1=500 itl2=500 rshunt=1e15
