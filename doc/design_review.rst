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
     - Not built yet (loss-of-reference detector and model cases).
   * - 2
     - The missing-edge sampler raced the ref edge in lock and froze a locked loop.
     - blocks the product
     - Sample the Gray count on the falling edge of fb, which stays high two DCO periods.
     - Not built yet (model run of 10,000 locked cycles at each corner). cel_mmd holds fb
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
     - Clamp and kf in ``rtl/cel_loop_filter.sv``; feed-forward and the model ramp case not
       built yet.
   * - 7
     - One roll-over shift for every band and corner gave a lasting 2.4 % drop.
     - misses ramp_period
     - Shift at the middle of the spread; cel_dco keeps the band-step spread within 15 %.
     - Bench ``blocks`` prints ``band_step_spread_pct`` at each corner (1.7 % at tt, 13.1 %
       at ss, 22.3 % at ff, so the 15 % design target is missed at ff); the bandswitch bench
       is not built yet.
   * - 8
     - The ramp kept stepping during a reference loss.
     - misses refloss_hold
     - The freeze also holds the ramp filter and restarts its slew count on resume.
     - Not built yet (ramp filter and model case).
   * - 9
     - The fine LSB, kp and the bandwidth row worked against each other.
     - misses bandwidth or jitter
     - First-order sigma-delta dither of the integrator fraction on one unit driver; per-edge
       DCO jitter in the model; 1 ps stimulus.
     - Dither in ``rtl/cel_loop_filter.sv`` and cel_dco's dith driver; rows bandwidth and
       jitter not built yet (model).
   * - 10
     - The overlap budget contradicted itself.
     - costs margin
     - Fine range at least 1.55 band steps, LSB at most 0.1 % of f.
     - Row dco_band_overlap (bench ``blocks``); ``fine_lsb_max_pct`` printed.
   * - 11
     - Model agreement was quantised by whole cycles.
     - costs margin
     - Compare phase-error trajectories cycle by cycle, rms over the step.
     - Not built yet (model).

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
     - Not built yet (loss-of-reference detector); a model case with one missing edge is on
       the pending list.
   * - 2
     - The clamp set by a ref-faster slip was never released, so slow warming in lock ran the
       integrator into it and forced slips.
     - breaks lock
     - The clamp is released at the first fb-led decision after the slip and at each change of
       N (``rtl/cel_loop_filter.sv``).
     - The model case that drifts the DCO several percent in lock is not built yet (pending).
   * - 3
     - Lock was declared after lock_window slip-free cycles while the DCO was still about 1 %
       off frequency and slewing.
     - false lock
     - Lock also needs the synchronised decisions to alternate: a run of more than 8 equal
       decisions restarts the window (``rtl/cel_lock_detect.sv``).
     - Row lock_typical counts only cycles with the flag high and phase error within 10 ps;
       the cold-start budget is recomputed with the model (not built yet).
   * - 4
     - Band steps allowed from 12.5 to 16.5 % leave a 2 % switching error against one fixed
       shift, not 1.2 %.
     - misses ramp_period
     - Keep the band step, in fine codes, within 7.5 % of one fixed shift over all bands and
       corners, and use that shift in every bench.
     - Bench ``blocks`` prints the band-step range in fine LSBs at each corner: 171.7 to
       174.7 at tt, 158.8 to 179.6 at ss and 169.9 to 207.8 at ff, so one shift (184) is
       13.7 % from the extremes. Still open and on the pending list.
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
     - Not built yet (ramp filter and driver); on the pending list.
