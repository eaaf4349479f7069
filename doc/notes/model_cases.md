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

Runs of equal decisions no longer end lock (doc/notes/lock_hold.md). With the old slewing-run rule, a DCO that drifted 3 % in 20 us kept the loop locked with no slip, but lock dropped 8 times at tt, 577 times while the loop followed the faster drift of the band-edge case, and for a few tens of nanoseconds after one missing reference edge, each drop setting the sticky lock_lost. case_warming_drift now fails on any drop, and case_single_missing_edge requires lock held through its one missing edge.

## Outage in a ramp

An outage in the middle of the ramp (from 3.5 us after the ramp starts, for 2 us) is flagged, n holds and the output stays within 0.79 % (tt) and 0.94 % (ss) of its value before the outage, which is close to the 1 % row. The hold window includes the periods before the flag.

## Simulators

Verilator runs all cases in about 40 CPU seconds. Icarus is about fifteen times slower (2.3 minutes for the 10,000-cycle case alone). The figures agree between them except where the power-on state matters (Verilator starts every variable at 0), for example the slip count of the band-edge case.

## Starts in the driver's order

The model's testbench replays the bus transfers of `sw/cel.c` at 100 MHz from the bring-up harness's program start, 16 pclk cycles after reset release: cel_init's eight transfers, a wait of 3 to 60 pclk cycles, cel_set_target's six and then cel_wait_lock's polls. A test holds the replayed transfers to those of the compiled driver (`tests/test_model_driver_order.py`). We replay rather than run the driver through the harness because the harness writes no edge trace and would cost a second Verilator build at every corner. Lock in these starts is timed from the first driver call, because the time from reset release to that call belongs to the software that boots the tile, while the delay between cel_init and the target, which the driver's order used to turn into a second search, stays inside the figure.

We met these failures on the way:

