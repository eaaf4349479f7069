# Settling run with the measured proportional step

## The miss

The kp units of cel_dco still pull the ring up while pbb is low, by about a quarter of their pull with pbb high (`dco.kp_weights`):

| corner | kp_weight, pbb high (LSB a unit) | kp_low_weight, pbb low (LSB a unit) | proportional step at kp 3 (LSB) |
|---|---|---|---|
| tt | 0.500 | 0.131 | 1.11 |
| ss | 0.447 | 0.155 | 0.88 |
| ff | 0.531 | 0.109 | 1.27 |

The step that the loop sees is kp times the difference of the two weights. The settling run's behavioural DCO had the pull with pbb low folded into its table, because the open run that moves the table held kp at 3, and then added the whole kp_weight with pbb high. Its proportional step was therefore kp times kp_weight, 35 % too large at tt and 53 % at ss. The model has carried both weights since revision f614b84 and agrees with the transistors after a phase step.

With the open run at kp 0 and the behavioural DCO pulling by kp_low_weight with pbb low and kp_weight with pbb high, the settling run from a 50 ps phase error is underdamped (`signoff sim signoff/celtileclock.toml loop --corner C -j 1`, revision df1bb3d, schematic):

| corner | lock_cycles (at least 16) | first cycle with lock | largest overshoot |
|---|---|---|---|
| tt | 35 | 105 | +29.8 ps |
| ss | 0 | none in 140 cycles | +42.6 ps |
| ff | 41 (from the run's saved cycles, the bench stopped on its transistor run) | 99 | +36.2 ps |

On revision 7146672 the same rows read 67, 59 and 68. At ss the phase swings from -50 ps to +42.6 ps, back to -14.7 ps and up to +7 ps, and the lock detector sees runs of equal decisions too long for lock through all 140 cycles.

## Cross-check on the model

The model, from the parameters fitted by the same bench runs and started from the same codes with a 50 ps error, gives the same picture (scratch runs of `celbench.model` on the tt and ss fits of df1bb3d, kp 3, kf 12, 140 cycles):

| corner | kp_low_weight | ki | overshoot | first cycle with lock | cycles locked at the end |
|---|---|---|---|---|---|
| ss | measured | 16 | +33.9 ps | none | 0 |
| ss | measured | 12 | +27.5 ps | 123 | 17 |
| ss | measured | 8 | +19.6 ps | 108 | 32 |
| ss | 0 | 16 | +20.3 ps | 74 | 66 |
| tt | measured | 16 | +19.4 ps | 91 | 49 |
| tt | measured | 8 | +4.8 ps | 76 | 64 |
| tt | 0 | 16 | +14.3 ps | 68 | 72 |

So the earlier lock figures came from a proportional step that the transistors do not have.

## Fix

What damps the loop is the step itself, kp times the pull with pbb high less the pull with pbb low. We weighed three ways to restore it:

- Cut the pull with pbb low. Moving the pbb device to the top of the stack, next to out, left the units no pull with pbb low (-0.04 LSB a unit at tt, band 11), but the pull with pbb high fell to 0.11, so the step fell to 0.15 LSB a unit against 0.38. Three times the fins (3 and 6) brought the step to 0.65, with a pull of -0.21 with pbb low from the data devices' gate load that the enable switches (scratch runs of `dco.kp_weights`, tt, band 11).
- Lower ki or run the acquisition gear's last stages on a manual start: a change to the logic, its model and every bench of the logic, for a loop whose step still falls short.
- Make the step larger with the same stack. Shorter enable and pbb devices raise the pull with pbb high and lower the pull with pbb low, because the charge that the tail and foot take from out each cycle falls with their gate length.

We took the third. `dco.kp_weights` at the loop's bands, scratch runs on the netlist of 4d82f38 with the feet changed (fine LSBs a unit, pull with pbb high, pull with pbb low, step):

| feet | tt, band 11 | ss, band 14 | ff, band 9 |
|---|---|---|---|
| 100 nm (before) | 0.519, 0.138, 0.381 | 0.447, 0.155, 0.292 (loop bench) | 0.555, 0.138, 0.416 |
| 70 nm | 0.599, 0.112, 0.487 | 0.567, 0.142, 0.425 | 0.630, 0.115, 0.515 |
| 60 nm | 0.632, 0.102, 0.530 | 0.605, 0.133, 0.472 | 0.653, 0.105, 0.548 |

The step of 60 nm feet is 1.39, 1.62 and 1.32 times the old one at tt, ss and ff, and near or above the pull with pbb high that the settling run had taken for the whole step before (0.500, 0.447, 0.531), with which it had locked at every corner. cel_dco's kp feet are now 60 nm (cel_dco.sp). Their gates load pbb by 1.35 fF against 2.01 fF at 100 nm (charge on pbb's source over one edge, cel_dco running at band 11, fine 128, kp 3, tt, scratch), so the 6 fF that the detector decks and the settling run hang on pbb for them stays a bound from above.

The loop bench with the settling run's measured step, the judged model agreement and the 60 nm feet (clean-clone check of 0c18cf4, schematic for the runs, model for model_error_pct):

| figure | tt | ss | ff |
|---|---|---|---|
| pull with pbb high and low in the loop bench's fit (LSB a unit) | 0.609, 0.097 | 0.562, 0.123 | 0.633, 0.070 |
| lock_cycles (at least 16), cycles of the settling run | 33 of 102 | 33 of 117 | 33 of 99 |
| model_error_pct (at most 20 %), on the fit moved by the open run | 5.28 % | 11.18 % | 3.88 % |
| the same with the model moved onto the transistor run's last open fb period (diagnosis only) | 6.92 % | 1.99 % | 1.69 % |

The larger step also moves the model rows that the blocks bench fits (its kp_weight is the same difference, at band 8): the jitter-transfer bandwidth rose from 10.8 to 15.5 MHz at tt, and the jitter estimate fell from 0.82 to 0.69 ps (blocks bench, check of 0c18cf4, tt).

With the ck equivalent as the gates of a 20-fin NMOS and PMOS (doc/notes/ck_load_and_divider_range.md) the clean-clone check of f72ddb9 gave lock_cycles 33 at every corner (33 of 102, 128 and 96 cycles) and model_error_pct 5.10 / 11.73 / 1.08 %. Its diagnosis at ff read 405.96 %: the model moved by -0.02 LSB onto the transistor run's last open fb period drifted some 22 ps a cycle after the step, which the judged model, 0.02 LSB away, does not. The cause is not found yet (model_diagnosis_ff in signoff/pending).
