# Duty-cycle bench

`duty_stage.sp` holds cel_outdiv as cel_analog drives and loads it. cel_dco, with cel_bias, drives ck, which also clocks cel_mmd at N = 16. gate_en comes from a 1 kohm and 2 fF stand-in for the logic's output through cel_analog's BUFx2, fb_mmd goes through its BUFx6f into a BUFx2 that stands for the detector and the logic, and clk_out drives the tile clock's 50 fF. Every net between blocks carries cel_analog's 1 fF wire. The code inputs are sources at the block pins, with pbb and kp at 0, and the word takes its levels at 10 to 30 ps while the ring is still parked, because the operating point with the word already set fails at tt. The bias has its own pd, held low, so it starts settled and the ring runs at its frequency within a few periods of pd falling.

The duty bench (`celbench/duty.py`, `make duty`, at ss unless CORNER is given) finds the DCO's code for 4.0 GHz from a band search and a fine sweep of its own, and then runs the stage once without mismatch and once for each of seeds 1 to 20. Each seed gets its own copies of cel_outdiv, cel_dco and each of the ring's five stages, with a `delvtrand` on every FinFET. `signoff run` calls the bench at ss alone, because the row names only that corner.

| figure | meaning |
|---|---|
| duty_error_max_pct | largest distance of the output's duty cycle from 50 % over seeds 1 to 20 |
| duty_error_nominal_pct | the same without mismatch |
| gate_failures | failed whole-pulse checks at the gate's opening and closing, every run |
| cpu_s | CPU time of the bench and its simulations |

In every run the gate opens at 0.413 ns and closes at 3.521 ns, asynchronously to the output, so each run has five or six pulses. The duty cycle is the high time over the period at vdd / 2, summed over the settled cycles between the first pulse and the last. The first pulse after the gate opens and the last before it closes must each be whole: their period, high phase and low phase at least 97 % of the settled ones, and no runt (an excursion past 10 % of vdd that does not reach 90 %, or the reverse). The output must also stay low before the gate opens and after it closes. The bench fails on any failed check, and on a run whose pulses cannot be measured.

## Running the deck by hand

`duty.sp` runs the stage without mismatch at a fixed code. It needs the corner header and the cells as signoff writes them, so run the bench once and then start ngspice in that run's folder:

```
signoff sim signoff/celtileclock.toml duty --corner ss --out build/signoff/duty_ss
cd build/signoff/duty_ss/spec/duty/ss
printf 'set num_threads=1\nosdi %s\n' $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi > .spiceinit
ngspice -b ../../../../../../benches/duty/duty.sp
```

Set `band` and `fine` in the deck to the code that the bench prints for the corner. The deck prints the duty cycle of the second output cycle, the output frequency and the time of the last output fall, which must lie within two output periods of the gate's closing edge.
