# First cases on the event-driven model

We ran the model's cases at tt from `model/params_tt.txt` (`make model PARAMS=model/params_tt.txt`), with the logic of this revision: band search, ramp filter, reference monitor and per-boundary roll-over shifts integrated into cel_logic. The gains are the register defaults (kp 1, ki 16, kf 12), as the bring-up driver writes them, except in the phase-step case, which uses the loop bench's gains (kp 3, ki 8).

| case | result at tt | figure at tt | figure at ss |
|---|---|---|---|
| ramp 8 to 16 and back, one step a microsecond | pass, 40 slips in the steps | shortest period 99.46 % | 99.32 % |
| cold start, N = 16 | no lock within 6 us | none | none |
| cold start, DCO 10 % high | no lock within 6 us | none | none |
| outage of 2 us in lock | flag and hold met, no lock within 3 us of the return | 5.0 periods, 0.044 % | 5.0 periods, 0.050 % |
| outage of 2 us in a ramp | pass | hold 0.81 % | 0.90 % |
| 10,000 locked cycles | pass | | |
| DCO drifting 3 % in 20 us | pass, lock dropped 5 times | | |
| one missing reference edge | pass (fails at ss: lock dropped) | | |
| every band edge crossed in lock | 21 slips, lock dropped 618 times | | |
| 20 ps phase step from the preset codes | pass | peak 18.1 ps | 16.9 ps |

The tt column comes from `model/params_tt.txt`; the ss column comes from the blocks bench's own fit at ss (`signoff sim signoff/celtileclock.toml blocks --corner ss`), run before the last change of the reference monitor, so its outage figures may move slightly.

## Phase acquisition at the register defaults

The cold start fails on phase, not on frequency. The band search lands on band 10 within 0.8 us, and the loop then circles the phase in a slow limit cycle of about plus or minus 650 ps with a period near 1.4 us, which shrinks by only about 5 % a half cycle. The proportional step at kp 1 is 0.48 fine LSB, while the integrator swings by about 11 LSBs over half a cycle at ki 16, so the loop is integral-dominated at large phase errors. The relock after an outage and after a new TARGET (lock falls at the write and does not return within 8 us) have the same cause.

With other gains the same cold start locks within the row: 2.64 us at kp 3 and ki 8, 2.27 us at kp 3 and ki 4, 2.45 us at kp 2 and ki 4, and 4.57 us at kp 3 and ki 16. The defaults in the register block and the driver, or a phase alignment at loop closure, must change before cold_lock can be met.

## Band edges

Drifting the DCO so that the locked loop rolls up through all 16 bands gives one slip at the first crossing of each boundary. The per-boundary shift is learned only after a boundary has been crossed once, and the reset shift of 184 LSBs leaves about 12 LSBs (about 1 %) at tt, where the band steps are 172 to 175 LSBs.

## Lock flag in steady drift and after a missing edge

The lock detector reads a run of more than 8 equal decisions as slewing. A DCO that drifts 3 % in 20 us keeps the loop locked with no slip, but lock drops 5 times, and while it follows the faster drift of the band-edge case it drops 618 times. At ss the freeze after one missing reference edge lets the phase move about 5 ps, and the run of 11 equal decisions that corrects it clears lock for 72 ns. Each drop sets the sticky lock_lost, so software sees a loss of lock that did not happen.

## Outage in a ramp

An outage in the middle of the ramp (from 3.5 us after the ramp starts, for 2 us) is flagged, n holds and the output stays within 0.81 % of its value before the outage, which is close to the 1 % row. The hold window includes the periods before the flag.

## Simulators

Verilator runs all cases in about 11 CPU seconds and Icarus in about 260. The figures agree between them except where the power-on state matters (Verilator starts every variable at 0), for example 26 against 21 slips in the band-edge case.
