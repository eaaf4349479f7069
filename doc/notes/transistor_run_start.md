# Starting the transistor run in lock

The loop bench's transistor run is cel_analog on transistors with the logic co-simulated through d_cosim. It must start within 10 ps of lock, show the count and the sign of every correction, and answer a 20 ps reference step. Its settling run closes the same loop on a behavioural oscillator and gives the lock rows.

## How the run starts

- An open run of cel_analog alone holds the word that the transistor run holds before it closes (detector in reset, dith 0, kp 0, output divider running, every net into the logic loaded) and times one fb period from 6 ns, after the ring's creep once pd falls. The stand-alone DCO fit is moved by that period, and the preset fine puts the DCO just below 16 times the reference.
- Both runs start from one operating point, found once by source stepping and given as a nodeset, and both take a 3 ps maximum step with `xtrtol=7` (about 83 steps a DCO period), because the ring's frequency in a transient depends on its step count.
- The presets are cel_logic's reset values, passed as RESET_ parameters through the co-simulation wrapper, so there is no bus write and no crossing. rst_n rises at 6 ns and the sequencer closes the loop on the third fb edge after it.
- The run first stops as the detector leaves reset, reads the last two open fb periods and where the closing edge fell, and ends. A second run from reset to the end places the first reference edge one period after that closing edge, as a PWL source, and delays the reference by 20 ps after the third cycle, for ten reference cycles in all. It never resumes from a stop, because at ff a resume there collapsed the time step (doc/notes/xspice_timestep_collapse.md). The bench fails unless the two runs' closing edges agree within 1 ps, and if the first phase error is beyond 10 ps.
- The settling run closes on the third fb edge after rst_n rises at 2 ns, stops where lock_l rises, and runs two lock windows (32 reference cycles) more, to at most 180 cycles.

## Figures

- count_errors counts the fb periods that are not N DCO periods.
- lock_sign scores what the transistors do. The DCO's frequency over each fb period, less what the integrator's code asks for, must move the decision's way by at least half the fitted proportional step at every change of decision, and every code step must show with its sign and at least half its size. A run without a change of decision fails.
- model_agreement is the rms difference of the model's and the transistors' phase error from the step to the end, as a share of the step. The model's DCO table is the stand-alone fit moved by the open run, and its detector, divider and kp weights come from this bench's own block runs, never from the judged run. The bench prints a second figure with the model moved onto the judged run's last open fb period, as a diagnosis only.

## Latest figures

`make wires` on 3a53bf9, estimated loads (doc/wires.md), schematic unless marked:

| corner | first phase error | lock_cycles | count and sign errors | power | model_agreement (model against schematic) |
|---|---|---|---|---|---|
| tt | 0.98 ps | 33 | 0 | 9.75 mW | 5.11 % |
| ss | 3.40 ps | 33 | 0 | 5.97 mW | 11.72 % |
| ff | 1.30 ps | 33 | 0 | 16.41 mW | 1.08 % |

The diagnosis at ff read 405.95 % in that run. The model's reference generator dropped the old edges by their time at ref_in, so an edge that left ref_in 2.7 ps before the close reached cel_pfd 8.9 ps after it and made a false slip. With the edges dropped by their arrival at the detector, the same record gives 1.83 % (`signoff sim signoff/celtileclock.toml loop --corner ff` on 8604549).

The gap at ss comes from the ring's creep after pd falls, which has not ended when the open run times it: the judged run's last open period lies 0.18 LSB below the open run's (revision df1bb3d). Timing the open run over the same window as the transistor run's last open period would cure it for some 100 to 150 CPU s a corner.

## Limits

- A 20 ps step is corrected at about half the proportional step a cycle, so the ten cycles hold one or two changes of decision and no limit cycle, and the reference spur is not measured (ref_spur_limit_cycle in signoff/pending).
- The time-step collapse at ff holds both loop runs at 3 ps. At 4 ps the ff transistor run collapsed as the loop closed, and at 4 to 12 ps the ff settling run collapsed between 0.27 and 80 ns (doc/notes/xspice_timestep_collapse.md). Together they are most of the bench's 20 CPU minutes a corner (doc/notes/ci_time.md).
