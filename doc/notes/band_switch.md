# Band switch

A band roll-over changes the bank and fine together, and the bank settles about ten times slower than the fine drivers. The loop filter therefore sends a roll down in two halves, the slowing band first, and a roll up whole, because there the slowing half is fine and the bank holds 120 to 215 ps before it moves (rtl/cel_loop_filter.sv). Each fine bit is the XOR of a rising-edge and a falling-edge flop of fb, so it changes on one edge only and carries no glitch. With SHIFT 161:

| roll | word before | rising edge of fb | falling edge, two DCO periods later |
|---|---|---|---|
| down from band b | (b, 15) | band to b-1, slows | fine to 176, speeds |
| up from band b | (b, 240) | fine to 79, slows, and band to b+1, speeds | |

band_switch_period asks that no output period across one band switch falls below 97 % of the settled period at the higher of the two frequencies, at every corner, on transistors.

## The bench

The bandswitch bench (`celbench/bandswitch.py`, benches/bandswitch) runs cel_analog on transistors with every logic output driven through 1 kohm and 2 fF into its own kit buffers, clk_out into the 50 fF clock root, and the detector in reset.

- The roll sequences come from the RTL. An Icarus testbench (benches/bandswitch/tb_roll_sequence.sv) presets the loop filter at each roll point and prints the word after every fb edge, so the bench takes the bits, edges and SHIFT from the logic with no edit.
- A stand-alone DCO run a band gives f at every roll's start and landing code, and the bench takes the roll that lands fastest each way.
- Each roll runs on cel_analog with N near f / 250 MHz. At each fb edge of the roll the run stops at the logic's clock pin and moves the changing sources to the edge plus the logic's clock-to-output delay (70 ps).
- min_period_pct is the shortest clk_out period across the roll over the settled period at the higher frequency. The bench fails when a settled window spreads by more than 0.2 %, or an expected edge or code is missing.
- The transients take 3 ps, or 100 steps of the faster DCO period where that is shorter, because 53 steps scattered the settled periods at ff by 0.2 % (doc/notes/doubled_wire_loads.md). Every run takes its operating point at N = 8 and moves the ratio to its own while pd holds the ring, because at N = 16 source stepping failed at ff.

## Band-to-fine skew

The four band bits and eight fine bits leave the logic through their own flops, XOR gates and routes. We budget 30 ps for the routed logic: every code bit launched on one fb edge must reach cel_analog's input pin within a 30 ps window, at the slow and the fast corner. That holds about 10 ps of clock skew on fb, 5 ps between like flops and gates with unequal loads, and a few ps of route. The flow must hold the outputs to this window and print the routed skew (case_band_bit_skew in signoff/pending).

The bench applies the budget in the worst direction: every change that slows the DCO leaves 30 ps after every change that speeds it. Within one word this makes the transient wrong codes that the skew allows (a roll down passes through fine codes above 176, a roll up through 255).

## Latest figures

`make wires` on 3a53bf9, estimated loads, schematic (build/signoff/wires_1_bandswitch_C):

| figure | tt | ss | ff |
|---|---|---|---|
| worst roll down, sweep step | band 1, +0.661 % | band 15, +0.500 % | band 1, +0.813 % |
| its shortest output period | 99.934 % | 99.982 % | 99.907 % |
| worst roll up, sweep step | band 13, +0.259 % | band 3, +0.257 % | band 14, +0.787 % |
| its shortest output period | 99.991 % | 99.994 % | 99.985 % |

The row is met at every corner with about 2.9 points to spare. At tt and ff the worst roll down starts at band 1 (1.7 and 1.9 GHz) and the worst roll up at band 13 or 14 (above 4.8 GHz), outside the 2.0 to 4.0 GHz that the loop uses there, so no roll inside the range is simulated at those corners.

The bench sees the fault that the two halves repair. A scratch copy whose loop filter sends every roll whole on the rising edge gave 96.71 % at tt on the roll down from band 1 (revision 108ccc5 with that loop filter). The 30 ps skew costs almost nothing: 99.939 % with no skew against 99.933 % with it (tt, 108ccc5).

## Limits of the bench

- The sweep takes one period a code, so a roll step carries an error of about 0.1 point. It only picks the band, and the transient's own step is printed beside it.
- The loop's action after the roll (raised ki, the roll gear's kd step, dither, pbb's kp step) is left out, and the word holds the landing code. The architecture's budget gives them 0.3 % of the 3 %.
- The logic's clock-to-output delay is one figure for every bit and corner, so only the skew between bits moves the result.
