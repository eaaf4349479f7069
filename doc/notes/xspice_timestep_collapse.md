# Time step collapse in the closed-loop decks at ff

At ff the closed-loop decks stopped with "Timestep too small", in the settling run and in the transistor run, at a 5 and a 4 ps maximum step. The loop bench then repeated each run at a smaller step and ran past its time limit. The bench no longer retries: a collapse fails it.

## Cause

We reproduced the collapse on a 20 ns stretch of the ff settling deck (behavioural oscillator, cel_pfd and the kit buffers on transistors, logic through d_cosim). It is deterministic, at 15.839 ns, on the falling edge of fb, and ngspice names ref_in although the reference is idle. The waveforms of every time point show what happens. fb falls by 0.46 V within one 5 ps step, the output of the fb buffer (fb_d) overshoots to 0.76 V, and in the next step the solver cuts the step to 12 fs. After the cut the supply current of the buffers changes sign from step to step, as trapezoidal ringing does, and the buffer's output net settles at 9 to 14 V until the step is too small. ref_in is only the node that fails the convergence test first once the matrix has become that ill-conditioned.

The logic is not needed for it. The same deck with the logic replaced by constant sources collapses at the first fb edge that falls within a step (4.15 ns), and so does a deck with cel_pfd removed as well. Removing the fb buffer (Xb_fb) makes it run clean to 60 ns, and so does keeping the buffer and putting 1 fF on its output. A lone BUFx2 with no load on its output, driven by a pulse, collapses at 52 ns at ff and runs clean with 1 fF. The same decks run clean at tt.

The cause is therefore the load, or rather its absence. The nets from cel_analog into the logic (ref_d, fb_d, pbb_d, slip_r_t_d, slip_f_t_d) ended at adc_bridge inputs, which have no capacitance, so each buffer drove only the few attofarads of its own extracted output network through resistors of tens of milliohms. At -40 C on the fast corner the buffer swings such a net far faster than a picosecond step, and the first step that the solver has to cut turns into the ringing above. The operating point at ff shows the same fragility from the other side: without the 1e9 ohm shunt the matrix is singular at internal drain nodes of FinFETs that are off (doc/notes/ff_operating_point.md).

## Fix

- The loop bench loads each net into the logic with a flip-flop pin of the kit (0.6 fF) and a wire (1 fF for each wire factor), as the logic would load it.
- pclk runs in two bursts of 2 GHz instead of all the time: 60 cycles for the preset writes and their two crossings into the fb domain, and, in the transistor run, 12 cycles for the CONTROL write that closes the loop. The settling run then costs about 0.6 s of CPU a nanosecond at ff instead of 1.6 s.
- The settling run lasts 80 reference cycles instead of 120.

## What did not cure it

These settings were tried on the same short deck before the load was found, and only moved the collapse: hysteresis on the adc_bridge, adc_bridge delays from 10 fs to 20 ps, a d_cosim delay of 100 ps, dac_bridge ramps of 50 ps, 10 fF on ref_in, a 1 kohm reference source, `method=gear`, `maxord=1`, `xmu=0.4`, `itl4=100`, the Sparse solver instead of KLU, and `cshunt` of 0.1, 1 and 10 aF on every node. A behavioural fb with slower edges (25 ps, through 1 kohm) ran through but made cel_pfd report a slip in every cycle, so the behavioural fb keeps its fast edge.
