# Time step collapse in the closed-loop decks at ff

At ff (0.735 V, -40 C) the closed-loop decks of the loop bench stopped with "Timestep too small", in the settling run and in the transistor run. A collapse now fails the bench; the bench never retries at a smaller step.

## Cause and fix

We reproduced the first collapse on a 20 ns stretch of the ff settling deck. fb fell by 0.46 V within one 5 ps step, the fb buffer's output (fb_d) overshot to 0.76 V, and the solver then rang from step to step with the buffer's output at 9 to 14 V until the step was too small. The logic and cel_pfd were not needed for it: a lone BUFx2 driven by a pulse, with nothing on its output, collapsed at ff and ran clean with 1 fF. The nets into the logic ended at adc_bridge inputs, which have no capacitance, so each buffer drove only the attofarads of its own output network, far faster than a picosecond step at ff.

- The loop bench loads each net into the logic with a flip-flop pin of the kit (0.6 fF) and a wire (1 fF for each wire factor), as the logic will load it.
- pclk runs in bursts of 2 GHz, only for the preset writes and their crossings.
- Both loop decks run at a 3 ps maximum step at every corner, with `xtrtol=7`, because ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices.
- The blocks bench's detector and divider fits carry the same loads and the same 3 ps step.

Hysteresis or delays on the bridges, a slower reference source, capacitance on ref_in, `method=gear`, `maxord=1`, `xmu=0.4`, the Sparse solver and `cshunt` on every node only moved the collapse. A behavioural fb with slow edges ran through but made cel_pfd flag a slip in every cycle, so the behavioural fb keeps its fast edge.

## Larger steps

With the loads in place a larger step still fails at ff, so both loop runs keep 3 ps:

- the ff settling deck at 4 and 5 ps collapsed at 79.83 ns (b0174cb), and on a later revision at 4, 5, 8 and 12 ps at 63.84, 15.78, 0.27 and 11.83 ns;
- the ff transistor deck at 4 ps collapsed at 16.75 ns, just as the loop closed, with "trouble with node fb_d".

## No resume in the transistor run

The transistor run used to stop as the detector left reset, place the reference and resume. At ff that resume collapsed one step later, on several revisions and with the stop at several points of rstb's edge (14c2c2f, fd4b4e6), while one transient through the same point ran clean. The transistor run therefore never resumes from that stop. It runs twice from reset: the first transient stops as rstb rises and reads where the closing fb edge fell, and the second runs from reset to the end with the reference a PWL source whose edges the first run placed. The bench fails unless the two closing edges agree within 1 ps. The first transient costs about a quarter of the run's CPU time again. The settling run keeps its stop and resume, which have not collapsed.

## Detector changes

Three detector changes that passed the pfd bench at every corner collapsed the ff settling run at a cycle where ref and fb reach the detector within a few picoseconds of each other (doc/notes/detector.md). A change to cel_pfd is therefore run through the loop bench's ff settling run before it is taken.
