# The detector: lost sets at ff, input symmetry and the pfd bench

cel_pfd decides from two edge latches and a mutex which input rose first. Each latch is armed while its input is low and the latch is clear, sets on the input's rising edge through a two-device stack (input on top, armed below), and is cleared by the self-timed clear once the later latch has set and the mutex has named the earlier side. The decision hold then drives pbb, high when ref led. In cel_analog both inputs now arrive through a kit BUFx6f with the same 1 fF wire before and after it, and each also drives the BUFx2 into the logic (ref_d, fb_d).

## Lost sets at ff

At ff (0.735 V, -40 C) an fb edge could fail to set its latch. In cel_analog at band 8, fine 255, N = 8, with the reference stopped after six edges and a 3.47 ps maximum step, fb_set peaked at 0.30 V on the fb edges at 6.83 and 8.95 ns and fell back, so pbb stayed high (ref led) and the next reference edge would read as a slip.

We repeated that deck (scratch runs of cel_analog at ff for 24 ns, the logic inputs held through 1 kohm and 2 fF as in the signs bench, fb unbuffered as it then was):

| cel_pfd and cel_analog | maximum step | fb_set on the fb edges at 6.83 and 8.95 ns | pbb after the second |
|---|---|---|---|
| revision 12e656e | 3.47 ps | peaks of 0.301 and 0.273 V, both lost | high |
| revision 12e656e | 3 ps | set (0.739 and 0.737 V) | low |
| revision fe04e86 (repaired, fb buffered) | 3.47 ps | set (0.746 and 0.735 V) | low |
| revision fe04e86 | 3 ps | set (0.747 and 0.735 V) | low |

So the lost set also depends on the time step: the old latch sat so near its trip point that a 3.47 ps step lost it and a 3 ps step did not. With fb through a kit buffer at ff, the old latch set 13.4 to 14.5 ps after the fb edge at the detector and the repaired one 10.5 to 11.0 ps after it (the pfd bench's check run without mismatch, a scratch run of each version).

The signs bench ran on the repaired cel_analog at ff (`make signs CORNER=ff` with CELBENCH_WORKERS=2, revision fe04e86): 12 of 12 steps met, at 0.87 to 1.90 of nominal, with pbb held high in every window where the detector runs, in 928 CPU s. That bench keeps the reference running, so the lone-edge case itself is covered by the pfd bench's check run and by the scratch deck above.

Cause:

- The armed node idled at about 0.63 V, not at the supply. Its hold device, a long NMOS gated by the latch's own sel_b, was fully on whenever the latch was clear and fought the arm stack.
- The disarm device was gated by the latch's own output. It turned on once fb_set passed about 0.25 V and pulled armed from 0.63 to 0.12 V within 19 ps, while the output was still near 0.3 V. The set stack lost its lower device at the trip point and the latch fell back.

Fix (circuits/cel_pfd.sp):

- The disarm comes from a gate on sel_b, two gates after the set, so armed stays high until the set has completed.
- A weak cross-coupled keeper (two 100 nm long devices) holds armed instead of the always-on hold, so armed idles at the supply.
- The disarm gate is a NAND of sel_b and rstb, so reset holds armed low. A latch whose input is high when rstb rises does not set, and arms when its input falls.
- The clear now follows the later latch's disarm rather than its output. With the disarm two gates after the set, a clear taken from the output starts while the later latch's set stack is still on, so that latch fights the clear and drops after the earlier one, and the mutex could name the later side while the clear still runs. Taken from the disarm, the clear starts as the later latch's armed falls, and both latches drop together. That hazard is reasoned, not seen: a scratch check run at ff with the clear taken from the outputs passed as well, with the latches' sets 10.8 to 11.3 ps after the fb edge.

## Input symmetry

fb used to reach cel_pfd straight from cel_mmd's TSPC output stage while the reference came through a BUFx2, and the decision turned at -2.01 ps (tt), -1.34 ps (ss) and -5.65 ps (ff) (loop bench, detector_offset, revision b3fda58). cel_analog now puts a BUFx2 between cel_mmd (net fb_mmd, 1 fF) and the detector's fb input, which carries the same 1 fF and the buffer to fb_d as the reference's net. The loop bench's detector fit (`loop.offset_deck`) and the model's fit (`fit.measure_pfd`) drive cel_pfd the same way, and the settling run's behavioural divider drives fb_mmd.

The loop bench's detector fit, run alone (scratch runs of `loop.detector_scalars` with the corner's header and the cells as the pfd bench gets them, on the revision that carries this note), now puts the decision point at -0.03 ps (tt), -0.06 ps (ss) and -0.24 ps (ff), against -2.01, -1.34 and -5.65 ps before, in ramp steps of 0.5 ps. With a pulse source on the buffer in place of cel_mmd (`fit.measure_pfd`) it decides at -0.08 ps (tt) and -0.11 ps (ff). Two fits had to follow the change:

