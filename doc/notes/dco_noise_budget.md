# DCO noise budget

ngspice has no periodic noise analysis and its devices are silent in transient, so the DCO's phase noise is estimated from two linear pieces: the ring's impulse sensitivity (ISF) from charge kicks in a transient, and each device's noise current at held points of the cycle from `.noise`. `celbench/noise.py` does both at the operating point that gives 4.0 GHz, combines them into white and flicker FM coefficients for the model, and adds the loop's other sources as phase noise lines at the 2.0 GHz output. Every figure is an estimate from device noise and the ISF of the schematic, never the jitter of a noisy run.

## Impulse sensitivity

- One transient holds two copies of cel_bias and cel_dco at the same code. Only one is kicked, so both share every time step and the time-step error drops out of the comparison.
- ring2 gets 20 triangular current pulses of 10 fC and 10 ps, one every 1.5 periods, at phases 1/20 of a cycle apart. ring2 sits in a plain stage, away from stage 0's stop devices and ring4's ck tap.
- The lasting shift of a kick is the median difference of all ten edge classes (five nodes, rise and fall) between the copies, from 0.8 periods after the kick to the next kick, less the level before it.
- The other nodes' ISFs are ring2's moved by the measured delay from ring2's rising edge to theirs, because the five stages are alike. Stage 0 (the NOR with pd) is taken to be like the others.

Hand runs that kicked ring0 and ring4 instead (tt, 2.5 ps step) check that symmetry. Against ring2's rms of 30.8 s/C, ring0 gave 30.4 and ring4, which also drives the ck tap, 29.3. The means differ more (ring2 3.2, ring0 3.8, ring4 1.4 s/C), and the flicker coefficient rests on the mean, so it carries that spread.

The kick charge and the step were checked by hand runs at tt (band 10, fine 139, 4.0 GHz), which `python3 -m celbench.noise --band 10 --fine 139 --isf-node 2 --charge 5e-15 --step 5p` and its variants repeat:

| kick, maximum step | ISF rms (s/C) | scatter between kicks |
|---|---|---|
| 5 fC, 5 ps | 31.20 | 14 fs |
| 10 fC, 5 ps | 31.35 | 25 fs |
| 20 fC, 5 ps | 31.50 | 33 fs |
| 10 fC, 2.5 ps (the bench) | 30.82 | 8.5 fs |

The ISF moves by 1 % over a fourfold range of charge, so the kicks are in the linear range, and at a 5 ps step (50 a cycle) it lies within 2 % of the 2.5 ps step (100 a cycle) that the bench uses. A 1.25 ps step, the 200 steps a cycle that the tool notes give for jitter, would not fit the bench's CPU budget. With the node capacitance of 688 fF from an AC probe of the held ring2, the normalised ISF has an rms of 0.40 and a mean of -0.04.

## Device noise through the cycle

- At 12 points of one period, the five ring nodes are held at the unkicked copy's voltages through zero-volt sense sources, and the header's rail is held at its DC level through 1 kH, which is open at every noise frequency.
- Each sense current is turned into an output voltage by a current-controlled source, and `.noise` (Sparse, not KLU, with source stepping for the operating point) gives each device's noise current into each node from 10 kHz to 1 GHz. A fit of S = a + b/f gives its white and flicker parts. Taking 8 of 16 points gave the same white coefficient within 0.1 % and the flicker one within 1.2 %, so 12 points are enough.
- A sixth output sums the five node currents weighted by their ISFs at that point. It gives the white FM coefficient with exact signs, and the sum by nodes agrees with it within 0.1 %.
- Flicker noise is slow, so only the cycle's mean of ISF times noise modulation acts on it. Its sign across nodes follows a rule: the header, the bias and the bank lines feed every node the same way, and any other device feeds its own node and, through the shared rail, the others with the opposite sign.

With the timing rate dx/dt = G(phase) i(t), the coefficients of each device are c = <G^2> a / 2 (white, L(df) = f0^2 c / df^2, period jitter sqrt(c T)) and b = f0^2 <G>^2 b_i / 2 (flicker, L(df) = b / df^3).

## Results

From `make noise CORNER=tt` (schematic, band 10, fine 139, 4.006 GHz):

| group | white c (s) | flicker b (Hz^2) | L(1 MHz) at 2.0 GHz |
|---|---|---|---|
| ring pull-down | 1.26e-18 | 1.48e7 | -110.6 dBc/Hz |
| ring pull-up | 7.47e-19 | 1.77e6 | -114.6 dBc/Hz |
| fine drivers | 2.38e-19 | 9.02e5 | -119.3 dBc/Hz |
| header and bias | 8.52e-20 | 2.26e7 | -112.2 dBc/Hz |
| bank and decoder | 2.2e-24 | 4e-4 | -170 dBc/Hz |
| whole DCO | 2.34e-18 | 4.01e7 | -107.1 dBc/Hz |

The period jitter of the white part is 24 fs a DCO period. The CPU time of the budget moves by some 30 % with the load on the machine (162 to 197 s at tt with 16 points). The model reads `dco_white_c`, `dco_flicker_b` and `dco_noise_f0`. The same script at the other corners (`python3 -m celbench.noise --corner ss`), and in a hand run on the resized DCO with its stage subcircuit, gave:

| run | band, fine | white c (s) | flicker b (Hz^2) | period jitter | CPU of the budget |
|---|---|---|---|---|---|
| tt | 10, 139 | 2.34e-18 | 4.01e7 | 24.1 fs | 115 s |
| ss | 12, 157 | 4.47e-18 | 4.85e7 | 33.4 fs | 164 s |
| ff | 9, 96 | 1.30e-18 | 2.99e7 | 18.0 fs | 183 s |
| tt, resized DCO (16 points) | 11, 177 | 1.84e-18 | 4.13e7 | 21.4 fs | 175 s |

## The rest of the budget

The other lines are open-loop estimates at the 2.0 GHz output at tt, integrated from 1 to 100 MHz:

| source | model of the line | jitter |
|---|---|---|
| DCO, free running | the coefficients above | 0.42 ps |
| fine dither | first-order sigma-delta of one fine LSB (2.97 MHz), held for a reference cycle | 0.65 ps |
| limit cycle of kp and ki | phase error uniform within one decision step (half of 3 kp units plus ki), white to 125 MHz | 1.05 ps |
| detector | kT/C of a 1 fF latch node over a 20 ps edge (97 fs), up to the 25 MHz bandwidth limit | 0.04 ps |
| reference | ideal | 0 |
| rss | | 1.30 ps |

The DCO line is open loop, so it overstates the in-band part that the loop removes. The limit-cycle line is the crudest: the model run with this noise on gives the jitter row, not this sum.
