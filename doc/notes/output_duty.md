# Output stage duty cycle

cel_outdiv divides ck by two in a master-slave flip-flop (half) that takes both of its edges from rising edges of ck, so the duty cycle of ck drops out. What is left is the difference between the rise and fall delays from ck through the slave, the gate and the three-stage clock-root driver, taken over the output period. The enable passes two flip-flops clocked on the falling edge of half, so it changes only while half is low, and the gate (a NAND of half and enable) needs no latch. cel_outdiv resets from pd only, so the clock stops through gate_en alone.

## Bench

The duty bench (`celbench/duty.py`, stage in benches/duty/) drives cel_outdiv from cel_dco with cel_bias, loads ck with cel_mmd at N = 16 as in cel_analog, and loads clk_out with the tile clock's 50 fF. The DCO's code for 4.0 GHz comes from the bench's own band search and a sweep of half a band. gate_en comes through cel_analog's BUFx2 from a 1 kohm and 2 fF stand-in for the logic, and opens and closes once in every run at times that hold no fixed phase of the output. Each of seeds 1 to 20 puts a 15 mV-sigma delvtrand on every FinFET of cel_outdiv and of cel_dco (501 devices). The seeds run at ss only, where the row is judged.

## Results at ss

From `signoff sim signoff/celtileclock.toml duty --corner ss -j 1 --out build/signoff/duty_ss` on revision cf7517f (schematic), with CELBENCH_WORKERS=1:

| figure | value |
|---|---|
| DCO code for 4.0 GHz | band 14, fine 180 |
| duty cycle without mismatch | 50.466 % |
| duty cycle over seeds 1 to 20 | 49.849 to 50.830 %, mean 50.355 %, sigma 0.333 % |
| duty_error_max_pct (seed 15) | 0.830 %, against 2 % (design target 1 %) |
| spread of one run's three settled cycles | at most 0.15 % |
| gate_failures | 0 in 21 runs |
| first and last pulse at a gate change, share of the settled high phase and period | 99.8 to 100.3 % |
| CPU time of the bench | 844 s |

The row is met with the design unchanged, so cel_outdiv was not resized. Without mismatch the high phase is about 4.7 ps longer than the low one, and the seeds spread about a mean of 50.36 %. An earlier run on revision e926396, with the word held at its level from the start, gave 0.862 % (seed 15) and 0.416 % without mismatch. The settled cycles of the two runs lie at different points of cel_mmd's cycle, which loads ck a little differently from one DCO period to the next.

The bench holds the nominal code, so with mismatch the seeds' ck runs at 3.894 to 4.102 GHz. In lock the loop would retune each seed to 4.0 GHz. The duty error is a delay difference over the period, so at 4.0 GHz seed 15 would read about 0.84 %.

## CPU time

The bench takes about 14 CPU minutes at ss against the 4 minutes planned for it. Each run holds cel_dco (427 FinFETs), cel_mmd (160) and cel_outdiv (74), about 35 ms a step at the 5 ps maximum step, and the 21 runs of 5.1 ns take about 36 s each. The band search, the sweep and the operating point add about 85 s. What was tried:

- A 10 ps maximum step ends in a time step collapse at ss.
- Each run used to spend about 4000 Newton iterations (some 25 CPU s) on its own operating point, because gmin stepping fails on cel_mmd's floating nodes. The runs now start from one shared nodeset of the stage without mismatch with the word at 0, which source stepping alone finds in about 1 s.
- The fine sweep covers only the half of the band that holds 4.0 GHz.

At tt and ff the bench runs the band search, the sweep and the circuit without mismatch, about 3 CPU minutes.
