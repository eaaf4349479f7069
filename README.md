# celtileclock

celtileclock is per-tile clock IP for a many-core accelerator on ASAP7 low-threshold FinFETs. It is an integer-N bang-bang digital PLL that multiplies a 250 MHz reference by N = 8 to 16 into a 2.0 to 4.0 GHz five-stage ring DCO and divides by two, so each tile gets 1.0 to 2.0 GHz in 125 MHz steps and can move between steps while it runs. Its detector is the self-timed bang-bang PFD with a cycle-slip detector of "A DPLL-based per Core Variable Frequency Clock Generator for an Eight-Core POWER7 Microprocessor" (Architecture section, Figure 3): a slip fires Ref_Faster or FB_Faster, which move the integrator by a large frequency step and stay quiet in lock.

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

Every figure names its source: (schematic) is ngspice on the transistor netlists with estimated wire loads, (model) is the event-driven model with parameters fitted by the same bench run at that corner, (logic) is the RTL in Icarus or Verilator. No layout exists. The corners are tt (0.70 V, 25 C), ss (0.665 V, 125 C) and ff (0.735 V, -40 C). Rows not met, and parts not built, are listed in `signoff/pending`, which CI prints.

### DCO (bench `blocks`, schematic)

All three columns come from the blocks bench in the clean-clone check of ffb0e59 (`bash .ci/run`), with cel_dco's kp feet at 60 nm and ck loaded by the equivalent of cel_mmd and cel_outdiv described below, unless the row names another run.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency (band 0, fine 0) | at most 2.0 GHz | 1.571 GHz | 1.308 GHz | 1.734 GHz |
| highest frequency (band 15, fine 255) | at least 4.0 GHz | 5.69 GHz | 4.43 GHz | 6.85 GHz |
| least overlap of adjacent bands | at least 25 % | 38.5 % | 38.4 % | 34.8 % |
| largest fine LSB, share of f | 0.1 % (design) | 0.053 % | 0.049 % | 0.056 % |
| band step at the roll points, fine LSBs | | 147.6 to 166.1 | 149.5 to 165.8 | 145.1 to 175.0 |
| largest roll-over step at SHIFT 161 | | 0.65 % | 0.52 % | 0.81 % |
| bank settling to 0.1 % after a band change | | 1.76 ns | 2.04 ns | 1.72 ns |
| proportional step, one kp unit with pbb high against pbb low (band 8) | | 0.557 LSB | 0.523 LSB | 0.571 LSB |
| fb toggling after a supply ramp (third edge) | 200 ns | 3.8 ns | 5.8 ns | 7.96 ns |
| cel_mmd count errors through moduli 16, 8, 8, 16, 9, 15 at the DCO's lowest and highest frequency | 0 | 0 | 0 | 0 |
| ring frequency with the ck equivalent against cel_mmd and cel_outdiv (band 15) | 0.02 % | 0.0002 % | 0.0003 % | 0.0006 % |
| bank settling for the model, delay plus time constant, slowest (down from band 2) and fastest (up from band 14); blocks bench on cd0e55a, 31f764c and eb585c6 | | 597.5 and 217.5 ps | 725 and 270 ps | 550 and 187.5 ps |

Every DCO deck loads ck as cel_analog does: the power-up run, the divider fit and the loop's offset run carry cel_mmd and cel_outdiv themselves, and the sweeps, fits and noise decks carry their equivalent, the gates of a 20-fin NMOS and PMOS and the wire. Each blocks run compares the equivalent with the two blocks at its corner (ck's edges within 7.1 % and its delay within 0.22 ps in that check) and counts cel_mmd at the DCO's lowest and highest frequency (doc/notes/ck_load_and_divider_range.md).

### Detector (bench `pfd`, schematic)

