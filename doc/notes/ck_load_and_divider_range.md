# ck load and the divider's range

cel_dco drives ck from its two-inverter tap on ring4 (4 fins, then 8 fins). In cel_analog ck carries cel_mmd (37 fins of clock gates in the TSPC cells and the output retiming), cel_outdiv (10 fins in its clock inverter and divide-by-two) and 1 fF of wire. cel_mmd drives the kit buffer into the detector, and cel_outdiv drives the 50 fF clock root.

## The DCO decks

The DCO sweeps, the band search and fit of the loop bench, the kp runs and the noise budget's decks all load ck through `dco.ck_load()`. By default this is an input equivalent of the two blocks: the gates of a 20-fin NMOS to ground and a 20-fin PMOS to VDD, and the wire. `ck_load("blocks")` places the two blocks themselves, with their own loads, on a separate supply so that the DCO's supply current stays its own. The power-up run and the divider fit carry the blocks themselves.

We use the equivalent because the blocks add about 240 devices to a DCO deck of about 350. At tt a band run with the blocks took 84 CPU s against 26 s with the equivalent. The ring sees ck only through the tap, so its frequency hardly depends on the load. Between the old 3 fF and the blocks it moved by under 1e-5 at band 8, tt.

The old load (3 fF and the wire) was heavier than the blocks. At band 8, tt, ck rose in 9.5 ps (20 to 80 %) against 8.1 ps with the blocks.

Every blocks-bench run compares the equivalent with the blocks at its own corner, at band 15, fine 0, 128 and 255, and fails when one of these margins is passed:

| figure | margin |
|---|---|
| ring frequency at each code | 0.02 % |
| ck rise and fall time, 20 to 80 % | 10 % |
| delay from ring4 to ck | 1 ps |

The first equivalent, 2.2 fF, was set from the ck edges at band 8, tt. It held the ring frequency within 0.0004 % at tt and ss, but at ss it was too heavy: ck rose and fell 7.2 % and 8.7 % slower than with the blocks, and ck came 1.04 ps late, past the 1 ps margin. The comparison at ss is a run of `divider.check` outside signoff, on the ends of the ss sweep of 7146672 (1.307 and 4.43 GHz). We set the equivalent to 1.9 fF, between the two corners. Its figures below come from runs of the equivalent alone against the blocks runs of those two checks (schematic; the 2.2 fF rows from revision e75fe99, the tt row from its blocks bench `signoff sim signoff/celtileclock.toml blocks --corner tt`; the 1.9 fF rows from the same code with the value of b064cfa).

| corner | equivalent | ring frequency | ck rise | ck fall | ring4 to ck delay |
|---|---|---|---|---|---|
| tt | 2.2 fF | 0.0002 % | 1.1 % slower | 4.6 % slower | 0.64 ps late |
| ss | 2.2 fF | 0.0004 % | 7.2 % slower | 8.7 % slower | 1.04 ps late |
| tt | 1.9 fF | | 4.8 % faster | 1.5 % faster | 0.22 ps late |
| ss | 1.9 fF | | 0.2 % faster | 2.3 % slower | 0.49 ps late |

At ff the comparison did not run at first: the DCO deck with the blocks on ck failed its operating point ("timestep too small" at the initial time point, node xbias.pd_n) with cel_mmd at modulus 16. The same point with the divider's ratio at 16 failed in the bandswitch bench, and at 8 it is found at every corner (doc/notes/band_switch.md), so the comparison now holds cel_mmd at modulus 8; cel_mmd's first stage takes ck at every modulus. At ff it then ran, and the 1.9 fF equivalent failed its margin: ck rose in 4.49 ps against 5.37 ps with the blocks, 16.5 % fast, and fell 7.1 % fast (`signoff sim signoff/celtileclock.toml blocks --corner ff` on 63ccc0f, beside a CI check). A fixed capacitor does not follow the blocks' clock gates over the corners, so the equivalent is now a gate load itself, one NMOS and one PMOS with source, drain and body on their rails. Against the blocks runs of the same netlist (the tt and ss runs of the clean-clone check of 0c18cf4 and the ff run above), scratch runs of `divider.load_run` with the gate load gave:

| fins of each | corner | ck rise | ck fall | ring4 to ck delay |
|---|---|---|---|---|
| 16 | tt | 12.9 % fast | 8.8 % fast | 0.27 ps early |
| 24 | tt | 4.5 % slow | 7.9 % slow | 0.68 ps late |
| 32 | tt | 23.9 % slow | 24.2 % slow | 1.65 ps late |
| 20 | tt | 3.0 % fast | 0.2 % slow | 0.18 ps late |
| 20 | ss | 3.1 % fast | 0.0 % | 0.01 ps early |
| 20 | ff | 7.1 % fast | 1.9 % slow | 0.22 ps late |
| 24 | ss | 4.6 % slow | 7.0 % slow | 0.60 ps late |
| 24 | ff | 3.3 % slow | 9.1 % slow | 0.60 ps late |

The equivalent is 20 fins of each. The blocks bench repeats the comparison at its own corner in every run and fails past the margins.

## Counting at the DCO's own frequencies

The blocks bench counts cel_mmd, with cel_outdiv beside it on ck, at the DCO's lowest frequency (band 0, fine 0) and its highest (band 15, fine 255) from that run's own sweep. ck comes from 50 ohm through a kit buffer. n comes from the logic's stand-in (1 kohm and 2 fF) through the kit buffers of cel_analog, and steps through the moduli 16, 8, 8, 16, 9 and 15. Each change is placed two ck periods after an fb edge, as the fb-clocked logic places it. Every fb period must hold its own modulus in ck periods, and one count error fails the bench. The band search's frequencies lie between the two ends. The ck to fb delay for the model is still fitted at 4 GHz, N = 8, where the loop runs.

| corner | run | DCO's lowest and highest frequency | count errors | ck to fb at the top |
|---|---|---|---|---|
| tt | blocks bench, e75fe99 | 1.5695 and 5.6906 GHz | 0 of 12 periods | 34.2 ps |
| ss | `divider.check` outside signoff, e75fe99, ends of the ss sweep of 7146672 | 1.307 and 4.43 GHz | 0 of 12 | 50.0 ps |
| ff | blocks bench, e75fe99 | 1.7333 and 6.8496 GHz | 0 of 12 | 24.4 ps |

Above the DCO's top we ran the same count run (`celbench.divider.count_run`) by hand (schematic, e75fe99): no count error at 7.5 GHz (tt), 6.0 GHz (ss) and 8.5 GHz (ff), which is 1.32, 1.35 and 1.24 times each corner's top. No faster run was made, so the frequency at which cel_mmd first miscounts is not known. It lies above those figures, and cel_mmd needed no repair.

The delay is taken from the kit buffer's output, whose edges are slower than the DCO's own ck driver, so it is larger than in cel_analog. The model's fit at 4 GHz (tt, with cel_outdiv beside cel_mmd) gave 33.8 ps.

## The divider fit at ss cold

At the ss cold crossing (ss, 0.665 V, -40 C, passives at +20 %) the divider fit (`fit.measure_mmd`, cel_mmd and cel_outdiv on ck, the detector's input buffer and cel_pfd on fb) found no operating point: ngspice stopped with "Timestep too small; initial timepoint", trouble with node ck_in, and the blocks bench gave no model rows (revision 26d901e). The latches of cel_mmd and cel_pfd have no defined state with the supply on at time 0. The deck's supply now ramps from 0 over 50 ps, as the pfd bench's does, so the run starts from an all-zero point. The fit then gave 40.4 ps of ck to fb delay at ss cold, against 40.7 to 40.9 ps in the blocks bench's own count runs there, and the blocks bench met its rows at ss cold on 3a919ab (doc/corners.md). tests/test_divider.py checks the ramp in the deck.
