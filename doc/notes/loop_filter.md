# Loop filter and reference monitor

The integrator holds a band and a fine code with 8 fraction bits. Each fb cycle it moves by ki with the synchronised decision, by kf for each slip, and by the ramp filter's feed-forward at an N step. When fine leaves 16 to 239 the band moves by one and fine by that boundary's roll-over step. The integrator may sit outside 0 to 255 for a few cycles after a large step, because it rolls one band a cycle; the DCO then gets fine clamped to the range. The filter also gives the ramp filter its band, its state and the roll-over table summed below any band, in registers swept again one entry a cycle after each change of the table.

## Acquisition and tracking gains

At the old defaults (kp 1, ki 16) the loop is integral-dominated at large phase errors, and after the band search it circles the phase for many microseconds. A larger kp with a smaller ki damps that cycle, but kp 3 also triples the bang-bang limit cycle in lock, about 1.05 ps of the 5 ps jitter row in the noise budget, while the DCO's own random walk needs far less. We therefore change kp at lock:

| gain | register | reset | used |
|---|---|---|---|
| kp | GAIN | 3 | while locked is clear |
| kp_track | TRACK | 1 | while locked is set |
| ki | GAIN | 8 | always |
| kf | GAIN | 12 | always |

Every event that needs a pull-in clears locked (a start, a new target, a loss of reference, a real loss of lock), so it brings back the larger kp with no timer. ki 8 gives 0.031 LSB a cycle, which covers the band-edge drift of the model (about 0.018 LSB a cycle). ki 4 locks the cold start at N = 16 in 1.92 us but the start with the DCO 10 % high only in 3.29 us, and ki 16 is underdamped at kp 3.

The cold start is still not settled. The model's cold-start case at tt (`make model PARAMS=model/params_tt.txt`) locks in 2.15 us, and in 2.60 us with the DCO 10 % high. The bring-up runs (`make bringup PROG=coldlock BRINGUP_ARGS="+target=16 +start_cycles=K"`, K from 0 to 15) take 1.94 to 5.54 us from the first write to the lock read, and about half of them exceed 3 us. At N = 8 (K from 0 to 7) they take 3.26 to 14.78 us, while N = 12 takes 2.42 to 2.66 us. The time depends on the phase at which the loop closes, and most of it is spent after the last slip, where up to a kf step of frequency error is left for ki to walk off. A kf of 8 gave 1.82 to 2.42 us at N = 16 and 3.86 to 7.82 us at N = 8 in the bring-up, but 3.22 us in the model's start with the DCO 10 % high, so we kept kf at 12.

cel_dco adds kp only while pbb is high, so the mean proportional drive is about half a kp unit a unit. At the handover from kp 3 to kp 1 that mean drops by about 0.48 LSB, as much as the tracking kp can take up. The integrator is moved by the difference (62/256 LSB a unit, half of the 0.48 LSB kp unit at tt) on the edge that changes kp, up at lock and down at a loss.

## Lock rule

Lock is declared after lock_window cycles with no slip and no run of more than 8 equal decisions, so a slewing loop is never declared locked. In lock, a run longer than 8 only restarts the window (which also delays learning the roll-over table). locked is cleared only by a slip, a loss of reference, a second missing reference edge within 1,024 cycles or 256 cycles in a row at the end of the range, and it is not declared while the integrator sits there. Runs of equal decisions in lock are not a loss, because the DCO's flicker wander makes them in a quiet loop (doc/notes/lock_hold.md).

## Band roll-over

A bank line settles in about 0.5 ns against about 50 ps for a fine bit, so a band and a fine change that leave on the same fb edge make short periods when the fast fine change is the speeding half. The integrator state moves at once, but the outputs are sequenced so that the slowing half reaches the ring first:

| roll | rising edge of fb | falling edge of fb |
|---|---|---|
| down (band b to b - 1, fine 15 to about 176) | band b - 1, fine held, dith 0 | fine and dith of the new state |
| up (band b to b + 1, fine 240 to about 79) | band b + 1, fine and dith of the new state | nothing |

