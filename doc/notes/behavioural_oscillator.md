# Behavioural oscillator for the settling run

The settling run first used XSPICE d_osc models for the DCO and d_fdiv for the divider. The DCO then posted an event at every one of its edges, and ngspice took about 130 time points a nanosecond around them. With d_osc dividing down to fb directly, the run stopped with a collapsed time step at a change of the control word.

The settling run now integrates the fitted DCO frequency over N into a phase node (a current into 1 pF, so the current stays near a signal's size and the tolerances keep their meaning) and forms fb from that phase, high for two DCO periods around each whole cycle as cel_mmd holds it. The simulator meets only fb's edges. An earlier version put the phase on a 1 F capacitor fed with hundreds of megaamperes, which made the Newton tolerances meaningless, and failed at the first fb edge.