cel_pfd with its two input buffers (kit BUFx6f), driven through 50 ohm and loaded as in cel_analog, over seeds 1 to 20 with a 15 mV-sigma delvtrand on every FinFET of cel_pfd and of its buffers. The skew is taken at the buffers' inputs and each seed's decision point is bracketed to 0.1 ps, untrimmed. The same run checks the decision's sign with fb leading and lagging by 3 to 200 ps, a lone fb or reference edge with the other input stopped, the slip toggles across the skew sweep and on a real slip, and an input held high at reset release (doc/notes/detector.md). All three columns come from the clean-clone check of ffb0e59.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| largest untrimmed offset over seeds 1 to 20 | at most 3 ps | 1.172 ps | 1.733 ps | 0.891 ps |
| decision point without mismatch | | +0.000 ps | -0.000 ps | -0.000 ps |
| slowest decision, later edge to the clear | | 67.1 ps | 109.1 ps | 49.8 ps |
| failed sign, lone-edge, slip and reset checks | 0 | 0 | 0 | 0 |
| CPU time of the bench | 6 min (design) | 643 s | 621 s | 633 s |

fb reaches the detector through a kit buffer with the reference's load and wire, so both inputs are driven alike, and each edge latch is disarmed two gates after its set and held disarmed in reset. The input buffers are BUFx6f and the slip toggle's mux is 1 fin, which took the worst seed at ss from 2.81 to 2.40 ps. Each slip toggle's master is held by two long keeper devices in series, because at ss, 0.665 V, -40 C the single keeper held the master against its write path and neither toggle moved on a real slip (doc/notes/detector.md, doc/corners.md).

### Output stage (bench `duty`, schematic)

cel_outdiv driven by cel_dco at 4.0 GHz (a 2.0 GHz output), with cel_mmd on ck, cel_bias, the buffers and wires of cel_analog and the 50 fF tile clock, over seeds 1 to 20 with a 15 mV-sigma delvtrand on every FinFET of cel_outdiv and cel_dco. The bench finds the code for 4.0 GHz in its own sweep. In each of the 21 runs (no mismatch, then the seeds) gate_en is opened and closed once through its buffer, at times not aligned to the clock, and the first and last pulses must keep their period and both phases at 97 % of the settled ones with no runt (doc/notes/output_duty.md). signoff judges the row at ss alone and runs the bench only there. The ss column comes from the clean-clone check of ffb0e59, the tt and ff columns from `signoff sim ... duty --corner tt` and `--corner ff` on aa4d27f, before cel_dco's kp feet went to 60 nm, and they have not been rerun since.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| largest distance of the duty cycle from 50 % over 20 seeds | at most 2 % at ss | 0.439 % | 0.830 % | 0.293 % |
| the same without mismatch | | 0.166 % | 0.465 % | 0.110 % |
| gate check failures in 21 runs | 0 | 0 | 0 | 0 |
| CPU time of the bench | 4 min (design) | 844 s (shared machine) | 689 s | 1306 s (shared machine) |

### Band switch (bench `bandswitch`, schematic)

cel_analog on transistors with every logic output driven through 1 kohm and 2 fF, from locked codes, across the worst roll-over each way: the bench sweeps the roll points of every band, takes the roll that lands fastest in each direction, and moves the bits at the fb edges and in the order that an Icarus run of `cel_loop_filter` gives, with the logic's own SHIFT. Every change that slows the DCO arrives 30 ps after every change that speeds it, the band-to-fine skew budget that the routed logic must hold (doc/notes/band_switch.md). The figure is the shortest output period across the switch, as a share of the settled period at the higher frequency. The columns come from the clean-clone check of ffb0e59; with band and fine on one edge (a patched copy of dcca948) the same bench read 96.71 % at tt.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| shortest output period across the worst roll down | | 99.934 % (band 1) | 99.982 % (band 15) | 99.907 % (band 1) |
| shortest output period across the worst roll up | | 99.991 % (band 13) | 99.994 % (band 3) | 99.985 % (band 14) |
| band_switch_period, the lower of the two | at least 97 % | 99.934 % | 99.982 % | 99.907 % |
| CPU time of the bench | 8 min (design) | 573 s | 522 s | 611 s |

