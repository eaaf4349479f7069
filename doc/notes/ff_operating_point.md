# Operating point and power-up run at ff

At ff (-40 C) the operating point of every deck that holds cel_dco failed, even with the ring parked by pd: ngspice reported singular matrices at the internal drain nodes of the bank devices and of some decoder gates, and gmin and source stepping both failed. The full loop deck failed the same way. Raising the iteration limits or switching the solver did not help.

Every bench deck now sets `rshunt=1e9`, a 1e9 ohm shunt from each node to ground. With it the operating point of the DCO runs and of the full ff loop deck converges. The shunt leaks under 1 nA a node, far below the microamp currents that the benches measure. A shunt of 1e10 ohm was enough for the DCO alone but not for the loop deck.

The power-up run at ff (supply ramped from 0 V) also stopped with a collapsed time step at the bias's pd_n node at a 5 ps maximum step, and ran at 2 ps. The power-up run therefore uses a 2 ps maximum step at every corner and lasts 20 ns, which also shortens `make test`; fb toggles within 6 ns at every corner.
