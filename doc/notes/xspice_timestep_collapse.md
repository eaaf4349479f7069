# Time step collapse with co-simulated logic

With the maximum time step set to 10 ps or more, the closed-loop deck stopped with "Timestep too small ... cause unrecorded" a few picoseconds into a clock edge that an adc_bridge was converting: the bus clock's first rising edge, or a falling edge of fb. The detector on its own, and the deck without the co-simulated logic, ran through the same edges.

The collapse moved with the d_cosim output delay and the dac_bridge ramps, but no setting of those cured it in every run. A run of 20 ns, and every run since, has passed with the maximum step at 5 ps.

The loop decks therefore hold the maximum step at 5 ps, which also meets the 50 steps a DCO period that the transistor runs need. The cost is about 1.6 s of CPU time a nanosecond for the settling run, whose oscillator and dividers are behavioural.

A later run at ff collapsed in the same way at 5 ps, just after the reference was placed. The loop bench now repeats a closed-loop run whose log reports a collapsed time step with a maximum step of 4 ps and then 3 ps, and says so in its output. Any other failure, or a collapse at 3 ps, fails the bench.

At ff the collapse came at both 5 and 4 ps in the settling and in the transistor run, so each ran three times. The loop bench at ff then ran past its 55 minutes in CI and gave no figures. Starting ff runs at 3 ps, or finding what collapses, is the next step.
