# Blocks bench CPU and wall time

The blocks bench (`python3 -m celbench.blocks`) runs every simulation through one pool of `CELBENCH_WORKERS` threads, each run holding a core slot. The DCO sweep is a chain, because a band run's step and windows follow the fine 0 frequency of the band below. Each band run halts at the end of its first window, writes that window and resumes, so the next band is queued at once and the chain needs no runs of its own. Every other run starts as soon as its inputs are in:

| run | starts |
|---|---|
| model build, detector fit, divider fit, band settling run, power-up | at once |
| band b of the sweep | when band b - 1 has passed its first window |
| bank settling pair at band 1, 8 or 14 | when the sweep holds both bands of the pair |
| noise budget (ISF, then four .noise decks) | when every band up to the one whose mid code reaches 4.0 GHz is in, and band 8 |
| model cases, the longest first | when the noise budget, the fits and the build are done |

None of this changes a deck. The fine 0 read during a run is that run's own final figure, and the halt leaves the time points as they were, because the end of the first window is already a breakpoint of the fine sources (tests/test_first_window.py). The chain saved the fifteen short runs that found fine 0 before (161 to 178 CPU s a corner, about 10 % of the bench, 1baaf9c against 6a363a2), with every figure at ss unchanged.

## Latest figures

In the quiet clean-clone check of ffb0e59 the bench took 1716, 1731 and 1772 CPU s at tt, ss and ff, of which the DCO part took 721 to 824 s and the model fits and cases 948 to 1010 s, against the 12 CPU minutes a corner of the budget. Every bench took about twice its CPU of the check of 3320f95 on that machine (doc/notes/ci_time.md). The model's cases alone take about 3 CPU minutes a corner, the four lock-hold cases 32 to 38 s of it.

## Cuts measured and not kept

| change | revision | CPU at tt | why not kept |
|---|---|---|---|
| .noise at 8 points of the cycle, not 12 | 7acd47d | 135 s to 85 s | moves the noise coefficients (white -0.4 %, flicker +1.6 %) |
| power-up run at a 4 ps step, not 2 ps | a3444c7 | 82 s to 47 s | collapsed the time step at ff (node xbias.pd_n) |
| half a period of guard after a fine change, not one | a610321 | 680 s to 613 s | moves the table by up to 8e-5 and kp_weight by 0.2 % |
| no guard after a fine change, except in the first window and the kp windows | 3ddc26e, d07f383 | 680 s to 604 s | moves the table by up to 1.5e-4 and kp_weight by 0.5 % |

The guard cuts were judged on more than their own error. With all of them (d07f383) cold_lock at ss read 5.666 us, because a start dropped lock after its first lock, and case_locked_10k dropped lock as well. Moving kp_weight or the white-noise coefficient by parts in a thousand put such a drop on or off a start (two of seven parameter sets dropped lock). The drops came from the lock detector's rule on runs of equal decisions, which is gone since 5cdb16b (doc/notes/lock_hold.md), so the guard cuts can be tried again on their own merit. The model's jitter and bandwidth also move more with small changes of kp_weight (0.75 to 0.83 ps and 11.0 to 13.5 MHz at tt with kp_weight as fitted on 6a363a2 and set to 0.4183 and 0.4167) than through the cuts themselves.

## Wall time

A schedule of the per-run CPU times on 8 workers in the pool's order, checked against an ff run of 6a363a2 with 8 workers (418 s against 429 s), gives about 360 s at tt with the kept chain. In CI the three corners and the other benches share the 8 core slots, so the bench's wall time there is set by the slots, not by the pool.
