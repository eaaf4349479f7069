# Behavioural oscillator for the settling run

The settling run first used XSPICE d_osc models for the DCO and d_fdiv for the divider. The DCO then posted an event at every one of its edges, and ngspice took about 130 time points a nanosecond around them. With d_osc dividing down to fb directly, the run stopped with a collapsed time step at a change of the control word.

The settling run now integrates the fitted DCO frequency over N into a phase node (a current into 1 pF, so the current stays near a signal's size and the tolerances keep their meaning) and forms fb from that phase, high for two DCO periods around each whole cycle as cel_mmd holds it. The simulator meets only fb's edges. An earlier version put the phase on a 1 F capacitor fed with hundreds of megaamperes, which made the Newton tolerances meaningless, and failed at the first fb edge.

The detector sees the settling run's fb as it sees it in cel_analog. The behavioural divider output reaches fb_mmd through 50 ohm, as the reference reaches ref_in, and fb_mmd carries its wire and the kit buffer that drives fb. fb and ref then have the same driver cell, wire and loads (cel_pfd and the buffer into the logic). Before this, fb_mmd was driven straight from the B-source, so its wire and the buffer's input had no effect. pbb carries 6 fF for the gates of cel_dco's kp drivers, as in the detector fits, because cel_dco is not in the deck.

The behavioural DCO adds the kp units' pull with pbb low (kp_low_weight, about a quarter of the pull with pbb high) as well as with pbb high, because the fitted table holds the units off, as the model's DCO does.
