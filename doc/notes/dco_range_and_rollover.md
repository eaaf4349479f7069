# DCO range, stage and roll-over

cel_dco now holds one stage subcircuit, `cel_dco_stage`, placed five times. A stage contains the driver, the eight binary fine slices, the dither slice, the two kp slices, its slice of the capacitor bank with an always-on trim pair, and the wire loads of its own nodes. Stage 0 takes its pull-up through the pd series device and has the pd pull-down beside it, so the ring still parks with pd high. The ring nodes keep their names (ring0 to ring4), the Gray decoder and its 15 thermometer lines are unchanged, and the port list is unchanged.

## What moved

| item | before | now | reason |
|---|---|---|---|
| main pull-down | 370 fins | 555 fins | fine range from 22 % to 13 % of f, so the roll-over error shrinks with the LSB |
| bank, per node | 5133 NMOS fins (694 to 118) | 3317 NMOS fins (354 to 122) | band 0 only as slow as ff needs |
| trim pair | none | 640 NMOS, 672 PMOS fins | sets band 15 near 4.4 GHz at ss |
| band ratio | 1.136 | 1.081 (tt), 1.076 (ss), 1.087 (ff) | surplus range traded for smaller band steps |
| fine LSB | 0.08 to 0.09 % of f | about 0.05 % of f | |
| band step at the roll points | | 149 to 166 LSBs at tt and ss, 146 to 175 at ff | |

The earlier ring had 45 % more range than needed at each end. Its band 15 load was mostly the drivers' own overlap and junction capacitance, which does not follow the MOS bank over the corners, so its top frequency moved by 1.8 times between ss and ff while band 0 moved by 1.3 times. The trim pair makes the band 15 load mostly MOS gate capacitance as well. The two ends now move by 1.33 and 1.55 times between ss and ff, and the band step in fine LSBs differs by under 10 % between the corners.

The stronger pull-down shortens the fall, which the fine slices control, against the rise, which they do not. The fine range falls to about 13 % of f and the LSB to about 0.05 %. The band step rises to about 155 LSBs in return, which still leaves overlaps near 38 %. The ring runs about 30 % faster at a given load, so the bank and the trim were enlarged to match. The DCO should therefore draw about 30 % more power at a given frequency, which the loop bench will show.

The bank elements were then tapered (about +3 % at element 0 to -3 % at element 14) from the band steps measured at tt and ss, because the upper band steps were about 10 % larger in LSBs than the lower ones at tt. The taper cannot serve every corner: the band ratio now rises from 1.083 to 1.091 over the bands at ff and falls slightly at ss, so the ff steps still grow by 10 to 12 % from band 0 to band 15.

The figures, from the blocks bench on the schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| band 0, fine 0 | 1.570 GHz | 1.307 GHz | 1.733 GHz |
| band 15, fine 255 | 5.691 GHz | 4.432 GHz | 6.850 GHz |
| least overlap | 38.4 % | 38.4 % | 34.7 % |
| largest fine LSB | 0.053 % | 0.049 % | 0.056 % |
| kp unit at band 8 | 0.42 LSB | 0.39 LSB | 0.44 LSB |

Doubling the wire loads at ff (wires = 2, fine 0 and 255 of every band, one hand run) moved band 0 and band 15 by under 0.01 % and the least overlap by 0.1 point (34.8 %), because the ring nodes carry several hundred fins of gate each against 0.3 fF of wire.

## Roll-over

The loop rolls down from (b, 15) to (b-1, 15 + shift) and up from (b, 240) to (b+1, 240 - shift). The shift that makes a roll exact is not the same for the two directions, for two reasons:

- The bank scales the whole frequency, so a fine LSB in hertz grows by the band ratio from band to band, while the fine drivers add to a fixed drive. A band step in LSBs is then about (r - 1) times the fine code plus the main drive in LSBs, which is about 10 LSBs larger at fine 240 than at fine 15.
- Fine acts on the fall only. The rise (about a third of the period, from a fit of f against fine) does not scale, so f grows more slowly than the fine code, and the LSB at fine 240 is about 15 % smaller than at fine 15.

Both make the roll-up need about 12 LSBs more shift than the roll-down, at every band and corner. With one shift, the best that can be done at one corner is to split that difference, which leaves about 0.4 % (0.42 % at tt, 0.39 % at ss). Over the three corners the band trend at ff adds to it. A shift of 161 gives the smallest largest step over all three corners:

| corner | largest step at shift 161 | best shift at that corner alone | its largest step |
|---|---|---|---|
| tt | 0.56 % | 158 | 0.42 % |
| ss | 0.52 % | 158 | 0.39 % |
| ff | 0.78 % | 161 | 0.78 % |

At shift 161 every roll lands slightly fast at tt and ss. At ff the low bands land up to 0.76 % fast going down and the high bands up to 0.78 % fast going up. Corrections learned per boundary remove the band trend but not the difference between the two directions. Learned separately for the two directions (near 150 down and 165 up, both growing by about 15 LSBs from band 0 to band 15 at ff), they would remove both. A fine slice on the pull-up as well would linearise fine and remove the second reason. It was not tried.

We chose the shift from the three corners' sweeps as the value that minimises the largest step at any roll point of any band at any corner. The blocks bench prints every band's two roll steps, in percent and as the band step in LSBs at that roll, so the loop logic can be checked against them.

## Band settling

