# Time steps of the DCO runs

Four failures met in the clean-clone checks of 0c18cf4 and d5b47b7, after cel_dco's kp feet went to 60 nm and ck took the equivalent of cel_mmd and cel_outdiv. Each is a numerical fault of ngspice on a deck that had run before, not a fault of the circuit.

| run | failure | cause | fix |
|---|---|---|---|
| blocks sweep, band 0 at ff (expected 1.2 GHz) | "Timestep too small" at 7.55 ns on xbias.pd_n | the step of 80 a period, 10.4 ps, as a 16.7 ps step had collapsed in the bandswitch bench's sweep | `dco.CODES_MAX_STEP`: no code run takes more than 8 ps; the ff deck then ran through (hand run of the check's deck) |
| blocks sweep, band 0 at tt and ss, at 8 ps | "Timestep too small; time = 2.158e-08, timestep = 1e-23" and "simulation aborted", with cel_final_time at the stop time | after its stop and resume the transient reached its stop time and was left a remainder step of 1e-23 s, which ngspice reports as a collapse | `spice.check_log` accepts exactly that: every collapse in the log at the stop time with a step under 1e-18 s; any other abort still fails (tests/test_spice_log.py) |
| band step fit, band 14 at ff | "Timestep too small" at 2.22 ns on band0_l, at the band edge | the fit's 4 ps maximum step | 3 ps; the same deck ran through at 3 ps and collapsed again at 4 ps (hand runs) |
| power-up run at ff | fb's third edge at 7.95 ns against the run's 8 ns stop (check of b7dcc4d) | the stop held no margin; the row's limit is 200 ns | the run goes to 12 ns (tests/test_powerup.py reads a third edge at 9 ns) |

The clean-clone check of f72ddb9 ran every blocks run at every corner with these fixes; its band 0 runs at tt and ss ended on the remainder step again and were accepted.