A roll down moves the band on the rising edge of fb and fine on the falling edge; a roll up leaves whole on the rising edge, since the bank holds 120 to 215 ps before it moves and fine reaches the ring first (doc/notes/loop_filter.md).

Every switch run takes its operating point at N = 8 and moves the ratio bits while pd holds the ring parked, because at ff the point at N = 16 was not found (doc/notes/band_switch.md).

### Loop rows on the model (bench `blocks`, model)

All three columns come from the blocks bench in the clean-clone check of ffb0e59, each fitting the model at its own corner. Jitter is an estimate from device noise: the noise budget (`celbench/noise.py`, ISF from charge kicks and `.noise` at held points of the cycle) gives the DCO's white and flicker FM, and the model runs with that noise on. Cold lock is the slowest of 45 starts: N = 16 with the DCO as fitted and 10 % high; N = 8, 12 and 16 with the DCO as fitted and 10 % high, each enabled at four times 20 ns apart; twelve starts in the C driver's order of calls, N = 8, 12 and 16 with the target written 3 to 60 pclk cycles after `cel_init`, timed from `cel_init`; four with a second target written while the loop acquires (8 to 16 and 16 to 8), timed from the second write; and three re-initialisations by `cel_init` (while locked, mid-ramp and during the search), timed from `cel_init`. Each cold start prints its phases (search, capture, gear, lock). The slowest start at every corner is a driver-order start, N = 8 with the target 40 cycles after `cel_init` at tt, N = 16 and 60 cycles at ss, N = 12 and 60 cycles at ff. The band search ends on one 64-edge count and starts the loop on the fine code that count points to (doc/notes/band_search.md); at the four corner crossings cold lock is 2.59 to 2.77 us (model, doc/notes/band_search.md).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| shortest output period over six ramps: 8 to 16 and back at 1 us a step; from a cold lock at 16 to 8 and back at 1 and 10 us a step; reversals; SLEW and GAIN writes mid-ramp | at least 97 % | 99.54 % | 99.41 % | 99.29 % |
| cold lock, band search included, slowest start | at most 3 us | 2.62 us | 2.85 us | 2.45 us |
| loss of reference flagged | at most 16 periods | 5.0 | 5.0 | 5.0 |
| output held while the reference is missing | within 1 % | 0.062 % | 0.052 % | 0.048 % |
| jitter-transfer bandwidth, noise on, 1 ps modulation | below 25 MHz | 15.9 MHz | 15.0 MHz | 18.6 MHz |
| jitter 1 to 100 MHz at 2.0 GHz output (estimate from device noise) | at most 5 ps at tt | 0.68 ps | 0.69 ps | 0.62 ps |

### Starting through the driver (bench `blocks`, model)

The register writes of these cases are those of `sw/cel.c`, in its order, at the 100 MHz bus clock that doc/registers.md states (a test compiles cel.c with a logging bus and compares). `cel_init` leaves enable to the first accepted `cel_set_target`, or to `cel_wait_lock`, so every search starts on the target. gate_mode resets to 1, so the output gate stays closed from reset release until the first lock. Every output period is checked from the first output edge. The figures come from the clean-clone check of ffb0e59. `cel_init` on a running block writes CONTROL 0 and reads STATUS until `stopped` sets (120 ns in every re-initialisation), and returns CEL_ERR_CAL_FAIL on a stopped DCO (doc/registers.md).

| case | figure | tt | ss | ff |
|---|---|---|---|---|
| case_driver_order | slowest lock of the twelve starts after `cel_init` | 2.62 us | 2.85 us | 2.45 us |
| case_second_target | slowest lock after the second TARGET write, written 0.1 or 0.3 us after cal_done | 2.08 us | 1.78 us | 1.32 us |
| case_reinit | slowest lock after `cel_init` on a running block (locked, mid-ramp, in the search) | 1.81 us | 2.03 us | 1.90 us |
| case_driver_gate | output edges before lock | 0 | 0 | 0 |
| case_driver_gate | shortest output period, share of the settled one | 99.93 % | 99.92 % | 99.93 % |
| case_unreachable_target | cal_fail after `cel_init`, band 15 at fine 255 3 % below 4 GHz | 2.05 us | 2.05 us | 2.05 us |

