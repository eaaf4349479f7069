# Blocks bench CPU and wall time

The blocks bench (`python3 -m celbench.blocks`) runs every simulation through one pool of `CELBENCH_WORKERS` threads, each run holding a core slot. The DCO sweep is a chain, because a band run's time step and windows follow the fine 0 frequency of the band below, times 1.02. Each band run halts ngspice at the end of its first window (`stop when`), writes that window's data and resumes. The bench reads fine 0 from it and queues the next band at once, so the chain needs no runs of its own. Every other run starts as soon as its inputs are in:

| run | starts |
|---|---|
| model build, detector fit, divider fit, band settling run, power-up | at once |
| band b of the sweep | when band b - 1 has passed its first window |
| bank settling pair at band 1, 8 or 14 | when the sweep holds both bands of the pair |
| noise budget (ISF, then four .noise decks) | when every band up to the one whose mid code reaches 4.0 GHz is in, and band 8 (kp) |
| model cases, the longest first | when the noise budget, the fits and the build are done |

The noise budget takes its band and fine from the bands in so far. Mid-code frequency rises with band, so no later band can lie nearer the target, and the bench fails if the whole sweep gives another point.

None of this changes a deck. The fine 0 read during a run is that run's own final figure (the bench prints the largest difference, 0 %), and the halt leaves the time points as they were, because the end of the first window is already a breakpoint of the fine sources (tests/test_first_window.py holds this against ngspice).

## Measurements

All runs are `signoff sim signoff/celtileclock.toml blocks --corner C -j 1` with `CELBENCH_WORKERS=2` and two core slots of our own, on a machine shared with other work. The CPU time of one and the same deck moved by up to 30 % between these runs with the other load (the band settling run took 23.5 s and 30.6 s), so the savings are also given in ngspice time points (`No. of Data Rows` in each log), which do not move with the load.

| corner, revision | what it holds | cpu_s | wall_s (2 workers) | dco_cpu_s | model_cpu_s |
|---|---|---|---|---|---|
| tt, 6a363a2 | before | 1631 | 880 | 943 | 688 |
| tt, a610321 | with the cuts below not kept | 1340 | 713 | 682 | 658 |
| tt, 3ddc26e | the same, less guard | 1316 | 718 | 674 | 642 |
| ss, 6a363a2 | before | 1727 | 1490 | 1005 | 722 |
| ss, d07f383 | with the cuts below not kept | 1191 | 710 | 590 | 601 |
| ss, 1baaf9c | kept | 1441 | 816 | 746 | 695 |
| ff, 6a363a2 (8 workers, from the integration's own run) | before | 1522 | 429 | 962 | 560 |

The ss run of 6a363a2 shared its two core slots with another bench for most of its time, so its wall time is long. The tt run of 3ddc26e shared them with hand runs of the model.

The fifteen short runs that the chain no longer needs took 161 s at tt (8573 time points), 166 s at ss and 178 s at ff. This is the CPU that 1baaf9c saves against 6a363a2, about 10 % of the bench. The ss run of 1baaf9c printed every figure of the ss run of 6a363a2 unchanged and wrote the same model parameter file, so every row at ss was met with the same figures (cold_lock 2.646 us, jitter 2.198 ps, model estimate from device noise). It falls short of the 6 minutes a corner aimed at. The cuts that would have made it up moved the model's parameters and were taken back, as below.

## Cuts measured and not kept

| change | revision | time points at tt | CPU at tt | why not kept |
|---|---|---|---|---|
| .noise at 8 points of the cycle, not 12 | 7acd47d | | 135 s to 85 s | moves the noise coefficients (white c -0.4 %, flicker b +1.6 % at tt) |
| power-up run at a 4 ps step, not 2 ps | a3444c7 | 4009 to 2010 | 82 s to 47 s | at ff the step collapsed at 2.09 ns ("Timestep too small", node xbias.pd_n) |
| half a period of guard after a fine change, not one | a610321 | band runs 38853 to 34939 | 680 s to 613 s | moves the table by up to 8e-5 and kp_weight by 0.2 % |
| no guard period after a fine change, except in the first window and the kp windows | 3ddc26e, d07f383 | band runs 38853 to 32275 (3ddc26e) | 680 s to 604 s | moves the table by up to 1.5e-4 and kp_weight by 0.5 % |
| one .noise deck a point | 43fde73 | | about 1 s more a deck | went with the 8 points |
| expecting each band at 1.05 times the band below's fine 0, not 1.02 | c15416d | band runs 0.2 to 0.9 % more | | more time points, not fewer |

Together the kept and the measured cuts take about 365 s off the bench at tt, at the CPU per time point of 6a363a2. The bench with all of them (d07f383) met every row at tt, and every row at ss but cold_lock, 5.666 us against 3 us (model). In the three starts of case_cold_lock_spread at N = 8 with the DCO 10 % fast, the loop locked at 2.08 us, dropped lock at 5.35 us while it sat at band 4, fine 63 to 64, and locked again at 5.69 us. case_locked_10k dropped lock once as well. The lock detector reads a run of more than 8 equal decisions as slewing (doc/notes/model_cases.md), and the DCO noise at ss (jitter 2.53 ps, model estimate from device noise) makes such a run now and then. The same bench on 6a363a2 met cold_lock at ss with 2.646 us. The model's cases on the ss parameters of d07f383 with one parameter moved (hand runs of `model.case_cold_lock_spread` and `model.case_locked` on d07f383's model) show how much the row rests on chance:

