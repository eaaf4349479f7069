# Signs of the DCO controls through cel_analog

The loop bench scores lock_sign on the transistor run, but that run takes about 40 CPU minutes a corner, too long to rerun for a planted fault at every corner. The signs bench (`celbench/signs.py`, `make signs CORNER=tt`) checks the same class of error, a control bit inverted or dead between the logic and the DCO, in four short transistor runs of cel_analog.

The loop bench's own score was tried once against the same planted fault: with tests/faults/kp0_inverted.patch applied to a copy of revision f0ec081, `signoff sim signoff/celtileclock.toml loop --corner tt` gave sign_errors 2 (two proportional steps against the decision) and model_error_pct 28.1 %, so lock_sign and model_agreement both missed. That run took 37 CPU minutes, and it was not repeated at ss and ff.

## The run

cel_analog is simulated whole on transistors (bias, DCO, cel_mmd, cel_pfd, cel_outdiv and every kit buffer), at band 8 and N = 8 with gate_en low. Each logic input is driven through 1 kohm and 2 fF, which stand for the logic's own driver and wire, with 50 ps edges. The outputs into the logic carry a kit flip-flop pin and its wire, and clk_out carries 50 fF.

The reference runs at 1 GHz through 50 ohm. That is faster than fb at N = 8 for any DCO below 8 GHz, so after the first decision every decision of cel_pfd is ref led and pbb stays high. For the last window the logic's rstb is pulled low, which holds the detector in reset with pbb low. The bench reads pbb_d in every window and fails a step whose pbb was not held at the level the plan needs.

The control word changes one bit a window, and each step is judged against the window before it:

| step | change | expected |
|---|---|---|
| fine0 to fine6 up | fine 128, 129, 131, ... 255 | +1 to +64 LSB |
| fine7 down | fine 255 to 127 | -128 LSB |
| dith up | dith 0 to 1 | +1 LSB |
| kp0 up with pbb high | kp 0 to 1 | +1 kp unit |
| kp1 up with pbb high | kp 1 to 3 | +2 kp units |
| pbb down with kp 3, detector reset | rstb low | -3 kp units |

A step passes when it has the expected sign and lies between a quarter and four times its nominal size, taken as 0.05 % of f a fine LSB and 0.42 LSB a kp unit (the blocks bench at tt). The bench prints every window and step, `sign_failures` and its CPU time, and exits non-zero when a step fails. A reversed step prints "moved the DCO against the code".

## Four decks

The windows are cut into four decks that run side by side, four ngspice runs at a time, from one bias point. Each deck begins with the last window of the deck before it, held for the first window's 3 ns guard, so every step is judged within one deck. The cut is the one whose longest deck is shortest (`signs.split`):

| deck | windows | simulated |
|---|---|---|
| 1 | base to fine1 up | 16.3 ns |
| 2 | fine1 up to fine6 up | 16.6 ns |
| 3 | fine6 up to kp0 up | 18.1 ns |
| 4 | kp0 up to pbb down | 16.3 ns |

The single deck simulated 46.5 ns. The decks simulate 67.2 ns between them, so the CPU time rises by about half while the wall time falls to about a third (`make signs CORNER=tt`: 175 to 215 s of wall time, 663 to 804 CPU s with other runs on the machine, against 435 CPU s for the single deck in CI).

Deck 1 gives the same figures as the single deck. Against the single deck of the last CI run, the other steps moved by at most 0.10 of nominal (fine3, 1.01 to 0.91), except kp0, which moved from 1.02 to 1.41. A step in decks 2 to 4 follows that deck's start rather than the whole sequence before it. The two-period windows of fine2 to fine6 also see cel_mmd's period alternation at another phase. For scale, the single deck with only its time step cut from 1/80 to 1/100 of a period at 3.6 GHz moved kp0 from 1.02 to 1.29 and dith from 1.08 to 1.00. Every step stays well inside a quarter to four times nominal, and the kp0 fault still reads -0.0302 % (-1.44 of nominal) against -0.0315 % (-1.50) from the single deck.

## Measurement

