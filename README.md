# celtileclock

celtileclock is per-tile clock IP for a many-core accelerator on ASAP7 low-threshold FinFETs. It is an integer-N bang-bang digital PLL that multiplies a 250 MHz reference by N = 8 to 16 into a 2.0 to 4.0 GHz five-stage ring DCO and divides by two, so each tile gets 1.0 to 2.0 GHz in 125 MHz steps. Its detector is the self-timed bang-bang PFD with a cycle-slip detector of "A DPLL-based per Core Variable Frequency Clock Generator for an Eight-Core POWER7 Microprocessor" (Architecture section, Figure 3): a slip fires Ref_Faster or FB_Faster, which move the integrator by a large frequency step and stay quiet in lock.

```
            +------------------------------ cel_analog (SPICE) ----------------------------------+
ref_in -buf>| cel_pfd --pbb (proportional bypass)------> cel_dco --ck--+--> cel_outdiv ---> clk_out |--> 50 fF
            |  ^ fb     slip_r_t slip_f_t pbb            ^  ^          |        ^ gate_en          |
            |  +---------- fb <--- cel_mmd <-------------|--|----------+        |                  |
            |                       ^ n[4:0]             |  band[3:0] fine[7:0] dith kp[1:0]       |
            |  cel_bias --vbp------ | -------------------+          ^ pd                           |
            +---------------------- | --------------------------------------------------------- --+
                              +-----+---------------------------------------------+
            pclk, APB bus <-> | cel_logic (SystemVerilog, loop clocked by fb)       |
                              +----------------------------------------------------+
```

## Results

All figures are from ngspice on the schematic netlists with estimated wire loads (no layout exists), run by `signoff sim` at the locked corners: tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +20 %) and ff (0.735 V, -40 C, passives -20 %). The model, its rows and the noise estimate are not built yet. Rows not met, and parts not built, are listed in `signoff/pending`.

### DCO and start-up (bench `blocks`, schematic)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency (band 0, fine 0) | at most 2.0 GHz | 1.018 GHz | 0.863 GHz | 1.105 GHz |
| highest frequency (band 15, fine 255) | at least 4.0 GHz | 7.94 GHz | 5.85 GHz | 10.53 GHz |
| least overlap of adjacent bands | at least 25 % | 37.8 % | 36.2 % | 25.5 % |
| band step, fine LSBs | | 171.7 to 174.7 | 158.8 to 179.6 | 169.9 to 207.8 |
| band-step spread | 15 % (design) | 1.7 % | 13.1 % | 22.3 % |
| largest fine LSB, share of f | 0.1 % (design) | 0.087 % | 0.081 % | 0.092 % |
| fb toggling after a supply ramp (third edge) | 200 ns | 3.7 ns | 5.7 ns | 5.5 ns |

### Closed loop at N = 16, 2.0 GHz output (bench `loop`, schematic)

The loop bench fits the DCO at the band that holds 4.0 GHz (from its own transistor runs at that corner), presets band and fine, sets lock_window to 16 and measures the whole transistor run's CPU time first. At every corner run so far that estimate was far over 30 minutes, so the bench takes the specification's two-run form: a settling run of 120 reference cycles from a 50 ps phase error with the oscillator and dividers behavioural (fitted at that corner) and cel_pfd, the buffers and the logic as they are, then ten reference cycles of cel_analog on transistors with the co-simulated logic, started from the locked codes.

| figure | run | limit | tt | ss |
|---|---|---|---|---|
| lock_cycles: cycles at the end with lock high, no slip, phase error within 10 ps | settling run | at least 16 | 61 | 39 |
| count_errors: fb periods that are not 16 DCO periods | transistor run | 0 | 0 | 0 |
| sign_errors: cycles whose control moved against the decision | transistor run | 0 | 0 | 0 |
| power of the analog blocks, dividers and output buffer | transistor run | at most 32 mW at tt | 8.10 mW | 5.06 mW |
| reference spur at the 2.0 GHz output | transistor run | -35 dBc (stretch) | -62.1 dBc | -65.2 dBc |
| time steps per DCO period | transistor run | | 84.6 | 73.8 |
| whole transistor loop, estimated CPU time | | 30 min for the whole form | 169 min | 130 min |
| CPU time of the bench | | | 35 min | 30 min |

The transistor runs do not start as close to lock as intended. The preset band reaches the DCO on the same fb edge that closes the loop, and the bank has not settled when the first reference edge arrives, so fb lags by 87 ps (tt) and 189 ps (ss) at the first edge. The detector then decided "ref led" in all ten cycles, the phase error fell by 5 to 10 ps a cycle (tt), and fine rose from 138 to 139. The sign figure therefore rests on the integral path and on the falling phase error; no change of decision, and so no proportional step, fell inside the ten cycles.

At ff the loop bench does not finish within its 55 minutes. The time step collapses there at a 5 and a 4 ps maximum step in both the settling and the transistor run, and each is repeated at 3 ps (doc/notes/xspice_timestep_collapse.md). An earlier ff settling run locked with 71 cycles; no ff transistor run has finished. The three lock rows stay in `signoff/pending` for ff, and the whole CI run takes about 55 minutes because of this bench.

The lock transient at tt is in doc/plots/lock_transient.png (`make loop CORNER=tt`):

![lock transient](doc/plots/lock_transient.png)

Both tables come from `signoff run signoff/celtileclock.toml` on a clean clone of this revision (the run that CI makes), read from its bench logs. Earlier `signoff sim` runs of this revision, made before the node shunt was raised from 1e10 to 1e9 ohm, gave an ff overlap of 26.4 % and lock_cycles of 65 (tt) and 49 (ss); the cause of the difference was not separated.


## Running

The project needs ngspice 45 with the OSDI BSIM-CMG model, Verilator, Icarus Verilog, Python 3 with numpy, pytest and (for plots) matplotlib, the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off; the figures above come from runs that end SIGNOFF OPEN, with every row not yet met listed in `signoff/pending`.

```
make loop CORNER=tt    # closed loop at one corner, writes doc/plots/lock_transient.png
make test              # measurement, logic and power-up tests, as CI runs them
```

`make blocks CORNER=ss` runs the DCO sweep at one corner, and `make signoff` runs the whole check that CI runs after `make test`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and cel_analog, which wires them with their buffers and wire loads |
| rtl/ | the loop logic in SystemVerilog, one module a file |
| benches/cosim/ | the wrapper that runs the logic inside ngspice through d_cosim, and its smoke deck |
| celbench/ | the bench scripts behind `blocks` and `loop`, and the waveform measurements |
| tests/ | tests of the measurements, the logic co-simulation and the power-up run; inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| doc/ | design notes, the register map, the design review table and plots |
