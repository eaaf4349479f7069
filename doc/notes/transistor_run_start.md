# Starting the transistor run in lock

The transistor run of the loop bench runs cel_analog on transistors with the co-simulated logic. It must start within 10 ps of lock, show the count and the sign of the correction, and answer a reference phase step.

## Sequence

- Before the run, cel_analog runs by itself with the loop open and its control word held at the fitted code as the transistor run holds it before its loop closes (detector in reset, dith 0, kp 0 because the sequencer forces kp to 0 while the loop is open, output divider running, every net into the logic loaded). Its bias runs from the operating point and only the DCO is parked by pd, because in cel_analog pd also powers the bias down, which then takes some 10 ns to settle. The control word starts from 0 and takes its levels at 10 to 30 ps, as d_cosim's outputs do, because the operating point with the word already set fails at ff. After pd falls, the period over 16 DCO cycles still creeps up by about 0.3 ps for some 5 ns (0.7 LSB of frequency at tt, band 11), so the run times one fb period from 6 ns on.
- The open run and the transistor run share one operating point (cel_analog with the DCO parked and the word at 0), solved once by source stepping and written as a nodeset.
- The open run and the transistor run both take a 3 ps maximum step and trtol 7, about 83 steps a DCO period, because trap's period error makes the ring's frequency depend on the count (about 1 LSB between 83 and 113 steps a period). ngspice cuts trtol to 1 in a deck with XSPICE devices, so the loop decks set `xtrtol=7`.
- The DCO inside cel_analog does not run at the stand-alone fit's frequency: the stand-alone runs load ck with 3 fF instead of cel_mmd and cel_outdiv and take another step. The fit is therefore moved by the measured difference. The table holds the kp units off, so the preset fine is the code that puts the DCO below 16 times the reference by half the kp units' pull with pbb high and with pbb low. The settling run's behavioural oscillator and the model take the moved fit too (see Model against transistors).
- The transistor run is cel_analog with the bias on from the same operating point, as in the open run. The presets (band, fine, N, gains, lock window, SHIFT, manual and enable) are the logic's register reset values, given to cel_logic's RESET_ parameters through the co-simulation wrapper, because ngspice's Verilator shim passes no plusarg. The library is built with Verilator's initial edges, so the logic resets at its first evaluation and the word takes the preset codes 25 ps into the run, as in the open run. There is no bus write and no crossing.
- The loop stays open, with the fb domain in reset, until rst_n rises at 6 ns, once the ring has settled as in the open run. With manual and enable set, the sequencer closes the loop on the third fb edge after that, some 14 to 18 ns into the run.
- The run stops as the detector leaves reset, measures the last two open fb periods and places the first reference edge one period after the closing edge, at the detector. The change between the two periods shows whether the ring had settled on the preset codes, and the bench prints it with the phase error at that first edge (first_phase_error_ps). A first phase error beyond 10 ps fails the bench.
- After the third reference cycle the reference is delayed by 20 ps for the rest of the run, and the run goes on to ten reference cycles.
- The settling run closes in the same way, on the third fb edge after rst_n rises at 2 ns. It stops where lock_l rises and then runs on for two lock windows (32 reference cycles) from the next reference edge, to at most 180 cycles (140 until lock came at cycle 128 at ss with doubled wire loads), and prints the cycles it ran (settle_cycles).
- Every simulation of the bench goes through one pool of CELBENCH_WORKERS runs (4 if unset), each ngspice run on one thread. The detector's fits and the operating point start with the DCO fit, and the settling run and the transistor run go beside them.

Up to revision b6fa387 the run measured the open period itself after a fixed 9.5 ns and wrote a trimmed CODE before CONTROL, and the two crossings put the close some 40 ns after the codes arrived (65 ns into the run at tt, of 119 ns). Up to revision 12e656e the presets went out as six bus writes after reset, with the DCO on the reset codes until they crossed, and a closing write crossed after them, so the loop closed some 41 ns into the run at tt.

## Figures