- The ramp of `loop.offset_deck` used to start 3 ps above the old points. With the point near zero it fell among the two pairs after reset that the fit leaves out, and the fit failed at ff with "the skews do not bracket the decision point". The ramp now starts at 6 ps.
- `fit.measure_mmd` loaded cel_mmd's output with cel_pfd directly, and with the repaired cel_pfd there its operating point failed at ss. It now loads cel_mmd as cel_analog does, through the buffer, and times ck to the detector's fb input, so mmd_delay_ps includes the buffer: 34.7 ps (tt), 47.5 ps (ss) and 26.0 ps (ff), against 18.8 ps at tt and 14.1 ps at ff without it.

The blocks bench, whose model takes these fits, met every row at ss on revision cf2f494 (`signoff sim signoff/celtileclock.toml blocks --corner ss -j 1`, CELBENCH_WORKERS=2). Its model figures moved against those of revision 81aff2a: ramp_min_period_pct 98.69 against 99.40 %, cold_lock_us 2.45 against 2.27 us, bandwidth_mhz 7.76 against 9.4 MHz and jitter_ps 2.37 against 1.92 ps. The loop bench and the blocks bench at tt and ff were not run after the change.

## The pfd bench

`celbench/pfd.py` (`make pfd CORNER=C`) runs cel_pfd in the stage of benches/pfd, which drives and loads it as cel_analog does, with 50 ohm sources and 20 ps edges.

