# Co-simulation of the loop logic

The loop decks run cel_logic inside ngspice through the XSPICE d_cosim model, with Verilator compiling the RTL into a shared library. cel_loop_cosim.sv wraps cel_logic for this. vlnggen reorders the ports of the top module, so the wrapper has exactly one input vector and one output vector.

ngspice's Verilator shim builds its context without command-line arguments, so no plusarg reaches the RTL. The presets are therefore cel_logic's register reset values (its RESET_ parameters), set from the wrapper's own parameters, with manual set and enable clear. From reset the loop runs open on the preset band, fine and N, with no bus write and no crossing. Once the input go is high, a small APB master writes CONTROL with enable, which crosses into the fb domain in one handshake and closes the loop. A non-zero trim makes it write CODE again with the trim first, which costs a second crossing, so a zero trim skips that write. go passes a two-flop synchroniser on pclk, so pclk must run for a few cycles after go rises; the loop bench runs pclk only then.

## Ports

d_cosim maps the first node of each list to the most significant bit, so nodes are listed from bit 11 (inputs) or bit 23 (outputs) down. trim is a signed number of fine LSBs that the wrapper adds to FINE in a second CODE write, made before the CONTROL write once go is high. The loop bench ties it to 0, because it presets a fine code taken from cel_analog's own open-loop frequency.

| vector | bits, most significant first |
|---|---|
| in[11:0] | trim[3:0], go, rst_n, pclk, ref, fb, pbb, slip_r_t, slip_f_t |
| out[23:0] | band[3:0] (Gray code), fine[7:0], dith, kp[1:0], n[4:0], gate_en, rstb, lock, ref_lost |

## Parameters

Verilator fixes parameters at build time, so every preset set is its own library, given with `-G`.

| parameter | register field (reset value in cel_logic) | default |
|---|---|---|
| BAND, FINE | CODE band, fine | 8, 128 |
| N | TARGET target_n | 16 |
| KP, KI, KF | GAIN kp, ki, kf | 1, 16, 12 |
| LOCK_WINDOW | LOCK lock_window | 64 |
| SHIFT | SHIFT shift | 161 |
| GATE_MODE | CONTROL gate_mode | 0 |
| ENABLE | CONTROL enable; with 1 the loop closes as the logic leaves reset, with no write | 0 |

A refused write is reported on standard output by the wrapper.

## Build

From the repository root, with the presets of the smoke test:

```
mkdir -p build/cosim && cd build/cosim && ngspice vlnggen -- --build-jobs 2 --x-initial-edge --top-module cel_loop_cosim -GBAND=5 -GFINE=100 -GN=16 -GKP=2 -GKI=255 -GKF=12 -GLOCK_WINDOW=16 -GSHIFT=144 -GGATE_MODE=0 -I../../rtl ../../rtl/cel_common_pkg.sv ../../benches/cosim/cel_loop_cosim.sv && mv .so cel_loop_cosim.so
```

The `--` keeps ngspice from reading Verilator's options as its own. Verilator starts every flop at 0 with no edge, so without `--x-initial-edge` the fb domain resets only on the first fb edge and the word stays at 0 until then; with it the presets reach the outputs at the first evaluation (25 ps into the loop runs). vlnggen names the library after the first source ending in `.v` and writes `.so` when every source is `.sv`, so the library is renamed after the build. vlnggen exits with 0 even when Verilator fails, and the rename then fails for want of `.so`, which stops the build. The package must come before the wrapper on the command line. The build takes about 10 s.

## Netlist

Every bridge and the d_cosim instance are given their delays, because XSPICE defaults to 1 ns.

```
Ain [trim3 trim2 trim1 trim0 go rst_n pclk ref fb pbb slip_r_t slip_f_t]
+ [d_trim3 d_trim2 d_trim1 d_trim0 d_go d_rst_n d_pclk d_ref d_fb d_pbb d_slip_r_t d_slip_f_t] to_logic
.model to_logic adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

Alogic [d_trim3 d_trim2 d_trim1 d_trim0 d_go d_rst_n d_pclk d_ref d_fb d_pbb d_slip_r_t d_slip_f_t]
+ [d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_dith d_kp1 d_kp0 d_n4 d_n3 d_n2 d_n1 d_n0 d_gate_en d_rstb d_lock d_ref_lost] logic
.model logic d_cosim simulation="./cel_loop_cosim.so" delay=20p

Aout [d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_dith d_kp1 d_kp0 d_n4 d_n3 d_n2 d_n1 d_n0 d_gate_en d_rstb d_lock d_ref_lost]
+ [band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dith kp1 kp0 n4 n3 n2 n1 n0 gate_en rstb lock ref_lost] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
```

The library path is taken from the working folder, so ngspice must run where the library was built. adc_bridge adds up to one time step of jitter to an edge. d_cosim holds the outputs at 0 until the first input event, and the logic resets on the first clock edge while rst_n is low.

## Smoke test

smoke.sp drives ref and pclk from one 250 MHz pulse and fb from a 248 MHz pulse, with trim tied to 0. pbb stays high (ref led) until 400 ns and then alternates every two fb cycles, and slip_r_t toggles once at 600 ns. It needs no PDK models. Run it from the build folder:

```
cd build/cosim && printf 'set num_threads=1\nset norefvalue\n' > .spiceinit && ngspice -b ../../benches/cosim/smoke.sp
```

The deck prints `smoke: pass` when every check holds. It takes about 6 s. The table gives its figures on revision 21bfe10 (logic only, Verilator through d_cosim).

| check | result |
|---|---|
| presets before the loop closes | band 5, fine 100, n 16, kp 0 |
| loop closes (rstb rises) | 65.6 ns |
| kp once closed | 2 |
| fine rise with pbb high, KI=255 | 0.99 LSB a cycle |
| wrong-way fine steps in 174 closed cycles | 0 |
| closed cycles with fine unchanged | 1 |
| fine at the slip, KF=12 | 181 to 193 |
| lock after pbb starts alternating | 17.1 fb cycles |
| lock drop after the slip | same fb edge |
| relock after the slip, LOCK_WINDOW=16 | 16.0 fb cycles |
| ref_lost | 0 throughout |

The direction check reads fine after every fb edge of the closed loop against pbb at the edge two before, because the two-flop synchroniser delays each decision by two cycles. After the slip the integrator holds for one cycle while the clamp is set, and moves down at the next fb-led decision. The deck also writes its waveforms to smoke.dat.