On a roll down the speeding half is fine, which would act at once, so it waits for the falling edge, two DCO periods later because cel_mmd holds fb high for two periods. On a roll up the speeding half is the band itself. The bank removes capacitance only after its own delay and then settles with a time constant of 0.33 to 0.41 ns (blocks bench), most of it in the tail, so fine leads it at the ring although both leave on one edge. Every other change leaves whole on the rising edge. No word between the ends is faster than both, so the DCO never runs faster than the final word during a roll. Each output bit is the XOR of a rising-edge and a falling-edge flop, and only one of the two changes at an edge, so no bit glitches. band_gray has its own pair, and a roll changes exactly one of its bits. tests/rtl/tb_loop_filter.sv checks both words of each roll and of a feed-forward step that needs two rolls.

Note that the roll up now relies on the bank's delay for its order, so a retiming stage or a routed skew must never bring a band bit to the DCO ahead of the fine bits by a large part of that delay. The roll down keeps its two edges, so its order does not depend on the bank.

The price is the time the DCO spends on a word one band step slow. The closed-loop testbench (tests/rtl/tb_roll_loop.sv, Icarus) has a behavioural DCO with a 0.087 % LSB and band steps of 166 to 205 LSB (about 15 %), N = 16, fb high for 0.6 ns, and a band change that takes effect 0.5 ns after it leaves the logic. Its drift case prints the largest phase a roll costs against a cycle run wholly on the final word:

| roll | 9b3c07e, band of a roll up on the falling edge | f54fa6c and later, roll up whole on the rising edge |
|---|---|---|
| up | 153 ps | 69 ps |
| down | 14 ps | 13 to 14 ps |

The roll up used to pay the high time of fb and the bank's delay. It now pays the bank's delay alone, about 14 % of 0.5 ns in the testbench. The roll down pays the 0.1 ns between the bank taking effect and the falling edge. On the resized DCO the band step is about 7.5 % and the model's bank holds for 120 to 215 ps and then settles with 55 to 125 ps (the fits at tt, ss cold and ff hot), so the same arithmetic gives about 15 to 20 ps for a roll up against about 55 ps before. That is an estimate from the fitted numbers, not a measured figure.

We kept the order rather than adding a fine boost to repay the phase. A boost on the rising edge that ends at the falling edge overruns the bank whenever two DCO periods (0.5 to 1.0 ns over the range) outlast its delay, so the DCO runs fast by the boost. A boost in the next fb cycle needs about 16 LSB (0.8 %) for a whole cycle to repay 30 ps, and that comes straight off the ramp's period margin. Either trades period for phase.

## Roll-over table

The band step in fine LSBs differs from band to band and over the corners (159 to 208 LSB in the blocks bench), so one shift leaves roll-over errors of a few percent. It also differs with the direction: a roll up lands near the middle of fine and a roll down near its bottom, where the fine LSB is different, so the roll-up needs about 12 LSBs more shift than the roll-down (doc/notes/dco_range_and_rollover.md). The filter keeps one step for each direction of each of the 15 band boundaries. Every step starts at SHIFT, and a SHIFT write reloads all of them. The fb side used to reload only when the crossed value changed, so writing the loaded value again kept the learned steps. A bit of the control fields now toggles at every SHIFT write (once for any number of writes between two crossings), and the filter reloads at each toggle as well. tests/rtl/tb_roll_loop.sv writes SHIFT 161 after its drift has learned 171 and 173 for boundary 8, and both entries return to 161.

A step is learned from the loop itself:

- At a roll across boundary b the filter notes the fine code just after the roll.
- When the lock detector next completes a full lock window with no further roll, the distance d that fine has walked since the roll is the error of the step used. A roll up takes d off its step, and a roll down adds it to its own.
- One correction is limited to 32 LSB, and a step is kept within 32 to 224 LSB, so a roll can never land outside the other roll threshold.
- A new roll, an N step or an open loop cancels a pending correction. A freeze by the reference monitor does not, because the integrator does not move while frozen and the walked distance is still that of the roll.

A learned step also fills in entries that nothing else has set:

