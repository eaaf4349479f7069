# Doubled wire loads

`make wires` runs every bench that has a schematic or model row at its corners twice, with the estimated wire loads and with all of them doubled, and doc/wires.md keeps the table. On revision 3a919ab every row that gave a figure at both loads held its limit at both. The largest losses of margin were the detector's offset at tt (1.172 to 1.545 ps), the duty cycle at ss (0.830 to 1.015 %) and cold lock at tt (2.522 to 2.686 us). Two runs at doubled loads gave no figure, and one bench was changed on the way.

## Settling run at ss

The first study (revision 8286cfb) missed lock_every_corner at ss with doubled loads: 12 locked cycles against 16. The settling run stops 32 cycles after lock_l rises or at 140 cycles, and with doubled loads the phase swung from -45 ps to +33 ps and back over about 120 cycles before lock_l rose at cycle 128, so the run ended 12 cycles later. The loop was locked and holding; the run was cut short. The settling run now goes to at most 180 cycles, and on 3a919ab the same run read 33 cycles. Runs that lock earlier stop as before, so their CPU time does not change.

## Band switch at ff

wires_2_bandswitch_ff failed the bench's own check that clk_out has settled before the roll up from band 14: the periods from 1.0 to 2.92 ns spread by 0.21 % against 0.2 % (0.122 % at the estimated loads). The scatter was trap's error at the 3 ps step, 53 steps of the DCO's 160 ps period. That roll's deck from the failed run (d7ad21a, ff, doubled loads, schematic), run by hand (`ngspice -b`) with only the maximum step changed, gave:

| maximum step | 3 ps | 2 ps | 1.5 ps | 0.75 ps |
|---|---|---|---|---|
| spread before the roll | 0.213 % | 0.050 % | 0.013 % | 0.005 % |
| shortest period, check lifted | 99.924 % | 99.977 % | 99.975 % | 99.976 % |

- Cubic edge interpolation left the 3 ps spread at 0.206 %, so the error is in the waveform, not in reading the crossings.
- With the code held for 8 ns at 3 ps, the ring's own periods spread by 0.033 %, while the delays through the ck buffer and the output divider scattered by 0.19 and 0.25 ps with no pattern over the divider's cycle. Bias and DCO alone on the static ck load scattered the same way (two ck periods over 0.49 ps at 3 ps, 0.05 ps at 1.5 ps).
- The one real modulation is small. At 1.5 ps the ck edge one output period after fb_mmd rises is 0.06 to 0.08 ps late in every divider cycle, from cel_mmd's load, which moves clk_out's periods by 0.06 % peak to peak.

The transients now take at least 100 steps of the faster DCO period, still capped at 3 ps (`STEPS` in celbench/bandswitch.py, 61c1751). The roll up takes 1.59 ps at ff and 2.06 ps at tt, the roll down at ss 2.51 ps, and the rest 3 ps. At 80 steps the spread was still ten times the converged one. The check is unchanged.

`signoff sim signoff/celtileclock.toml bandswitch --corner C` with CELBENCH_WORKERS=2 (and CELBENCH_WIRES=2 for the doubled loads) on 61c1751, schematic, with d7ad21a run beside it for the CPU time on the same shared machine:

| corner, wire loads | min_period_pct (roll down) | roll up | CPU s | CPU s on d7ad21a |
|---|---|---|---|---|
| tt, estimated | 99.934 % | 99.991 % | 322 | 326 |
| ss, estimated | 99.982 % | 99.994 % | 280 | 303 |
| ff, estimated | 99.907 % | 99.985 % | 319 | 352 |
| ff, doubled | 99.902 % | 99.973 % | 366 | failed |

The finer roll ups cost 8 and 13 CPU s at tt and ff, less than the unchanged runs moved between the two revisions. The run stays in signoff/pending (wires_bandswitch_ff) until `make wires` replaces the failed run in doc/wires.md.

## Detector at ss

wires_2_pfd_ss failed at seed 1: at a skew of +0.373 ps the clear fell 103 ps after the later edge at the detector and rose again 208 ps after it, while the bench's short test cycle of 0.33 ns closes that pair's window 200 ps after the edge (clear_b crossed half the supply at 1.168 ns against the window's end at 1.16 ns). The decision itself falls well inside the bench's 150 ps read point, and the loop gives the detector a 4 ns reference period. The bench stops at the first such seed, so the doubled-load figure at ss is missing. It is listed in signoff/pending (wires_pfd_ss) until the bench's short cycles leave room for the slowest clear, or the clear is made faster.

Attempt 1, not landed: the clear's five pull-up devices at 2 fins instead of 1 (`CELBENCH_WIRES=2 signoff sim signoff/celtileclock.toml pfd --corner ss`, a scratch copy of 61cebdd, eight workers). The clear pulse shortened from 105 to 94 ps, but the larger gates on the disarm and first nodes slowed that decision from 103 to 112 ps, so the clear still ended 206 ps after the later edge, and seed 1 failed the same way, at this and three more pairs of +0.47 and +0.56 ps. The windows were read by replaying the bench's own cycle_results on the run's waveforms.

## Commands

`make wires WIRES_CORES=5` in a clean clone of 3a919ab, beside `make crossings` on the other three cores: 26 runs, 280 CPU minutes, about 62 minutes of wall time. The first study on 8286cfb was stopped after its loop runs, because its cel_pfd collapsed the ff settling run's time step (doc/notes/detector.md).