The logic also restarts the search when software writes TARGET directly during it (logic bench, case_target_in_search) or after it and before the start's first lock (case_second_target), and raises cal_fail when the closed loop sits unlocked at the end of band 15 or band 0 (doc/registers.md).

After a band search or a loss of reference, the loop pulls the phase in with an acquisition gear: a proportional step of 32 fine LSBs in the code word, halved in five stages of 16 cycles, with ki scaled to it (doc/notes/acquisition.md). kp_track, the proportional setting in lock, is the smallest whose phase step a reference cycle is three times the DCO's random walk in that cycle (one unit at every corner, from the noise budget).

### Closed loop at N = 16 (bench `loop`, schematic)

The loop bench fits the DCO at the band that holds 4.0 GHz, then runs the specification's two-run form: a settling run from a 50 ps phase error with the oscillator and dividers behavioural (fitted at that corner), and a transistor run of cel_analog with the co-simulated logic. A short open run of cel_analog first times the DCO at the operating code, and the preset codes come from that frequency. The transistor run starts with the logic in its preset state, because the preset is the logic's register and crossing reset values (cel_logic's RESET_ parameters, set with -G), so no bus write or crossing comes first. The bias starts from the open run's operating point, the loop closes on releasing reset after two measured open fb periods, within a few picoseconds of lock, and the reference is delayed by 20 ps after the third of ten cycles. The transistor run goes twice from reset: once to the closing, to measure where the reference goes, and once to the end with the reference placed from the start, so it never resumes from a stop (doc/notes/xspice_timestep_collapse.md). The settling run ends 32 cycles after lock_l rises, or at 180 cycles. The bench fails when the run starts more than 10 ps from lock. lock_sign is scored on the measured DCO frequency against the detector's decision. The bench then fits the model from its own runs at the corner, runs it from the same codes, gains, first phase error and step, and compares the two phase-error trajectories cycle by cycle (doc/notes/transistor_run_start.md). The model's detector offset is measured with cel_pfd's inputs driven as in cel_analog, its band is the stand-alone DCO fit moved by the open run of cel_analog (held at the transistor run's word, kp 0, and step control), and its DCO carries the kp units' pull with pbb low as well as high. The same comparison with the model moved onto the transistor run's own last open fb period is printed as a diagnosis only. The settling run's behavioural divider reaches fb_mmd through 50 ohm, pbb carries the kp drivers' gates, and its DCO pulls with the measured weights for pbb high and low (doc/notes/settling_proportional_step.md). Every simulation of the bench goes through its pool of CELBENCH_WORKERS.

All three columns come from the loop bench in the clean-clone check of ffb0e59, with nothing else running on the machine.

| figure | run | limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_cycles: cycles at the end with lock high, no slip, phase error within 10 ps | settling | at least 16 | 33 of 102 cycles | 33 of 128 | 33 of 96 |
| first phase error of the transistor run | transistor | 10 ps | 0.98 ps | 3.40 ps | 1.30 ps |
| count_errors: fb periods that are not 16 DCO periods | transistor | 0 | 0 | 0 | 0 |
| sign_errors (proportional, code steps, integral) | transistor | 0 | 0 (0, 0 of 3, 0) | 0 (0, 0 of 2, 0) | 0 (0, 0 of 3, 0) |
| decision changes | transistor | at least 1 | 1 | 1 | 2 |
| power of the analog blocks, dividers and output buffer | transistor | at most 32 mW at tt | 9.75 mW | 5.97 mW | 16.4 mW |
| model_error_pct: rms difference of model and transistors after the step, share of the step, model on the stand-alone fit moved by the open run | model against transistor | at most 20 % | 5.11 % | 11.72 % | 1.08 % |
| the same with the model moved onto the transistor run's last open fb period (diagnosis only) | model against transistor | | 6.79 % | 1.10 % | 1.83 % (405.95 % before the model's start was repaired) |
| detector decision point in the fit | | | -0.11 ps | -0.25 ps | -0.17 ps |
| proportional step in the fit, pull with pbb high and low (LSB a unit) | | | 0.608, 0.096 | 0.558, 0.121 | 0.628, 0.070 |
| CPU time of the bench | | 25 min (design) | 41.8 min | 40.0 min | 37.7 min |