- The other direction of the same boundary takes the learned step less 13 LSB (a roll up) or plus 13 LSB (a roll down), until it is learned itself. The blocks bench gives a difference of 12 to 13 LSB at tt, 13 at ss cold and 9 to 11 at ff hot, low supply, nearly the same at every band.
- Every down entry that was neither learned nor seeded at its own boundary takes the latest down step learned or seeded anywhere, so a corner whose steps all lie far from SHIFT pays for that at one boundary only. Up entries are never filled this way, so an up entry always comes from a roll across its own boundary.

The bang-bang limit cycle leaves about 1 to 2 LSB of noise in each correction. Drift that continues between the roll and the end of the lock window also enters it, always in the sense that makes the step too small, because a drift causes the roll. tests/rtl/tb_loop_filter.sv checks a roll up with a walk of +10 LSB (up step 184 to 174, its down entry and the other down entries seeded to 161, the other up entries kept), a roll down on that seeded entry with a walk of +40 LSB (down step bounded to 161 + 32, the down entries of other boundaries following it, up step kept), a correction cancelled by an N step and a SHIFT reload of both tables.

In the closed-loop testbench the DCO drifts by 7 % at 0.001 % a reference cycle, twice each way across the boundary between bands 8 and 9, whose true step is 172 LSB against SHIFT 161. No crossing slips, and after the four crossings both entries hold 172. That testbench's DCO has the same step both ways, so its first roll down lands 13 LSB off on the seeded entry.

On the model, whose DCO is the fitted table with its real fine curve, case_band_shuttle drifts the DCO so that the locked loop crosses the boundary between bands 8 and 9 up and down three times (7 % in 16 us each way, about 0.45 % a microsecond). With one step a boundary the later crossings at tt left up to 2.0 ns of phase error, because each direction inherited the step the other had learned. With a step for each direction they leave at most 70 ps at tt, 50 ps at ss and 70 ps at ff, and no crossing slips (Verilator, parameter files of the clean-clone check of a18b7ed).

## First roll on an unlearned step

At the ss cold crossing (ss, 0.665 V, -40 C) the band steps are 148 to 155 LSB up and 135 to 142 LSB down, so a roll down on SHIFT 161 lands 19 to 26 LSB (0.9 to 1.3 %) fast. At the ff hot, low supply crossing the up steps are 172 to 187 LSB, and a roll up lands up to 26 LSB fast. With kd 4 and ki 64 after the roll, fb then walks ahead of the reference by about 50 ps a cycle for some 60 cycles.

The limit is not the half reference period. The reference monitor samples its Gray count on the falling edge of fb, two DCO periods (about 0.5 ns at N = 16) after the rising edge. Once fb leads by more than that, the ref edge of the cycle falls after the sample and the cycle reads as empty. The monitor holds the loop and pulses rstb, and the detector comes out of reset between the fb edge and the late ref edge, so it pairs that ref edge with the next fb edge and decides "ref led" from then on. The loop then drives the DCO faster until the model's period assertion fires (485 ps against 500 ps at N = 16). An intermediate revision of this change showed exactly that in case_band_edges at ss cold, after a roll down on SHIFT, and the slip of case_band_shuttle at ss cold in doc/corners.md followed the same kind of roll.

The logic now keeps fb well inside that margin:

- The loop filter flags a roll whose step is still at its SHIFT load (a blind roll). In the gear of a blind roll, four fb-led decisions in a row move the gear straight to kd 16 and ki 256 (one LSB a cycle), and the stages then advance as usual. Only fb-led runs count, because a roll that lands slow has the whole half reference period of margin, and a roll back after a slow landing made the learned step less accurate.
- Rolls within 255 fb cycles of an N step never move back. In the ramp the runs come from the step's residual, and kd 16 on top of the feed-forward gave a 96.96 % period at tt.
- A learned step seeds the other direction and the unset down entries (the roll-over table above), so at most the first roll of a direction at a corner is blind.

A roll back at every run of six equal decisions, without the blind and fb-led conditions, kept the gear at kd 8 to 16 from one roll to the next and left 140 to 290 ps after every roll at ss cold. A run of six at ff hot, low supply let the 26 LSB roll up reach 2.0 ns before kd 16 took hold.

