# Corner crossings

The locked corners move process, supply, temperature and passives together: ss is slow transistors at 0.665 V and 125 C with passives at +20 %, and ff is fast transistors at 0.735 V and -40 C with passives at -20 %. The specification's ranges also allow the combinations in between, so `make crossings` runs the blocks, pfd, duty and bandswitch benches once at four crossings, outside CI:

| crossing | process | supply | temperature | res_scale, cap_scale |
|---|---|---|---|---|
| ss cold | ss | 0.665 V | -40 C | 1.2 |
| ff hot, low supply | ff | 0.665 V | 125 C | 0.8 |
| ss, fast passives | ss | 0.665 V | 125 C | 0.8 |
| ff, slow passives | ff | 0.735 V | -40 C | 1.2 |

Each blocks run fits the model at its own crossing from its own detector, divider and band runs and from its own DCO sweep, then runs the noise budget and the model's cases with those parameters. Every estimated wire load follows cap_scale and every bench source resistor res_scale, so the passives crossings differ from the locked ss and ff decks.

## Results

`make crossings` on revision 3a919ab, a clean clone, four crossings three at a time with one simulation each. Figures are as each bench printed them in its command.log. Every row was met at every crossing except cold_lock at ff hot, low supply (in signoff/pending as cold_lock_ff_hot_low_supply), so `make crossings` exited with 2.

| figure | source | limit | ss cold | ff hot, low supply | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|
| dco_fmin_ghz | schematic | at most 2.0 GHz | 1.6559 | 1.3137 | 1.3077 | 1.7343 |
| dco_fmax_ghz | schematic | at least 4.0 GHz | 5.5590 | 5.0459 | 4.4319 | 6.8491 |
| dco_overlap_min_pct | schematic | at least 25 % | 43.41 | 29.15 | 38.46 | 34.72 |
| largest band step, fine LSBs | schematic | | 154.5 | 187.0 | 165.8 | 175.0 |
| rollover_step_max_pct, SHIFT 161 | schematic | | 1.267 | 1.314 | 0.521 | 0.812 |
| band_settle_ns, to 0.1 % | schematic | | 1.622 | 2.140 | 2.042 | 1.718 |
| powerup_fb_ns, third fb edge | schematic | | 6.61 | 6.77 | 7.39 | 5.71 |
| ramp_min_period_pct | model | at least 97 % | 98.69 | 99.05 | 99.42 | 98.53 |
| cold_lock_us, slowest start | model | at most 3 us | 2.974 | **3.158** | 2.594 | 2.858 |
| refloss_flag_cycles | model | at most 16 | 5.001 | 5.000 | 5.000 | 5.000 |
| refloss_hold_pct | model | at most 1 % | 0.064 | 0.064 | 0.060 | 0.058 |
| bandwidth_mhz | model | at most 25 MHz | 15.67 | 19.68 | 15.72 | 18.32 |
| jitter_ps, 1 to 100 MHz | model, estimate from device noise | at most 5 ps (typical corner) | 0.680 | 0.641 | 0.604 | 0.642 |
| pfd offset_max_ps, seeds 1 to 20 | schematic | at most 3 ps | 1.731 | 1.356 | 1.545 | 0.986 |
| pfd failed checks | schematic | 0 | 0 | 0 | 0 | 0 |
| duty_error_max_pct at 2.0 GHz, seeds 1 to 20 | schematic | at most 2 % (ss) | 0.643 | 0.518 | 0.799 | 0.318 |
| duty gate failures | schematic | 0 | 0 | 0 | 0 | 0 |
| band_switch_period, worst roll each way | schematic | at least 97 % | 99.966 | 99.908 | 99.981 | 99.909 |

The slowest start at every crossing is the driver-order start with the target written 60 pclk cycles after `cel_init`. At ff hot, low supply it is N = 12, locked 3.158 us after the first call, which is the one model case that failed anywhere. case_band_shuttle, which slipped at ss cold on 8ddf3c4, now peaks at 144 ps on its first roll up and 54 ps on its first roll down there, with no slip.

## Failures found and repaired

Two benches failed at ss cold on 26d901e, before this run:

- The pfd bench's check run: neither slip toggle toggled on a real slip, because the master's keeper won against its write path (doc/notes/detector.md, "Slip toggles at ss cold"). Repaired in cel_pfd.
- The blocks bench's divider fit (`fit.measure_mmd`): its operating point was not found ("Timestep too small; initial timepoint", trouble with node ck_in), so the bench gave no model rows. Its supply now ramps from 0 over 50 ps, as the pfd bench's does, and the fit gave 40.4 ps of ck to fb delay there, against 40.7 to 40.9 ps in the bench's own count runs.

## What moved

- ss cold is faster than ss hot on these models. Band 0 rises from 1.31 to 1.66 GHz and band 15 from 4.43 to 5.56 GHz. The band step shrinks to at most 155 fine LSBs, below SHIFT 161, so the first roll on an unlearned step is the largest of the four, and the cold start is the second slowest (2.97 us).
- ff hot at 0.665 V narrows the range most: band 15 falls to 5.05 GHz and the least overlap to 29.2 %, still above 25 %. The band step grows to 187 LSBs and bank settling is the slowest of the four (2.14 ns).
- The passives move the DCO little. ss with fast passives reads within 0.1 % of the locked ss corner on the DCO rows. The detector's worst seed moves most with them (1.545 ps at ss with fast passives against 1.733 ps at ss in `make wires`).
- Power-up stays within 7.4 ns at every crossing.

## Runs

`make crossings` issued, for each crossing NAME with its options from the Makefile, these four commands in turn:

```
signoff sim signoff/celtileclock.toml blocks -j 1 OPTIONS --out build/signoff/cross_NAME
signoff sim signoff/celtileclock.toml pfd -j 1 OPTIONS --out build/signoff/cross_pfd_NAME
signoff sim signoff/celtileclock.toml duty -j 1 OPTIONS --out build/signoff/cross_duty_NAME
signoff sim signoff/celtileclock.toml bandswitch -j 1 OPTIONS --out build/signoff/cross_bandswitch_NAME
```

with CELBENCH_WORKERS=1, beside `make wires` on five cores. A blocks run took 777 to 917 CPU s, a pfd run 258 to 362 s, a duty run 318 to 497 s and a bandswitch run 241 to 330 s.
