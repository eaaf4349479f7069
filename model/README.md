# Event-driven model

The model in this folder times every edge of the loop in real numbers and runs the loop logic of `rtl/` unchanged around it. `cel_model` is the top. It holds the reference generator, the DCO, the divider, the detector and the output divider, one module a file, with `cel_logic` clocked by the model's fb and an assertion block. It compiles in Icarus (`iverilog -g2012`) and in Verilator with `--timing`, with `cel_model_pkg.sv` first, then `rtl/cel_common_pkg.sv`, the model's files and the other RTL files. Verilator needs `--timescale 1ps/1fs` because the RTL files carry no timescale.

## Blocks

| module | behaviour |
|---|---|
| cel_model_ref | 250 MHz edges at the IP's input (`ref_in`) and, `ref_buffer_ps` later, at cel_pfd. A cycle whose edge falls while `ref_enable` is low has no edge. |
| cel_model_dco | The ring's phase advances at the table's frequency for the band and the code fine + dith + kp * kp_weight (kp only while pbb is high), interpolated linearly in fine, and ck toggles at every half cycle. The phase is brought up to date at every input change and at least four times a half period. A band change holds the old band's frequency for a delay and then approaches the new one with a time constant, both taken from the `band_settle` entries of its direction at the band it leaves (linear in band between entries, the nearest entry beyond them), or from `band_delay_ps` and `band_tau_ps` when its direction has no entry. White and flicker FM are added per half period from a seeded generator. |
| cel_model_mmd | Counts DCO rising edges. N is taken one ck period before a cycle ends, fb rises `mmd_delay_ps` after the ck edge that starts a cycle and stays high for two ck periods. |
| cel_model_pfd | Edge latches on ref and fb. The later edge decides: pbb goes high `pfd_delay_ps` later when fb came more than `pfd_offset_ps` after ref, and the latches clear `pfd_clear_ps` after the later edge. A second edge of one input while its latch is set toggles its slip output. rstb low clears everything. |
| cel_model_outdiv | Divide by two on ck rising edges, gated by gate_en through two flops on the falling edge of the divided clock, reset at power-on only. |
| cel_model_checks | Counts errors in `cel_model_pkg::errors` and prints each one. `cel_model` puts the count out on `error_count`, from which the bring-up harness fails its run. |

The assertions are armed in every run of `cel_model`, the script testbench and the bring-up harness alike. They are:
- from the first lock after the loop closes until it opens again, no clk_out period below 97 % of 2 T_ref / N, where N is the higher of the last ramp step's two values for 256 fb cycles after the step and the present N after that;
- no clk_out period below `period_bound_ps` while `period_held` is set (both in `cel_model_pkg`, set by a testbench for a bound of its own);
- no unknown value on the logic's outputs from the fifth fb edge after reset release;
- kp is 0 while the loop is open (rstb low for more than one fb cycle) and from the cycle after ref_lost rises;
- ref_lost rises only while a reference edge is overdue or within 16 reference periods of a gap in the reference.

## Parameter file

`+params=FILE` names a text file with one entry a line. Blank lines and lines that begin with `#` are skipped. The first line of a generated file is a comment that gives the command that wrote it.

| key | value |
|---|---|
| corner | corner name, informational |
| dco BAND FINE FREQ | frequency in Hz at a band (0 to 15, binary) and fine code; at least two fine codes a band, in rising order |
| kp_weight | fine LSBs of one kp unit while pbb is high |
| band_delay_ps | band change at the logic's output to the start of the bank's settling |
| band_tau_ps | time constant of the bank's settling (0 with no delay: at once) |
| band_settle DIR BAND DELAY TAU | delay and time constant in ps of a change that leaves BAND, DIR up (BAND 0 to 14) or down (1 to 15); at most one line a direction and band |
| pfd_delay_ps | later input edge at cel_pfd to pbb |
| pfd_offset_ps | fb-minus-ref skew at cel_pfd's inputs at which the decision flips |
| pfd_clear_ps | later input edge to the latches' clear |
| ref_buffer_ps | reference input to cel_pfd's input, through the input buffer |
| mmd_delay_ps | ck rising edge to fb rising edge |
| outdiv_delay_ps | ck rising edge to clk_out |
| dco_white_c | white FM, s: L(df) = f0^2 c / df^2, so the period jitter is sqrt(c T) a period |
| dco_flicker_b | flicker FM: L(df) = b / df^3 at dco_noise_f0 |
| dco_noise_f0 | Hz, the frequency at which the noise coefficients were sized |