- cel_init set enable at once, so a target written a few pclk cycles later arrived during the band search. The sequencer did not see it, a count window mixed two moduli, and the loop closed on a far band. The driver now leaves enable to the first accepted cel_set_target, or to cel_wait_lock when no target follows, and the logic also restarts the search on a TARGET write for software that writes the registers directly.
- cel_wait_lock counted only its waits, so on the harness each 0.1 us poll cost 0.12 us of bus time and a timeout ran 20 % long. The timeout now counts the bus cycles of the wait's own transfers (`t.access_cycles`, 2 for APB without wait states), and a wait of 20 us on the harness ends between 20.0 and 20.2 us (`tests/test_driver_harness.py`).
- The period assertion was armed only by the testbench's `bound` command, so no bring-up run could fail on a short period. `cel_model_checks` now holds every period from the first lock against 97 % of the settled period at the faster end of the last step, and the harness fails on the model's error count (`tests/cases/short_output_period.patch` shows a bring-up run failing on it).
- The testbench changed the bus on the rising edge of pclk that the register block samples, and Verilator took a TARGET write with the data of the read that followed it (TARGET read back 0 after a write of 16). The testbench now moves the bus by delays from the falling edge, as the harness does.
- gate_mode reset to 0, so the gate opened at reset release and stayed open until cel_init's CONTROL write with gate_mode 1 had crossed. The tile got the reset code's clock (band 8, fine 128) for about 0.32 us before the search, which at tt was 64.2 % of the settled period at N = 8 (case_driver_gate and case_driver_order failed at every corner on 61ce857). gate_mode now resets to 1 (`rtl/cel_common_pkg.sv`, and the default of cel_logic's RESET_GATE_MODE), so the gate stays closed from reset release until the first lock. With that, case_driver_gate and case_driver_order pass on the committed tt parameters with no output edge before lock and 99.93 % as the shortest period (logic bench on the integration of the start, logic and detector changes).

The blocks bench runs the three cases at every corner on its own fit (`CELBENCH_WORKERS=2 signoff sim signoff/celtileclock.toml blocks --corner C` on 61ce857, model). Every case checks every output period from the first output edge against the settled period at its target, and the cold_lock row takes the slowest driver-order start with the other cold starts.

| case | figure | tt | ss | ff |
|---|---|---|---|---|
| driver order (fails on the periods before the start) | slowest lock after the first call | 2.61 us (N = 8, 60 cycles) | 2.59 us (N = 8, 60 cycles) | 2.70 us (N = 16, 60 cycles) |
| | cel_wait_lock sees lock, latest | 2.72 us | 2.69 us | 2.81 us |
| | cold_lock row | 2.61 us | 2.59 us | 2.70 us |
| gate (fails on the edges before the start) | output edges before lock, each N, all before the start | 496 | 400 | 568 |
| | shortest period from the first edge, N = 8 | 64.2 % | 79.3 % | 56.2 % |
| | shortest period from the first edge, N = 12 | 96.3 % | above 97 % | 84.3 % |
| | shortest period after lock | 99.93 % | 99.93 % | 99.93 % |
| unreachable target (passes) | cal_fail read after the first call | 2.05 us (DCO x0.6818) | 2.05 us (DCO x0.8754) | 2.05 us (DCO x0.5665) |

The same cases at the committed tt parameters (`make model PARAMS=model/params_tt.txt`) give the tt column. Both failing cases also fail the logic bench, which runs every model case (`signoff sim signoff/celtileclock.toml logic` on 61ce857, row logic_bench, two cases missed).

The compiled driver returns CEL_ERR_CAL_FAIL on the same start through the bring-up harness (`make bringup PROG=coldlock` with `+dco_scale`, in `tests/test_driver_bringup.py`).

Moving the testbench's bus to 100 MHz and the harness's timing alone moved case_bandwidth at tt from 10.5 to 12.4 MHz and case_jitter from 0.92 to 0.74 ps (the same command on 12e656e and on a526618), because the loop closes at another phase and the noise draws fall on other edges. One run's bandwidth figure can therefore move by about 20 % with the start alone.

## Ramps back and writes during a ramp

The ramp row takes the worst of six cases, and each judges every output period from the first output edge and requires lock within 3 us of its last step (RAMP_LOCK_US, the cold-start time, since the loop already sits on a settled band), with no drop afterwards:

- case_ramp: a locked start at N = 8, up to 16 and back at 1 us a step.
- case_ramp_back_1us and case_ramp_back_10us: a cold lock at 16 with the band search, down to 8, lock there, and back to 16 at 1 and at 10 us a step (SLEW 250 and 2500).
- case_ramp_reversal: from a cold lock at 16 down to 12, up to 14, down to 11 and up to 16, each turn half a step after arriving.
- case_ramp_slew_write: down at 1 us a step, SLEW 500 written at 11, target 16 written at 9, then up at 2 us a step.
- case_ramp_gain_write: the 1 us ramp back with GAIN (kp 2, ki 8, kf 8) written halfway down and the reset word halfway up.

The cold-lock starts keep gate_mode 1, so the gate stays closed through the band search. On the logic of d7ad21a the ten-microsecond ramp back missed the row at every corner (down to 91.67 % at ff), and the SLEW and GAIN writes missed it at ff; the figures on the repaired logic are in doc/notes/ramp_feed_forward.md. The five cases add about 8 CPU seconds a corner.

## Later starts in the driver's order

Two more cases replay driver programs past the cold start, and both take part in the cold_lock row, timed from the write or call that begins the new start.

- case_second_target: `cel_init`, `cel_set_target(N1)`, STATUS read until cal_done and, 0.1 or 0.3 us later, `cel_set_target(N2)`, for 8 then 16 and 16 then 8. The case checks that the write came while the loop acquired (closed, no lock yet), that lock came within 3 us of the second TARGET write, that no output edge came before it and that every output period from the first edge is at least 97 % of the settled one at N2. The later write was 0.6 us after cal_done until the band search started the loop on the fine code of its last count (5dc8628). The loop then locked sooner, so at tt (model/params_tt.txt) and at the ff slow-passives crossing the write of 8 then 16 at 0.6 us came after lock, the case reported that its write had not come while the loop acquired, and the write became a ramp that did not lock within the run. At 0.3 us every start of the case wrote while the loop acquired and locked within 1.16 to 2.01 us at tt, ss, ff and the four crossings (model, fitted parameters of `make wires` on 3a53bf9 and of the blocks bench at each crossing on the circuits of 3a53bf9, logic of 5dc8628).
- case_reinit: a cold start at 16, then `cel_init` while locked (then `cel_wait_lock` alone), 1.5 us into a ramp to 8 (then `cel_set_target(8)`) and 0.4 us into the band search (then `cel_set_target(12)`). Each must lock within 3 us of the start of `cel_init`. The output periods after the call are judged against the faster of the call's N and the target.

`cel_init` now reads STATUS until stopped sets, so the testbench takes a `poll` command, which repeats the read and moves every later line of the script by the extra reads. The replayed transfers are held to those of the compiled driver with a logging bus that answers the stop at once (`tests/test_model_driver_order.py`).

Before these changes the second target became a ramp of eight steps at one step a microsecond with the gate shut. With the sequencer of 3a53bf9 none of the four starts of case_second_target had locked 4.16 us after the second write at tt, when the runs ended with n at 12 halfway through the ramp and no slip, and the design review's re-initialisations took 3.0 to 3.24 us with the fixed microsecond of waiting.

| case | tt | ss | ff |
|---|---|---|---|
| second target, slowest lock after the write | 1.919 us (8 then 16, 0.1 us) | 1.859 us (16 then 8, 0.1 us) | 2.015 us (8 then 16, 0.1 us) |
| re-init while locked | 2.038 us | 2.126 us | 1.878 us |
| re-init in a ramp | 1.974 us | 1.942 us | 2.282 us |
| re-init in the search | 2.610 us | 2.410 us | 1.878 us |
| stop read back after the call began | 120 ns | 120 ns | 120 ns |
| case_ramp slips after lock | 0 | 0 | 0 |

The tt column comes from `python3 -m celbench.model --params model/params_tt.txt` on 755315f, and the ss and ff columns from the same command with the parameter files that the blocks bench fitted in `make wires` at single wire loads on 3a53bf9. case_ramp now fails on a slip after its ramp starts, because with the feed-forward sized from the fitted LSB a ramp from lock needs none. The ramp with an outage only counts its slips, since the pull-in after the reference returns may slip. The two new cases add about 3 CPU seconds a corner (1.1 to 1.6 s and 1.2 to 1.7 s over tt, ss and ff, Verilator). Every other case still passes at the three corners.
