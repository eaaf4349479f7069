# Output stage duty cycle

cel_outdiv divides ck by two in a master-slave flip-flop (half) that takes both of its edges from rising edges of ck, so the duty cycle of ck drops out. What is left is the difference between the rise and fall delays from ck through the slave, the gate and the three-stage clock-root driver, taken over the output period. The enable passes two flip-flops clocked on the falling edge of half, so it changes only while half is low, and the gate (a NAND of half and enable) needs no latch. cel_outdiv resets from pd only, so the clock stops through gate_en alone.

## Bench

The duty bench (`celbench/duty.py`, stage in benches/duty/) drives cel_outdiv from cel_dco with cel_bias, loads ck with cel_mmd at N = 16 as in cel_analog, and loads clk_out with the tile clock's 50 fF. The DCO's code for 4.0 GHz comes from the bench's own band search and a sweep of half a band. gate_en comes through cel_analog's BUFx2 from a 1 kohm and 2 fF stand-in for the logic, and opens and closes once in every run at times that hold no fixed phase of the output. Each of seeds 1 to 20 puts a 15 mV-sigma delvtrand on every FinFET of cel_outdiv and of cel_dco (501 devices).

## Results

From `signoff sim signoff/celtileclock.toml duty --corner C -j 1 --out build/signoff/duty_C` with CELBENCH_WORKERS=1 (schematic), all three on revision aa4d27f. The ss run on cf7517f, whose deck at ss is the same, gave the same figures in 844 CPU s. `signoff run` calls the bench at ss alone.

| figure | tt | ss | ff |
|---|---|---|---|
| DCO code for 4.0 GHz (band, fine) | 11, 162 | 14, 180 | 9, 195 |
| duty cycle without mismatch | 50.166 % | 50.466 % | 50.110 % |
| duty cycle over seeds 1 to 20 | 49.756 to 50.439 % | 49.849 to 50.830 % | 49.817 to 50.293 % |
| mean and sigma over the seeds | 50.134, 0.229 % | 50.355, 0.333 % | 50.065, 0.158 % |
| duty_error_max_pct (limit 2 % at ss, design target 1 %) | 0.439 % (seed 12) | 0.830 % (seed 15) | 0.293 % (seed 15) |
| gate_failures in 21 runs | 0 | 0 | 0 |
| first and last pulse at a gate change, share of the settled high phase and period | 99.7 to 100.3 % | 99.8 to 100.3 % | 99.9 to 100.1 % |
| maximum time step | 5 ps | 5 ps | 3 ps |
| CPU time of the bench | 844 s | 767 s | 1306 s |

The row is met with the design unchanged, so cel_outdiv was not resized. At ss the high phase is about 4.7 ps longer than the low one without mismatch, and the seeds spread about a mean of 50.36 %. Within one run the three settled cycles differ by at most 0.15 %, because cel_mmd loads ck a little differently from one DCO period to the next. An earlier run at ss on revision e926396, with the word held at its level from the start and the gate opened 0.25 ns earlier, gave 0.862 % (seed 15) and 0.416 % without mismatch, its settled cycles falling at other points of cel_mmd's cycle.

The bench holds the nominal code, so with mismatch the seeds' ck runs at 3.89 to 4.10 GHz. In lock the loop would retune each seed to 4.0 GHz. The duty error is a delay difference over the period, so at 4.0 GHz seed 15 at ss would read about 0.84 %.

## CPU time

The bench takes 13 to 14 CPU minutes at ss against the 4 minutes planned for it. Each run holds cel_dco (427 FinFETs), cel_mmd (160) and cel_outdiv (74), about 35 ms a step at the 5 ps maximum step, and the 21 runs of 5.1 ns take about 36 s each. The band search, the sweep and the operating point add about 85 s. What was tried:

- A 10 ps maximum step ends in a time step collapse at ss, and 5 ps does at ff.
- Each run used to spend about 4000 Newton iterations (some 25 CPU s) on its own operating point, because gmin stepping fails on cel_mmd's floating nodes. The runs now start from one shared nodeset of the stage without mismatch with the word at 0, which source stepping alone finds in about 1 s.
- The fine sweep covers only the half of the band that holds 4.0 GHz.

At ff the 3 ps step that the stage needs there makes the bench take about 22 CPU minutes. No row calls it at ff, so this costs only hand runs and the crossings.
