# Band switch

A band roll-over changes the bank and fine together, and the bank settles about ten times slower than the fine drivers. The loop filter therefore sends a roll down in two halves, the slowing band first, and a roll up whole, because there the slowing half is fine and the bank holds 120 to 215 ps before it moves (rtl/cel_loop_filter.sv, doc/notes/loop_filter.md). Each output bit is the XOR of a rising-edge and a falling-edge flop of fb, so a bit changes on one edge only and carries no glitch. With SHIFT 161 the rolls that the loop filter makes are:

| roll | word before | rising edge of fb | falling edge, two DCO periods later |
|---|---|---|---|
| down from band b | (b, 15) | band to b-1, slows | fine to 176, speeds |
| up from band b | (b, 240) | fine to 79, slows, and band to b+1, speeds | |

The runs below that name dcca948 were made with the earlier roll up, fine on the rising edge and the band on the falling edge; the roll up as it is now was run at tt as the scratch copy of f54fa6c below.

The specification's row band_switch_period asks that no output period across one band switch falls below 97 % of the settled period at the higher of the two frequencies, at every corner, on transistors.

## The bench

The bandswitch bench (`celbench/bandswitch.py`, decks around `benches/bandswitch/bandswitch_stage.sp`) runs cel_analog itself on transistors. Every logic output comes from a source through 1 kohm and 2 fF into cel_analog's own kit buffers and wires, clk_out drives the 50 fF clock root, and the detector is held in reset, so pbb is low and the kp units carry their pull at pbb low. The bias starts from its running point.

- The roll sequences come from the RTL. A short Icarus testbench (`benches/bandswitch/tb_roll_sequence.sv`) presets the loop filter at each roll point with ki at 0, closes the loop and prints the word after every fb edge. The bench takes from it which bits change, on which edge and in which direction, with the SHIFT and the lock kp of cel_common_pkg. A change of order or shift in the logic reaches the bench with no edit.
- The bench then measures its own roll steps. One stand-alone DCO run a band (bias and DCO, kp as in lock, 50 steps a period) gives f at every roll's start and landing code, and each roll's leftover step is f(landing) / f(start) - 1. The bench takes the roll that lands fastest each way, because a fast landing adds to any overshoot and a slow one takes from it.
- Each of the two rolls then runs on cel_analog with N near f / 250 MHz. The run starts on the word before the roll and, at each fb edge of the roll, stops at the logic's clock pin (fb_d) and moves the sources that change there to the edge plus the logic's clock-to-output delay (70 ps, a kit flip-flop and XOR). The later edges thus come from the ring as the first half has already moved it.
- min_period_pct is the shortest clk_out period, rising to rising and falling to falling, from 1 ns after pd falls to the end of the run, over the settled period at the higher frequency. The settled periods are the means over at least three output periods on the starting code before the roll and on the landing code 2 ns after the last change. The output gate opens some 2.4 output periods after pd falls, so the run looks for the roll's edge only after three output periods for the gate and 3.2 more on the starting code. The bench fails when a settled window spreads by more than 0.2 %, when an expected fb edge or code arrival is missing, or when the transient's step differs from the sweep's by more than 0.5 points.

## Band-to-fine skew

The four band bits and eight fine bits leave the logic through their own flops, XOR gates and routes. We budget 30 ps for the routed logic: every code bit launched on one fb edge must reach cel_analog's input pin within a 30 ps window, at the slow and the fast corner. The block is small, with 26 launching flops and 13 XOR gates that can be placed beside the analog boundary, so the budget holds a clock-tree skew of about 10 ps on fb, some 5 ps between like flops and gates with unequal loads, and a few ps of route. The flow is to hold the outputs to this window and print the routed skew.

The bench applies the budget in the worst direction. Every change that slows the DCO leaves 30 ps after every change that speeds it. Between the halves this moves the slowing half 30 ps closer to the speeding one. Within one word it makes the transient wrong code that the skew allows. A roll down turns fine 15 into 176, so bits 0 to 3 fall while bits 4, 5 and 7 rise, and with the rising bits first the fine inputs pass through codes above 176. A roll up turns fine 240 into 79, which passes through 255 in the same way.