- count_errors counts the fb periods in the reference window that are not N DCO periods.
- lock_sign is scored on what the transistors do. The DCO frequency is measured over each fb period from the ck edges, and the frequency that the integrator's code asks for (fine and dither at the fitted LSB) is subtracted. The proportional path acts within the cycle through pbb, so at every change of decision the remainder must move the decision's way by at least half of the fitted proportional step. A run without a decision change cannot be checked and fails the bench. In the cycles without a change of decision, pbb holds still, and every step of the code must show in the measured frequency with its sign and at least half its size. The integrator's own steps are also checked against the decisions, three cycles later, from the logic's code. sign_errors is the sum of the three counts.
- The phase error per reference cycle, with the band, the preset fine, N, the gains and the step, is written to transistor/step_response.json (`celbench.loop.step_response(folder)` reads it back), and the model's, in the same form, to model/model_step_response.json.
- The reference spur is measured on the output edges over the limit cycle that follows the correction, from the first cycle after which no decision repeats more than three times.

## Model against transistors

model_error_pct compares the two step responses cycle by cycle, from the step's cycle to the end, as the rms difference over the 20 ps step. The model's parameters come from the same bench run at the same corner:

| parameter | source |
|---|---|
| DCO table, operating band | the stand-alone fit (fine 0, 64, 128, 192, 255 and the operating code +-8), moved by the open run of cel_analog at the stand-alone lock code |
| kp_weight, kp_low_weight | `dco.kp_weights`: one stand-alone DCO run at fine 128 with kp off, then kp 3 with pbb low, high and low, then off again, 16 periods a window after a settling window; each weight is against kp off |
| pfd_offset_ps | `detector_offset` in celbench/loop.py: cel_pfd with fb from cel_mmd (N = 8, ck at 4 GHz from a kit buffer) and the reference, each through its kit buffer in cel_analog, the reference 0.5 ps a cycle slower than fb for 16 cycles |
| pfd_delay_ps, pfd_clear_ps, ref_buffer_ps | the coarse sweep of celbench.fit.measure_pfd |
| mmd_delay_ps | the same offset run, ck to fb over the two fb edges before the detector leaves reset, as celbench.fit.measure_mmd has them (ref idle, rstb low) |

No parameter comes from the transistor run that the row judges. The bench runs the model a second time with its band moved onto that run's own last open fb period, and prints the move in LSB and that model's figure on a diagnosis line, which is not a figure of the row. A wide gap between the two figures points at the DCO table or at the open run, and a large diagnosis figure at the model itself.

The parameter file (model/params.txt in the run folder) must hold all 16 bands, so the other bands repeat the operating one. The step run never leaves that band, and the bench fails if the model's does. The model closes on the transistor run's band, fine and gains, with its first phase error set to the transistor run's own, and takes the same step after the same three cycles.

### How the agreement was reached

At tt the model met the row from the start of the comparison, once the open run's frequency was taken at the transistor run's step count and the model was started from the transistor run's first phase error (18.1 % at revision 7545c21, 6.26 % at 45a45d1). At ss and ff it missed by far (69.2 % and 53.9 % in the clean-clone check of f96d199). Four errors in the model's parameters were found on those runs and on short decks, and each was fixed where it arose.

