# Starting the transistor run in lock

The transistor run of the loop bench runs cel_analog on transistors with the co-simulated logic. It must start within 10 ps of lock, show the count and the sign of the correction, and answer a reference phase step.

## Sequence

- The preset writes (GAIN, LOCK, SHIFT, CODE, TARGET, then CONTROL with manual alone) go out in the first pclk burst. The loop stays open, and with manual set the integrator drives the DCO with the CODE preset.
- The run stops when a bit of the preset codes changes at the logic's output, and runs on for 9.5 ns. By then the bank has settled on the preset band and one full fb period has passed on it, which the run measures.
- The DCO inside cel_analog does not run exactly at the frequency of the stand-alone fit. At tt fine 139 gave 4.0029 GHz in cel_analog against 3.9982 GHz in the fit, 1.7 LSB apart, and with an integrator step of 8/256 LSB a cycle the loop would need some 50 cycles to walk there. The run therefore converts the measured period into the fine code that puts the DCO half a proportional step below 16 times the reference, and sets the wrapper's trim inputs to the difference (-8 to 7 LSB).
- go rises with a second pclk burst. The wrapper writes CODE with the trimmed fine and then CONTROL with manual and enable, which cross one after the other, so the loop closes some 30 ns after go, several fb periods after the trimmed code reaches the DCO.
- The run stops again as the detector leaves reset, measures the last fb period and places the first reference edge one period after the closing edge, at the detector. The bench prints the phase error at that edge (first_phase_error_ps).
- After the third reference cycle the reference is delayed by 20 ps for the rest of the run, and the run goes on to twelve reference cycles.

## Figures

- count_errors counts the fb periods in the reference window that are not N DCO periods.
- lock_sign is scored on what the transistors do. The DCO frequency is measured over each fb period from the ck edges, and the frequency that the integrator's code asks for (fine and dither at the fitted LSB) is subtracted. The proportional path acts within the cycle through pbb, so at every change of decision the remainder must move the decision's way by at least half of the fitted proportional step. A run without a decision change cannot be checked and fails the bench. In the cycles without a change of decision, pbb holds still, and every step of the code must show in the measured frequency with its sign and at least half its size. The integrator's own steps are also checked against the decisions, three cycles later, from the logic's code. sign_errors is the sum of the three counts.
- The phase error per reference cycle, with the band, the trimmed fine, N, the gains and the step, is written to transistor/step_response.json for the comparison with the model (`celbench.loop.step_response(folder)` reads it back).
- The reference spur is measured on the output edges over the limit cycle that follows the correction, from the first cycle after which no decision repeats more than three times.

## Limits seen so far

A 20 ps step is corrected slowly. The proportional step acts only while pbb is high, so in lock the DCO sits half a step below 16 times the reference, and a fb-led error is corrected at about half the proportional step a cycle, less when the trim leaves the code off by part of an LSB. At ss the error fell from -19 to -11 ps in eight cycles; at tt it stayed near -25 ps. Twelve cycles therefore hold one change of decision and no limit cycle after the step, so the reference spur is not measured. A smaller step, or more cycles, is needed.

## Settling gains on the resized DCO

After the DCO was resized (fine LSB near 0.05 % of f instead of 0.087 %), the settling run at tt with kp 2 and ki 8 pulled the 50 ps start error in only by cycle 85 of 100 and never declared lock, so lock_cycles was 0 (revision 69710c9). The bench now settles with the register block's reset gains, kp 3 and ki 16, for 140 cycles; the clean-clone check on revision a18b7ed then gave 73 (tt), 59 (ss) and 56 (ff).