cel_analog's own buffers add a spread of their own, which the bench simulates. The buffer of fine7, which drives the largest slices of all five stages, reaches cel_dco 141 ps after the fb edge rising and 222 ps falling (tt), against about 100 ps for fine0 to fine3.

## Results

`signoff sim signoff/celtileclock.toml bandswitch --corner C -j 1 --out build/signoff/bandswitch_C` with CELBENCH_WORKERS=1, schematic, revision dcca948, the 30 ps skew applied, with the machine shared with other work:

| figure | tt | ss | ff |
|---|---|---|---|
| worst roll down, sweep step | band 1, +0.661 % | band 15, +0.500 % | band 1, +0.813 % |
| its step in the transient | +0.666 % | +0.558 % | +0.854 % |
| its shortest output period | 99.93 % | 99.98 % | 99.91 % |
| worst roll up, sweep step | band 14, +0.262 % | band 3, +0.256 % | band 14, +0.763 % |
| its step in the transient | +0.210 % | +0.201 % | +0.685 % |
| its shortest output period | 99.97 % | 99.98 % | 99.93 % |
| min_period_pct | 99.933 % | 99.976 % | 99.907 % |
| CPU time of the bench | 701 s | 681 s | 745 s |

The row is met at every corner with about 2.9 points of margin. Every worst roll lands fast. The periods show no overshoot of the bank's tail. On a roll down the periods that hold the band's change are up to 3.5 % long, and the first period after fine has moved is within 0.1 % of the landing period. On a roll up the periods that hold the slowing fine are up to 6.8 % long, and the bank then brings the ring up to the landing period from below.

At tt and ff the worst leftover step sits at band 1 going down (1.7 and 1.9 GHz) and at band 14 going up (5.2 and 6.2 GHz), outside the 2.0 to 4.0 GHz that the loop uses there. At ss the sweep picked band 15 going down and band 3 going up, whose steps lie within 0.1 point of the next bands'. The top bands give the bank the least time before the speeding half, which the ss roll down from band 15 (2.0 GHz output) covers. We also ran the roll down from band 15 at tt (5.0 GHz, 395 ps output period) by hand with the bench's own functions on the sweep of a tt run: its shortest output period was 99.96 % of the settled landing period (revision 24b45e3, 5 ps maximum step).

