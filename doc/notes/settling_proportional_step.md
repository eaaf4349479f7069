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

Not made yet. Either of these restores the damping, and each needs the blocks and loop benches at every corner again:

- Cut the kp units' pull with pbb low in cel_dco, so that kp_low_weight falls well below a tenth of kp_weight.
- Lower ki for a manual start (ki 8 locks at ss on the model by cycle 108), or let a manual start run the acquisition gear's last stages, which damp the same pull-in after a band search.

Until then lock_every_corner is missed at ss on the settling run.