| ss parameters of d07f383 | cold_lock_spread | locked_10k |
|---|---|---|
| as fitted | 5.666 us, missed | lock dropped once |
| kp_weight x 0.99 | 2.206 us | pass |
| kp_weight x 0.995 | 2.158 us | lock dropped once |
| kp_weight x 1.005 | 2.142 us | pass |
| kp_weight x 1.01 | 2.182 us | pass |
| dco_white_c x 0.98 | 2.058 us | pass |
| dco_white_c x 1.02 | 2.058 us | pass |

A drop of lock in a locked loop at ss came in two of these seven parameter sets, and cold_lock rests on whether one falls after the first lock of a start. Any change that moves the fitted parameters by parts in ten thousand can put a start on such a drop or take it off, so the cuts above should come back once the lock detector no longer drops lock in a quiet loop at ss. That fix belongs to the logic and was not made here.

The model's jitter and bandwidth also move far more with small changes of the fitted parameters than through the cuts themselves. The model's cases on the tt parameters of 6a363a2 (hand runs of `model.case_jitter` and `model.case_bandwidth` on d07f383's model) gave:

| tt parameters | jitter_ps (model, estimate from device noise) | bandwidth_mhz (model) |
|---|---|---|
| 6a363a2 as fitted | 0.828 | 10.96 |
| with the noise coefficients of 8 points | 0.805 | 11.22 |
| with kp_weight 0.4183 | 0.794 | 13.28 |
| with kp_weight 0.4167 | 0.751 | 13.52 |
| a610321 as fitted | 1.023 | 11.27 |

The guard runs were hand runs of bands 3 and 12 at tt with the bench's header and cells (`dco.measure_codes` at the expected frequency of the bench's band runs on 6a363a2). Against one period of guard, half a period moved the window frequencies by 3e-5 to 8e-5, and none by up to 1.5e-4. The first window moved by 1.1e-4 at band 3 without its period, because the ring is still settling from pd there, and kp_weight moved by 1.4 % when the kp windows lost theirs (3ddc26e). A fine LSB is about 5e-4 of f.

## Wall time with 8 workers

This estimate schedules the per-run times of the runs above (2 workers, so each run's wall time is its CPU time) on 8 workers in the pool's order. On the run at ff of 6a363a2 it gives 418 s against the 429 s that run took with 8 workers, so it runs about 3 % short.

| revision | estimate at tt, 8 workers |
|---|---|
| 6a363a2 | 445 s |
| 1baaf9c (per-run times of 6a363a2, first-window times of a610321) | 361 s |
| d07f383 (per-run times of 3ddc26e) | 326 s |

On 6a363a2 the critical path was the chain of fifteen short runs (about 160 s), the last band run, then the ISF (130 s) and the .noise decks (35 s), the model build, which waited for the fits (37 s), and the band-edge case (45 s). The chain now runs inside the band runs and still takes about 150 s, but the noise budget starts when band 11 is in at tt (about 149 s), and the build and the fits run beside the sweep. The critical path is now the chain up to band 11, that band's run, the ISF (about 130 s), one .noise deck of three points (about 35 s) and case_band_edges (45 s), one model run that takes half of the cases' CPU.

## Not done

- The ISF run is the longest step of the critical path. Two decks of ten kicks each, side by side, would take some 60 s off the wall time for about 15 s more CPU, and the ISF would then come from two runs.
- One .noise deck a point would take some 25 s off the wall time. Each deck's operating point then starts from another guess, so the noise coefficients may not come out exactly as before, and that was not checked.
- case_band_edges follows one drift through every band and back in one run, so it cannot be split without changing what it judges.
- The bench with 1baaf9c was run at ss only. It was not run at tt or ff.
