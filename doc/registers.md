# Registers

The loop logic has a small APB register block clocked by pclk. Every register is a 32-bit word at a word-aligned byte offset, and the low two address bits are ignored. Unused bits read as 0 and writes to them are dropped.

The bus timings in this project assume a pclk of 100 MHz, the bring-up harness's default. A transfer takes a setup and an access cycle with no wait states (20 ns), and the model's testbench makes its transfers the same way.

Control fields reach the fb domain through a request and acknowledge handshake. Writes never stall the bus. After a write to CONTROL, TARGET, SLEW, GAIN, LOCK, SHIFT, CODE or TRACK the whole set of control fields crosses as soon as the handshake is free, so a burst of writes arrives in at most two crossings of a few fb cycles each. The fields take effect only while fb runs. Status comes back through two-flop synchronisers, and CODE and n_now are copied as one word by a second handshake, so they trail the loop by a few cycles.

## Map

| offset | name | access | bits | field | reset |
|---|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0 | enable | 0 |
| | | | 1 | manual | 0 |
| | | | 2 | gate_mode | 1 |
| 0x04 | TARGET | RW | 4:0 | target_n | 8 |
| 0x08 | SLEW | RW | 15:0 | slew, fb cycles a ramp step | 250 |
| 0x0C | GAIN | RW | 1:0 | kp until lock, units of proportional drive | 3 |
| | | | 15:8 | ki, 1/256 fine LSB a cycle | 16 |
| | | | 23:16 | kf, fine LSBs a slip | 12 |
| 0x10 | LOCK | RW | 7:0 | lock_window, fb cycles | 64 |
| 0x14 | SHIFT | RW | 7:0 | shift, starting fine LSBs a band step | 161 |
| 0x18 | CODE | RW | 3:0 | band: preset on write, applied band on read | 8 |
| | | | 15:8 | fine: preset on write, applied fine on read | 128 |
| 0x1C | STATUS | R, W1C | 0 | locked | 0 |
| | | | 1 | lock_lost, sticky, write 1 to clear | 0 |
| | | | 2 | ref_lost, sticky, write 1 to clear | 0 |
| | | | 3 | cal_done | 0 |
| | | | 4 | cal_fail | 0 |
| | | | 5 | bad_target | 0 |
| | | | 6 | ref_lost_now, live | 0 |
| | | | 7 | stopped, live | 0 |
| | | | 12:8 | n_now | 8 |
| 0x20 | TRACK | RW | 1:0 | kp_track, kp in lock | 1 |

## Writes that are refused

A write of a TARGET value outside 8 to 16 leaves target_n unchanged, sets bad_target and ends with pslverr. The next accepted TARGET write clears bad_target. A LOCK value below 8 or above 255 is refused the same way but sets no flag. An access to an offset outside the map reads 0 and ends with pslverr.

## Fields

