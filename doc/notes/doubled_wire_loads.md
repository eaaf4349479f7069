# Doubled wire loads

`make wires` runs every bench that has a schematic or model row at its corners twice, with the estimated wire loads and with all of them doubled, and doc/wires.md keeps the table. On revision 3a919ab every row that gave a figure at both loads held its limit at both. The largest losses of margin were the detector's offset at tt (1.172 to 1.545 ps), the duty cycle at ss (0.830 to 1.015 %) and cold lock at tt (2.522 to 2.686 us). Two runs at doubled loads gave no figure, and one bench was changed on the way.

## Settling run at ss

The first study (revision 8286cfb) missed lock_every_corner at ss with doubled loads: 12 locked cycles against 16. The settling run stops 32 cycles after lock_l rises or at 140 cycles, and with doubled loads the phase swung from -45 ps to +33 ps and back over about 120 cycles before lock_l rose at cycle 128, so the run ended 12 cycles later. The loop was locked and holding; the run was cut short. The settling run now goes to at most 180 cycles, and on 3a919ab the same run read 33 cycles. Runs that lock earlier stop as before, so their CPU time does not change.

## Band switch at ff

wires_2_bandswitch_ff failed its own check that clk_out has settled before the roll up from band 14: the periods from 1.0 to 2.92 ns spread by 0.21 % against the 0.2 % it accepts (320.45 to 321.13 ps, with no trend), so the bench printed no figure for either direction (the first study, on 8286cfb, failed the same way). The spread is a scatter of about 0.7 ps at a 3 ps maximum step rather than a settling transient; at the estimated loads the same window of the same roll spread 0.122 % (320.62 to 321.02 ps, the bandswitch bench at ff in the clean-clone check of 3320f95). The check stays as it is; the run is listed in signoff/pending (wires_bandswitch_ff).

## Detector at ss

wires_2_pfd_ss failed at seed 1: at a skew of +0.373 ps the clear fell 103 ps after the later edge at the detector and rose again 208 ps after it, while the bench's short test cycle of 0.33 ns closes that pair's window 200 ps after the edge (clear_b crossed half the supply at 1.168 ns against the window's end at 1.16 ns). The decision itself falls well inside the bench's 150 ps read point, and the loop gives the detector a 4 ns reference period. The bench stops at the first such seed, so the doubled-load figure at ss is missing. It is listed in signoff/pending (wires_pfd_ss) until the bench's short cycles leave room for the slowest clear, or the clear is made faster.

Attempt 1, not landed: the clear's five pull-up devices at 2 fins instead of 1 (`CELBENCH_WIRES=2 signoff sim signoff/celtileclock.toml pfd --corner ss`, a scratch copy of 61cebdd, eight workers). The clear pulse shortened from 105 to 94 ps, but the larger gates on the disarm and first nodes slowed that decision from 103 to 112 ps, so the clear still ended 206 ps after the later edge, and seed 1 failed the same way, at this and three more pairs of +0.47 and +0.56 ps. The windows were read by replaying the bench's own cycle_results on the run's waveforms.

## Commands

`make wires WIRES_CORES=5` in a clean clone of 3a919ab, beside `make crossings` on the other three cores: 26 runs, 280 CPU minutes, about 62 minutes of wall time. The first study on 8286cfb was stopped after its loop runs, because its cel_pfd collapsed the ff settling run's time step (doc/notes/detector.md).
