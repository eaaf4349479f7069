# Corner crossings of the blocks bench

The locked corners move process, supply, temperature and passives together: ss is slow transistors at 0.665 V and 125 C with passives at +20 %, and ff is fast transistors at 0.735 V and -40 C with passives at -20 %. The specification's ranges also allow the combinations in between, so we ran the blocks bench once at four crossings, outside CI:

| crossing | process | supply | temperature | res_scale, cap_scale |
|---|---|---|---|---|
| ss cold | ss | 0.665 V | -40 C | 1.2 |
| ff hot, low supply | ff | 0.665 V | 125 C | 0.8 |
| ss, fast passives | ss | 0.665 V | 125 C | 0.8 |
| ff, slow passives | ff | 0.735 V | -40 C | 1.2 |

Each run fits the model at its own crossing from its own detector, divider and band runs and from its own DCO sweep, then runs the noise budget and the model's cases with those parameters. The DCO rows, the roll-over step, band settling and power-up are schematic (ngspice on the transistor netlists with estimated wire loads). The rows from ramp_min_period_pct down are model figures, and jitter_ps is an estimate from device noise through the model.

## Results

Figures are as the bench printed them in each run's command.log, on revision 8ddf3c4 (acquisition gear and a roll-over step for each direction). Every row was met at every crossing.

| figure | source | limit | ss cold | ff hot, low supply | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|
| dco_fmin_ghz | schematic | at most 2.0 GHz | 1.6548 | 1.3130 | 1.3071 | 1.7333 |
| dco_fmax_ghz | schematic | at least 4.0 GHz | 5.5593 | 5.0462 | 4.4323 | 6.8496 |
| dco_overlap_min_pct | schematic | at least 25 % | 43.22 | 29.10 | 38.40 | 34.73 |
| rollover_step_max_pct, shift 161 | schematic | none in the specification | 1.266 | 1.315 | 0.519 | 0.778 |
| band_settle_ns, to 0.1 % | schematic | none in the specification | 1.623 | 2.139 | 2.041 | 1.720 |
| powerup_fb_ns, third fb edge | schematic | none in the specification (200 ns in tests/test_powerup.py) | 6.91 | 6.76 | 5.76 | 5.70 |
| ramp_min_period_pct | model | at least 97 % | 99.13 | 98.79 | 99.40 | 99.05 |
| cold_lock_us, slowest of 26 starts | model | at most 3 us | 1.934 | 2.726 | 2.270 | 2.102 |
| refloss_flag_cycles | model | at most 16 | 5.000 | 5.001 | 5.000 | 5.000 |
| refloss_hold_pct | model | at most 1 % | 0.075 | 0.064 | 0.050 | 0.041 |
| bandwidth_mhz | model | at most 25 MHz | 5.93 | 12.88 | 9.44 | 14.22 |
| jitter_ps, 1 to 100 MHz | model, estimate from device noise | at most 5 ps (typical corner) | 0.655 | 1.354 | 1.923 | 0.672 |

Every model case passed at every crossing except case_band_shuttle at ss cold. There the first roll down across the boundary between bands 8 and 9, still on SHIFT 161 against band steps of 135 to 155 LSBs, slipped once with 1.97 ns of phase error. The later crossings, on learned steps, left at most 128 ps. The logic of 8862ac0 follows that roll without a slip, at 71 ps on the same crossing's fitted parameters rerun on the model (doc/notes/loop_filter.md, "First roll on an unlearned step").

## Runs

All four ran together through `make crossings` (three at a time, one ngspice thread each), which issued:

```
signoff sim signoff/celtileclock.toml blocks -j 1 --corner ss --at vdd=0.665 --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/signoff/cross_ss_cold
signoff sim signoff/celtileclock.toml blocks -j 1 --corner ff --at vdd=0.665 --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/signoff/cross_ff_hot_low_supply
signoff sim signoff/celtileclock.toml blocks -j 1 --corner ss --at vdd=0.665 --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/signoff/cross_ss_fast_passives
signoff sim signoff/celtileclock.toml blocks -j 1 --corner ff --at vdd=0.735 --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/signoff/cross_ff_slow_passives
```

