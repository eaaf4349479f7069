# Band search choice and fine preset

The binary search of doc/notes/sequencer.md tests four bands at fine 128. The first three count fb cycles over 32 reference edges and the last over 64, each after four fb cycles for the bank to settle (2.14 ns at the ff, 0.665 V, 125 C crossing, against 4.7 ns at the fastest fb of 1.17 ns). The last count alone picks the band the loop closes on and the fine code it starts from:

| item | value |
|---|---|
| last count | 64 reference edges, one edge is 1.56 % of frequency |
| take the other band of the pair | last band off by 3 edges or more (about 3.9 %, half a band step) |
| fine preset | 128 - 32 x (fb cycles - reference edges), less 164 when moved up a band, plus 164 when moved down |
| preset limits | 48 to 208, 16 LSBs inside the capture stage's roll window |

32 LSBs an edge and 164 LSBs a band are the fine LSB (0.049 %) and band step (8 %) fitted at tt. A search whose last band is band 1 and too fast by 3 edges or more measures band 0 as a fifth step. The preset is used only for the closing, and an open loop rests at fine 128. Over 25 targets across two band steps in the sequencer testbench the loop closes at most 4.1 % off target, with the preset within 25 LSBs of the target's code (Icarus, 4fa1264).

## The miss

The old rule compared the 32-edge counts of the pair's two bands, taken in different steps, and kept the slower band on a tie. One edge is 3.1 %, so a tie can hide a 3 % difference in distance. At the ss, 0.665 V, -40 C crossing with N = 8 and the target written 60 pclk cycles after `cel_init`, it closed on band 1, where the target sits at fine 228, beyond the roll threshold of 224, against fine 74 on band 2. The capture stage took 0.908 us and the start 2.974 us. In tests/rtl/tb_cel_sequencer.sv a target 5.6 % above band 5 gives counts of 31 and 33 of 32, and the old rule closes on band 5 with band 6 3 % nearer.

The 3.158 us start at the ff, 0.665 V, 125 C crossing (N = 12, target 60 cycles after `cel_init`) is not a tie. The target lies at fine 214 on band 9 and fine 37 on band 10, 86 and 91 LSBs from mid-code. Its phases from the first call were search 1.542 us (enable at 0.855 us), capture 1.116 us, gear 0.440 us and lock 0.060 us. The loop closed on band 9, the integrator walked up to the roll threshold and rolled blind onto band 10. Either band leaves the capture stage a walk across most of half a band step at half an LSB a cycle, so only a fine preset shortens it. The new band choice with fine at 128 gave 3.166 us there.

## Figures

Cold lock is the slowest of the cold_lock row's 38 starts (`case_cold_lock`, `case_cold_lock_dco_high`, `case_cold_lock_spread`, `case_driver_order`), run through `celbench.model.Runner`. The old logic is the sequencer of 3a53bf9, the new one that of 4fa1264, both with the gear in the trace. The crossing parameters come from `signoff sim signoff/celtileclock.toml blocks` at the Makefile's CROSSING lines on the circuits of 3a53bf9, the corner ones from the blocks bench of the wire study with estimated loads (CELBENCH_WIRES=1).

| parameters | old | new | slowest new start, phases from its start |
|---|---|---|---|
| tt, model/params_tt.txt | 2.622 us | 2.786 us | N 8, driver: search 1.582, capture 0.588, gear 0.428, lock 0.188 us |
| tt, wire study | 2.522 us | 2.618 us | N 8, driver: search 1.377, capture 0.629, gear 0.488, lock 0.124 us |
| ss, wire study | 2.630 us | 2.850 us | N 16, driver: search 1.625, capture 0.637, gear 0.464, lock 0.124 us |
| ff, wire study | 2.858 us | 2.446 us | N 12, driver: search 1.598, capture 0.432, gear 0.412, lock 0.004 us |
| ss_cold crossing | 2.974 us | 2.718 us | N 16, driver: search 1.604, capture 0.610, gear 0.444, lock 0.060 us |
| ff_hot_low_supply crossing | 3.158 us | 2.698 us | N 12, driver: search 1.397, capture 0.729, gear 0.512, lock 0.060 us |
| ss_fast_passives crossing | 2.594 us | 2.774 us | N 16, driver: search 1.625, capture 0.625, gear 0.464, lock 0.060 us |
| ff_slow_passives crossing | 2.858 us | 2.594 us | N 12, driver: search 1.598, capture 0.568, gear 0.424, lock 0.004 us |

With the lock, restart and re-init repairs merged beside it (5dc8628), the model's cases from the same parameter files gave the same cold_lock figures at ss, ff and the ss_cold, ff_hot_low_supply and ss_fast_passives crossings (`python3 -m celbench.model --params FILE`). At tt and the ff_slow_passives crossing the second-target case then wrote 0.6 us after cal_done, after lock, and failed its own check that the write came while the loop acquired; it now writes at 0.1 and 0.3 us (doc/notes/model_cases.md).

At each crossing the new figure is also the cold_lock row of a blocks bench run there with the new logic (ss_cold on 42b3326, which differs from 4fa1264 only in the fine code of an open loop). Driver starts are timed from the first call, 160 ns after reset release, and their search includes up to 0.855 us before the target write. The search is 50 to 90 ns longer than before (32 more edges in the last count, and four fb cycles instead of eight edges of settling). Where the start error was already small, the capture stage's phase pull-in decides (0.06 to 0.8 us with the preset within 20 LSBs), so the slowest start at tt and ss came out 0.1 to 0.22 us later while the mean of the driver starts fell (tt 2.371 to 2.204 us, ss 2.303 to 2.263 us, ss_cold 2.300 to 2.183 us).
