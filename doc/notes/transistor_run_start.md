# Transistor run that did not start in lock

The ten-cycle transistor run places its first reference edge one fb period, at the preset code, after the fb edge that closes the loop. At tt fb then arrived 87 ps after the reference, and at ss 189 ps, instead of within a few picoseconds.

The bench writes the preset codes and N in one burst, so the band, fine and N all reach the DCO and the divider on the same fb edge that closes the loop. The bank then moves from the reset band 8 to the operating band, and its thermometer lines, which drive several hundred fins of gate each, have not settled by the next fb edge. The first period is long, and the DCO keeps drifting for some cycles while the lines settle.

The run still counts every fb period (all were 16 DCO periods) and shows the control moving the right way: the detector called "ref led" in all ten cycles, fine rose by one code and the phase error fell by 5 to 10 ps a cycle. It does not exercise the proportional path, because no decision changed inside the ten cycles.

The fix is to write the codes and N first, let the bank settle for a few tens of nanoseconds, and only then enable the loop. It costs that much more transistor time and was not done in this landing; it is on the pending list.