kp_weight, pfd_delay_ps and mmd_delay_ps must be given; the other scalars default to 0, which turns the noise and the bank settling off. An unknown key, a malformed line or a band that is not monotonic in fine stops the run. Flicker FM is a sum of eleven first-order processes, two a decade from 10 kHz to 1 GHz, which gives S_y(f) = 2 b / (f0^2 f) over that range.

`model/params_tt.txt` is the default set at tt, written by the blocks bench at tt (its first line gives the command), for runs that make no fit of their own.

## Plusargs

| plusarg | meaning |
|---|---|
| +params=FILE | parameter file (required) |
| +seed=N | seed of the DCO noise (1 if not given) |
| +dco_scale=X | multiplies the DCO table by X from the start (1 if not given) |
| +ref_step_ps=X, +ref_step_cycle=K | the reference is X ps late from cycle K on |
| +ref_lead_ps=X | synchronous start: when rstb first rises the reference is moved so that its next edge reaches cel_pfd X ps ahead of the next fb edge, and the reference cycles count from there. An edge of the old reference that would reach cel_pfd after rstb rises is dropped, including one that left `ref_in` within `ref_buffer_ps` before, so the detector's first pair is the moved edge and the next fb edge |
| +ref_pm_ps=A, +ref_pm_mhz=F | sinusoidal phase modulation of the reference, amplitude A ps at F MHz |

Verilator runs the cases about fifteen times faster than Icarus, so the benches use Verilator and Icarus serves as a check (`python3 -m celbench.model --simulator icarus`).

## Testbench

`cel_model_bench` drives `cel_model` from a script (`+script=FILE`) and writes an edge trace (`+trace=FILE`). Each script line is a time in ns and a command. A command starts at its time or, when the one before is still running, as soon as that ends.

| command | action |
|---|---|
| write ADDR DATA | APB write, hex |
| read ADDR | APB read, hex, written to the trace |
| poll ADDR MASK COUNT | APB reads back to back until one has a bit of MASK set, at most COUNT; every later line moves by the reads after the first |
| ref 0 or 1 | ref_enable |
| scale VALUE RAMP_NS | multiply the DCO's frequency by VALUE, reached linearly over RAMP_NS (0 stops the DCO) |
| bound PS | hold clk_out periods at PS or longer (0 releases the bound) |
| end | finish |

Trace lines, times in ps:

| line | fields |
|---|---|
| R t | reference edge at cel_pfd |
| F t band fine dith kp n lock ref_lost pbb slip_r_t slip_f_t rstb gate_en | fb edge at cel_pfd, with the logic's outputs just before it |
| O t | clk_out rising edge |
| S t | in a synchronous start, the time of the first edge of the moved reference at cel_pfd's input buffer |
| D t addr data | APB read |
| W t addr data refused | APB write answered with pslverr |
| P t reads | end of a poll and the reads it made |

The bench pulls rst_n low at 1 ps, so Icarus and Verilator both see a reset edge, and releases it at 20 ns. Its pclk runs at 100 MHz with falling edges at whole multiples of 10 ns, and every read and write starts at the next falling edge and takes a setup and an access cycle, as in the bring-up harness, so back-to-back transfers are 20 ns apart and a D line carries the time of the access phase. The bus moves by delays alone, because a bus signal changed on the rising edge that the register block samples races the block in Verilator (a write was taken with the next transfer's data). Verilator starts every variable at 0 where Icarus starts it unknown, so the DCO's first edges, and the phase at which the loop closes, differ between the two.