The band settling run switches band 0 to 1 and back (line 0, the largest element), with the band inputs driven through the kit buffer as cel_analog drives them. Frequency is taken over every run of ten consecutive ring edges, which spans exactly one period and gives a point every tenth of a period. The settling time is counted from the band input of cel_dco crossing half the supply to the last point outside 0.1 % of the final frequency, and the time constant is a fit to the error between 60 % and 5 % of the step. The bench reports the longer of the two directions. The frequency settles within 0.1 % in 1.76 ns at tt, 2.04 ns at ss and 1.72 ns at ff, with time constants of 0.36, 0.41 and 0.35 ns. A first resize that kept the 370-fin pull-down settled in 1.35 ns at tt. The stronger pull-down needs more bank capacitance for the same frequency, so each line carries more.

A PWL source placed straight on the kit buffer's input collapsed the time step at its edge (at tt, and at ff even through 1 kohm), so the bench drives each buffer through 1 kohm with 2 fF at its input, which stand for the logic's output.

The model's bank settling is fitted from three more runs of cel_bias and cel_dco, one for each of the band pairs 1 and 2, 8 and 9, 14 and 15. Each run steps up from the lower band at fine 79, where a roll up lands at SHIFT 161, then moves fine to 15 and steps back down, which is the code a roll down leaves from. The band and fine lines are driven as in cel_analog (1 kohm and 2 fF, the kit buffer, the wire). The rising edges of the five ring stages are fitted together to a delay, counted from the middle of the source edge, and a first-order approach to the new frequency. The frequencies before and after come from spans of at least 0.8 ns and two periods of the lower band, before each switch and at the end of each hold. The fit then takes the end frequency back out of the end span, where a slow tail still sits, and fits again.

The sum of delay and time constant sets the phase that a change leaves. Fitted stage by stage, it moves by at most 10 ps, while in a trial run the split between the two moved by about 100 ps on the step up from band 8, whose approach is closer to a ramp than to an exponential. Every run must show the sweep's band step within 15 %, which catches a deck that switched the wrong lines.

| change | tt | ss | ff |
|---|---|---|---|
| up from band 1 | 187.5 + 337.5 ps | 205.0 + 435.0 ps | 172.5 + 322.5 ps |
| down from band 2 | 207.5 + 390.0 ps | 262.5 + 462.5 ps | 182.5 + 367.5 ps |
| up from band 8 | 182.5 + 142.5 ps | 217.5 + 185.0 ps | 160.0 + 135.0 ps |
| down from band 9 | 145.0 + 237.5 ps | 167.5 + 290.0 ps | 127.5 + 227.5 ps |
| up from band 14 | 127.5 + 90.0 ps | 160.0 + 110.0 ps | 120.0 + 67.5 ps |
| down from band 15 | 117.5 + 142.5 ps | 140.0 + 175.0 ps | 107.5 + 132.5 ps |
| largest scatter of delay plus time constant | 7.5 ps | 10.0 ps | 7.5 ps |

Each entry is delay plus time constant, on the schematic. The tt column is from the blocks bench (`signoff sim signoff/celtileclock.toml blocks --corner tt` on cd0e55a), the ss column from the same bench at ss on 31f764c, and the ff column from the three runs alone (`fit.band_steps` on f91f723, outside the bench).

The sums span 380 ps at tt, 455 ps at ss and 362.5 ps at ff, against a scatter of 10 ps at most, so the model carries the six fits as a table by band and direction (`band_settle` in the parameter file) and interpolates in band between them. Steps down leave 11 to 28 % more phase than steps up at the same pair, and the low bands, with the largest elements, 2.4 to 2.6 times as much as the high ones. The single fit used before (one step up near 4 GHz at fine 128, source straight on the buffer) gave 125 ps and 125 ps, which understates the low bands by more than a factor of two. The three runs took 182 s on one core at tt and 169 s at ss, against an estimated 50 s for the single run they replace (4.5 ns at a 2 ps step, against 8.4 to 10.6 ns at 4 ps for each of the three).

Two faults of the settling runs were met and mended:

- The spans were first a fixed 0.8 ns. At ss, band 1 runs at 1.47 GHz, so a span held too few ring edges and the bench failed. The spans now cover at least two periods of the lower band. The band 1 pair alone at tt with the longer spans (`fit.band_steps` on 31f764c) gave 182.5 + 347.5 ps up and 210.0 + 382.5 ps down, within 5 ps of the bench's sums with the fixed spans.
- Source edges of 20 ps collapsed the time step at band0_l at ff (at the step down of the band 1 pair), even through the 1 kohm and 2 fF. The sources now switch in 50 ps, as the band settling run's do. The tt and ss columns above were made with 20 ps edges. The three runs alone at tt with 50 ps edges and the longer spans (`fit.band_steps` on f91f723) gave sums within 10 ps of the tt column (535, 597.5, 330, 387.5, 222.5 and 265 ps in its order), in 146 CPU seconds.

## Measurement

A sweep run holds each fine code for one window of one transient, and the frequency comes from two ring periods after one period and 100 ps of settling. Trap's period error grows as the square of the time step: at 80 steps a period it is about 0.1 % of f (frequencies read low), against 0.3 % at 50 steps. Steps of 50 were therefore not used even though they are faster. The error is nearly the same at the two codes of a roll, and we estimate the bias it leaves in a roll step at under 0.02 %. Fine codes switch with 50 ps edges, because 20 ps edges with six bits changing at once collapsed the time step at the bias's pd_n node at ff.

The DCO part of the blocks bench (sweep, settling run and power-up run) took 633 CPU seconds at tt, 648 at ss and 705 at ff, with the machine fully loaded. CPU seconds grow with the load, so the 12-minute budget has little margin at ff.

The first blocks run at ff after the settling spans grew to two periods of the lower band failed with "band1: stopped at 9.2716000000e-09 s of 9.27163493830549e-09 s": the deck printed its stop to five digits while the run was held to the unrounded time. The spans are now whole picoseconds and the stop is printed in full (tests/test_model_fit.py); the blocks bench at ff then met every row (revision eb585c6).