- Single DCO periods alternate by about 0.2 % at tt, most likely because cel_mmd loads ck differently from one period to the next. A window around a step under four LSBs is therefore measured over exactly eight DCO periods, one fb cycle. The larger fine steps use two periods.
- In cel_analog one pd parks both the bias and the ring for the operating point. Left alone, the bias then charges the header's gate for some 10 ns, and in the first version of the bench the ring was still 0.2 % slow 8 ns after pd fell. The bench now takes vbp from an operating point of cel_bias alone with pd low and starts the run there with `.ic`. The ring is then within 0.005 % of its final frequency about 4 ns after pd falls, and the first window is measured from 4 ns.
- The time step is held to 1/80 of a period at 3.6 GHz, as in the blocks bench's fine sweep.

## Results

The clean design passes every step at every corner (`make signs CORNER=C` on revision d4800cd, schematic):

| corner | steps met | smallest and largest share of nominal | CPU |
|---|---|---|---|
| tt | 12 of 12 | 0.88 to 1.22 | 412 s |
| ss | 12 of 12 | 0.73 to 1.00 | 413 s |
| ff | 12 of 12 | 0.87 to 1.59 | 416 s |

Three faults of this class were planted at tt on the same revision, each an inverter of two FinFETs in cel_analog:

| inverted | failed steps | the reversed step |
|---|---|---|
| kp0, after its buffer (`tests/faults/kp0_inverted.patch`) | kp0 up | -0.0315 %, -1.50 of nominal |
| fine0, after its buffer | fine0 up | -0.0508 %, -1.02 of nominal |
| pbb, between cel_pfd and the DCO | kp1 up (0.08 of nominal), pbb down | +0.0616 %, -0.98 of nominal |

The kp0 figure comes from the fault check itself (`signoff run --only faults` with fault_circuit_bench alone), which ran the clean and the planted copy in 920 s.

The fault check now runs only the kp and pbb steps, as the bench signs_kp (`make signs SIGNS_BENCH=signs_kp`, `python3 -m celbench.signs --proportional`): one deck from the dith window through kp0 up, kp1 up and pbb down. On revision 28e2a42 at tt it took 238 CPU s on the clean design, with every step met (kp0 1.11, kp1 1.21 and pbb 0.91 of nominal), and 279 CPU s with tests/faults/kp0_inverted.patch applied to a copy, where it failed with "kp0 up with pbb high moved the DCO against the code". The whole bench takes 11 to 14 CPU minutes, so the fault costs about a third of what it did.

## The detector after the reference stops

The first version of the bench turned pbb low by stopping the reference, after which the detector should make an fb-led decision at the second fb edge. At tt and ss pbb fell within about two fb periods of the last reference edge (at ss 5.96 ns after it, with fb periods of 3.17 ns). At ff (0.735 V, -40 C) pbb never fell. A run of 24 ns at ff that saved the detector's nodes showed why: on each of the six fb edges after the reference stopped, fb_set rose to about 0.3 V and fell back, because the fb latch's armed node (fb_armed, held near 0.63 V by the ratio of its pull-up stack and its keeper) discharged before the set completed. On the last fb edge before the stop, with the ref latch already set, the same latch did set.

We did not look further. A latch that cannot set on a lone fb edge could make no fb-led decision at ff, while the loop bench at ff counts decision changes, so the condition may belong to this stimulus (fb at 450 MHz after a 1 GHz reference). It is worth a run of cel_pfd alone at ff with fb leading by a few tens of picoseconds. The bench now resets the detector through rstb, so its result does not depend on this.

## kp with pbb low

kp still moves the DCO with pbb low. In the first version of the bench, with eight-period windows, switching kp from 3 to 0 with pbb low moved the DCO by -0.26 to -0.42 LSB at tt, about a quarter of the same change with pbb high. The likely cause is that an enabled kp slice joins its foot node to the data device's tail whatever pbb does, which adds load that the ring charges every cycle. The bench no longer has that step. The fault with pbb inverted shows the same effect from the other side: its kp0 step, taken with the DCO's pbb low, still measured 0.34 of nominal.
