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
     - ``tests/rtl/tb_loop_filter.sv`` (word order of every roll) and ``tests/rtl/tb_roll_loop.sv``
       (phase lost at most 13 ps down and 153 ps up, logic); model case ``case_ramp``. The
       transistor bandswitch bench is not built yet (pending).
   * - 2
     - One shift left a roll-over step of about 2 %, which the loop walked off with a slip.
     - slips in lock, misses ramp_period
     - The blocks bench measures every roll point of every band at each corner and prints the
       worst step; SHIFT resets to 161, the least worst over the corners; the logic keeps a
       step for each direction of the 15 boundaries, learned from settled codes, raises ki for 64
       fb cycles after a roll and enters the acquisition gear at kd 4 (doc/notes/acquisition.md).
     - Bench ``blocks`` (``rollover_step_max_pct``, schematic); model case ``case_band_edges``;
       ``tests/rtl/tb_roll_loop.sv``; model case ``case_band_shuttle`` (the roll-up needs about
       12 LSB more shift than the roll-down, so each direction learns its own step).
   * - 3
     - Opening the loop reset cel_outdiv mid-cycle and cut a high phase short; with enable set
       and manual clear, gate_mode 0 gave no clock.
     - breaks the glitch-free gate
     - cel_outdiv is reset from pd only; the clock stops through gate_en alone; the sequencer
       closes the gate two fb cycles (at least 8 output cycles) before it opens the loop;
       gate_mode 0 gives a clock from reset release.
     - ``tests/test_rtl_seq.py`` (disable case), logic bench case ``case_disable_with_gate_open``
       (model), ``tests/test_loop_outdiv.py``. The duty bench's gate case on transistors is not
       built yet.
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
     - Rows dco_fmin, dco_fmax and dco_band_overlap (bench ``blocks``, schematic).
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
     - Not repaired in the circuit yet: it belongs with the pfd bench. The loop bench measures
       the decision point with cel_pfd's inputs driven as in cel_analog (fb from cel_mmd): -2.01 ps
       at tt, -1.34 ps at ss and -5.65 ps at ff, against about 0 with a kit buffer on fb, so at
       ff the systematic part alone is past the 3 ps row. The model takes the measured point.
     - ``celbench.loop.detector_offset`` in the loop bench (``tests/test_loop_detector.py``);
       the circuit fix is pending (pfd bench).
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
