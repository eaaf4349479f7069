# Loop filter and reference monitor

The integrator holds a band and a fine code with 8 fraction bits. Each fb cycle it moves by ki with the synchronised decision, by kf for each slip, and by the ramp filter's feed-forward at an N step. When fine leaves 16 to 239 the band moves by one and fine by that boundary's roll-over step. The integrator may sit outside 0 to 255 for a few cycles after a large step, because it rolls one band a cycle; the DCO then gets fine clamped to the range. The filter also exposes a linear code (the sum of the roll-over steps below the band, plus fine and fraction) for the ramp filter.

## Band roll-over

A bank line settles in about 0.5 ns against about 50 ps for a fine bit, so a band and a fine change that leave on the same fb edge make short periods. The integrator state moves at once, but the outputs are sequenced so that the slowing half reaches the DCO first and the speeding half one fb cycle later:

| roll | first fb cycle | second fb cycle |
|---|---|---|
| down (band b to b - 1, fine 15 to about 199) | band b - 1, fine held | fine of the new state |
| up (band b to b + 1, fine 240 to about 56) | fine of the new state, band held | band b + 1 |

The word in between is never faster than either end, because its band and its fine are each no higher than those of one end. The dither bit is 0 in the held cycle of a roll down. tests/rtl/tb_loop_filter.sv checks the word sequence of both rolls and of a feed-forward step that needs two rolls.

The price is one fb cycle on a word about one band step slow. In the closed-loop testbench (tests/rtl/tb_roll_loop.sv, behavioural DCO with a 0.087 % LSB and band steps of 166 to 205 LSB, N = 16, kp 1, ki 16) every roll costs about 650 ps of phase. The loop takes it back without a slip, but the run of equal decisions clears locked for 240 to 270 fb cycles. Moving the speeding half to the falling edge of fb, two DCO periods after the rising edge, would cut the loss to about one eighth, if the bank settles within those two periods.

## Roll-over table

The band step in fine LSBs differs from band to band and over the corners (159 to 208 LSB in the blocks bench), so one shift leaves roll-over errors of a few percent. The filter keeps one step for each of the 15 band boundaries. Every step starts at SHIFT, and a SHIFT write reloads all of them.

A step is learned from the loop itself:

- At a roll across boundary b the filter notes the fine code just after the roll.
- When the lock detector next completes a full lock window with no further roll, the distance d that fine has walked since the roll is the error of that step. A roll up takes d off the step, and a roll down adds it.
- One correction is limited to 32 LSB, and a step is kept within 32 to 224 LSB, so a roll can never land outside the other roll threshold.
- A new roll, an N step, a freeze by the reference monitor or an open loop cancels a pending correction.

The bang-bang limit cycle leaves about 1 to 2 LSB of noise in each correction. Drift that continues between the roll and the end of the lock window also enters it, always in the sense that makes the step too small, because a drift causes the roll. tests/rtl/tb_loop_filter.sv checks a roll up with a walk of +10 LSB (step 184 to 174), a roll down with a walk of +50 LSB (bounded to +32), a correction cancelled by an N step and a SHIFT reload.

In the closed-loop testbench the DCO drifts by 7 % at 0.001 % a reference cycle, twice each way across the boundary between bands 8 and 9, whose true step is 172 LSB against SHIFT 184. The first crossing slips once and sets the step to 168, and the three later crossings leave it at 169 and 170 with no slip.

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
