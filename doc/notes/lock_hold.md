# Lock held in noise

The lock detector (rtl/cel_lock_detect.sv) declares lock after lock_window fb cycles with no slip and no run of more than 8 equal decisions. Once lock is set, it ends only on an event that a loop in lock cannot produce:

| criterion | threshold | reason |
|---|---|---|
| slip (ref-faster or fb-faster, from cel_pfd) | one slip | the phase has passed a whole reference period, while in lock it stays inside the limit cycle |
| loss of reference (ref_lost_now, the `drop` input) | the monitor's own rule, two fb cycles in a row without a reference edge | the loop is held and compares no phase |
| missing reference edge (the reference monitor begins to hold the loop, the `hold` input) | a second one within 1,024 fb cycles of the one before | in lock the monitor reads every fb cycle without a reference edge as a missing edge and drops its slip, so a fb-faster slip never reaches the slip input |
| integrator at the end of the range (pinned_top or pinned_bottom of cel_loop_filter, the top 4 fine LSBs of band 15 or the bottom 4 of band 0) | 256 fb cycles in a row | the integrator can follow no further and only kp holds the phase |

A reference that misses one edge keeps lock, as the specification asks. A DCO that steps faster in lock, however, gives a fb cycle without a reference edge every 1/error cycles or so (the first holds came 159, 94 and 21 fb cycles apart after steps of 0.5, 1 and 5 % at tt), and until 6a6645c the loop then ran away with lock held: the monitor's rearm paired the edges the wrong way round (doc/notes/loop_filter.md), fine rose from 163 to 201 after a 0.5 % step when it had to fall, and the decisions alternated, so no run grew (model, tt, on 3a53bf9 for 5 % and on f3a8ba5 for 0.5 to 10 %). Once lock falls, the monitor passes the next fb-faster slip to the integrator. None of the quiet, drift and roll-over cases has two holds in lock, and case_single_missing_edge has one.

Cycles held by the reference monitor neither count toward the 256 nor start that count again. The end-of-range count is about ten times the longest run of equal decisions that noise made in lock (28, below), so a lock point just short of the end region, which the limit cycle dips into for about a run at a time, keeps lock. Lock is also not declared while the integrator is in an end region. Without that, a loop parked there would lock after every lock window and lose lock 256 cycles later, and the unlocked count that raises cal_fail (512 cycles) would never finish.

## Runs of equal decisions

Until 5cdb16b a run whose integral movement passed 1.5 kp LSBs was taken as slewing and ended lock, which at kp 1 and ki 16 is a run of 29. In lock the decisions follow the DCO's flicker wander, so long runs come in clusters. The design review found runs of 23 to 25 over 1.11 M locked cycles at ss, -40 C, and the project's own ss runs had lost lock within 10,000 cycles in 2 of 7 parameter sets (pending row lock_drop_in_quiet_loop). Each such drop sets lock_lost and brings back the kp of GAIN. The long run below reached a run of 28 at the ss cold crossing, one short of the old limit.

We use no window rule on the integral code either. Such a rule would have to sit above the noise (0.31 to 0.44 LSB over 256 to 1,024 cycles) and above the fastest drift that the loop follows without a slip (case_warming_drift, 3 % in 20 us: 3.4 LSB over 256 cycles and 12.9 over 1,024), figures from the design review's model runs at tt and at ss, -40 C. A loop that follows a faster change without a slip still holds its phase within a reference period, and one that cannot follow it slips or, when fb runs fast, is held by the monitor again and again, so a rule above the drift would flag no loop that the slip and missing-edge rules miss.

## Tests

