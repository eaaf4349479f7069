# Start-up sequencer, band search and ramp filter

## Reference count

cel_ref_count runs a 6-bit Gray counter on ref and hands it to the fb domain through two flops, where it is turned back into binary (`count`). The Gray code keeps every sample a real count however many ref edges fall in one fb cycle, so the same count serves the band search and the loss-of-reference detector.

The reference side also watches fb. fb drives a 3-bit Gray counter, which is synchronised into the ref domain, and `fb_stopped` rises when that value has not moved for 16 ref edges. A single toggle flop is not enough: sampled by ref it looks still whenever fb runs near an even multiple of ref (an fb near 500 MHz, a band near 4 GHz at N = 8, is common in a search). fb never makes 8 edges in one ref period (1.3 GHz at most against 2 GHz), so the 3-bit count always moves. After reset the first watch is 28 edges, because the first fb count comes out of the fb reset synchroniser up to three fb cycles late.

## Band search

After reset the sequencer waits 25 ref edges for the bias. When enable is set with manual clear, it runs a binary search with fine at 128. Each step drives `search_band` (the loop filter's preset while the loop is open), waits four fb cycles for the bank, and then counts fb cycles until the ref count has advanced by 32, or by 64 in the last step. More fb cycles than ref edges means the band is too fast. The search ends on the highest band that is not too fast, and unless that is band 15 the band above it has been measured on the way. The last step's count chooses between the two and sets the fine code the loop closes on (doc/notes/band_search.md). The chosen band and fine are applied one fb cycle before the loop closes, so the loop filter has loaded them.

A search whose last step finds band 1 too fast by 3 edges or more measures band 0 as a fifth step, because the four steps never test band 0 itself.

While the loop is open, n follows target_n at once, so a TARGET write during the search changes the modulus under the count. A change of target_n in any search phase (settle, count, choice or the cycle that loads the band) therefore starts the search again from band 8 with a fresh mark. Before this, the sequencer never saw the change, the steps already taken stood and a count window could mix two moduli. The logic bench's case_target_in_search writes N = 16 at 200, 400 and 600 ns after enable. With the restart it locks 1.62 to 1.91 us after the write (`signoff sim signoff/celtileclock.toml logic` on revision 0b8ec5c, model at the committed tt parameters), against 2.95 to 3.47 us with the RTL of revision 12e656e (the same case run through `celbench.model.Runner`).

A new target after the search and before the start's first lock also starts the search again. n follows the ramp once the loop is closed, so a second target written while the loop acquired used to become a ramp of eight steps at one step a microsecond with the gate shut, and no output ran for the slew to protect. The restart is taken from the closed phase only while neither locked nor the gate's opened state is set, and the opened state is cleared on a restarting edge. A write that reaches the fb domain on the edge where lock is declared finds locked set on the next edge, which opens the gate and makes the write a ramp. Keying the restart on the opened state alone would open the gate onto the new search there. The logic bench's target-landing case (`tests/test_rtl_logic.py`) moves the write across the lock edge and checks the landings one fb cycle before, on and after it. The restart applies with gate_mode 0 as well, with the gate left open through the new search as through the first one, because that mode gives no period promise before the first lock and a ramp would only delay the lock. A manual start never searches, so a new target there stays a ramp, as does one while the reference monitor holds the loop, since a search without reference ends in cal_fail, and one while a gate just closed by a gate_mode 1 write is still stopping, since the codes must not move before the output stops.

| step | ref edges | testbench time after reset release |
|---|---|---|
| bias wait | 25 | |
| four search steps | 3 x 32 + 64, each after 4 fb cycles | |
| search done, loop closed | 185 | 811 to 904 ns |
| with the fifth step | 249 | 1063 to 1081 ns |

Each phase ends on the first fb edge after its count is reached, which adds about one fb cycle a phase to the 0.74 us of the counts and settling waits. The times are those of tests/rtl/tb_cel_sequencer.sv (Icarus, revision 4fa1264).

## Calibration failure

cal_fail is set, the loop stays open and the gate closes when:

- band 15 is not too fast and its count, read one edge in its favour, is below 7/8 of the ref edges (the target lies beyond the 13.5 % that fine can add from mid-code with a 0.1 % LSB);
- band 0 is too fast and its count, read one edge in its favour, is above 8/7 of the ref edges (beyond the 12.0 % that fine can take away);
- a phase runs 255 fb cycles without its ref count, so a missing reference never hangs the search;
- the closed loop sits unlocked in the top 4 fine LSBs of band 15 (or the bottom 4 of band 0) for a lock window and slips twice toward that end meanwhile, or stays there unlocked for 512 fb cycles.

`search_band` is left on the nearest end band. Clearing enable returns to idle and clears cal_fail.

The last test covers what the end-band test of the search cannot know. That test assumes fine reaches 13.5 % above mid-code, but the real reach differs with the corner and the DCO. With the DCO scaled so that band 15 at fine 255 lies 3 % below 4 GHz, the search passed, and the loop sat at the top of fine with cal_done set and no flag, so `cel_wait_lock` ran into its time-out (case_calibration_top_short with the RTL of revision 12e656e read STATUS 0x1008 at 4 us). cel_logic now counts fb cycles while the loop filter's integrator is at the end of the range and locked is clear, and the slips toward that end in the same stretch. Only a slip shows that the end is really short of the target, because a target a few LSBs inside the range can hold the pull-in at the top for longer than a lock window while the phase comes back. The first slip may be the one that carried the integrator there, so two are needed. A target that only the kp drive reaches (a few LSBs above the top) holds the phase without a slip and never locks, so 512 cycles at the end without lock fail as well. In tests/rtl/tb_roll_loop.sv (Icarus, revision 8d568a7) a target at band 15 fine 250 keeps the integrator at the top for 140 cycles without a slip and then locks, a target at fine 258 fails 3.56 us after enable, and with band 15 at fine 255 3 % short the loop fails 1.52 us after enable.

The failure leaves the closed loop through its own phase, which drops gate_en first and opens the loop two fb cycles later, as a disable does. The logic bench's case_calibration_top_short and case_calibration_bottom_short (band 15 at fine 255 3 % below 4 GHz, band 0 at fine 0 3 % above 2 GHz) read cal_fail 1.63 and 1.57 us after reset release (`signoff sim signoff/celtileclock.toml logic` on revision 8d568a7, model at the committed tt parameters).

A stopped DCO stops the sequencer with it, so the failure is raised on the reference side. cel_logic keeps a flag on pclk that `fb_stopped` sets while enable is written high and that clears once enable is clear and fb runs again. The flag is ORed into the STATUS cal_fail bit and, synchronised into fb, withdraws the sequencer's enable. When the DCO runs again, the sequencer closes the gate, opens the loop and waits for the next enable. The flag outlives the write of enable 0 while fb is stopped so that `cel_init`, which clears enable first, can still read the failure.

## Stop status

`cel_init` on a running block clears enable and must know that the sequencer has seen it fall before the new start. It used to wait a fixed microsecond (pclk_mhz bus cycles), which put re-initialisations at 3.0 to 3.24 us from the call to lock against the 3 us cold-start time. STATUS bit 7 (stopped) now reads back the stop itself. The fb side registers enable clear, loop open, gate closed and cal_fail clear, one cycle after the sequencer's outputs, so a read that sees stopped also sees the cal_fail of that cycle. On pclk the bit counts only when no control write is waiting or crossing, because the fb side's value from before the last enable crossed would otherwise read as a stop. `fb_stopped` sets it as well, since a stopped fb domain cannot set anything. The bit is not the sequencer's idle phase: a start that failed for lack of reference leaves the sequencer waiting for the bias count, and stopped is set there too.

`cel_init` reads STATUS back to back after the write of 0, at most pclk_mhz reads. On the logic bench the stop reads back at the second read after the write (`tb_logic`, case stop_status, Icarus), and on the bring-up harness `cel_init` on a locked block takes 0.24 us in all (`make bringup PROG=orders` on 4e87775, model at the committed tt parameters), where the design review measured 1.18 us with the fixed wait. cal_fail in the word that shows stopped means a stopped DCO, and `cel_init` then returns CEL_ERR_CAL_FAIL with enable clear and nothing else written, so a later `cel_init` starts afresh. A stop that never reads back returns CEL_ERR_TIMEOUT the same way (`tests/test_driver_fake_bus.c`).

## Output gate

| gate_mode | gate opens | gate closes |
|---|---|---|
| 0 | at reset release, at every start, and when 0 is written | on disable, on cal_fail |
| 1 | at the first lock after a start | on a start, on disable, on cal_fail, and when 1 is written before that lock |

Once closed by a disable or a failure, the gate stays closed until enable is set again. With gate_mode 1 a flag records a lock since the start, so the gate stays open through ramps and losses of lock or reference, and opens only after a start's own lock. A start with gate_mode 1 waits until gate_en has been low for two fb cycles before it begins the search or closes the loop, so an open gate stops on whole output cycles before the preset codes move. On a disable with the loop closed, gate_en falls first and the loop opens two fb cycles later. That is at least 8 output cycles at N = 8, which covers the two-flop gate synchroniser in cel_outdiv, and the preset codes reach the DCO one fb cycle later still. With manual set the loop closes on the next fb edge after enable, without waiting for the bias.

The gate used to remember itself with gate_mode 1 (open if it was open, or at lock). gate_mode resets to 0, so the gate opened at reset release, and a start with gate_mode 1 never closed it. The driver's `cel_init` writes gate_mode 1 with enable. The logic bench's case_gate_until_lock makes that start 400 ns after reset release, with every output period held to 97 % of the settled period at N = 16. With the RTL of revision 12e656e it saw 3133 output edges between the start and lock and 336 periods below the bound, the first of 480.1 ps. On revision 0b8ec5c it sees none (model, tt parameters). The driver's own order still left the gate open from reset release until cel_init's write crossed, because gate_mode reset to 0, so gate_mode now resets to 1 and the gate waits for the first lock unless software writes gate_mode 0. case_gate_until_lock therefore writes gate_mode 0 first to open the gate before its start.

## Ramp filter

While the loop is open, n follows target_n. While it is closed and not frozen, n moves one step toward target_n when slew fb cycles have passed since the last step, since the target changed or since the freeze ended. `step` is high in the cycle n changes, and `feed_forward` carries the code change for that step (0 in every other cycle).

The filter stores the integrator's band and state for each N at the end of the first full lock window after a step, and keeps it fresh while locked, starting 8 fb cycles after a step. A step to an N with a stored word crosses the band boundaries between the present band and the word's band with the present roll-over table of that direction, so the integrator lands on the stored word however the table has been learned since (doc/notes/ramp_feed_forward.md). Otherwise it moves by ln((N + 1)/N) over the fine LSB fitted at tt (0.049 % of f) for a step between N and N + 1, with the sign of the frequency change.

| step | default feed_forward, 1/256 LSB |
|---|---|
| 8 to 9 | +61535 |
| 12 to 13 | +41818 |
| 16 to 15 | -33718 |

The stored word of the N that the next step goes to, and the table's sums at its band, are taken into registers a cycle ahead, so a step that falls due in the cycle after a new target waits one cycle. A step also waits while the loop filter sweeps its sums after a change of the table (at most 17 cycles).
