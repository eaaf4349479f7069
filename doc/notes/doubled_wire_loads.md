# Doubled wire loads

`make wires` runs every bench that has a schematic or model row at its corners twice, with the estimated wire loads and with all of them doubled, and doc/wires.md keeps the table. On revision 3a53bf9 every row that gave a figure held its limit at both loads, and only the pfd bench at ss with doubled loads gave no figure (below). The largest losses of margin were the detector's offset at tt (1.172 to 1.545 ps, schematic), the duty cycle at ss (0.830 to 1.015 %, schematic), cold lock at tt (2.522 to 2.686 us, model refitted at each load) and model_agreement at ff (1.08 to 2.82 %).

## Settling run at ss

The first study (revision 8286cfb) missed lock_every_corner at ss with doubled loads, 12 locked cycles against 16. With doubled loads the phase swung from -45 to +33 ps and back over about 120 cycles before lock_l rose at cycle 128, and the settling run then stopped at its 140-cycle limit. The loop was locked and holding, so the run was cut short, not the loop. The settling run now goes to at most 180 cycles, and runs that lock earlier stop as before.

## Band switch at ff

With doubled loads the bandswitch bench at ff failed its own check that clk_out has settled before the roll up from band 14 (a spread of 0.21 % against 0.2 %). The scatter was trap's error at a 3 ps step, 53 steps of the DCO's 160 ps period. That roll's deck, run by hand with only the maximum step changed, spread by 0.213, 0.050, 0.013 and 0.005 % at 3, 2, 1.5 and 0.75 ps, while the shortest period with the check lifted stayed between 99.92 and 99.98 %. Cubic interpolation of the crossings left the spread as it was, so the error is in the waveform. The transients now take at least 100 steps of the faster DCO period, capped at 3 ps (`STEPS` in celbench/bandswitch.py), and the check is unchanged. On 3a53bf9 the bench read 99.907 % at ff with the estimated loads and 99.902 % with doubled loads.

## Detector at ss

With doubled loads the pfd bench at ss stopped at seed 1. At a skew of +0.373 ps the clear ended 208 ps after the later edge at the detector, while the bench's 0.33 ns test cycle closes that pair's window 200 ps after it. The decision itself came well inside the bench's 150 ps read point, and the loop gives the detector a 4 ns reference period, but the bench judges the clear within its own cycle and stops at the first seed that fails. Three attempts on the clear, none landed:

| attempt | change to cel_pfd | result |
|---|---|---|
| 1 | the clear's five pull-ups at 2 fins | the clear shortened from 105 to 94 ps, but the larger gates slowed that decision from 103 to 112 ps, and seed 1 failed the same way |
| 2 | a first form of attempt 3 (its netlist was not kept) | 2.389 ps at ss with doubled loads, but the bench at ff stopped on an ngspice exit at seed 19 |
| 3 | the clear gate's pull-downs at 3 fins, its reset pull-up moved to the supply end at 4 fins, the latches' clear pull-ups at 4 fins | 2.389 ps at ss and 0.985 ps at ff with doubled loads (decision at most 118.7 and 54.7 ps, no check failed), but the loop bench's ff settling run collapsed its time step at 135.83 ns, where ref and fb reach the detector 6 ps apart |

Attempt 3 ran as `CELBENCH_WIRES=2 signoff sim signoff/celtileclock.toml pfd --corner C` (schematic) and `signoff sim signoff/celtileclock.toml loop --corner ff` on 3a53bf9 with the change. The same settling deck with the committed cel_pfd ran its 96 cycles (a copy run by hand with ngspice), so the collapse came with the change. The pfd bench at ss with doubled loads stays in signoff/pending (wires_pfd_ss) with these attempts.

## Commands

`make wires WIRES_CORES=8` in a clean clone of 3a53bf9: 26 runs, 25 of them through, 593 CPU minutes and about 110 minutes of wall time, on a machine that four other workers shared (the same runs took 280 CPU minutes on 3a919ab beside fewer other runs), so its CPU times are not budgets. The model's start was repaired after that revision (8604549), and at tt with model/params_tt.txt the model's cases that start with a reference lead gave the same figures before and after it.
