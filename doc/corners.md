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

Figures are as the bench printed them in each run's command.log. A bench that stops is counted by signoff as giving no figure for any row, so the DCO figures printed before the stop at ss cold and at ff with slow passives did not reach the report, and are given here for reference only.

| figure | source | limit | ss cold | ff hot, low supply | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|
| dco_fmin_ghz | schematic | at most 2.0 GHz | 1.6548 (bench stopped later) | 1.3130 | 1.3071 | 1.7333 (bench stopped later) |
| dco_fmax_ghz | schematic | at least 4.0 GHz | 5.5593 (bench stopped later) | 5.0462 | 4.4323 | 6.8496 (bench stopped later) |
| dco_overlap_min_pct | schematic | at least 25 % | 43.22 (bench stopped later) | 29.10 | 38.40 | 34.73 (bench stopped later) |
| rollover_step_max_pct, shift 161 | schematic | none in the specification | 1.266 | 1.315 | 0.519 | 0.778 |
| band_settle_ns, to 0.1 % | schematic | none in the specification | 1.623 | 2.139 | 2.041 | 1.720 |
| powerup_fb_ns, third fb edge | schematic | none in the specification (200 ns in tests/test_powerup.py) | 6.91 | 6.76 | 5.76 | 5.70 |
| ramp_min_period_pct | model | at least 97 % | no figure (bench stopped in the detector fit) | no figure, FAIL (ramp not made, 83 slips) | no figure, FAIL (ramp not made, 97 slips) | no figure (bench stopped in the detector fit) |
| cold_lock_us | model | at most 3 us | no figure (bench stopped) | no figure, FAIL (2.258 nominal, no lock in 6 us with the DCO 10 % high) | no figure, FAIL (3.618 nominal, no lock in 6 us with the DCO 10 % high) | no figure (bench stopped) |
| refloss_flag_cycles | model | at most 16 | no figure (bench stopped) | 4.999 | 5.000 | no figure (bench stopped) |
| refloss_hold_pct | model | at most 1 % | no figure (bench stopped) | 0.047 | 0.050 | no figure (bench stopped) |
| bandwidth_mhz | model | at most 25 MHz | no figure (bench stopped) | 15.38 | 14.25 | no figure (bench stopped) |
| jitter_ps, 1 to 100 MHz | model, estimate from device noise | at most 5 ps (typical corner) | no figure (bench stopped) | 0.656 | 0.632 | no figure (bench stopped) |

Besides the rows, the model's cases case_refloss_in_ramp and case_band_edges failed at both crossings that reached them (ramp not made, and 122 slips with lock dropped 4 times at ff hot, 110 slips with lock dropped once at ss with fast passives).

## Runs

All four ran on revision 70cfbe9, started together by `make crossings` (three at a time, one ngspice thread each), which issued:

```
signoff sim signoff/celtileclock.toml blocks -j 1 --corner ss --at vdd=0.665 --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/signoff/cross_ss_cold
signoff sim signoff/celtileclock.toml blocks -j 1 --corner ff --at vdd=0.665 --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/signoff/cross_ff_hot_low_supply
signoff sim signoff/celtileclock.toml blocks -j 1 --corner ss --at vdd=0.665 --at temp=125 --at res_scale=0.8 --at cap_scale=0.8 --out build/signoff/cross_ss_fast_passives
signoff sim signoff/celtileclock.toml blocks -j 1 --corner ff --at vdd=0.735 --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2 --out build/signoff/cross_ff_slow_passives
```

signoff takes several `--at` options in one run and sets parameters such as res_scale and cap_scale this way. In every run the corner header (header.spice, included by each deck) held the intended model file (7nm_SS.pm or 7nm_FF.pm), `.temp`, `.param vdd` and both scales, and in the three runs of the first batch the bench process also saw those values in its SIGNOFF_ environment (ff with slow passives started after that check). The bench's output stays under build/signoff/cross_NAME/spec/blocks/, and signoff's summary of each run under build/crossings/NAME.log.

For comparison, the blocks bench was also run at the locked ss and ff corners on cbc58e2, which differs from 70cfbe9 only in the Makefile:

```
signoff sim signoff/celtileclock.toml blocks -j 1 --corner ss --out build/signoff/locked_ss
signoff sim signoff/celtileclock.toml blocks -j 1 --corner ff --out build/signoff/locked_ff
```

## What moved

- Passives do not move anything yet. No element in circuits/ or in the bench decks reads res_scale or cap_scale. The wire loads follow cwire and the bench loads are fixed values, so the two passives crossings simulate exactly the locked ss and ff decks. Every line that the ss crossing printed equals the locked ss run's, model cases included, and the ff crossing printed the same lines as the locked ff run and failed at the same point. These two crossings therefore test nothing about passives until the wire and bench capacitors are scaled by cap_scale (and any resistor by res_scale).
- ss cold is faster than ss hot on these models, as the limits file expects. Band 0 rises from 1.31 to 1.65 GHz and band 15 from 4.43 to 5.56 GHz, the least overlap grows to 43 %, and band settling is shorter (1.62 ns). The band step shrinks to 135 to 155 fine LSBs, below the roll-over shift of 161, so the worst roll-over step grows from 0.52 % to 1.27 %.
- ss cold stops the bench in the detector fit. The coarse skew sweep of cel_pfd at 2 ps steps decided "ref led" at -2.18 ps and "fb led" at +2.18 ps, the wrong sign on both sides of zero, while every skew of 4 ps or more was decided correctly. The fit refuses a decision point that is not monotonic, so no model row was made at this crossing. The detector's behaviour within 2 ps of zero at ss and -40 C needs a closer look before the model can be fitted there.
- ff hot at 0.665 V narrows the range most. Against the locked ff corner, band 15 falls from 6.85 to 5.05 GHz and the least overlap from 34.7 % to 29.1 %, still above 25 %. The band step moves to 161 to 187 LSBs, and the worst roll-over step, 1.31 %, is the largest of the four. Band settling is the slowest of the four at 2.14 ns.
- Power-up stays within 7 ns at every crossing.
- ramp_min_period_pct and cold_lock_us give no figure at ff hot and at ss with fast passives. The ramp case slipped 83 and 97 times and did not complete the ramp, although its shortest period stayed above 99.6 %, and the cold start with the DCO 10 % high did not lock within 6 us. At ss with fast passives, which is the locked ss deck, the nominal cold start also took 3.62 us against the 3 us row.
- At ff with slow passives, and at the locked ff corner, the detector fit's coarse run stops with a time step too small at node ref_in at 8.04 ns, so the bench gives no figure there. This is a failure of the locked ff corner on this revision, not of the crossing.