The bench's CPU time grows by half or more on a loaded machine (43 to 46 minutes a corner in the check of f72ddb9). The reference spur is not measured yet, because the ten transistor cycles hold no limit cycle after the step.

### Corner crossings and doubled wire loads

`make crossings` on 3a919ab ran the blocks, pfd, duty and bandswitch benches at ss cold, ff hot with low supply, and ss and ff with the passives against the transistors (schematic and model, doc/corners.md). Every row was met at every crossing except cold_lock at ff, 0.665 V, 125 C (3.158 us, model). With the band search's repair, the blocks bench at each crossing (`signoff sim ... blocks` with the Makefile's CROSSING settings, circuits of 3a53bf9, logic of 4fa1264 or 42b3326) met every row, cold lock 2.59 to 2.77 us, and the model's cases on the merged logic of 5dc8628 gave the same cold-lock figures at ss cold, ff hot with low supply and ss with fast passives (doc/notes/band_search.md).

`make wires` on 3a53bf9 ran every bench with a schematic or model row at its corners with the estimated and with doubled wire loads (doc/wires.md, doc/notes/doubled_wire_loads.md). Every row that gave a figure held its limit at both loads. The largest losses were the detector's offset at tt (1.172 to 1.545 ps, schematic), the duty cycle at ss (0.830 to 1.015 %, schematic), cold lock at tt (2.52 to 2.69 us, model refitted at each load) and model_agreement at ff (1.08 to 2.82 %). The bandswitch bench at ff read 99.902 % with doubled loads (schematic). The pfd bench at ss gave no figure at doubled loads, because the detector's clear ends past the bench's own window, and it stays in the pending list after three attempts on the clear (wires_pfd_ss).

### Control signs and faults

The signs bench (`make signs CORNER=C`, schematic) steps each fine, dith and kp bit and pbb once on cel_analog on transistors and checks that each moves the DCO the right way, by a quarter to four times its nominal size. It met 12 of 12 steps at tt, ss and ff on revision d4800cd, and 12 of 12 at ff with the repaired detector (doc/notes/control_signs_bench.md). It runs as four decks side by side, about 3.5 minutes of wall time and 11 to 14 CPU minutes at tt (revision d363e57). `make signs SIGNS_BENCH=signs_kp` runs only the kp and pbb steps, in one deck of about 4 CPU minutes.

Three planted faults, each a patch in tests/faults/ that the check applies to a copy, must each fail an item that passes without it:

| fault | patch | caught by | clean | with the fault |
|---|---|---|---|---|
| fault_logic | fine_fall left out of the loop filter's reset | row logic_reset (logic, Icarus) | 0 unknown outputs | 8 (fine 0 to 7) |
| fault_circuit_model | fine slices sized four times too large | row jitter (model, tt) | 0.861 ps | 17.5 ps |
| fault_circuit_bench | kp0 inverted inside cel_analog | the signs bench's kp steps (schematic, tt) | 3 of 3 steps | kp0 step against the code |

The first two rows' figures come from the runs on the faults' own revisions (c61f601 to d4800cd), not from a CI run. The third comes from `make signs SIGNS_BENCH=signs_kp` on 28e2a42, clean and with the patch applied to a copy.

## Running