The skew budget costs almost nothing. The same tt run with no skew (`python3 -m celbench.bandswitch --skew-ps 0` on the tt run's header and cells, revision 108ccc5) gave 99.939 % down and 99.975 % up, against 99.933 % and 99.975 % with 30 ps.

The bench sees the fault that the two halves repair. A scratch copy of the project whose loop filter sends every roll whole on the rising edge, band and fine together, gave 96.71 % at tt on the roll down from band 1 (1123.15 ps against 1161.33 ps settled), so the row is missed (revision 108ccc5 with that loop filter, 622 CPU s).

The bench follows the loop filter's order with no edit. A scratch copy of the project whose loop filter launches a roll up whole on the rising edge of fb (rtl/cel_loop_filter.sv of revision f54fa6c) gave at tt the same picks, the band bit of the roll up on the rising edge beside fine, and 99.98 % for that roll (min_period_pct 99.933 %, 644 CPU s, the bench of revision dcca948).

The bench takes about 300 CPU s for the sweep and 130 to 270 s for each transient, so it runs near 12 CPU minutes a corner against the 8 planned. The roll down from band 1 is the longest run, because its output period is 1.1 to 1.2 ns and the output gate, the two settled windows and the wait for the fb edge all scale with it.

## Faults met in the bench

- A 5 ps maximum step collapsed the time step at ff on the stand-in node band1_l of the roll down from band 1 ("timestep too small", 1.4 ns into the run). The transients now take 3 ps, as the loop bench's cel_analog runs do, or 100 steps of the faster DCO period where that is shorter, because 53 steps scattered the settled periods at ff by 0.2 % (doc/notes/doubled_wire_loads.md).
- The sweep's first run of band 0 expects 1.2 GHz and took a 16.7 ps step, which collapsed at the bias's pd_n node at ff. The sweep's step is now at most 8 ps.
- The operating point of cel_analog with the word set and the ring parked fails in plain Newton and in gmin stepping, which costs some 35 CPU s, and source stepping then finds it. Source stepping alone failed once (the word of band 12 at tt). The decks skip gmin stepping, and a run whose operating point fails is made again.
- With the detector's BUFx6f input buffers, the roll up from band 14 failed its operating point at tt and ff in both forms, with gmin stepping, source stepping and the transient op all failing (clean-clone check of 26c9931). The same circuit's point without the `.ic` on vbp converged, by source stepping once gmin stepping had failed, in some 200 CPU s at ff (scratch runs of that deck). A run whose quick operating point fails is now made again from that point as a `.nodeset` for every node but vbp, and only then with ngspice's whole sequence. At tt that start found the roll's point at once (`signoff sim signoff/celtileclock.toml bandswitch --corner tt` on ae3c0a6: 99.934 %); at ff source stepping alone then failed as well, so the point is solved with ngspice's whole sequence.
- That did not hold at ff. In the clean-clone check of 1b4f6e2 the whole sequence failed on the roll up from band 14 at ff as well (gmin stepping, source stepping and the transient op), and a hand run of the same op deck failed the same way, although a hand run of a deck of the same roll on ae3c0a6 with the same options had converged by source stepping after some 200 CPU s. Further hand runs of that op deck at ff all failed: source stepping alone with 50 steps, the whole sequence with gmin at 1e-10, and source stepping alone with the whole word at 0.
- Two starts that need no operating point ran through at ff but do not serve: a supply ramp from 0 (pd high through the ramp, with or without the code sources ramped beside it) and `uic` with only the `.ic` on vbp. In both the output period drifted from 348 to 319 ps over some 4 ns, so the starting window would not settle before the roll (hand runs of the ff deck of 1b4f6e2).
- What differs between the rolls is the divider's ratio: the roll down from band 1 runs at N = 8 and its point is found at every corner, the roll up from band 14 at N = 16, where source stepping failed after singular-matrix warnings on nodes of cel_mmd and of the DCO's bank (the ff log of that check). The same ff deck with the ratio bits at 8 for the operating point, moved to 16 between 10 and 30 ps while pd still holds the ring parked, found its point by source stepping and gave 99.934 % with a starting window settled from 1 ns (hand run, 135 CPU s). Every switch run now takes its point at N = 8 this way (`RATIO_MOVE` in celbench/bandswitch.py, tests in tests/test_bandswitch.py), and the nodeset fallback is gone; a point that still fails is made again with ngspice's whole sequence. `signoff sim signoff/celtileclock.toml bandswitch --corner C` on d920759 with three workers a corner, the three corners at once: 99.934 / 99.978 / 99.907 % at tt / ss / ff, no run needed the fallback, 576 / 537 / 582 CPU s.
- A collapse that aborts the transient makes the next `resume` start a new run from 0. The bench fails on the "aborted" line and on an fb edge that comes before the arm time.

## Limits of the bench

- The sweep takes one period a code at 50 steps a period, so a roll step carries an error of about 0.1 point, with a bias of the same sign at every band. It serves to pick the band. The transient's own step is printed beside it.
- The loop's own action after the roll is left out: the word holds the landing code, and the raised ki, the kd step of the roll gear and the dither that follow a roll in cel_logic are not applied, nor is pbb's kp step. The architecture's budget gives them 0.3 % of the 3 %.
- The clock-to-output delay of the logic is one figure for every bit and corner. Only the skew between bits moves the result.
