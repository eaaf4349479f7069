# DCO range, stage and roll-over

cel_dco now holds one stage subcircuit, `cel_dco_stage`, placed five times. A stage contains the driver, the eight binary fine slices, the dither slice, the two kp slices, its slice of the capacitor bank with an always-on trim pair, and the wire loads of its own nodes. Stage 0 takes its pull-up through the pd series device and has the pd pull-down beside it, so the ring still parks with pd high. The ring nodes keep their names (ring0 to ring4), the Gray decoder and its 15 thermometer lines are unchanged, and the port list is unchanged.

## What moved

| item | before | now | reason |
|---|---|---|---|
| main pull-down | 370 fins | 555 fins | fine range from 22 % to 13 % of f, so the roll-over error shrinks with the LSB |
| bank, per node | 5133 NMOS fins (694 to 118) | 3281 NMOS fins (354 to 122) | band 0 only as slow as ff needs |
| trim pair | none | 640 NMOS, 672 PMOS fins | sets band 15 near 4.4 GHz at ss |
| band ratio | 1.136 | 1.08 (tt), 1.076 (ss) | surplus range traded for smaller band steps |
| fine LSB | 0.08 to 0.09 % of f | about 0.05 % of f | |
| band step | 159 to 208 LSBs over the corners | about 150 to 166 LSBs at every corner | |

The earlier ring had 45 % more range than needed at each end. Its band 15 load was mostly the drivers' own overlap and junction capacitance, which does not follow the MOS bank over the corners, so its top frequency moved by 1.8 times between ss and ff while band 0 moved by 1.3 times. The trim pair makes the band 15 load mostly MOS gate capacitance as well. Both ends now move alike over the corners, and the band step in fine LSBs is nearly the same at tt, ss and ff.

The stronger pull-down shortens the fall, which the fine slices control, against the rise, which they do not. The fine range falls to about 13 % of f and the LSB to about 0.05 %. The band step rises to about 155 LSBs in return, which still leaves overlaps near 38 %. The ring runs about 30 % faster at a given load, so the bank and the trim were enlarged to match, and the DCO draws about that much more power at a given frequency.

The bank elements were then tapered (about +3 % at element 0 to -3 % at element 14) from the band steps measured at tt and ss, because the upper band steps were about 10 % larger in LSBs than the lower ones at tt.

## Roll-over

The loop rolls down from (b, 15) to (b-1, 15 + shift) and up from (b, 240) to (b+1, 240 - shift). The shift that makes a roll exact is not the same for the two directions, for two reasons:

- The bank scales the whole frequency, so a fine LSB in hertz grows by the band ratio from band to band, while the fine drivers add to a fixed drive. A band step in LSBs is then about (r - 1) times the fine code plus the main drive in LSBs, which is about 10 LSBs larger at fine 240 than at fine 15.
- Fine acts on the fall only. The rise, about a third of the period, does not scale, so f grows more slowly than the fine code and the LSB at fine 240 is about 15 % smaller than at fine 15.

Both make the roll-up need about 12 LSBs more shift than the roll-down. With one shift, the best that can be done is to split that difference, which leaves a step near 0.3 % one way and 0.4 % the other. The loop logic would remove most of what remains with separate up and down corrections (about 150 down, 165 up). A fine slice on the pull-up as well would linearise fine and remove the second reason; it was not tried.

We chose the shift from the three corners' sweeps as the value that minimises the largest step at any roll point of any band at any corner. The blocks bench prints every band's two roll steps, in percent and as the band step in LSBs at that roll, so the loop logic can be checked against them.

## Band settling

The band settling run switches band 0 to 1 and back (line 0, the largest element), with the band inputs driven through the kit buffer as cel_analog drives them. Frequency is taken over every run of ten consecutive ring edges, which spans exactly one period and gives a point every tenth of a period. The settling time is counted from the band input of cel_dco crossing half the supply to the last point outside 0.1 % of the final frequency, and the time constant is a fit to the error between 60 % and 5 % of the step. The slower direction is reported.

A PWL source placed straight on the kit buffer's input collapsed the time step at its edge (at tt, and at ff even through 1 kohm), so the bench drives each buffer through 1 kohm with 2 fF at its input, which stand for the logic's output.

## Measurement

A sweep run holds each fine code for one window of one transient, and the frequency comes from two ring periods after one period and 100 ps of settling. Trap's period error grows as the square of the time step: at 80 steps a period it is about 0.1 % of f (frequencies read low), against 0.3 % at 50 steps. Steps of 50 were therefore not used even though they are faster. The error is nearly the same at the two codes of a roll, so the roll steps carry a bias under 0.02 %. Fine codes switch with 50 ps edges, because 20 ps edges with six bits changing at once collapsed the time step at the bias's pd_n node at ff.
