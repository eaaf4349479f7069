# Acquisition gear

## The miss

After the DCO resize the cold start at N = 16 took 3.27 us at tt, 2.95 us at ss and 4.71 us at ff against the 3 us row, and the start with the DCO 10 % high did not lock within 6 us at tt and ss. The relock after a 2 us outage missed in the same way. The band search ends within 0.9 us and leaves the DCO within half a band step, but the phase at closing can lie anywhere in the 4 ns reference period. kp 3, the largest setting, turns it by about 2.5 ps a reference cycle on the resized DCO (0.42 LSB a unit, 0.047 % a LSB at tt), while ki 16 moves the frequency by about 0.12 ps a cycle per cycle. At phase errors of hundreds of ps the loop is then integral-dominated and circles the phase in a limit cycle of about 1.5 ns that shrinks by a few percent a half cycle.

## The fix

While acquiring, the loop filter adds a proportional step of kd fine LSBs to the word it sends to the DCO, with the sign of the decision. The integrator never sees it, so the code that the loop settles on is unchanged. The gear runs in stages:

| stage | kd (LSB) | ki (1/256 LSB a cycle) | ends |
|---|---|---|---|
| capture | 32 | 128 | 16 cycles without a slip and with no run of more than 8 equal decisions |
| 1 to 5 | 16, 8, 4, 2, 1 | 16 times kd, at least the register's ki | 16 such cycles each |

The capture stage turns the phase by about 60 ps a cycle at tt. Its ki is held to half an LSB a cycle, because a larger one overshoots by a whole period on the way in from 2 ns (the integrator's movement over the pull-in has to stay below kd). In the later stages the phase is already inside the chatter of the stage before, so ki can follow kd, and the integrator takes over the frequency within each stage. The lock flag is not set while the gear runs, so lock is declared on the small limit cycle of kp alone.

The gear starts when the loop closes after a band search and when the reference returns after a loss. A roll-over enters it at kd 4, because a boundary whose step is not learned yet leaves up to about 1 % of frequency error; this replaces the lock drop that used to give kp 3 after a roll. A manual start closes on codes the writer has settled and skips it, so the loop bench's transistor run and its model comparison are unchanged.

Two details were needed:

- After a ref-faster slip the integrator is clamped against rising until the first fb-led decision. During acquisition that clamp held the integrator still for hundreds of cycles at ff, so the gear releases it.
- kd near the top of fine saturated the word at 255 while the integrator stayed below the roll point. Half of kd now narrows the roll window. The whole of kd would leave less than the shift between the roll thresholds (240 - 16 - 161 = 63 LSBs) and roll back and forth.
- Band 15 has no roll up and band 0 no roll down, so there the word still saturated. The step was then clipped one way only, the mean word sat below the integrator, and runs of equal decisions kept the gear in its capture stage. A target within about 7 LSBs of the top of band 15 never locked (tests/rtl/tb_roll_loop.sv, fine 248 to 253). At those ends the step is now cut to the room left between the integrator and the end of fine, the same both ways, and targets up to fine 257 lock in that testbench (Icarus, revision 8d568a7).

## Lock detector at ss

With the gear in place the ss cold start still lost lock about a microsecond after declaring it. In lock at ss (kp_track 1, ki 16) the natural limit cycle makes runs of up to 23 equal decisions (model, 3000 locked cycles at the parameters of the clean-clone check of a18b7ed), while the slewing rule took an integral movement of one kp LSB past the latency (a run of 21) as a loss. The rule now allows 1.5 kp LSBs (a run of 28). Twice that also passed at ss but let the first crossing of an unlearned boundary in `tests/rtl/tb_roll_loop.sv` slip, because lock was not dropped soon enough to raise kp; the roll gear above now covers that case at either setting. The slewing rule was later removed altogether (doc/notes/lock_hold.md).

## Figures

These come from the model (Verilator), run by `celbench.model.run_cases` and `case_cold_lock` on the parameter files that the blocks bench fitted at each corner in the clean-clone check of a18b7ed. Every model case passes at tt, ss and ff.

| figure | tt | ss | ff |
|---|---|---|---|
| cold lock, N = 16 | 1.69 us | 1.98 us | 1.83 us |
| cold lock, DCO 10 % high | 1.95 us | 1.71 us | 1.76 us |
| slowest of 48 starts (N 8, 12, 16; DCO x1.0 and x1.1; 8 start times 10 ns apart) | 2.37 us | 2.35 us | 2.10 us |
| shortest period in the ramp | 99.20 % | 99.40 % | 99.05 % |
| bandwidth | 10.9 MHz | 9.4 MHz | 14.2 MHz |

A DCO 10 % slow at ss cannot reach N = 16 (its fmax is 4.43 GHz), and that start gives no lock; it is left out of the sweep.

The C bring-up against the model (`make bringup PROG=coldlock`, Verilator, `model/params_tt.txt`) took 1.82 to 2.42 us from its first write to the lock read over 60 starts: N = 8, 12 and 16, each started 0 to 570 ns after the harness hands over, 30 ns apart. Before the gear the same program took 1.94 to 5.54 us at N = 16 and 3.26 to 14.78 us at N = 8.
