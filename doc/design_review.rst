Design review
=============

The block plan was reviewed before design by readers who had only the requirements and the
plan. A second reading of the plan and the specification added six cases. Each row below
gives the failing case, its severity, the fix now in the design, and the test or run that
covers it. "Not built yet" means the part that carries the fix comes later; those entries
are on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Every cycle slip read as a lost reference, so the frozen loop never used its slip path
       and every downward ramp step set ref_lost.
     - blocks the product
     - Two-bit Gray count of ref edges; one empty fb cycle holds the slip, two in a row mean
       loss of reference; detector masked while the loop is open.
     - ``rtl/cel_ref_monitor.sv``; ``tests/rtl/tb_logic.sv`` (logic); model cases
       ``case_cold_lock_dco_high``, ``case_ramp`` and ``case_refloss`` at every corner (bench
       ``blocks``).
   * - 2
     - The missing-edge sampler raced the ref edge in lock and froze a locked loop.
     - blocks the product
     - Sample the Gray count on the falling edge of fb, which stays high two DCO periods.
     - Model case ``case_locked_10k`` at every corner (bench ``blocks``). cel_mmd holds fb
       high for two ck periods (blocks bench power-up run shows fb toggling).
   * - 3
     - Cold start deadlocked: the bias enable and the divider reset came from fb-clocked logic.
     - blocks the product
     - Bias and DCO run whenever pd is low; the divider starts by itself; sequencer waits count
       ref edges.
     - Bench ``blocks`` runs cel_bias, cel_dco and cel_mmd from a supply ramp at every corner
       (figure ``powerup_fb_ns``); ``tests/test_powerup.py`` does the same at tt in ``make test``.
   * - 4
     - The transistor loop and CI did not fit their time.
     - blocks every landing
     - Band decoded inside cel_dco, lock_window set to 16 by the bench, steps per DCO period
       measured, the two-run form wherever the whole run passes 30 minutes.
     - Bench ``loop`` prints its CPU seconds, steps per DCO period and the form it ran;
       ``.ci/run`` prints its wall time.
   * - 5
     - An inverter at the analog-to-logic boundary flipped the integral sign in the deck only.
     - blocks lock
     - Non-inverting kit buffers (BUFx2) on every crossing, polarity defined once in the port
       table.
     - Row lock_sign on transistors (bench ``loop``) at every corner.
   * - 6
     - The fine-gain count could not carry the feed-forward, and the 3 % period margin was
       spent twice.
     - misses ramp_period
     - No gain count; feed-forward from settled codes of earlier steps; kf at most 1.2 %;
       clamp after a ref-faster slip.
     - Clamp and kf in ``rtl/cel_loop_filter.sv``; feed-forward in ``rtl/cel_ramp_filter.sv``
       (``tests/test_rtl_seq.py``); row ramp_period (model, every corner).
   * - 7
     - One roll-over shift for every band and corner gave a lasting 2.4 % drop.
     - misses ramp_period
     - Shift at the middle of the spread; cel_dco keeps the band-step spread within 15 %.
     - Bench ``blocks`` prints the band step at both roll points of every band and the worst
       roll-over step (``rollover_step_max_pct``) at each corner; see the review of the first
       loop, finding 2. The bandswitch bench is not built yet.
   * - 8
     - The ramp kept stepping during a reference loss.
     - misses refloss_hold
     - The freeze also holds the ramp filter and restarts its slew count on resume.
     - Model case ``case_refloss_in_ramp`` (bench ``blocks`` and the logic bench).
   * - 9
     - The fine LSB, kp and the bandwidth row worked against each other.
     - misses bandwidth or jitter
     - First-order sigma-delta dither of the integrator fraction on one unit driver; per-edge
       DCO jitter in the model; 1 ps stimulus.
     - Dither in ``rtl/cel_loop_filter.sv`` and cel_dco's dith driver; rows bandwidth and
       jitter (model with the noise budget's DCO noise on).
   * - 10
     - The overlap budget contradicted itself.
     - costs margin
     - Fine range at least 1.55 band steps, LSB at most 0.1 % of f.
     - Row dco_band_overlap (bench ``blocks``); ``fine_lsb_max_pct`` printed.
   * - 11
     - Model agreement was quantised by whole cycles.
     - costs margin
     - Compare phase-error trajectories cycle by cycle, rms over the step.
     - Row model_agreement (bench ``loop``, ``tests/test_loop_model_agreement.py``). The model
       takes the detector's decision point with fb from cel_mmd, its band from the transistor
       run's last open fb period and the kp units' pull with pbb low as well as high
       (``tests/test_loop_detector.py``, ``tests/test_model_run.py``,
       doc/notes/transistor_run_start.md). Met at tt, ss and ff (3.99, 3.23 and
       2.28 %, ``signoff sim`` on revision b3fda58).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One missing reference edge in lock pairs the PFD with the wrong edges: a held slip moves
       the DCO 1.2 % and the integrator keeps moving, with no flag.
     - misses refloss_hold
     - When locked with N steady, freeze the integrator and kp at the first empty fb cycle,
       discard its slip and re-arm the PFD.
     - ``tests/rtl/tb_logic.sv`` (logic); model case ``case_single_missing_edge``.
   * - 2
     - The clamp set by a ref-faster slip was never released, so slow warming in lock ran the
       integrator into it and forced slips.
     - breaks lock
     - The clamp is released at the first fb-led decision after the slip and at each change of
       N (``rtl/cel_loop_filter.sv``).
     - Model case ``case_warming_drift`` (3 % in 20 us, no slip).
   * - 3
     - Lock was declared after lock_window slip-free cycles while the DCO was still about 1 %
       off frequency and slewing.
     - false lock
     - Lock also needs the synchronised decisions to alternate: a run of more than 8 equal
       decisions restarts the window (``rtl/cel_lock_detect.sv``).
     - Row lock_typical counts only cycles with the flag high and phase error within 10 ps;
       row cold_lock counts only a lock after which the phase error stays within 10 ps
       (model).
   * - 4
     - Band steps allowed from 12.5 to 16.5 % leave a 2 % switching error against one fixed
       shift, not 1.2 %.
     - misses ramp_period
     - Keep the band step, in fine codes, within 7.5 % of one fixed shift over all bands and
       corners, and use that shift in every bench.
     - Bench ``blocks`` prints the band step at both roll points of every band at each corner
       and the worst roll-over step; the logic learns a step for each boundary (review of the
       first loop, finding 2). Still open for the roll-up against roll-down difference.
   * - 5
     - Skew between binary band bits can pass the decoder through a far code and switch most of
       the bank for an instant.
     - short cycle
     - The band crosses to cel_dco in Gray code, so exactly one wire changes per band step and
       the decoder never sees a far code. The fine bits still change together with the band at
       a roll-over, without retiming.
     - Bandswitch bench with routed arrival skew not built yet (pending).
   * - 6
     - cel_wait_lock could return at once after a new target because locked still showed the
       old N.
     - wrong frequency
     - Clear locked in the pclk domain when a new target is accepted; set it again only when
       n_now equals the target and a full lock window has passed since the last N step.
     - ``tests/rtl/tb_logic.sv`` (locked cleared on a new target); the driver's
       ``wait_lock_ignores_lock_at_old_n`` test (``tests/test_driver.py``).

Review of the first loop
------------------------

The first landed loop was read as a design review reads it (the block netlists, the logic, the
benches and their waveforms, a full sign-off run) and worked through for faults between the
parts. Each row gives the failing case, the fix now in the design and the test or run that
covers it. Figures marked (model) come from the event-driven model, (schematic) from ngspice on
the transistor netlists, (logic) from the Icarus testbenches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Band and fine left on the same fb edge, fine reached the ring in about 50 ps and the bank
       line in about 0.5 ns, so a roll-down at tt gave a shortest ck period of 91.4 %.
     - misses band_switch_period and ramp_period
     - The slowing half of a roll leaves on the rising edge of fb and the speeding half on the
       falling edge (``rtl/cel_loop_filter.sv``); the model's DCO carries the bank's measured
       delay and time constant.
     - Bench ``bandswitch`` at every corner, in the logic's own word order read from an Icarus run
       of ``cel_loop_filter`` and with a 30 ps band-to-fine skew against the slowing half:
       99.933, 99.976 and 99.907 % at tt, ss and ff (schematic, dcca948), and 99.934, 99.978
       and 99.860 % in the clean-clone check of f72ddb9, each run taking its operating point at
       N = 8 (doc/notes/band_switch.md); the same bench with
       band and fine on one edge reads 96.71 % at tt. ``tests/rtl/tb_loop_filter.sv`` (word
       order of every roll), ``tests/rtl/tb_roll_loop.sv`` (phase lost 8 to 20 ps down and 60 to
       80 ps up, logic); model case ``case_ramp``.
   * - 2
     - One shift left a roll-over step of about 2 %, which the loop walked off with a slip.
     - slips in lock, misses ramp_period
     - The blocks bench measures every roll point of every band at each corner and prints the
       worst step; SHIFT resets to 161, the least worst over the corners; the logic keeps a
       step for each direction of the 15 boundaries, learned from settled codes, raises ki for 64
       fb cycles after a roll and enters the acquisition gear at kd 4 (doc/notes/acquisition.md).
     - Bench ``blocks`` (``rollover_step_max_pct``, schematic); model case ``case_band_edges``;
       ``tests/rtl/tb_roll_loop.sv``; model case ``case_band_shuttle`` (the roll-up needs about
       12 LSB more shift than the roll-down, so each direction learns its own step). The first
       roll on an unlearned step is row 14.
   * - 3
     - Opening the loop reset cel_outdiv mid-cycle and cut a high phase short; with enable set
       and manual clear, gate_mode 0 gave no clock.
     - breaks the glitch-free gate
     - cel_outdiv is reset from pd only; the clock stops through gate_en alone; the sequencer
       closes the gate two fb cycles (at least 8 output cycles) before it opens the loop;
       gate_mode 0 gives a clock from reset release.
     - ``tests/test_rtl_seq.py`` (disable case), logic bench case ``case_disable_with_gate_open``
       (model), ``tests/test_loop_outdiv.py``. Bench ``duty``: gate_en opened and closed through
       its buffer once in each of 21 runs a corner, first and last pulses 99.7 to 100.3 % of the
       settled phases, no runt, gate_failures 0 at tt, ss and ff (schematic, aa4d27f).
   * - 4
     - The transistor sign test could not fail for a sign fault inside cel_analog, and the run
       started 87 ps (tt) and 189 ps (ss) off lock.
     - lock_sign proved nothing
     - The codes and N are written with the loop open and the bank settles before the loop
       closes, the preset taken from cel_analog's own open frequency at the run's time step,
       and only CONTROL crosses into fb to close it; the reference is stepped after the third
       cycle; lock_sign is scored on the
       measured DCO frequency against the decision after the latency, needs decision changes
       and fails when no cycle can be checked.
     - Bench ``loop`` at tt, ss and ff (``first_phase_error_ps``, ``decision_changes``,
       ``sign_errors``, schematic). A planted inverted bit is caught by the shorter signs bench
       (``celbench/signs.py``, ``tests/test_signs.py``, fault ``fault_circuit_bench``); that the
       loop bench's sign_errors catches it too is not shown yet (pending).
   * - 5
     - dith came from the previous fraction while fine took the new integer, a 2 LSB swing.
     - widens the limit cycle
     - dith is the carry of the new fraction.
     - Known-answer sequence in ``tests/rtl/tb_loop_filter.sv`` (logic); row jitter (model).
   * - 6
     - At ff the loop bench collapsed its time step and ran past 55 minutes; CI took 55 minutes.
     - three lock rows pending at ff
     - The nets from cel_analog into the logic ended at adc_bridge inputs with no load, so the
       kit buffers rang at ff (doc/notes/xspice_timestep_collapse.md). Each now carries a
       flip-flop pin and a wire; pclk runs only in bursts for the writes.
     - Bench ``loop`` at ff; ``.ci/run`` prints its wall time.
   * - 7
     - The DCO range was about 45 % wider than needed while the ff overlap had half a point of
       margin.
     - dco_band_overlap at risk
     - Bank resized around one stage subcircuit placed five times, with an always-on trim pair.
     - Rows dco_fmin, dco_fmax and dco_band_overlap (bench ``blocks``, schematic). At doubled
       wire loads through ``make wires`` on 3a919ab (doc/wires.md): the least overlap moves by
       at most 0.16 points.
   * - 8
     - The limit cycle was about plus or minus 4 ps at tt.
     - jitter at risk
     - kp 3 acquires, kp_track 1 holds lock. The blocks bench sets kp from the noise budget:
       kp_track is the smallest kp whose phase step a reference cycle is three times the DCO's
       random walk in that cycle, and one unit (0.80 ps at tt against 0.086 ps, from the
       parameters of the clean-clone check of a18b7ed) already is at every corner.
     - ``celbench/noise.py`` limit-cycle line and ``smallest_kp`` (``tests/test_noise.py``);
       the blocks bench's "kp from the noise budget" line; row jitter (model, noise on).
   * - 9
     - The detector's systematic offset was already about 2 ps at tt.
     - pfd_offset at risk
     - fb from cel_mmd decided at -2.01 ps (tt), -1.34 ps (ss) and -5.65 ps (ff). fb now
       reaches cel_pfd through a kit buffer with the reference's load and wire (finding 2 of
       the next review), and the model takes the decision point measured that way.
     - Bench ``pfd`` (decision point without mismatch +0.005 ps at every corner);
       ``celbench.loop.detector_offset`` in the loop bench (``tests/test_loop_detector.py``).
   * - 10
     - Only a slip cleared locked, so a long run of equal decisions kept it high.
     - false lock
     - locked is cleared by a slip, a loss of reference or a run long enough that the
       proportional path cannot hold the phase: an integral movement past 1.5 kp LSBs after
       the latency (28 decisions at kp_track 1 and ki 16). The ss limit cycle makes runs of up
       to 23 (doc/notes/acquisition.md).
     - ``tests/rtl/tb_lock_detect.sv``; model cases ``case_warming_drift`` and
       ``case_single_missing_edge``.
   * - 11
     - Two ref slips in one fb period cancelled in the toggle comparison.
     - slow pull-in
     - Slips are counted from the Gray count of ref edges in each fb cycle.
     - ``tests/rtl/tb_logic.sv`` (150 slips made and applied with fb at 100 MHz).
   * - 12
     - The reference spur came from ten cycles with pbb constant.
     - spur unproven
     - The loop bench looks for a stretch of the transistor run whose decisions alternate and
       gives no spur figure without one.
     - Bench ``loop`` (schematic). The twelve cycles after the 20 ps step hold no such stretch,
       so the spur is not measured yet (pending).
   * - 13
     - The documentation disagreed with the design: the cosim README's shift, n_now's reset
       value, and the kit's .cdl pin order of BUFx2.
     - misleads the user
     - The README gives the shift the logic uses; n_now resets to 8; decks follow the .sp pin
       order (VSS VDD A Y), which tool notes record.
     - ``tests/rtl/tb_logic.sv`` (n_now after reset).
   * - 14
     - The first roll across a boundary runs on SHIFT 161. At ss, 0.665 V, -40 C the band step
       is 135 to 155 LSBs, so a roll down lands up to 26 LSBs (1.3 %) fast; fb then leads by
       more than its high time, the reference monitor reads an empty cycle and pulses the
       detector's reset, and case_band_shuttle slipped (doc/corners.md).
     - slips in lock at a crossing
     - The loop filter flags a roll on an unlearned step; four fb-led decisions after it take
       the acquisition gear to kd 16, never within 255 cycles of an N step. A learned step
       seeds the other direction of its boundary 13 LSBs apart and every unset down entry
       (doc/notes/loop_filter.md).
     - ``tests/test_model_ss_cold.py`` on parameters fitted at ss cold
       (``tests/cases/model_params_ss_cold.txt``): the shuttle's first roll down peaks at 71 ps,
       model cases ``case_band_edges`` up and back down and its down-first variant pass at tt,
       ss cold and ff hot low supply (model, 8862ac0). The slowest driver-order start at ff hot
       low supply locks at 3.27 us (3.19 us before), pending as
       ``cold_lock_ff_hot_low_supply``.
   * - 15
     - A roll up left fine on the rising edge of fb and the band on the falling edge, so the
       DCO ran one band step slow through fb's high time and the bank's delay: 153 ps of phase.
     - phase lost at every roll up
     - A roll up leaves whole on the rising edge; fine still reaches the ring first, because
       the bank holds 120 to 215 ps before it moves. A roll down keeps band first and fine on
       the falling edge.
     - ``tests/rtl/tb_roll_loop.sv`` (69 ps up, 13 to 14 ps down, logic); bench ``bandswitch``
       (roll up 99.98 % at tt with the 30 ps skew budget, schematic).