case_band_edges now rolls through every band up and back down, and a down-first variant (`case_band_edges(..., down_first=True)`, in tests/test_model_ss_cold.py) makes every roll down a first crossing, starting on SHIFT. Figures are the largest phase error in the 200 reference cycles after each band change. They come from the model (Verilator), each case function of celbench.model run on its own from the parameter files below. The 9b3c07e columns use the logic and model of 9b3c07e with the case code of 8862ac0.

| case | figure | tt, 9b3c07e | tt, 8862ac0 | ss cold, 9b3c07e | ss cold, 8862ac0 | ff hot low, 9b3c07e | ff hot low, 8862ac0 |
|---|---|---|---|---|---|---|---|
| case_band_shuttle | first up, first down (ps) | 58, 124 | 144, 52 | 133, 1299 | 143, 71 | 1984, 259 | 301, 168 |
| case_band_shuttle | later crossings, worst (ps) | 57 | 43 | 207 | 58 | 158 | 71 |
| case_band_edges, up then down | worst up, worst down (ps) | 83, 286 | 158, 80 | 481, 1977, 8 slips | 457, 112 | 1990, 802 | 438, 264 |
| case_band_edges, down first | worst down, worst up (ps) | 353, 102 | 119, 43 | 1973, 400, 7 slips | 262, 61 | 799, 1992 | 799, 105 |
| case_ramp | shortest period | 99.20 % | 99.11 % | 99.18 % | 98.95 % | 99.07 % | 99.07 % |
| case_refloss_in_ramp | shortest period | 98.66 % | 98.71 % | 98.57 % | 98.70 % | 98.49 % | 97.84 % |

Every 8862ac0 entry passed with no slip and no model assertion. A phase error near 2 ns, as in the 9b3c07e runs at ff hot, is a whole half period, one step from a slip. The shortest ramp periods of 8862ac0 fall in the pull-in after an N step or after the outage's resume, on one band and with no roll, and move by a few tenths of a point with any change of the trajectory. The ff hot refloss_in_ramp figure (97.84 % against 98.49 %) lies in the acquisition gear's pull-in about 0.3 us after the reference returns. The parameter files are model/params_tt.txt and the fits of two blocks runs on the circuits of 9b3c07e: `signoff sim signoff/celtileclock.toml blocks -j 1 --corner ss --at vdd=0.665 --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/signoff/cross_ss_cold` (kept as tests/cases/model_params_ss_cold.txt) and the same with `--corner ff --at vdd=0.665 --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/signoff/cross_ff_hot_low_supply` (stopped after its fit, not kept). The model cases that those two blocks runs printed themselves were built while the logic was being changed and are not quoted.

The price is paid at tt, where a blind roll lands only 1 to 5 LSB fast and still moves the gear to kd 16 for a few stages: the first crossings of case_band_edges rose from at most 83 to at most 158 ps going up, and the shuttle's first roll up from 58 to 144 ps. Later crossings are not blind and stay near 40 to 70 ps.

The whole case plan (`python3 -m celbench.model --params FILE`, 8862ac0, Verilator) passed every case at tt (model/params_tt.txt, 116 CPU s) and at ss cold (tests/cases/model_params_ss_cold.txt, 104 CPU s). At ff hot, low supply every case passed except case_driver_order, whose slowest start (N = 12, target written 60 pclk cycles after cel_init) locked 3.27 us after the first call, over the 3 us row. The logic of 9b3c07e misses it there too, at 3.19 us. The slowest driver-order start at ss cold moved from 2.94 to 2.99 us.

The lock flag then still dropped at most rolls (45 to 158 times over the 30 rolls of case_band_edges), through the slewing-run rule while the gear walked the step off. Since that rule was removed (5cdb16b) the flag holds through all 30 rolls at tt (`python3 -m celbench.model --params model/params_tt.txt`, model).

## Raised ki after a roll

Until a boundary has been crossed once, its step is SHIFT, which leaves about 12 LSB (1 %) at tt. At ki 8 the integrator takes about 380 cycles to walk that off, and the phase slips on the way. For 64 fb cycles after every roll the integrator therefore takes ki 64 (a quarter LSB a cycle) when ki is lower, which walks 12 LSB off in about 48 cycles. Cycles held by the reference monitor do not count. The raise also acts at the rolls of a ramp step, where it makes the overshoot smaller, not larger: the shortest ramp period in the model at tt rises from 99.42 % to 99.75 %.

