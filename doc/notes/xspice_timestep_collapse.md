# Time step collapse in the closed-loop decks at ff

At ff the closed-loop decks stopped with "Timestep too small", in the settling run and in the transistor run, at a 5 and a 4 ps maximum step. The loop bench then repeated each run at a smaller step and ran past its time limit. The bench no longer retries: a collapse fails it.

## Cause

We reproduced the collapse on a 20 ns stretch of the ff settling deck (behavioural oscillator, cel_pfd and the kit buffers on transistors, logic through d_cosim). It is deterministic, at 15.839 ns, on a falling edge of fb, and ngspice names ref_in although the reference is idle. The waveforms at every time point show what happens. fb falls by 0.46 V within one 5 ps step, the output of the fb buffer (fb_d) overshoots to 0.76 V, and in the next step the solver cuts the step to 12 fs. After the cut the supply current of the buffers changes sign from step to step, as trapezoidal ringing does, and the buffer's output net sits at 9 to 14 V until the step is too small. ref_in is only the node that fails the convergence test first once the matrix is in that state.

The logic is not needed for it. The same deck with the logic replaced by constant sources collapses at the first fb edge that falls within a step (4.15 ns), and so does a deck with cel_pfd removed as well. Removing the fb buffer (Xb_fb) makes it run clean to 60 ns, and so does keeping the buffer and putting 1 fF on its output. A lone BUFx2 with nothing on its output, driven by a pulse, collapses at 52 ns at ff and runs clean with 1 fF. The same decks run clean at tt.

The nets from cel_analog into the logic (ref_d, fb_d, pbb_d, slip_r_t_d, slip_f_t_d) ended at adc_bridge inputs, which have no capacitance. Each buffer therefore drove only the few attofarads of its own extracted output network, through resistors of tens of milliohms, and at -40 C on the fast corner it swings such a net far faster than a picosecond step. The operating point at ff shows the same fragility from the other side: without the 1e9 ohm shunt the matrix is singular at internal drain nodes of FinFETs that are off (doc/notes/ff_operating_point.md).

## Fix

- The loop bench loads each net into the logic with a flip-flop pin of the kit (0.6 fF) and a wire (1 fF for each wire factor), as the logic will load it.
- pclk runs in bursts of 2 GHz instead of all the time: 60 cycles for the preset writes and their crossings into the fb domain, and, in the transistor run, 40 cycles for the writes that close the loop.
- The loop decks run at a 3 ps maximum step at every corner.

With the load, the ff settling deck runs past 15.839 ns. At a 5 ps step it still collapsed, later and with the cause unrecorded, just after a reference edge and the detector's decision, once at 42.8 ns and once at 86.8 ns. At a 10 ps step it collapsed at the first pclk edge (0.26 ns). At 3 ps the whole ff settling run went through and locked. We did not find what sets the remaining 5 ps failures, so the settling run keeps the 3 ps step; with pclk stopped it costs about 0.8 s of CPU a nanosecond at ff.

## What did not cure it

These settings were tried on the short deck before the load was found, and only moved the collapse: hysteresis on the adc_bridge (0.4 to 0.6 of vdd), adc_bridge delays from 10 fs to 20 ps, a d_cosim delay of 100 ps, dac_bridge ramps of 50 ps, 10 fF on ref_in, a 1 kohm reference source, `method=gear`, `maxord=1`, `xmu=0.4`, `itl4=100`, the Sparse solver instead of KLU, and `cshunt` of 0.1, 1, 10 and 100 aF on every node. 100 aF also made cel_pfd flag a slip early in the settling run. A behavioural fb with 12 or 25 ps edges reaching the net through 1 kohm ran through at 5 ps, but cel_pfd then flagged a slip in every cycle and the loop did not lock, so the behavioural fb keeps its fast edge.

## The detector fit of the blocks bench

The model's detector fit (celbench/fit.py) drives cel_pfd through the same kit buffers, and its first version left their outputs into the logic unloaded. At ff it collapsed at 8.04 ns with "trouble with node ref_in", and so did the ss crossing at -40 C. With the same loads as the loop decks it still collapsed at a 5 ps maximum step and ran through at 3 ps, so the detector and divider fits now run at 3 ps, which costs a few CPU seconds each.

## Larger steps with trtol kept at 7

ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, so up to revision 405acf6 the loop decks ran with trtol 1. The loop decks now set `xtrtol=7`, which halved the transistor run's time points; the loop runs at a 3 ps maximum step went through at tt, ss and ff with it. A larger step still fails at ff:

- The ff settling deck of revision b0174cb at a 4 ps and at a 5 ps maximum step collapsed at 79.83 ns ("Timestep too small", cause unrecorded).
- The ff transistor deck of revision b0174cb at a 4 ps maximum step collapsed at 16.75 ns, just as the loop closed, with "trouble with node fb_d".

Both decks therefore keep the 3 ps maximum step.

## Collapse on resuming at the loop's closing

The ff transistor run of revision df1bb3d stopped at 16.7501 ns with "Timestep too small" (trouble with node pbb_d), one step after it resumed from the stop at which the bench measures the closing edge and places the reference (rstb crossing half of vdd at 16.75 ns). Every resume first printed a singular matrix at the internal drain node of an off device in the DCO (xa.xdco.xstage3.ntrim_n#di and the like). The settling run of the same bench ran its 140 cycles clean. We reran the transistor deck to 18 ns (scratch, CELBENCH_SLOTS held to two cores):

| variant | result |
|---|---|
| as run (stop at rstb = vdd/2, reference altered, resume) | collapse at 16.7501 ns |
| res_scale and cap_scale at 1, as before revision 9b3c07e | collapse at 16.7500 ns (clk_out) |
| maximum step 2.5 ps | collapse at 16.7435 ns (cause unrecorded) |
| stop at rstb = vdd/2, resume with no alter | collapse at 16.7501 ns (pbb_d) |
| stop at rstb = 0.95 vdd | collapse at 16.7531 ns (clk_out) |
| stop at rstb = vdd/4 | clean to 18 ns |
| no stop, one transient to 18 ns | clean to 18 ns |

So the stop and resume at that point, not the wire scaling, the step or the alter of the reference, sets off the collapse, and it depends on the state of the circuit at the stop (revision 7146672 passed the same script at ff with other codes). The transistor run now stops a quarter of the way up rstb's edge, which passed on this deck. That is a workaround found on one state, not a cure. A transistor run that never stops at the closing would be one, but placing the reference without that stop is not worked out yet.