signoff takes several `--at` options in one run and sets parameters such as res_scale and cap_scale this way. The corner header (header.spice, included by each deck) holds the intended model file (7nm_SS.pm or 7nm_FF.pm), `.temp`, `.param vdd` and both scales. The bench's output stays under build/signoff/cross_NAME/spec/blocks/, and signoff's summary of each run under build/crossings/NAME.log. Each run took 12 to 16 CPU minutes.

## What moved

- Passives do not move anything. No element in circuits/ or in the bench decks reads res_scale or cap_scale. The wire loads follow cwire and the bench loads are fixed values, so the two passives crossings simulate exactly the locked ss and ff decks, and printed the same figures as the locked ss and ff blocks runs. They test nothing about passives until some capacitor or resistor of the design is scaled by them.
- ss cold is faster than ss hot on these models, as the limits file expects. Band 0 rises from 1.31 to 1.65 GHz and band 15 from 4.43 to 5.56 GHz, the least overlap grows to 43 %, and band settling is shorter (1.62 ns). The band step shrinks to 135 to 155 fine LSBs, below the roll-over shift of 161, so the worst roll-over step grows from 0.52 % to 1.27 %, and the shuttle case's first roll down slips.
- ff hot at 0.665 V narrows the range most. Against the locked ff corner, band 15 falls from 6.85 to 5.05 GHz and the least overlap from 34.7 % to 29.1 %, still above 25 %. The band step moves to 161 to 187 LSBs, and the worst roll-over step, 1.31 %, is the largest of the four. Band settling is the slowest of the four at 2.14 ns, and the cold lock the slowest at 2.73 us.
- Power-up stays within 7 ns at every crossing.

## Earlier run

The same four crossings on revision 70cfbe9, before the acquisition gear and before the detector fit's maximum step was cut to 3 ps, gave no model rows at ss cold and at ff with slow passives (the detector fit stopped: at ss cold its coarse sweep decided the wrong sign at plus and minus 2.18 ps, and at ff a time step collapsed at ref_in), and missed ramp_min_period_pct (the ramp case slipped 83 and 97 times and did not finish the ramp) and cold_lock_us (3.62 us nominal, no lock with the DCO 10 % high) at the other two.

## The detector at the crossings

`make crossings` also runs the pfd bench at each crossing after the blocks bench (target `crossing-pfd-NAME`, output under build/signoff/cross_pfd_NAME/). We ran it at ff hot, low supply, where the weak keepers on cel_pfd's arm nodes are most at risk, and at ss cold, each through `make crossing-pfd-NAME` with CELBENCH_WORKERS=2 (ff hot on revision fe04e86, ss cold on a436fdd, whose cel_pfd and pfd bench are the same):

```
signoff sim signoff/celtileclock.toml pfd -j 1 --corner ff --at vdd=0.665 --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/signoff/cross_pfd_ff_hot_low_supply
signoff sim signoff/celtileclock.toml pfd -j 1 --corner ss --at vdd=0.665 --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/signoff/cross_pfd_ss_cold
```

| figure (schematic) | limit | ff hot, low supply | ss cold |
|---|---|---|---|
| offset_max_ps, worst of seeds 1 to 20 | at most 3 ps | 2.157 (seed 8) | 2.719 (seed 6) |
| mean offset over the seeds | | -0.214 ps | -0.149 ps |
| decision point without mismatch | | +0.005 ps | +0.005 ps |
| slowest decision | | 80.5 ps | 91.6 ps |
| sign, lone-edge, slip, clear and reset checks failed | | 0 | 0 |
| CPU time | | 460 s | 387 s |

The row is met at both, and every lone fb and reference edge set its latch. The two passives crossings were not run with the pfd bench: they would repeat the ss and ff decks, because nothing in the detector's stage reads res_scale or cap_scale either.
