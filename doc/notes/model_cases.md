# First cases on the event-driven model

We ran the model's cases at tt from `model/params_tt.txt` (`make model PARAMS=model/params_tt.txt`), with the logic of this revision: band search, ramp filter, reference monitor and per-boundary roll-over shifts integrated into cel_logic. The gains are the register defaults (kp 1, ki 16, kf 12), as the bring-up driver writes them, except in the phase-step case, which uses the loop bench's gains (kp 3, ki 8).

| case | result | figure |
|---|---|---|
| ramp 8 to 16 and back, one step a microsecond | pass, 40 slips in the steps | shortest period 99.46 % |
| cold start, N = 16 | no lock within 6 us | none |
| cold start, DCO 10 % high | no lock within 6 us | none |
| outage of 2 us in lock | flag and hold met, no lock within 3 us of the return | 5.0 periods, 0.030 % |
| outage of 2 us in a ramp | pass | hold 0.81 % |
| 10,000 locked cycles | pass | |
| DCO drifting 3 % in 20 us | pass | |
| one missing reference edge | pass | |
| every band edge crossed in lock | 21 slips | |
| 20 ps phase step from the preset codes | pass | peak 18.1 ps |

## Phase acquisition at the register defaults

The cold start fails on phase, not on frequency. The band search lands on band 10 within 0.8 us, and the loop then circles the phase in a slow limit cycle of about plus or minus 650 ps with a period near 1.4 us, which shrinks by only about 5 % a half cycle. The proportional step at kp 1 is 0.48 fine LSB, while the integrator swings by about 11 LSBs over half a cycle at ki 16, so the loop is integral-dominated at large phase errors. The relock after an outage and after a new TARGET (lock falls at the write and does not return within 8 us) have the same cause.

With other gains the same cold start locks within the row: 2.64 us at kp 3 and ki 8, 2.27 us at kp 3 and ki 4, 2.45 us at kp 2 and ki 4, and 4.57 us at kp 3 and ki 16. The defaults in the register block and the driver, or a phase alignment at loop closure, must change before cold_lock can be met.

## Band edges

Drifting the DCO so that the locked loop rolls up through all 16 bands gives one slip at the first crossing of each boundary. The per-boundary shift is learned only after a boundary has been crossed once, and the reset shift of 184 LSBs leaves about 12 LSBs (about 1 %) at tt, where the band steps are 172 to 175 LSBs.

## Outage in a ramp

An outage in the middle of the ramp (from 3.5 us after the ramp starts, for 2 us) is flagged, n holds and the output stays within 0.81 % of its value before the outage, which is close to the 1 % row. The hold window includes the periods before the flag.

## Simulators

Verilator runs all cases in about 11 CPU seconds and Icarus in about 260. The figures agree between them except where the power-on state matters (Verilator starts every variable at 0), for example 26 against 21 slips in the band-edge case.