## Dither

dith is the carry of a first-order accumulator of the fraction. The fraction added is the one of the new integrator state, so fine and dith always describe the same code. In lock across an integer this keeps the code that reaches the DCO within one LSB of the state. The testbench has a known-answer case with ki = 64 around fine 100.75.

## Missing reference edges

cel_ref_count keeps a 6-bit Gray count of ref edges. The monitor samples it on the falling edge of fb, which in lock lies two DCO periods after the ref edge, and retimes it on the next rising edge. An fb cycle whose count has not moved is empty. The decision and the slip that an empty cycle spoils reach the integrator two and three fb edges later, and the monitor delays its flags to meet them.

| event | action |
|---|---|
| first empty cycle | integrator, kp and ramp held for that decision and the next; slips held |
| next cycle good, in lock | held slip dropped, rstb low for one fb cycle, four more cycles held |
| next cycle good, out of lock | held slip applied (an fb-faster slip while acquiring) |
| second empty cycle in a row | ref_lost set, slips dropped, integrator, kp and ramp held |
| 16 good ref edges after a loss | ref_lost cleared, rstb low for one fb cycle, four more cycles held, then the loop resumes from the held code and the ramp's slew count starts again |

The two counts that end on or before the fb edge that closes the loop are not judged. The count also misses the first two ref edges after reset, which release its reset synchroniser, so until it has moved once the monitor judges no cycle and drops every slip. A loop closed with no reference at all sets ref_lost after 16 fb cycles. The loop bench closes the loop about one fb cycle before its first reference edge, and this keeps that start free of holds.

rstb changes on the falling edge of fb, so the detector is released half an fb cycle away from the edges it pairs. The pulse clears cel_pfd's slip toggles as well, so the four cycles after it also drop slips. A real fb-faster slip leaves one empty cycle, and two in a row only if fb runs at twice the reference. The monitor does nothing while the loop is open. In the testbench, with a behavioural detector, ref_lost rises 4 reference periods after the first missing edge, and the loop resumes after 16 good edges.

## Several ref slips in one fb cycle

When fb runs below half the reference, one fb cycle can hold several ref-faster slips, and the slip toggle, sampled once a cycle, shows only their parity. The monitor reads the same Gray count through cel_ref_count's two rising-edge flops, which line up with the toggle's synchroniser. k ref edges in one fb cycle are k - 1 slips, so for k of 3 or more the even part of k - 1 is added to the toggle's slip. A toggle that falls within the detector's delay of an fb edge can still land in the next cycle, so in this regime a pair may be counted one cycle late or, rarely, twice; either only speeds the pull-in. With fb at 100 MHz against 250 MHz the testbench counts 150 slips applied for 150 made.

## Gains on the resized DCO

The gains above were chosen on the first DCO, whose fine LSB was about 0.087 % of f. The resized DCO has an LSB near 0.05 % and a kp unit of about 0.42 LSB, so the same register values give about half the integral rate and half the proportional step in hertz. With ki 8 the model at tt (parameters fitted by the blocks bench on the resized DCO) slipped 110 times in the band-edge drift and the ramp did not finish its way down. With ki 16 the band-edge drift passes with no slip, the ramp's shortest period is 99.60 % and the bandwidth is 12.2 MHz, so the reset value of ki is now 16. kf stays 12 (0.6 % of f a slip), because kf 20 slowed the cold start to 5.9 us.

The cold start is still over 3 us at tt (3.27 us at N = 16) and does not lock within 6 us with the DCO 10 % high. The proportional step is the limit: kp 3 is the largest the two kp bits give, and on the resized DCO it moves f by only about 0.063 %. Wider kp units in cel_dco are the next step.

The ramp filter's slew count used to restart at every cycle the reference monitor held. On a downward ramp every step acquires through fb-faster slips, each of which holds the loop for a cycle or two, so the count kept restarting and the ramp stalled at N = 10. The count is now held through a short freeze and restarts only once a freeze has lasted 8 cycles, which only a loss of reference does.