- enable and manual start the sequencer. With both set, the loop closes on the band and fine of CODE at the next fb edge. With enable alone the band search runs and the loop closes on the band and fine code that its last count points to (doc/notes/band_search.md). cal_done is set once the loop closes and clears when it opens again.
- cal_fail is set when the search finds the target outside every band, when a search phase gets no reference, when the closed loop sits at the end of the range without lock, and when the DCO stops while enable is set. The end of the range is the top 4 fine LSBs of band 15 or the bottom 4 of band 0. A loop that stays there unlocked for a lock window and slips twice toward that end meanwhile, or that stays there unlocked for 512 fb cycles, has a target that the end band cannot reach or reaches only with the kp drive. The search misses such a target when fine reaches less far than its end-band test allows for. The gate then closes, and two fb cycles later the loop opens on that band with fine 128, as after a failed search. A DCO stop is raised from the reference side and held on pclk until enable is written 0 and fb runs again, because a stopped DCO also stops the fb domain.
- gate_en starts and stops clk_out in cel_outdiv, which does so only on whole output cycles. gate_mode resets to 1, so the gate stays closed from reset release until the first lock, and the tile never sees the reset band's frequency or the search. With gate_mode 0 the gate is open at once and opens again at every start. With gate_mode 1 it is open only from the first lock after a start, and it then stays open through ramps, new targets and losses of lock or reference. In both modes a disable or a cal_fail closes it until the next start.
- A start with gate_mode 1 and the gate open (opened by a gate_mode 0 write) first closes it, and the search or the manual closing begins only after gate_en has been low for two fb cycles, so the output stops before the codes move. Software that wants a clock from reset release, at the reset band and before lock, writes gate_mode 0.
- gate_mode may be written at any time and acts at once. Writing 0 opens the gate unless a disable or a cal_fail holds it closed. Writing 1 closes it unless the loop has locked since the last start.
- The integrator holds its preset while the loop is open, and a preset written while the loop is closed takes effect at the next start.
- kp is applied only while the loop is closed and the reference monitor is not holding the loop. ki and kf act on the integrator, whose fraction has 8 bits below the fine LSB.
- kp of GAIN acts while locked is clear and kp_track while it is set, so every event that clears locked (a start, a new target, a loss of lock, a loss of reference) brings back the larger kp. ki and kf act in both. Because cel_dco adds kp only while pbb is high, the integrator moves by (kp - kp_track) x 62/256 LSB at the handover, up at lock and down at a loss, so the mean code does not step.
- slew crosses with the other control fields. While the loop is closed, n_now moves one step toward target_n every slew fb cycles. While it is open, n_now follows target_n at once. Each step moves the integrator onto the word stored for the new N at its last settled visit, or by the fitted step size where none is stored yet (doc/notes/ramp_feed_forward.md). A step waits one fb cycle when it falls due right after a new target, and up to 17 while a learned roll-over step is summed into the table.
- A TARGET write that changes target_n clears locked, and this is not counted as a loss of lock. locked returns once n_now equals target_n and a full lock window has passed since the last N step. Writing the current value again changes nothing.
- While the band search runs, a TARGET write that changes target_n starts the search again from band 8, because n has already moved to the new value and a count window would mix two moduli. So does a TARGET write after the search and before the first lock of the start (manual clear), because a ramp there takes several microseconds and no output needs it. The gate stays as it was through the new search: closed with gate_mode 1, open with gate_mode 0. A write that reaches the fb domain on the edge where lock is declared finds locked set and is a ramp, and so is a write while the reference monitor holds the loop, because a search needs the reference, or while a gate closed by a gate_mode 1 write has not been low for two fb cycles, as a start would wait for it. Once the start has locked, a new target is a ramp at slew.
- shift is the starting value of the 15 roll-over steps, one for each pair of adjacent bands and each direction. Every SHIFT write loads every step again, also when it writes the value already loaded. The steps are then learned from settled codes, and a learned step also seeds the other direction of its boundary and the down steps not yet set (doc/notes/loop_filter.md).
- locked needs lock_window fb cycles with no slip and no run of more than 8 equal decisions, and it is not set while the integrator is at the end of the range. Once set, it is cleared by a slip, a loss of reference, a missing reference edge within 1,024 fb cycles of the one before, or 256 fb cycles in a row at the end of the range, and each of these sets lock_lost. A single missing edge keeps it. Runs of equal decisions never clear it, and in lock a run of more than 8 only restarts the window. The cycles held by the reference monitor neither count toward the window or the 256 cycles nor clear them (doc/notes/lock_hold.md).
- stopped is set when the fb domain has taken every control write, sees enable clear, and has the loop open, the gate closed and cal_fail clear. It is also set while the reference side sees fb stopped, because then the fb domain cannot answer. A stop therefore reads back a few fb cycles after enable is written 0, and cal_fail read in the same word then means a stopped DCO. stopped says nothing about the sequencer's phase: after a start that failed for lack of reference the sequencer waits for the bias count, and stopped is still set.
- ref_lost_now is set when two fb cycles in a row see no reference edge while the loop is closed, and it clears when the loop resumes after 16 good reference edges. ref_lost is set with it and stays set until written 1. The ref_lost output of cel_logic is ref_lost_now.
- CODE reads the band and fine applied to the DCO. Both lag the loop by a few fb cycles.