| test | what it checks |
|---|---|
| tests/rtl/tb_lock_detect.sv | with slip low: runs of 29 and 1,000 keep lock, 255 cycles in an end region keep it and the 256th in a row ends it, one free cycle starts the count again, held cycles pause it, no lock is declared in an end region, a hold begun 1,024 cycles after the last one's beginning ends lock and one begun 1,025 cycles after does not, and the drop input ends lock at once |
| case_lock_hold_2 to case_lock_hold_5 (blocks bench, every corner) | lock at N = 16 with the corner's DCO noise, one noise seed each, 25,000 reference cycles from lock each (100,000 in all); any lock drop, slip, ref_lost or model error fails, and so do parameters without DCO noise. Each prints its longest run of equal decisions and its longest stay in an end region against 256 |
| case_frequency_step (blocks bench, every corner) | the DCO steps 1 and 2 % faster and 2 % slower in lock, and lock must fall within 256 reference cycles of each step |
| case_range_end (blocks bench, every corner) | locked at band 15, fine 230, the DCO slows until the target lies 0.2 % past fine 255, and lock must fall within 320 fb cycles of the integrator's entry into the end region and not before it |
| case_warming_drift (blocks bench, every corner) | fails on any lock drop while the DCO drifts 3 % in 20 us, and when lock has not come before the drift |
| `make lock-hold PARAMS=FILE` | eight runs of 250,000 reference cycles (noise seeds 101 to 108) from FILE, the committed tt parameters by default, about 10 CPU minutes |

## Results

All runs are of the model with Verilator. The ss and ff parameters are the blocks bench's fits in `make wires` on 3a53bf9 at the estimated wire loads, and the ss cold crossing's are tests/cases/model_params_ss_cold.txt.

| run | parameters | revision | reference cycles held | longest run | drops and slips | CPU |
|---|---|---|---|---|---|---|
| `make lock-hold` | tt, model/params_tt.txt | f3a8ba5 | 2,006,920 | 20 | 0 | 613 s |
| `make lock-hold PARAMS=...` | ss | f3a8ba5 | 2,006,920 | 15 | 0 | 594 s |
| `python3 -m celbench.model --hold 2000000` | ss cold crossing | f3a8ba5 | 2,006,920 | 28 | 0 | 658 s |
| the same on the detector of 3a53bf9 | ss cold crossing | 3a53bf9 | 2,006,920 | 28 | 0 | 714 s |
| the same | ss cold crossing | ee558f1 | 2,006,920 | 28 | 0 | 649 s |
| `make lock-hold PARAMS=...` | ff | ee558f1 | 2,006,920 | 12 | 0 | 619 s |

f3a8ba5 lacks the missing-edge rule of 6a6645c. On ee558f1 the ss cold crossing gave the same runs as on f3a8ba5, because a quiet loop gives the monitor no hold. The long runs follow the same trajectories on both detectors, because no run reached 29 and the old detector then acts as the new one. So these seeds do not tell the two apart, and the unit bench is what holds the rule. At the ss cold crossing a run of 28 came once in 2 M cycles.

The blocks bench's cases (`python3 -m celbench.model --params FILE`) passed at tt, ss and ff on ee558f1, and all 28 again on 2eae9a3 (175, 180 and 200 CPU s with the build), with the longest runs of equal decisions in case_lock_hold at 15 to 18 (tt), 12 to 14 (ss) and 9 to 11 (ff). The four hold cases take 32 to 38 CPU s a corner, case_frequency_step about 1.5 s and case_range_end about 1 s. In case_range_end lock fell 264, 262 and 256 fb cycles after the integrator reached the end region at tt, ss and ff (270 at the ss cold crossing), with no slip. The detector of 3a53bf9 dropped it there too, after 235 cycles at tt and with no slip, so through its slewing rule.

In case_frequency_step lock fell 110, 59 and 56 reference cycles after the +1, +2 and -2 % steps at tt, and the same within one cycle at ss and ff. The relock after such a loss is slow, because a loss of lock does not start the acquisition gear and the phase circles for microseconds, as the cold start did before the gear. Lock came back 3.58 us after the -2 % step at tt and 3.46 us after the +1 % step at ff, and not within the 4 us left in the other runs. The case reports the relock and does not judge it.