Review of the landed logic, model and corners
---------------------------------------------

The landed logic, model and three corners were read again (netlists, decks, logic, model,
bench scripts, tests and a full ``.ci/run``), with short decks of the blocks and bring-up
programs of the C driver in call orders the project's own cases did not make. Figures marked
(model) come from the event-driven model, (schematic) from ngspice on the transistor
netlists, (logic) from the RTL testbenches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - cel_pfd's edge latches barely set at ff: the armed node idled at 0.63 V against the
       always-on hold and the latch's own output disarmed it at the trip point. In cel_analog
       at ff (band 8, fine 255, N = 8, reference stopped after six edges, 3.47 ps step) fb_set
       peaked at 0.30 and 0.27 V.
     - wrong-sign decisions and false slips
     - Each latch is disarmed by a NAND of its sel_b and rstb, two gates after the set and held
       in reset; a weak keeper on armed replaces the hold; the clear follows the later latch's
       disarm (``circuits/cel_pfd.sp``, doc/notes/detector.md).
     - Bench ``pfd`` at tt, ss and ff and at the ff hot low-supply and ss cold crossings: every
       lone fb and reference edge sets its latch, signs right from 3 to 200 ps, slips toggle
       only on a real slip, no set at reset release (schematic). ``make signs CORNER=ff``: 12 of
       12 steps.
   * - 2
     - ref reached cel_pfd through a kit buffer and fb straight from cel_mmd's TSPC stage, so
       the decision turned at -5.80 ps at ff before mismatch.
     - misses pfd_offset at ff
     - fb passes a BUFx2 with the reference's load and wire in cel_analog; the loop bench's
       detector and divider fits and the settling run's divider follow it.
     - Row pfd_offset: 2.110, 2.812 and 1.828 ps over 20 seeds at tt, ss and ff, +0.005 ps
       without mismatch (schematic); the loop bench's detector fit, -0.03, -0.06 and -0.24 ps.
   * - 3
     - gate_mode reset to 0 and a start never closed an open gate, so with the driver's calls
       the tile got 336 periods of 2.126 GHz during the band search.
     - overclocks the tile before lock
     - gate_mode resets to 1, so the gate is closed from reset release until the first lock; a
       start with gate_mode 1 closes an open gate on whole cycles and waits two fb cycles with
       the gate low before the codes move; once locked the gate stays open through ramps and
       losses of lock or reference.
     - ``tests/rtl/tb_cel_sequencer.sv`` (logic); blocks-bench case ``case_driver_gate`` at
       every corner and logic-bench case ``case_gate_until_lock`` (model, every output period
       from the first edge).
   * - 4
     - ``cel_init`` then ``cel_set_target(16)`` 20 pclk cycles later locked 4.06 us after the
       first call: the search started before the target and never restarted.
     - misses cold_lock
     - The driver leaves enable to the first accepted target, or to ``cel_wait_lock``; the
       logic restarts the search when TARGET changes during it, for direct register writes.
     - Blocks-bench case ``case_driver_order`` at every corner (N = 8, 12 and 16, target 3 to
       60 pclk cycles after ``cel_init``, included in cold_lock); logic-bench case
       ``case_target_in_search``; ``tests/rtl/tb_logic.sv`` case ``search_restart``; the
       fake-bus driver cases and ``make bringup PROG=orders``.
   * - 5
     - With band 15 at fine 255 3 % below 4 GHz the search passed, the loop sat at fine 255
       with no flag and ``cel_wait_lock(400)`` timed out.
     - no error for an unreachable target
     - cal_fail when the closed loop sits unlocked within 4 LSBs of the end of band 15 or band
       0 for a lock window with two slips toward that end, or for 512 fb cycles; the loop then
       opens on that band. The acquisition step is cut to the room left at the band ends.
     - Blocks-bench case ``case_unreachable_target`` at every corner (cal_fail 2.05 us after the
       first call, model); ``tests/rtl/tb_roll_loop.sv`` cases ``top_short``,
       ``bottom_short``, ``top_reachable`` and ``top_by_kp`` (logic); the real driver returns
       CEL_ERR_CAL_FAIL through the bring-up harness (``tests/test_driver_bringup.py``).
   * - 6
     - The model's period assertion was armed only by the model bench's own command, so no
       bring-up program could fail on a short period.
     - a check that cannot fail
     - cel_model_checks holds every output period from the first lock to 97 % of the settled
       period at the faster end of the last step, in every run; the harness exits non-zero on
       the model's error count.
     - ``tests/test_driver_bringup.py``: a planted short period
       (``tests/cases/short_output_period.patch``, applied to a copy) fails ``make bringup``,
       the clean copy passes.
   * - 7
     - Most of the transistor run's CPU time went before the loop closed, and CI took 54
       minutes.
     - CI past its time
     - The preset is cel_logic's register and crossing reset values (``RESET_`` parameters, passed
       with -G), so no bus write or crossing comes before the loop closes; the loop closes on
       releasing reset after two measured open fb periods; the bias starts from the open run's
       operating point; XSPICE decks keep trtol at 7; every simulation takes a shared core slot.
     - Bench ``loop`` prints ``cpu_s`` and its parts at every corner: 20.1 (tt), 19.8 (ss) and
       19.9 (ff) CPU minutes in the quiet clean-clone check of 3320f95;
       ``tests/test_logic_cosim.py`` (preset start).
   * - 8
     - The model agreement row moves the model's DCO onto the transistor run it judges.
     - model_agreement overstated
     - model_error_pct is taken on the stand-alone fit moved by an open run of cel_analog held at
       the transistor run's word (kp 0) and step control; the figure with the model moved onto
       the transistor run's own last open fb period is printed as a diagnosis only. The
       settling run's behavioural DCO pulls with the kp units' measured weights for pbb high
       and low, fb_mmd comes through 50 ohm and pbb carries the kp drivers. That step was
       too small to lock at ss (settling_proportional_step.md), so cel_dco's kp feet are
       now 60 nm, which raises the step to 0.53 / 0.47 / 0.55 LSB a unit at tt / ss / ff.
     - Bench ``loop`` at every corner in the clean-clone check of 0c18cf4: model_error_pct
       5.28 / 11.18 / 3.88 % (diagnosis 6.92 / 1.99 / 1.69 %), lock_cycles 33 at every
       corner (schematic settling runs); check of f72ddb9: 5.10 / 11.73 / 1.08 %, lock_cycles 33
       (its ff diagnosis read 405.96 %, ``model_diagnosis_ff`` in ``signoff/pending``); ``tests/test_loop_model_agreement.py``,
       ``tests/test_loop_detector.py`` (the settling deck's fb source, pbb load and kp pulls).
   * - 9
     - The jitter row leaves out every block but the DCO.
     - jitter understated
     - Not repaired yet: each block's edge jitter is to be estimated from its own noise.
     - Pending (``jitter_sources`` in ``signoff/pending``).
   * - 10
     - ``.ci/run`` assumed its simulators and kit without checking them.
     - a fresh machine fails late
     - ``.ci/check_tools`` runs first and names the first missing tool: ngspice 45 with OSDI
       (one FinFET's operating point) and d_cosim, Verilator, Icarus, the asap7 kit files,
       ``signoff``, Python 3.11 and numpy 2.
     - ``tests/test_ci_machine.py``: with verilator, ngspice, signoff or iverilog left off PATH,
       or PDK_ROOT unset or wrong, the check fails within seconds naming it.
   * - lesser
     - A transistor run that started more than 10 ps from lock only printed to stderr.
     - a check that cannot fail
     - ``celbench.loop.check_start`` fails the bench with the start error.
     - ``tests/test_loop_cycles.py`` (9.9 ps passes; 10.2 ps, 20 ps and a missing value fail);
       first phase errors of the loop bench 1.20 (tt), 0.61 (ss) and 2.30 ps (ff).
   * - lesser
     - A SHIFT write of the value already loaded did not reload the learned roll-over steps.
     - learned steps cannot be cleared
     - Every SHIFT write toggles a crossed control bit, and the loop filter reloads at each
       toggle.
     - ``tests/rtl/tb_roll_loop.sv`` drift case (entries 171 and 173 back to 161, logic).
   * - lesser
     - ``cel_wait_lock(400)`` took 480 us of bus time, because its status reads were not
       counted.
     - timeout off by a fifth
     - The wait counts its own bus accesses (``t.access_cycles``).
     - Fake-bus case ``wait_lock_timeout_in_bus_time``; ``tests/test_driver_bringup.py`` (a
       20 us wait ends within 20.0 to 20.2 us of bus time).
   * - lesser
     - The power-up test bounded 200 ns where the bench raises past 8 ns; the cold-lock worst
       pick was tested in one order only and the full set of starts not at all;
       hold_error_pct was tested with one constant deviation.
     - tests that cannot fail
     - The power-up test holds the third fb edge to 3.8 +- 0.6 ns at tt; the cold-lock row is
       tested over its 38 starts with one slow start first, in the middle and last, and the
       pick in both orders; hold_error_pct is tested with a drift both ways and one excursion
       early and late.
     - ``tests/test_powerup.py`` (3.79 ns at tt, schematic), ``tests/test_model.py``; two
       planted mutations of the pick (min for max, the driver starts left out) each fail them.
   * - lesser
     - The model's bank settling was fitted at one band, upward only.
     - ramps cross bands the fit never saw
     - The blocks bench fits delay and time constant up and down at band pairs 1/2, 8/9 and
       14/15, at the codes a roll uses, with band and fine driven through the kit buffer. The
       sums span 362 to 455 ps against a scatter of 10 ps at most, so the model carries a
       table by band and direction, interpolated in band (doc/notes/dco_range_and_rollover.md).
     - ``tests/test_model_fit.py`` (known answers up and down, garbled records),
       ``tests/test_model_run.py`` (a step down settles with the down figures); the blocks
       bench at every corner (schematic).
   * - lesser
     - The DCO sweeps load ck with 3 fF instead of cel_mmd and cel_outdiv, and cel_mmd is
       benched at 4 GHz and N = 8 only; the settling run drives fb_mmd from a source with no
       impedance, and pbb carries no load of cel_dco's kp drivers.
     - loads not as built
     - Every DCO deck loads ck through ``dco.ck_load()``: an equivalent, the gates of a 20-fin
       NMOS and PMOS, that the blocks bench holds to cel_mmd and cel_outdiv at its own corner
       (ring frequency, ck edges and ring-to-ck delay), or the two blocks themselves in the
       power-up run, the divider fit and the loop's offset run. The blocks bench counts cel_mmd through six moduli at the
       DCO's lowest and highest frequency. The comparison holds cel_mmd at modulus 8, where
       its operating point is found at ff. The settling run's fb_mmd comes through 50 ohm and
       pbb carries the kp drivers.
     - Bench ``blocks`` at every corner (``mmd_count_errors``, ``ck_load_freq_pct``; schematic):
       check of f72ddb9, 0 count errors, ring frequency within 0.0006 %, ck edges within 7.1 %;
       ``tests/test_divider.py``, ``tests/test_loop_detector.py``; doc/notes/ck_load_and_divider_range.md.
   * - lesser
     - The DCO's white-noise estimate gives a figure of merit near -167 dB.
     - jitter estimate unchecked
     - Not repaired yet: a transient with seeded noise currents is to cross-check it.
     - Pending (``dco_noise_cross_check`` in ``signoff/pending``).
   * - lesser
     - No element read res_scale or cap_scale, so the passives crossings repeated the ss and ff
       decks.
     - passives spread not simulated
     - Every estimated wire load is written ``{1f*wires*cap_scale}`` or ``{cwire*wires*cap_scale}``
       and every bench source resistor ``{R*res_scale}``.
     - ``tests/test_loop_cycles.py`` and ``tests/test_loop_detector.py`` (deck text); every
       bench at ss and ff.

Review of the repair plan
-------------------------

The plan for these repairs and for the rest of the specification was worked through by one
further reader against the project's recorded times and the bring-up model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The benches and faults through the release came to more than 40 minutes on 8 cores.
     - CI past its time
     - doc/notes/ci_time.md keeps a CPU and wall-time table of every bench and fault; each fault
       is aimed at the shortest command that catches it; in CI every bench may queue a
       simulation a core, so the faults, which run alone after the rows, use every core.
     - ``.ci/run`` prints its wall and CPU time: 1508 s and 163.8 CPU minutes in the quiet
       clean-clone check of 3320f95, with the flow still to add (doc/notes/ci_time.md).
   * - 2
     - One retiming stage for band and fine at the DCO would land both halves of a roll on one
       edge.
     - short cycles at a roll
     - No retiming at the DCO. The logic keeps each half on its own edge, and
       doc/notes/band_switch.md states a 30 ps band-to-fine skew budget for the routed logic.
     - Bench ``bandswitch`` applies the 30 ps in the worst direction at every corner; the flow
       that must hold the logic's outputs to it is not built (``case_band_bit_skew``).
   * - 3
     - A search restart alone left the driver's order 0.2 us of cold-start margin.
     - misses cold_lock
     - ``cel_init`` leaves enable to the first accepted target or to ``cel_wait_lock``.
     - Blocks-bench case ``case_driver_order`` at every corner at 100 MHz pclk (in cold_lock).
   * - 4
     - The doubled-wire table would be made before every noise source is in the model.
     - stale margins
     - ``make wires`` runs again on the release revision.
     - ``make wires``, doc/wires.md, run on 3a919ab; it runs again on the release revision
       (``wire_load_study`` in ``signoff/pending``).
   * - 5
     - The start cases would run in the logic bench at one corner on committed parameters.
     - corners not covered
     - They are blocks-bench cases at every corner on that run's own fit.
     - ``case_driver_order``, ``case_driver_gate`` and ``case_unreachable_target``.

Review of the detector, output stage and band switch
----------------------------------------------------

This review read the landings up to 26d901e: cel_pfd and its bench, cel_outdiv, the DCO's control
path, the duty and bandswitch decks, the lock detector, sequencer, loop filter, the model and the C
driver. It found the transistor benches sound and seven faults in the logic, the driver and the
model, each below with its repair. The review of the repair plan that followed changed the tests
of findings 1 to 4 and asked case_ramp to judge its slips, and those tests are in the rows. The
lesser items of the review are not repaired yet. The lock repair showed that a loss of lock does
not restart the acquisition gear, so the relock is slow; it is on the pending list
(relock_after_loss).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The lock detector ended lock on a run of 29 equal decisions, which the DCO's flicker wander
       makes in a quiet loop (runs up to 28 over 2 M cycles at ss, -40 C; two of seven ss
       parameter sets dropped lock within 10,000 cycles). Repairing it showed a second fault: a
       DCO step up in lock ran away with lock held, because the reference monitor reads every
       fb-faster slip in lock as a missing edge and drops it (fine 163 to 201 after +0.5 %, tt).
     - false loss of lock, and a false lock
     - Lock ends on a slip, a loss of reference, a second missing edge within 1,024 fb cycles of
       the one before, or 256 fb cycles in a row at an end of the range, and is not declared at
       an end of the range. Runs of equal decisions never end it (doc/notes/lock_hold.md).
     - ``tests/rtl/tb_lock_detect.sv`` (each criterion at its threshold and one below, runs of 29
       and 1,000 kept); blocks-bench ``case_lock_hold_2`` to ``_5`` (100,000 locked cycles with
       noise), ``case_frequency_step``, ``case_range_end`` and ``case_warming_drift`` at every
       corner; ``make lock-hold`` (2 M cycles at tt, ss, ff and the ss cold crossing, no drop).
   * - 2
     - A second target 1.3 to 2.0 us after the first, before the first lock, locked 9.7 to 12.2
       us after the second write with 24 to 33 slips, because after the search n followed the
       ramp with the gate still closed.
     - misses cold_lock
     - Until the first lock of a start the sequencer restarts the search on a new target, only
       while neither locked nor the gate's opened state is set and the reference monitor is not
       holding the loop, and keeps the gate closed on a restarting edge. The ramp's default step
       is sized from the fitted LSB (finding 6).
     - Blocks-bench ``case_second_target`` (8 to 16 and 16 to 8, in the driver's order) at every
       corner, in cold_lock; ``tests/rtl/tb_logic.sv`` case ``target_on_lock`` (the write one fb
       cycle before, on and after the lock edge); ``case_ramp`` fails on any slip after lock.
   * - 3
     - ``cel_init`` on a running block waited a fixed microsecond for the stop, so
       re-initialisations locked 3.0 to 3.24 us after the call.
     - misses cold_lock
     - STATUS bit ``stopped``, set once the fb domain has taken every control write and sees
       enable clear with the loop open and the gate closed, or while the reference side sees fb
       stopped; ``cel_init`` polls it with a bound and returns CEL_ERR_CAL_FAIL on a stopped
       DCO.
     - Blocks-bench ``case_reinit`` (while locked, mid-ramp and in the search) at every corner,
       in cold_lock; fake-bus cases ``init_stop_never_seen`` and ``init_on_stopped_dco``;
       ``tests/rtl/tb_logic.sv`` cases ``stop_status`` and ``dco_stopped``.
   * - 4
     - The band search's last step compared two 32-edge counts taken in different steps (one
       edge is 3.1 %) and kept the slower band on a tie, so at ss, 0.665 V, -40 C it closed on
       band 1 at fine 228, past the roll threshold, instead of band 2 at fine 74 (2.974 us). At
       ff, 0.665 V, 125 C the target lay halfway between bands 9 and 10, so either band left a
       long walk and a blind roll (3.158 us at N = 12).
     - misses cold_lock at a crossing
     - The last step counts 64 edges and alone picks the band, the other of the pair when it is
       off by 3 edges or more, and the loop starts on the fine code that the count points to.
       The bank settles for four fb cycles (doc/notes/band_search.md).
     - Blocks-bench cold_lock at every corner and at the four crossings, each start's phases in
       the case notes; ``tests/rtl/tb_cel_sequencer.sv`` (a tie of the short counts, each side of
       half a band step both ways, the fine preset).
   * - 5
     - The model's synchronous start dropped the old reference edges by their time at ref_in, not
       by their arrival at cel_pfd ref_buffer_ps later, so an edge still in the input buffer as
       rstb rose set the latch and toggled slip_r (kf 12 LSB, about 0.5 %). It made the loop
       bench's 405.95 % diagnosis at ff.
     - model figures wrong
     - cel_model_ref drops every old edge that would reach cel_pfd after rstb rises.
     - ``tests/test_model_run.py::test_start_phase_sweep_makes_no_slip`` (the closing phase over
       a reference period, band shifts of -0.5 to +0.5 LSB; 25 of 130 starts slipped on
       3a53bf9); the loop bench at ff on 8604549: diagnosis 1.83 % against 405.95 % on 3a53bf9
       from the same transistor record.
   * - 6
     - A cold lock at 16, a ramp to 8 and back to 16 gave output periods down to 91.7 % (fitted ss
       and ff parameters): the ramp filter stored each N's settled code as the loop filter's linear
       code, which moves when a roll-over step is learned, only N = 8 and 16 stored a code, and
       the default step assumed a 0.1 % LSB, so rolls came while the step was still closing and
       were learned with its leftover.
     - misses ramp_period
     - Each N's word is stored as band and state at the first full lock window after its step
       (or while locked), and a step to it crosses the boundaries between the present band and the
       word's band with the present table of its direction. A roll between a ramp step and the
       next full lock window is not learned. Without a stored word a step takes ln((N + 1) / N)
       over the fine LSB fitted at tt (doc/notes/ramp_feed_forward.md).
     - Blocks-bench cases ``case_ramp_back_1us``, ``case_ramp_back_10us``, ``case_ramp_reversal``,
       ``case_ramp_slew_write`` and ``case_ramp_gain_write`` at every corner (in ramp_period);
       ``tests/rtl/tb_cel_ramp_filter.sv`` (a step learned between storing a word and using it).
   * - 7
     - The loop logic could not meet timing at the fb rates the DCO can produce: a trial of the
       stock flow gave -3.08 ns of setup slack at slow with fb at 1.17 ns, through band_base, a
       chain of 15 adders summing the roll-over table every cycle, into the ramp filter's
       feed-forward.
     - fails the flow rows
     - The table's sums are registers swept again after a change; the stored word and its sums
       are taken a cycle ahead of a step; the integrator forms its sums and threshold tests side by
       side with the late slip step added last; the kit's LVT cells; no full-adder cell mapping;
       band leaves on rising-edge flops only; the reference monitor's edge count is registered
       (doc/notes/loop_logic_timing.md).
     - ``make timing``: synthesis and OpenSTA at slow (fb 1805 ps) and fast (fb 1168 ps) with the
       5 % derate. The flow rows stay pending until the flow is built.