- The detector. Inside cel_analog fb comes from cel_mmd's output stage, whose edge is not the kit buffer's that measure_pfd puts on fb. With fb from cel_mmd the decision turns at -2.01 ps at tt, -1.34 ps at ss and -5.65 ps at ff (fb against ref at the detector's inputs), against -0.13, +0.10 and +0.11 ps with the kit buffer. The transistor runs' own decisions bracket the same points (between -3.4 and -1.4 ps at tt, between -6.2 and -3.3 ps at ff). The operating point of divider and detector together does not converge at ss, so the offset run starts from zero node voltages and settles for 3 ns.
- The frequency at the operating code. The ring's frequency in a transient depends on the time steps it gets. The open run takes 113 steps a DCO period at every corner, while the transistor run takes 112 at tt, 99 at ss and 135 at ff, and at ss the transistor run's open period came out 2.2 LSB below the open run. The model's band is therefore moved onto the last open fb period of the transistor run itself, at the preset codes, before the loop closes. The open run still chooses the preset codes and sets the settling run's oscillator.
- The kp units with pbb low. The sequencer holds kp at 0 until the loop closes, and the stand-alone table is measured at kp 0. With kp at 3 and pbb low the units still pull the DCO up, by 0.13 (tt), 0.15 (ss) and 0.12 (ff) fine LSB each, about a quarter of their pull with pbb high. The model had no term for it, so after the step, with pbb low, its DCO ran about 0.35 LSB slow. The model's DCO now adds kp_low_weight per unit while pbb is low. The blocks bench measures its table with the kp units on and pbb low and leaves kp_low_weight at 0, so its figures are unchanged.
- The kp weights themselves. They came from single short runs (six periods at a 5 ps step, 0.8 ns after pd falls) of kp 3 against kp 0. The ring's frequency still creeps for some 5 ns after pd falls, by more than a kp unit's pull, so such runs put kp_low_weight anywhere from 0.08 to 0.22 LSB at tt and ss, and kp_weight at 0.41 instead of 0.54 at ff. One run now holds kp off, low, high, low and off after a settling window, and the pairs about the middle window cancel a steady drift.

With the detector offset and the moved band, revision f0ec081 gave 6.71 % (tt), 3.63 % (ss) and 24.55 % (ff). Revision f614b84 added the kp term with the short-run weights and gave 13.55, 15.35 and 14.48 %. The same transistor records through the model alone, with the weights of the new run (0.49 and 0.13 LSB at tt, 0.46 and 0.15 at ss, 0.54 and 0.12 at ff), gave 2.86, 3.04 and 3.11 % (scratch runs of `celbench.loop.model_step` on the records of f614b84).

Revision b3fda58 measures the weights that way in the bench and gave 3.99 % (tt), 3.23 % (ss) and 2.28 % (ff) (`signoff sim signoff/celtileclock.toml loop --corner C` at each corner). The new weights moved the preset to fine 161 at tt, so its transistor record differs from the earlier ones; ss and ff kept theirs.

### Judged on the block fit

Until revision 9b3c07e the model's band was moved onto the transistor run's own last open fb period, so the row could not show an error of the open run or of the fitted table. The open run also held kp at 3 with pbb low, while the sequencer holds kp at 0 until the loop closes, so the moved table carried the kp units' pull with pbb low (3 times 0.13 LSB at tt) and the model added it a second time. The move onto the judged run hid both.

The model is now judged on the stand-alone fit moved by the open run alone, and the open run holds the word that the transistor run holds open (kp 0, dith 0, detector in reset) with the same netlist, nodeset, 3 ps maximum step and trtol 7 (83.2 to 83.3 steps a DCO period against 83.7 to 83.9 in the transistor run). The figures of `signoff sim signoff/celtileclock.toml loop --corner C -j 1` on revision df1bb3d (CELBENCH_WORKERS=2, two core slots):

| corner | model_error_pct (row) | diagnosis, band moved onto the judged run | judged run's last open period against the model's band |
|---|---|---|---|
| tt | 6.56 % | 4.03 % | -0.04 LSB |
| ss | 11.7 % | 2.36 % | -0.18 LSB |
| ff | not measured, the transistor run's time step collapsed as the loop closed | | |

The gap at ss comes from the ring's creep after pd falls, which at ss has not ended when the open run times it. Timed over 16 DCO periods, the ring of the ss transistor run slows by 0.19 MHz from 6.2 to 8.2 ns and by another 0.09 MHz to 10.2 ns, and its last open period (10.2 to 14.2 ns) lies 0.18 LSB below the open run's period of 6.2 to 10.2 ns. The model then runs 0.18 LSB fast, about 0.3 ps a reference cycle, and after the step it falls behind the transistors by 3 ps in seven cycles. At tt the creep is done by 6 ns and the two periods agree within 0.04 LSB. At ff the same windows of the transistor run differ by 0.2 LSB (3.997574 GHz at 6.2 ns, 3.997151 GHz at 12.2 ns).

The cure is to time the open run over the window of the transistor run's last open period, the fb period that ends on the third fb edge after rst_n rises. That lengthens the open run from about 10.5 ns to about 18 ns, some 100 to 150 CPU s at each corner, so it is not in the bench while the bench is over its CPU time.

### The diagnosis at ff

The diagnosis at ff read 405.95 % in the clean-clone checks of f72ddb9 and 3320f95 and in `make wires` on 3a53bf9 (estimated loads, build/signoff/wires_1_loop_ff), while the judged figure was 1.08 %. The fault was in the model's synchronous start. When rstb rose, the reference generator dropped the old reference's edges by their time at ref_in, although they reach cel_pfd ref_buffer_ps (11.60 ps at ff) later. In the diagnosis run the last old edge left ref_in 2.7 ps before the closing fb edge and reached cel_pfd 8.9 ps after it, so it set the reference latch, the moved reference's first edge toggled slip_r, and the integrator took kf (12 LSB, about 0.5 %) at once. The model then ran some 20 ps a cycle fast. In the judged run the same edge left ref_in 0.9 ps after the close and was dropped, which is why only the diagnosis drifted.

The generator now drops every old edge that would reach cel_pfd after rstb rises. `signoff sim signoff/celtileclock.toml loop --corner ff` (CELBENCH_WORKERS=2) on c3b8580 gives model_error_pct 1.08 % and a diagnosis of 1.83 %, on the same operating point and transistor record as the run of 3a53bf9. tests/test_model_run.py sweeps the closing phase over a reference period and band shifts of -0.5 to +0.5 LSB and requires no slip and a first decision that follows the lead.

## Limits seen so far

A 20 ps step is corrected slowly. The proportional step acts only while pbb is high, so in lock the DCO sits half a step below 16 times the reference, and a fb-led error is corrected at about half the proportional step a cycle, less when the preset leaves the code off by part of an LSB. At ss the error fell from -19 to -11 ps in eight cycles; at tt it stayed near -25 ps. Ten cycles therefore hold one or two changes of decision and no limit cycle after the step, so the reference spur is not measured. A smaller step, or more cycles, is needed.

## CPU time

The loop bench aims at 25 CPU minutes a corner. Every figure below is the bench's own print (`cpu_s` and its parts) from `signoff sim signoff/celtileclock.toml loop --corner C` on the revision named, unless the row says scratch. The machine was shared with other benches during these runs, which moves a figure by some 15 % from one run to the next (the same offset run took 208 and 248 CPU s at ff).

| revision | change | tt | ss | ff |
|---|---|---|---|---|
| a18b7ed | pclk in bursts, nets into the logic loaded, decks at 3 ps (clean-clone check) | 42 min | 33 min | 53 min |
| f96d199 | preset from the open run, CONTROL crossing alone, the loop closing at 41 ns instead of 65 ns at tt (clean-clone check) | 35 min | 30 min | 42 min |
| b3fda58 | settling run, transistor run and detector fits side by side; detector offset and kp weights added to the fit (three corners at once) | 42 min | 36 min | 51 min |
| e742a3b | the same code (clean-clone check, 3226 s of wall time) | 44 min | 39 min | 54 min |
| 405acf6 | presets as the logic's reset values, loop closed by releasing reset at 6 ns, bias from the operating point; transistor run 70.8 ns instead of 93 | 53.7 min | | |
| b0174cb | trtol kept at 7 in the loop decks, one shared operating point as a nodeset, open run at 3 ps | | | 36.8 min |
| 849a39c | DCO fit in one run, band search on three periods, operating point by source stepping, ten transistor and 120 settling cycles | | | 35.1 min |
| b9d07fc | one-run DCO fit taken back, every run through the CELBENCH_WORKERS pool (tt and ss at once, CELBENCH_WORKERS=1 each) | 32.4 min | 31.4 min | |
| 294b24e | b9d07fc with the buffered fb into cel_pfd merged (CELBENCH_WORKERS=1, beside the two above) | 34.7 min | | |
| 7d324d9 | settling run back to 140 cycles, with the pfd branch merged (CELBENCH_WORKERS=3) | | 40.4 min | |
| fdfdbde | the same loop bench with the logic, driver and CI changes merged (clean-clone check, every core busy for the whole rows phase) | 48.1 min | 45.3 min | 45.3 min |
| 7146672 | the same loop bench (clean-clone check, 2376 s of wall time) | 37.3 min | 36.2 min | 38.1 min |

The parts, in CPU s:

| part | e742a3b ff | 405acf6 tt | b0174cb ff | 849a39c ff | b9d07fc tt | b9d07fc ss | 294b24e tt | 7d324d9 ss |
|---|---|---|---|---|---|---|---|---|
| DCO fit (band search, fit, kp run) | | 275 | 293 | 283 | 211 | 211 | 206 | 263 |
| operating point and open run | | 254 | 205 (72 and 133) | 158 (2 and 156) | 120 | 115 | 142 | 143 |
| detector fits (pfd, mmd, offset) | | 325 | 322 | 362 | 387 | 360 | 417 | 375 |
| settling run | about 450 | 692 | 499 | 491 | 397 | 404 | 477 | 763 |
| transistor run | 2067 | 1629 | 845 | 775 | 796 | 756 | 803 | 839 |
| model | | 23 | 23 | 17 | 17 | 22 | 19 | 16 |
| whole bench | 3240 | 3223 | 2209 | 2103 | 1945 | 1884 | 2082 | 2421 |

What each change did:

- Presets as reset values (405acf6). The logic leaves reset on the preset codes, N and gains, so the run no longer spends some 25 ns on the reset codes while six writes and a crossing go through, nor a further crossing to close. The loop closes on the third fb edge after rst_n rises at 6 ns (16.8 ns into the run at tt and ff), after two measured open fb periods, which differed by +0.042 ps (tt) and -0.022 ps (ff). The first phase error was 1.29 ps at tt. The run took 70.8 ns instead of 93, but its CPU time per ns rose (23 s against 16 s on b3fda58), so the transistor run still took 1629 CPU s at tt.
- trtol (b0174cb). ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices. On 13 ns of the tt transistor deck (scratch, 405acf6) this took 7402 time points and rejected 1867 (325 CPU s), against 4357 and 1 (153 CPU s) with `xtrtol=7`, and moved the open ring from 3.99876 to 3.99691 GHz (about 1 LSB, from 113 to 84 steps a period). The open run at 3 ps takes 83 steps a period, so it matches again. The ff transistor run fell from 2067 to 845 CPU s.
- Shared operating point (b0174cb, 849a39c). cel_analog's operating point took 6289 Newton iterations (50 CPU s at tt) through dynamic gmin stepping, and at ff gmin stepping failed and source stepping found it (72 CPU s). It is now solved once, by source stepping alone (1.3 CPU s at tt, 1.9 at ff, the same point to six digits), and the open and transistor runs start from it as a nodeset (4 iterations).
- Band search on three periods (849a39c): 48 CPU s at ff against 84.
- Ten transistor cycles (849a39c). The specification asks for ten; the step still comes after the third, and seven cycles follow it. The transistor run fell from 845 to 775 CPU s at ff.

Tried and taken back:

- 120 settling cycles (849a39c, taken back in 7d324d9). lock_cycles was 46 at ff (71 with 140 cycles on b0174cb) and 44 at tt, but 22 at ss on b9d07fc, where lock came near cycle 98, which leaves too little margin on a row of 16.
- DCO fit in one run (849a39c, taken back in b9d07fc). The kp windows and eight fine windows in one stand-alone run took 233 CPU s at ff, against 209 for the kp run and the seven single-code runs on b0174cb, because the windows are sized for fine 0 and take a smaller step.
- A 4 ps maximum step in the transistor run at ff (scratch on b0174cb) collapsed at 16.75 ns, as the loop closed ("trouble with node fb_d"). A 4 or 5 ps step in the settling run at ff (scratch on b0174cb) collapsed at 79.83 ns (doc/notes/xspice_timestep_collapse.md).

Not tried: a transistor run at N = 8. At 2 GHz the ring switches half as often, but the maximum step still sets most of the time points, so we expect well under half the saving. The power row must be measured locked at 2.0 GHz output, which at N = 8 only an extra run at 4 GHz could give, and the band at 2 GHz would need its own DCO fit and open run (about 450 CPU s more at ff), so the lever costs more than it saves.

What is left at ff is the transistor run (775 CPU s for 72 ns, about 84 steps a DCO period at the 3 ps that the time-step collapse allows), the settling run (491 CPU s for 120 cycles at 3 ps) and the detector's fits (362 CPU s, of which the offset run took 248). Together with the open run and the DCO fit that came to 35 CPU minutes at ff with 120 settling cycles, and to 31 to 35 at tt and ss, so loop_cpu_time stays open. With 140 settling cycles the ss run of 7d324d9 took 40.4 CPU minutes, three runs of its own at once beside other benches: its settling run took 192880 time points against 166175 for 120 cycles on b9d07fc (16 % more), but 763 CPU s against 404. The time-step collapse at ff is what holds the two loop runs at 3 ps.

The rows of these runs (schematic; lock_cycles from the settling run, the rest from the transistor run; model_error_pct model against schematic):

| revision, corner | lock_cycles | count_errors | sign_errors (decision changes) | power_mw | model_error_pct | first phase error |
|---|---|---|---|---|---|---|
| 405acf6 tt | 62 | 0 | 0 (1) | 9.76 | 1.39 % | 1.29 ps |
| b0174cb ff | 71 | 0 | 0 (2) | 16.43 | 6.10 % | 2.30 ps |
| 849a39c ff | 46 | 0 | 0 (1) | 16.43 | 5.03 % | 2.30 ps |
| b9d07fc tt | 44 | 0 | 0 (1) | 9.76 | 5.40 % | 1.20 ps |
| b9d07fc ss | 22 | 0 | 0 (1) | 5.98 | 1.31 % | 0.66 ps |
| 294b24e tt | 47 | 0 | 0 (2) | 9.75 | 4.03 % | 2.11 ps |
| 7d324d9 ss | 59 | 0 | 0 (2) | 5.97 | 1.68 % | 0.61 ps |

With fb buffered into cel_pfd (294b24e, 7d324d9) the detector decides at -0.03 ps at tt and -0.06 ps at ss, with its inputs driven as in cel_analog, against -2.01 and -1.34 ps before.

### Settling end and the detector runs

Revisions e5d034c, 4679269 and 71f59bc cut three runs that hold no row's resolution, and leave the transistor run and the open run as they were:

- The detector offset run takes 16 cycles instead of 26 (e5d034c). Its ramp now ends 2 to 5 ps below zero, where the 26 cycles only added pairs further below a decision point that lies within 0.3 ps of zero. The point is the same: +0.142 ps at ff (a scratch run of `detector_offset` on the ff decks of int14) and -0.046 ps at ss (the first 17 pairs of the ss run of 6a363a2, which are the pairs that 16 cycles give).
- cel_mmd's delay comes from the same run (e5d034c), over the two fb edges between the 3 ns settling and the detector leaving reset, with the reference idle as in the divider fit's own run. It gave 24.69 ps at ff and 50.51 ps at ss, as the divider fit had, so that run (55 CPU s at ff, 49 at ss) is gone.
- The settling run stops where lock_l rises and ends two lock windows (32 cycles) after the next reference edge, at most at 140 cycles (4679269). At ff it ran 107 cycles with 148807 time points instead of 192851, and its phase error was the same as the 140-cycle run's, cycle for cycle. lock_cycles now reads 32 or 33 where lock holds, and a loop that locks late still gets its two lock windows, which the fixed 120 cycles tried on 849a39c did not give.
- The loop bench takes the buffered detector offset from the coarse 2 ps sweep alone (71f59bc). The model takes its offset from the offset run, so the fine sweep (20 CPU s at ff, 41 at ss) only gave a printed figure, which is now -1.01 ps at ff and -0.91 ps at ss against +0.13 and -0.03 ps from the fine sweep.

The whole bench before and after, `signoff sim signoff/celtileclock.toml loop --corner C -j 1` with CELBENCH_WORKERS=3 and three core slots, which the runs listed together shared, beside the other benches of the machine (schematic; CPU s as the bench prints it):

| corner, revision | DCO fit | open run | detector runs | settling run | transistor run | model | whole bench |
|---|---|---|---|---|---|---|---|
| ss, 6a363a2 | 282 | 151 | 423 | 792 (140 cycles) | 864 | 34 | 2568 |
| ff, int14 (2b85c12 or later), run alone before this round | 258 | 150 | 331 | 507 (140 cycles) | 734 | 33 | 2031 |
| ff, 6a363a2, beside the next row | 273 | 166 | 364 | 895 (140 cycles) | 1044 | 34 | 2797 |
| ff, 71f59bc, beside the row above | 323 | 176 | 205 | 668 (107 cycles) | 1037 | 34 | 2467 |
| tt, 71f59bc, three corners side by side | 311 | 155 | 238 | 558 (106 cycles) | 926 | 33 | 2244 |
| ss, 71f59bc, three corners side by side | 284 | 153 | 240 | 662 (114 cycles) | 901 | 35 | 2299 |
| ff, 71f59bc, three corners side by side | 327 | 168 | 226 | 665 (107 cycles) | 974 | 33 | 2416 |

The other runs of the table were made at a load average of 6 to 8. Under load every run takes more CPU, so only runs made side by side compare closely. The two ff runs side by side gave 330 CPU s less for the whole bench, 159 s less in the detector runs and 227 s less in the settling run, while the unchanged transistor run moved by 7 s and the DCO fit by 50 s. At ss, before and after one another, the whole bench took 269 s less, the detector runs and the settling run 313 s less, and the unchanged transistor run moved by 37 s. Some 5 CPU minutes a corner is short of the 8 aimed at, and the transistor run and the settling run at 3 ps remain the bulk of the bench.

The rows of these runs were the same before and after except lock_cycles: at ss 0 count errors, 0 sign errors (2 decision changes), 5.9738 mW, 2.36 % model error and a first phase error of 0.37 ps; at ff 0, 0 (2), 16.409 mW, 1.81 % and 2.87 ps. lock_cycles went from 59 to 33 at ss and from 66 to 33 at ff. At tt, with no run before the change in this round, 71f59bc gave lock_cycles 33, 0 count errors, 0 sign errors (2), 9.75 mW, 4.03 % and 2.11 ps.

Tried and not taken:

- A larger maximum step in the settling run at ff (scratch on the ff settling deck of int14). At 4 ps it collapsed at 63.84 ns, at 5 ps at 15.78 ns near the first reference edge, at 8 ps at 0.266 ns near the first fall of fb and at 12 ps at 11.83 ns just after the stop at the closing ("Timestep too small", cause unrecorded), so the settling run keeps 3 ps. tt and ss were not tried, because a step that holds at those corners alone saves nothing at ff.
- The kp run at 50 steps a DCO period instead of 80 (scratch at ff): kp_weight 0.718 and kp_low_weight 0.184 LSB against 0.531 and 0.109, for 123 CPU s against 144. The weights depend on the step, so the run keeps 80.
- The kp run with windows of 12 periods instead of 16 (scratch at ff and ss): 0.528 and 0.107 LSB at ff against 0.531 and 0.109, 0.448 and 0.161 at ss against 0.447 and 0.155, for a run some 17 % shorter (about 25 CPU s). Not taken yet, because it was not run in the whole bench at every corner.
- The open run timed from 4 ns instead of 6 ns (its own records at ff and ss, no new run). At ff the frequency moved by 0.05 LSB, but at ss by 0.22 LSB, and still by 0.09 LSB when timed from 5 ns, so the open run keeps 6 ns.
- vntol at 100 uV in the ff open deck (scratch): 13101 Newton iterations against 13695 and 148 CPU s against 161, but the ring ran 0.33 LSB slower (4.003111 against 4.003810 GHz), so the loop decks keep the default.

## Settling gains on the resized DCO

After the DCO was resized (fine LSB near 0.05 % of f instead of 0.087 %), the settling run at tt with kp 2 and ki 8 pulled the 50 ps start error in only by cycle 85 of 100 and never declared lock, so lock_cycles was 0 (revision 69710c9). The bench now settles with the register block's reset gains, kp 3 and ki 16, for 140 cycles; the clean-clone check on revision a18b7ed then gave 73 (tt), 59 (ss) and 56 (ff).