The project needs ngspice 45 with the OSDI BSIM-CMG model, Verilator, Icarus Verilog, gcc, Python 3 with numpy, pytest and (for plots) matplotlib, the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off; the figures above come from runs that end SIGNOFF OPEN, with every row not yet met listed in `signoff/pending`.

```
make loop CORNER=ss            # closed loop at one corner, writes doc/plots/lock_transient.png
make model                     # fits the model at CORNER (tt by default) and runs its cases
make model PARAMS=model/params_tt.txt   # the cases from the committed tt parameters
make bringup PROG=ramp         # the C driver and a ramp program on the model through Verilator
make bringup PROG=refloss      # the same code through a reference outage made by the harness
make signs CORNER=tt           # each control bit of cel_analog stepped once on transistors
make pfd CORNER=ff             # the detector over 20 mismatch seeds at one corner
make duty                      # the output stage over 20 mismatch seeds at ss (CORNER=tt or ff for the others)
make bandswitch CORNER=tt      # the worst roll-over each way on transistors
make wires                     # every bench with a schematic or model row at the estimated and doubled wire loads
make bringup PROG=orders       # the driver's other orders of calls on the model
make timing                    # rtl/ through the stock flow's synthesis and OpenSTA at slow and fast (doc/notes/loop_logic_timing.md)
make lock-hold PARAMS=FILE     # lock held with the DCO noise on over 2 M reference cycles, tt unless PARAMS (doc/notes/lock_hold.md)
make test                      # lint, timing, measurement, logic, model, driver and power-up tests, as CI runs them
```

`make blocks CORNER=ss` runs the DCO sweep, the model fit and the model's cases at one corner, `make noise CORNER=tt` runs the noise budget and writes doc/plots/phase_noise.png, `make crossings` runs the blocks, pfd, duty and bandswitch benches at the four corner crossings (results in doc/corners.md), `make wires` runs every bench with a schematic or model row at its corners twice, at the estimated wire loads and doubled (CELBENCH_WIRES=1 and 2), and writes each row's margins to doc/wires.md (WIRES_BENCHES and WIRES_CORNERS narrow it, WIRES_CORES sets the runs at once), and `make signoff` runs the whole check that CI runs beside `make test`. The blocks, loop, pfd and signs benches run up to four simulations at a time; `CELBENCH_WORKERS=N` sets the count (the figures do not depend on it). With `CELBENCH_SLOTS` naming a folder of slot files, every simulation of every bench first takes a free slot, so benches run side by side never run more simulations than there are slots. `.ci/run` makes one slot a core, checks the simulators, the kit and `signoff` first (`.ci/check_tools`), and prints its wall and CPU time (doc/notes/ci_time.md).

### Plots

| plot | source | made by |
|---|---|---|
| doc/plots/lock_transient.png | settling and transistor runs at tt (schematic), from the loop bench's tt run on revision 45a45d1; before the loop closes the transistor panel shows the DCO on its reset codes until the preset arrives | `make loop CORNER=tt` |
| doc/plots/phase_noise.png | phase noise by source at tt, an estimate from device noise and the ISF (schematic), open loop | `make noise CORNER=tt` |

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and cel_analog, which wires them with their buffers and wire loads |
| rtl/ | the loop logic in SystemVerilog, one module a file |
| model/ | the event-driven real-number model, one file a block, and the committed tt parameters |
| sw/ | the C driver, the bring-up programs and the Verilator harness |
| flow/ | the stock flow's config of the logic, its constraints and the OpenSTA script of `make timing` |
| benches/ | the co-simulation wrapper and its smoke deck, the pfd, duty and bandswitch decks, and the reset testbench |
| celbench/ | the bench scripts behind `blocks`, `loop`, `pfd`, `duty`, `bandswitch`, `logic` and `signs`, the model fit and runner, the noise budget, the wire-load study, the timing check and the waveform measurements |
| tests/ | tests of the measurements, the logic, the model, the driver and the power-up run; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| doc/ | design notes, the register map, the design review table, the corner crossings and plots |
