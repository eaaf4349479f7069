# DCO range, stage and roll-over

cel_dco is one stage subcircuit, `cel_dco_stage`, placed five times. A stage holds the driver, the eight binary fine slices, the dither slice, the two kp slices, its slice of the capacitor bank with an always-on trim pair, and the wire loads of its own nodes. Stage 0 takes its pull-up through the pd series device and has the pd pull-down beside it, so the ring parks with pd high.

## Sizing

| item | size | reason |
|---|---|---|
| main pull-down | 555 fins | fine range about 13 % of f, so the LSB and the roll-over error are small |
| bank, per node | 3317 NMOS fins (354 to 122, tapered about +-3 %) | band 0 only as slow as ff needs; the taper evens the band steps at tt and ss |
| trim pair | 640 NMOS, 672 PMOS fins | sets band 15 near 4.4 GHz at ss and makes its load mostly gate capacitance, so both ends move alike over the corners |
| band ratio | 1.081 (tt), 1.076 (ss), 1.087 (ff) | surplus range traded for smaller band steps |

The fine slices act on the fall only, so the rise, about a third of the period, does not scale with them. With the bank and trim mostly MOS gate capacitance, the two ends move by 1.33 and 1.55 times between ss and ff, and the band step in fine LSBs differs by under 20 % between the corners. The taper cannot serve ff as well, where the band ratio rises from 1.083 to 1.091 over the bands.

## Latest figures

Blocks bench in `make wires` on 3a53bf9, estimated loads, schematic (build/signoff/wires_1_blocks_C):

| figure | tt | ss | ff |
|---|---|---|---|
| band 0, fine 0 | 1.571 GHz | 1.308 GHz | 1.734 GHz |
| band 15, fine 255 | 5.690 GHz | 4.432 GHz | 6.849 GHz |
| least overlap | 38.5 % | 38.4 % | 34.8 % |
| largest fine LSB | 0.053 % | 0.049 % | 0.056 % |
| band step at the roll points | 147.6 to 166.1 LSB | 149.5 to 165.8 LSB | 145.1 to 175.0 LSB |
| largest roll-over step at SHIFT 161 | 0.65 % | 0.52 % | 0.81 % |
| best SHIFT at that corner alone, its step | 157, 0.47 % | 158, 0.38 % | 161, 0.81 % |
| bank settling to 0.1 %, time constant | 1.76 ns, 0.36 ns | 2.04 ns, 0.41 ns | 1.72 ns, 0.35 ns |

Doubled wire loads move these by a few parts in ten thousand (doc/wires.md), because each ring node carries several hundred fins of gate against 0.3 fF of wire.

## Roll-over

The loop rolls down from (b, 15) to (b-1, 15 + shift) and up from (b, 240) to (b+1, 240 - shift). The shift that makes a roll exact differs by about 12 LSB between the two directions at every band and corner, for two reasons:

- The bank scales the whole frequency while the fine drivers add to a fixed drive, so a band step in LSBs is about 10 LSB larger at fine 240 than at fine 15.
- Fine acts on the fall only, so f grows more slowly than the code, and the LSB at fine 240 is about 15 % smaller than at fine 15.

One shift can at best split that difference at one corner (about 0.4 %). SHIFT 161 gives the smallest largest step over the three corners, and every roll lands slightly fast. The loop learns each boundary's step in each direction from settled codes (doc/notes/loop_filter.md), which removes both the direction difference and the band trend at ff. A fine slice on the pull-up would linearise fine, and it was not tried.

## Band settling

The band settling run switches band 0 to 1 and back through the kit buffer as cel_analog drives it, reads the frequency over every ten consecutive ring edges, and reports the longer direction. For the model, three more runs step up and down at the band pairs 1 and 2, 8 and 9, 14 and 15, from the codes that a roll lands on and leaves from, and fit a delay plus a first-order approach to the rising edges of all five stages. The sums span 380 ps at tt (597.5 ps down from band 2, 217.5 ps up from band 14) against a scatter of 10 ps at most, so the model carries the six fits as a table by band and direction (`band_settle`) and interpolates between them. Steps down leave 11 to 28 % more phase than steps up, and the low bands 2.4 to 2.6 times as much as the high ones.

## Measurement

- A sweep holds each fine code for one window of one transient and reads two ring periods after settling, at 80 steps a period, where trap's period error is about 0.1 % of f and nearly equal at the two codes of a roll (under 0.02 % left in a roll step).
- Sources switch in 50 ps, and each band and fine line is driven through 1 kohm and 2 fF into the kit buffer, because 20 ps edges and sources placed straight on the buffer collapsed the time step at ff.
- The settling spans cover at least two periods of the lower band, because a fixed 0.8 ns held too few ring edges at ss.
