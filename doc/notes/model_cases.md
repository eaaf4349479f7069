# First cases on the event-driven model

We ran the model's cases with the logic of this revision: band search, ramp filter, reference monitor and per-boundary roll-over shifts integrated into cel_logic. The gains are the register defaults (kp 1, ki 16, kf 12), as the bring-up driver writes them, except in the phase-step case, which uses the loop bench's gains (kp 3, ki 8).

| case | result at tt | figure at tt | result and figure at ss |
|---|---|---|---|
| ramp 8 to 16 and back, one step a microsecond | pass, 38 slips in the steps | shortest period 99.21 % | pass, 99.59 % |
| cold start, N = 16 | no lock within 6 us | none | no lock |
| cold start, DCO 10 % high | no lock within 6 us | none | no lock |
| outage of 2 us in lock | flag and hold met, no lock within 3 us of the return | 5.0 periods, 0.057 % | same, 5.0 periods, 0.034 % |
| outage of 2 us in a ramp | pass | hold 0.79 % | pass, 0.94 % |
| 10,000 locked cycles | pass | | pass |
| DCO drifting 3 % in 20 us | pass, lock dropped 8 times | | pass |
| one missing reference edge | lock dropped | | pass |
| every band edge crossed in lock | 24 slips, lock dropped 577 times | | 23 slips |
| 20 ps phase step from the preset codes | pass | peak 18.1 ps | pass, 19.7 ps |

Both columns come from the blocks bench's own fit (`signoff sim signoff/celtileclock.toml blocks --corner tt`, and the same at ss), which at tt gives the same parameters as `model/params_tt.txt`. The fitted bank settling is a delay of 225 ps and a time constant of 105 ps at tt (240 and 90 ps at ss).

## Phase acquisition at the register defaults

The cold start fails on phase, not on frequency. The band search lands on band 10 within 0.8 us, and the loop then circles the phase in a slow limit cycle of about plus or minus 650 ps with a period near 1.4 us, which shrinks by only about 5 % a half cycle. The proportional step at kp 1 is 0.48 fine LSB, while the integrator swings by about 11 LSBs over half a cycle at ki 16, so the loop is integral-dominated at large phase errors. The relock after an outage (no lock within 3 us of the return) has the same cause.

With other gains the same cold start locks within the row: 2.15 us at kp 3 and ki 8, 1.92 us at kp 3 and ki 4, 2.01 us at kp 2 and ki 4, and 2.85 us at kp 3 and ki 16. With the DCO 10 % high, even kp 3 with ki 8 or ki 4 has not locked after 8 us: the search ends on band 9 and the phase error is still 1.1 ns, closing by about 14 ps a cycle. The defaults in the register block and the driver, or a phase alignment at loop closure, must change before cold_lock can be met. The acquisition gear (doc/notes/acquisition.md) later met it without changing the register defaults.

## Band edges

Drifting the DCO so that the locked loop rolls up through all 16 bands gives one slip at the first crossing of each boundary. The per-boundary shift is learned only after a boundary has been crossed once, and the reset shift of 184 LSBs leaves about 12 LSBs (about 1 %) at tt, where the band steps are 172 to 175 LSBs.

## Lock flag in steady drift and after a missing edge

The lock detector reads a run of more than 8 equal decisions as slewing. A DCO that drifts 3 % in 20 us keeps the loop locked with no slip, but at tt lock drops 8 times, and while it follows the faster drift of the band-edge case it drops 577 times. After one missing reference edge the freeze lets the phase move about 5 ps, and the run of equal decisions that corrects it can clear lock for a few tens of nanoseconds (at tt with the fitted parameters, and at ss with the parameters of an earlier fit). Each drop sets the sticky lock_lost, so software sees a loss of lock that did not happen.

## Outage in a ramp

An outage in the middle of the ramp (from 3.5 us after the ramp starts, for 2 us) is flagged, n holds and the output stays within 0.79 % (tt) and 0.94 % (ss) of its value before the outage, which is close to the 1 % row. The hold window includes the periods before the flag.

## Simulators

Verilator runs all cases in about 40 CPU seconds. Icarus is about fifteen times slower (2.3 minutes for the 10,000-cycle case alone). The figures agree between them except where the power-on state matters (Verilator starts every variable at 0), for example the slip count of the band-edge case.
