# Driver and bring-up

The driver in `cel.c` programs the loop's register block (doc/registers.md) through three bus functions that the caller supplies in `cel_t`: a 32-bit read and a 32-bit write at a register offset, and a wait of a number of bus cycles. The same code therefore runs in the Verilator harness, on a fake bus in the unit tests, or on a real bus. `cel_attach` fills the handle with the bus, the bus clock in MHz and the register block's reset values for the loop settings (kp 3, ki 16, kf 12, kp_track 1), which the caller may change before `cel_init`. It also sets `t.access_cycles`, the bus cycles of one register access, to 2 (an APB transfer with no wait states); a bus with wait states should set it higher.

It is built with gcc, `-std=c11 -Wall -Wextra -Werror`.

## Calls

| call | action |
|---|---|
| `cel_attach(&t, read, write, wait, bus, pclk_mhz)` | fills the handle, no bus access |
| `cel_init(&t)` | writes GAIN (kp, ki, kf), TRACK (kp_track), LOCK (lock_window), clears lock_lost and ref_lost in STATUS and writes CONTROL with gate_mode alone (1 unless the caller clears `t.gate_mode`). Enable is left to the next call. A block that is already enabled is first stopped by a CONTROL write of 0, after which STATUS is read back to back until stopped is set, at most `pclk_mhz` times. If cal_fail is read with stopped (a stopped DCO), or stopped never sets, nothing more is written and enable stays clear |
| `cel_set_target(&t, n, slew)` | writes SLEW, then TARGET, then checks bad_target in STATUS and reads TARGET back. The first accepted target after `cel_init` then sets enable in CONTROL with manual clear, which starts the band search |
| `cel_wait_lock(&t, timeout_us)` | sets enable if `cel_init` is still waiting for a target, so the block starts on the target it holds, then polls STATUS every `t.poll_cycles` bus cycles (0.1 us by default) until locked is set and n_now equals the target |
| `cel_status(&t, &status)` | reads STATUS and CODE into `cel_status_t` |

SLEW is written before TARGET so that the ramp uses the new slew from its first step. A wait that sees locked with n_now still at the old N keeps waiting.

| slew | fb cycles a step of N |
|---|---|
| CEL_SLEW_1US | 250 |
| CEL_SLEW_2US | 500 |
| CEL_SLEW_5US | 1250 |
| CEL_SLEW_10US | 2500 |

## Order of calls

Every start through the driver begins its band search with the target already in TARGET, because the search measures the bands against the modulus it is given. With gate_mode 1 the output gate stays closed from the start until the first lock. gate_mode resets to 1, so the gate is also closed from reset release until then.

| calls | what the block does |
|---|---|
| `cel_init`, `cel_set_target(n)`, `cel_wait_lock` | the search starts at the enable that follows the TARGET write, at any delay after `cel_init` |
| `cel_init`, `cel_wait_lock` | the search starts at the target the block holds (8 after reset, or the last accepted one) |
| `cel_set_target(n)`, `cel_init`, `cel_wait_lock` | as above, at n |
| `cel_set_target` again while the search runs | the logic restarts the search at the new target |
| `cel_set_target` again after the search, before the first lock | the logic restarts the search at the new target, with the output gate still closed |
| `cel_set_target` again once the start has locked | a ramp at the given slew, with the output gate open |
| `cel_init` while locked or ramping | the block is stopped, the gate closes, and it stays disabled until the next `cel_set_target` or `cel_wait_lock` |
| `cel_set_target` that is refused | nothing is started, and the block waits for an accepted target |

Without `cel_init` no call sets enable.

## Results

| result | value | meaning |
|---|---|---|
| CEL_OK | 0 | done |
| CEL_ERR_VALUE | -1 | N outside 8 to 16, an unknown slew, a bad loop setting (kp_track above 3 among them) or an empty handle; nothing was written |
| CEL_ERR_TIMEOUT | -2 | no lock at the target within the timeout, or from `cel_init` no stop read back |
| CEL_ERR_REF_LOST | -3 | no lock within the timeout, and the reference was lost during the wait |
| CEL_ERR_CAL_FAIL | -4 | cal_fail is set, so the band search found no band for the target, or from `cel_init` the DCO has stopped |
| CEL_ERR_REFUSED | -5 | the block refused the target (bad_target) or a write did not read back |

The logic holds its code through a reference outage and resumes by itself, so `cel_wait_lock` does not return at the first sight of ref_lost. It counts the outage in `t.ref_outages`, clears the sticky bit and goes on waiting. A locked bit read in the same word as ref_lost, or while ref_lost_now is set, is ignored. The timeout counts the bus cycles of the waits and of the wait's own accesses (`t.access_cycles` each), so on the bring-up harness a wait that times out ends within one poll (0.12 us) after the timeout.

## Bring-up

`make bringup PROG=ramp` compiles `cel.c`, `bringup.c` and `sw/$(PROG).c` with gcc, builds `harness.cpp` around `cel_model` with Verilator `--timing` (at most 2 jobs), and runs it with `+params=model/params_tt.txt` (`PARAMS=` selects another file). The harness generates pclk, holds rst_n low for 16 pclk cycles, releases it, waits 16 more and then calls the program's `bringup_main`. Every bus call makes full APB setup and access phases and runs the model's events up to each pclk edge, so simulated time moves only through the bus. The program prints each call's result, the time at its end and how long it took, and the status that followed. The harness prints changes of the lock and ref_lost pins, pslverr, and a summary with the count of the model's assertion failures (model/README.md). The run exits non-zero when any call failed, the bus answered with pslverr or an assertion failed.

| plusarg | default | meaning |
|---|---|---|
| +pclk_mhz=F | 100 | bus clock |
| +limit_us=T | 20000 | simulated time at which the harness gives up |
| +refloss_write=K | 1 | the TARGET write from which the outage is timed |
| +refloss_after_us=T | none | ref_enable goes low T us after that write |
| +refloss_us=T | 0 | length of that outage |

More plusargs reach the harness and the model through `BRINGUP_ARGS=` (for example `+seed=2`, or `+dco_scale=0.7` for a slower DCO). The make target also fails when the model prints an error line (`cel_model error`).

`PROG=refloss` runs the same calls as `ramp` with `+refloss_write=2 +refloss_after_us=4 +refloss_us=2`, so the reference drops out halfway through the ramp from 16 back to 8 at one step a microsecond. The ramp down is used because it always starts from lock, whereas a target written during the band search may be searched for directly with no ramp. It fails unless the driver saw the outage in STATUS and still locked at both targets, and the harness fails if the program ends before the outage is over.

`PROG=coldlock` makes one cold start in the driver's order: it calls `cel_init`, waits `+start_cycles=K` pclk cycles (0 by default), sets the target `+target=N` (16 by default) at one step a microsecond and waits for lock for `+timeout_us=T` (4000 by default), then prints the time from its first call to the lock read. A program reads such plusargs with `bringup_plusarg`, for example `make bringup PROG=coldlock BRINGUP_ARGS="+target=8 +start_cycles=3"`.

`PROG=orders` runs the other orders of calls on one block: two targets during the search, `cel_init` while locked followed by `cel_wait_lock` alone, and `cel_init` in the middle of a ramp followed by a new target. It fails unless every wait ends locked at the last target.