- Mismatch. For each seed 1 to 20, numpy's generator seeded with the seed draws a delvtrand with the corner's vt_sigma (15 mV) for every FinFET of cel_pfd and of the two input buffers, in netlist order, and the bench writes its own copies of those three subcircuits. The buffers into the logic stay nominal.
- Offset. The skew is measured at the buffers' inputs (fb_mmd minus ref_in), so the input buffers' mismatch counts. The decision may depend on the decision before it, so the bench brackets two thresholds, one after an fb-led and one after a ref-led decision, and the offset is the mean of their midpoints. A seed's first run rises through -10 to +10 ps and falls back (so each threshold is approached after its own decision), and each later run puts three skews inside each bracket, behind a cycle that sets the decision before them. Runs repeat until both brackets are at most 0.1 ps wide. offset_max_ps is the largest absolute offset of the 20 seeds, untrimmed. The circuit without mismatch goes through the same search, and its point is printed as the systematic offset.
- Decision time is the time from the later input edge at the detector to the fall of clear_b, which the clear asserts only once the mutex has resolved. pbb is read 150 ps after the later edge, and a decision time of 150 ps or more fails the bench. Every clear must also have ended within its cycle.
- Signs, lone edges and slips. Every seed's runs check the sign of each decision at 3 and 10 ps either way and that neither slip toggle moves. A run without mismatch checks fb leading and lagging by 3, 10, 100 and 200 ps, a lone fb edge with the reference stopped (the latch must set and pbb must fall), a second fb edge before the next reference edge (slip_f_t must toggle once), the reference edge that ends it, and the same with the inputs swapped. In every run both inputs are high as rstb rises, and neither latch may set.
- Every ngspice run must reach its stop time (the log's final time), and every cycle must show exactly the edges that were driven, or the bench fails.

The decks run at a 3 ps maximum step. At 5 ps, three of the first four seeds at tt ended in "Timestep too small" while the mutex or a latch regenerated, and at 10 ps most runs did. `method=gear`, `xmu=0.4`, `chgtol=1e-16`, the Sparse solver and dropping rshunt did not cure it. cel_pfd alone with ideal sources ran through at 10 ps with 1 fF on every internal node, and with 1 fF on the set stacks' middle nodes or on the disarm nodes alone. The failure therefore comes with the small node capacitances of the regenerating loops, and the bench keeps the design's wire loads and the smaller step. We did not find which device's evaluation fails.

## Results

Schematic, `signoff sim signoff/celtileclock.toml pfd --corner C` with CELBENCH_WORKERS=2. tt ran on revision fe04e86, ss and ff on b705527, whose cel_pfd differs from fe04e86 in comments only.

| figure | tt | ss | ff |
|---|---|---|---|
| offset_max_ps, worst of seeds 1 to 20 (limit 3 ps) | 2.110 (seed 8) | 2.812 (seed 6) | 1.828 (seed 8) |
| mean offset over the seeds | -0.227 ps | -0.286 ps | -0.178 ps |
| decision point without mismatch | +0.005 ps | +0.005 ps | +0.005 ps |
| slowest decision, all within 0.1 ps of a seed's flip | 69.8 ps | 92.9 ps | 51.6 ps |
| sign, lone-edge, slip, clear and reset checks failed | 0 | 0 | 0 |
| CPU time (cpu_s) | 476 s | 482 s | 444 s |

The offsets are midpoints of brackets 0.094 ps wide or narrower, so seeds whose points fall in the same bracket print the same figure. The two thresholds, after an fb-led and after a ref-led decision, fell in the same bracket or in adjacent ones (seeds 8 and 9 at tt, 17 at ss and 8 at ff, at most 0.095 ps apart), so the decision hardly depends on the one before it. The row is met at every corner, at ss with 0.19 ps to spare. The architecture's design target of 1.5 ps is missed at every corner. The slowest decision is under a tenth of the 4 ns reference period.

The bench takes 7.4 to 8 CPU minutes a corner against the 6 minutes planned. A seed needs three runs of 4.9 and 3.2 ns (about 11 ns) at some 400 time steps a nanosecond, held by the 3 ps step.

## Offset at ss with the passives spread

With the bench's 50 ohm sources and the estimated wire loads following the corner's spread (+20 % at ss), the clean-clone check of bbdbc66 gave a largest offset of 2.913 ps over seeds 1 to 20 at ss (seed 6), against 2.812 ps with both at their nominal values. Seed 6 then sits within the 0.1 ps bracket of the 3 ps sign check, and one decision with fb leading by 3 ps read ref led, so the bench failed at ss. The row still holds, but the margin that the design target of 1.5 ps was meant to keep is gone at ss. The repair is below.

The same bench at ss with res_scale and cap_scale held at 1 (`signoff sim signoff/celtileclock.toml pfd --corner ss --at res_scale=1.0 --at cap_scale=1.0`, revision 906d3b6, 546 CPU s) gave 2.812 ps and no check failure, so the spread of the wire loads and source resistors alone moves the worst seed by 0.1 ps. Doubled wire loads moved the tt figure from 2.110 to 2.529 ps (doc/wires.md), and a like rise at ss would pass 3 ps (an estimate; ss at doubled loads has not run); the detector needs a larger margin against its input loads before the wire-load study can hold at ss.

The first attempt: the set stacks of both latches at 5 fins instead of 3 (a faster set against the same mutex) left seed 12 at ss with no clear after the later edge at a skew of -0.491 ps (`signoff sim signoff/celtileclock.toml pfd --corner ss`, a scratch copy of 08bcd0f with that change), so the clear path must grow with the set. The netlist stays as it was.

## Where the offset comes from

To see which devices set the offset, a scratch copy of 6a363a2 replaced each seed's draws by a single FinFET at +15 mV, one run of the bench's bracket search per FinFET (127 of them: 115 in cel_pfd and 6 in each input BUFx2), at ss with the passives spread (`signoff sim signoff/celtileclock.toml pfd --corner ss`, 3373 CPU s). The shifts add linearly: their sum with seed 6's draws predicts -2.856 ps, against -2.812 ps (passives at 1) and -2.913 ps (spread) measured. Their root sum of squares is 1.60 ps for a 15 mV sigma.

| device, ref side and fb side | shift for +15 mV |
|---|---|
| Nset_ref_n1, Nset_fb_n1 (input on top of the set stack) | -0.659, +0.559 ps |
| input BUFx2, first-stage NMOS | -0.566, +0.559 ps |
| Nout_ref_p, Nout_fb_p (set_b to set) | -0.471, +0.465 ps |
| Nmutex_ref_n2, Nmutex_fb_n2 (gate on the latch's set) | -0.377, +0.279 ps |
| input BUFx2, each second-stage PMOS | -0.283, +0.279 ps |
| Nmutex_ref_n1, Nmutex_fb_n1 | -0.236, +0.186 ps |
| Nkeep_fb_p, Nkeep_ref_p | -0.189, +0.140 ps |

The ten largest make 86 % of the variance, and the two input buffers 39 %. Each of these devices sets the speed of an edge on the way into the mutex, so the offset falls with a faster edge from the input buffer and a lighter set node.

## Repair

- The detector's two input buffers in cel_analog are BUFx6f instead of BUFx2. Its first stage is two 3-fin devices a polarity and its second six, and it drives the set stacks with a faster edge. The reference input ref_in now carries the 1 fF wire that fb_mmd already had.
- The slip toggle's input mux is 1 fin instead of 2, which takes 4 fins of gate off each latch's set node.

Results on the netlists of the commit that carries this section (`signoff sim signoff/celtileclock.toml pfd --corner C`, three workers; tt on that commit, ss and ff on a scratch tree with the same netlists just before it):

| figure | tt | ss | ff |
|---|---|---|---|
| offset_max_ps, worst of seeds 1 to 20 (limit 3 ps) | 2.015 (seed 4) | 2.396 (seed 13) | 1.452 (seed 4) |
| root mean square over the seeds | 0.94 ps | 1.15 ps | 0.69 ps |
| slowest decision | 67.8 ps | 93.1 ps | 48.3 ps |
| failed checks | 0 | 0 | 0 |
| CPU time (cpu_s) | 648 s | 721 s | 664 s |

The worst seed at ss has 0.6 ps to spare, against 0.1 ps before, and the sign checks at 3 ps no longer sit inside a seed's bracket. The design target of 1.5 ps is still missed at tt and ss. Seeds 4 and 13 set the worst figure at tt and ss: in seed 4 the set-node pull-up Nout_ref_p sits 1.9 sigma low, and seed 13 draws a large part of its offset in the input buffers. The buffers add some 20 kit devices to each pfd deck, and the bench takes about 10 % more CPU time.

Attempts on the way, each a scratch run at ss over seeds 1 to 20 on 6a363a2 with the change:

| change | worst seed | root mean square |
|---|---|---|
| none | 2.913 ps | 1.60 ps (from the sums above) |
| BUFx6f input buffers alone | 2.466 ps | 1.19 ps |
| the toggle mux's select from an inverter on sel_b (ref_late), off the set node | 2.605 ps | 1.32 ps |
| both | 1.617 ps | 1.00 ps |

The select from its own inverter gave the most, but at ff every run of the bench with it (four runs, with BUFx2, BUFx4f or BUFx6f input buffers, and with a BUFx2 driving each input) ended in "Timestep too small" at one or two seeds, while the circuit before it passed at ff over seeds 21 to 40 as well (1.201 ps). Five of those failing decks ran through at a 2.5 ps maximum step and failed at 3 and 4 ps, and none ran through with Sparse in place of KLU, a tighter reltol or abstol, or itl4 = 100 (two of five with gear). A 2.5 ps step in every deck that holds cel_pfd would cost some 20 % more CPU time in the pfd, loop and signs benches, so the select stays on the set node and the mux is made smaller instead.


## Slip toggles at ss cold

At the ss cold crossing (ss, 0.665 V, -40 C, passives at +20 %) the pfd bench's check run without mismatch failed twice: a second fb edge before the next reference edge left slip_f_t unchanged, and the same with the inputs swapped left slip_r_t unchanged (`signoff sim signoff/celtileclock.toml pfd --corner ss --at vdd=0.665 --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2`, revision 26d901e, 275 CPU s). The offset row itself was met (2.673 ps).

Cause: each toggle's master is written from the 1-fin input mux through a 2-fin pass gate, while its always-on keeper (1 fin, 100 nm) holds the old state. Since the mux went down to 1 fin, the write path loses that ratio fight at ss cold, where the master stopped near 0.28 V and the slave never loaded the new value.

Fix (circuits/cel_pfd.sp): each master keeper device is now two 1-fin, 100 nm devices in series, which halves the keeper's strength against the write path and keeps the set nodes' load as it was. The same bench at ss cold then passed with 0 failed checks and 1.731 ps (seed 4). At the locked corners (`make wires` run wires_1_pfd_C on 3a919ab, one worker, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| offset_max_ps (limit 3 ps) | 1.172 (seed 18) | 1.733 (seed 4) | 0.891 (seed 18) |
| failed checks | 0 | 0 | 0 |
| CPU time (cpu_s) | 273 s | 268 s | 282 s |

The worst figures were 2.015, 2.396 and 1.452 ps before. The toggles load the set nodes as before, so the fall most likely comes from the input buffers' new draws (below) rather than from a faster detector; we did not rerun the old draws on the new netlist to separate the two. The design target of 1.5 ps is met at tt and ff on this sample and missed by 0.23 ps at ss.

Two stronger fixes passed the pfd bench at ss cold as well (1.731 ps, 0 failed checks) but were dropped: a keeper clocked off by ref and ref_b while the master is open (revision 8286cfb), and a transmission-gate feedback closed by ref. With either, the loop bench's settling run at ff stopped with "Timestep too small" at 123.83 ns, where ref and fb reach the detector within a picosecond of each other, while the same deck with the always-on keeper ran through to lock (scratch reruns of the settling deck of `make wires` run wires_1_loop_ff on 8286cfb, with only cel_pfd swapped).

The four extra devices sit after the latches, the mutex and the hold in the draw order, so those draws are unchanged, but the later toggle devices and both input buffers take draws four places further on, and seeds 1 to 20 are a new sample for the buffers.
