# Newton iterations with kit buffers

The first closed-loop deck with the logic-boundary buffers took about twenty Newton iterations for each time step, even while nothing switched, and ran near 2 s for each nanosecond with only the detector on transistors.

The kit's buffer netlists keep their extracted parasitics, some of them resistors of a few tens of milliohms. Across such a resistor a node error of 1e-11 V is already a current error of several hundred pA, above ngspice's default absolute current tolerance of 1 pA, so the iterations chase currents that no signal cares about.

Every deck the benches write now sets `.options abstol=1e-10` (100 pA), and KLU as the solver. The same idle stretch then takes two iterations a step. The smallest currents the benches measure are supply currents of tens of microamps, so the tolerance costs nothing there.

A second cause of slow runs was the default step limit. ngspice caps the step at the print step when no maximum is given, so `tran 1p ...` forced a 1 ps step everywhere. The decks now give a print step of 10 ps and an explicit maximum step.
