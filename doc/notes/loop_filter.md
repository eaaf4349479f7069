# Loop filter and reference monitor

The integrator holds a band and a fine code with 8 fraction bits. Each fb cycle it moves by ki with the synchronised decision, by kf for each slip, and by the ramp filter's feed-forward at an N step. When fine leaves 16 to 239 the band moves by one and fine by that boundary's roll-over step. dith is the carry of a first-order accumulator of the new state's fraction, so fine and dith always describe the same code.

## Gains

| gain | register | reset | used |
|---|---|---|---|
| kp | GAIN | 3 | while locked is clear |
| kp_track | TRACK | 1 | while locked is set |
| ki | GAIN | 16 | always |
| kf | GAIN | 12 | always |

A larger kp damps the pull-in, but kp 3 in lock would triple the bang-bang limit cycle, so kp falls to kp_track at lock. Every event that needs a pull-in clears locked (a start, a new target, a loss of reference, a loss of lock), so the larger kp returns with no timer. cel_dco adds kp only while pbb is high, so the integrator is moved by the change of the mean drive (62/256 LSB a kp unit) on the edge that changes kp. ki 8 slipped 110 times in the band-edge drift on the resized DCO (LSB near 0.05 %), ki 16 none, and kf 20 slowed the cold start, so kf stays 12 (0.6 % of f a slip). The acquisition gear after a search or a loss of reference is described in doc/notes/acquisition.md, and the lock rule in doc/notes/lock_hold.md.

## Band roll-over

A bank line settles in about 0.5 ns against about 50 ps for a fine bit, so the outputs are sequenced so that the slowing half of a roll reaches the ring first:

| roll | rising edge of fb | falling edge of fb |
|---|---|---|
| down (band b to b - 1, fine 15 to about 176) | band b - 1, fine held, dith 0 | fine and dith of the new state |
| up (band b to b + 1, fine 240 to about 79) | band b + 1, fine and dith of the new state | nothing |

On a roll down the speeding half is fine, so it waits for the falling edge, two DCO periods later. On a roll up the speeding half is the band, and the bank holds for its own delay before it moves, so fine leads it at the ring although both leave on one edge. A retimed or routed band bit must therefore never reach the DCO well ahead of the fine bits (doc/notes/band_switch.md). Each fine and dith bit is the XOR of a rising-edge and a falling-edge flop, only one of which changes at an edge, so no bit glitches. In the closed-loop testbench (tests/rtl/tb_roll_loop.sv) a roll up costs 69 ps of phase and a roll down 13 to 14 ps against a cycle on the final word, where the earlier order cost 153 ps up.

## Roll-over table

The band step in fine LSBs differs from band to band, over the corners and with the direction (doc/notes/dco_range_and_rollover.md), so the filter keeps one step for each direction of each of the 15 boundaries. Every step starts at SHIFT, and every SHIFT write reloads all of them.

- At a roll the filter notes fine just after it. When the lock detector next completes a full lock window with no further roll, the distance fine has walked is the step's error, taken off a roll up's step or added to a roll down's.
- One correction is at most 32 LSB, and a step stays within 32 to 224 LSB. A new roll, an N step or an open loop cancels a pending correction, and a roll between a ramp step and the next full lock window is not learned (doc/notes/ramp_feed_forward.md).
- A learned step seeds the other direction of its boundary (13 LSB apart) and every down entry not yet set, so at most the first roll of a direction at a corner runs on SHIFT.
- The sums of the table below any band are registers, swept again one entry a cycle after a change, for the ramp filter (doc/notes/loop_logic_timing.md).

## First roll on an unlearned step

At the ss cold crossing a roll down on SHIFT 161 lands up to 26 LSB (1.3 %) fast, and at the ff hot, low supply crossing a roll up does the same. fb then walks ahead of the reference by about 50 ps a cycle. Once fb leads by more than its high time, the reference monitor reads an empty cycle, its detector reset pairs the edges the wrong way round, and the loop runs away fast. Every roll enters the acquisition gear at kd 4, and after a roll on a step still at SHIFT (a blind roll) four fb-led decisions in a row move the gear to kd 16 and one LSB a cycle. Rolls within 255 fb cycles of an N step never move back, because there the runs come from the step's residual. For 64 fb cycles after every roll the integrator also takes ki 64 when ki is lower, which walks a 12 LSB error off in about 48 cycles. With these, case_band_edges (every band up and down) and case_band_shuttle pass at tt and at both crossings with no slip (model, 8862ac0).

## Missing reference edges

cel_ref_count keeps a 6-bit Gray count of reference edges. The monitor samples it on the falling edge of fb and retimes it on the next rising edge, and an fb cycle whose count has not moved is empty.

| event | action |
|---|---|
| first empty cycle | integrator, kp and ramp held for that decision and the next; slips held |
| next cycle good, in lock | held slip dropped, rstb low for one fb cycle, four more cycles held |
| next cycle good, out of lock | held slip applied |
| second empty cycle in a row | ref_lost set, slips dropped, integrator, kp and ramp held |
| 16 good reference edges after a loss | ref_lost cleared, rstb low for one fb cycle, four more cycles held, then the loop resumes from the held code |

In lock a fb-faster slip leaves an empty cycle, so the lock detector ends lock at a second hold within 1,024 fb cycles. When fb runs below half the reference, one fb cycle can hold several ref-faster slips while the toggle shows only their parity, so for k reference edges in a cycle the monitor adds the even part of k - 1 to the toggle's slip. The ramp's slew count is held through a short freeze and restarts only after 8 held cycles, which only a loss of reference makes.
