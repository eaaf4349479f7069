# The detector and the pfd bench

cel_pfd decides from two edge latches and a mutex which input rose first. Each latch is armed while its input is low and the latch is clear, and sets on the input's rising edge through a two-device stack (input on top, armed below). Once the later latch has set and the mutex has named the earlier side, the self-timed clear drops both latches, and the decision hold drives pbb, high when ref led. In cel_analog both inputs arrive through a kit BUFx6f with the same 1 fF wire before and after it, and each also drives the BUFx2 into the logic.

## The pfd bench

`celbench/pfd.py` runs cel_pfd in benches/pfd, driven and loaded as in cel_analog, with 50 ohm sources and 20 ps edges, at a 3 ps maximum step.

- For each seed 1 to 20 every FinFET of cel_pfd and of its two input buffers takes a delvtrand with the corner's 15 mV sigma, drawn in netlist order from numpy's generator seeded with the seed.
- The skew is taken at the buffers' inputs. Two thresholds are bracketed to 0.1 ps, one after an fb-led and one after a ref-led decision, and the seed's offset is the mean of their midpoints. offset_max_ps is the largest over the seeds, untrimmed.
- Decision time runs from the later edge at the detector to the fall of clear_b. pbb is read 150 ps after the later edge, and every clear must end within its pair's window of the bench's short test cycle.
- Every seed's runs check the sign at 3 and 10 ps either way and that neither slip toggle moves. The run without mismatch also checks 100 and 200 ps, a lone edge on each input, a real slip each way, and both inputs high as rstb rises.

## Latest figures

`make wires` on 3a53bf9 (doc/wires.md), schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| offset_max_ps, estimated loads (limit 3 ps) | 1.172 | 1.733 | 0.891 |
| the same, doubled wire loads | 1.545 | no figure (doc/notes/doubled_wire_loads.md) | 0.985 |
| slowest decision, estimated loads | 67.1 ps | 109.1 ps | 49.8 ps |
| failed checks, estimated loads | 0 | 0 | 0 |

The design target of 1.5 ps is missed at ss by 0.23 ps.

## Faults found and repaired

- Lost sets at ff. The armed node idled near 0.63 V under an always-on hold device, and the disarm, gated by the latch's own output, pulled armed low before the set had finished, so an fb edge could fail to set its latch at a 3.47 ps step. The disarm now comes from a gate on sel_b, two gates after the set, a weak cross-coupled keeper holds armed at the supply, and the clear follows the later latch's disarm so both latches drop together.
- Input asymmetry. fb came straight from cel_mmd's output stage while the reference came through a kit buffer, and the decision turned at -2.01, -1.34 and -5.65 ps at tt, ss and ff (loop bench, b3fda58). Both inputs now go through the same buffer and wire.
- Offset at ss with the passives spread. The worst seed read 2.913 ps on 6a363a2, and one 3 ps sign check failed. Single-device runs showed the input stack, the input buffer's first stage and the set-node pull-up as the largest contributors, all edge speeds into the mutex. BUFx6f input buffers and a 1-fin toggle mux (less load on the set nodes) gave 2.396 ps. A toggle select from its own inverter gave more (1.617 ps with both), but every pfd bench run at ff with it stopped with "Timestep too small" at one or two seeds, so it was dropped.
- Slip toggles at ss cold. Since the mux went to 1 fin, the master's always-on keeper won against the write path at ss, 0.665 V, -40 C, and neither toggle moved on a real slip. Each master keeper is now two 1-fin, 100 nm devices in series.

## Changes that collapsed the ff settling run

Three changes that passed the pfd bench at every corner stopped the loop bench's ff settling run with "Timestep too small" at a cycle where ref and fb reach the detector within a few picoseconds of each other: a keeper clocked by ref (123.83 ns), a transmission-gate feedback in the toggle (the same), and attempt 3 on the clear (135.83 ns, doc/notes/doubled_wire_loads.md). The same decks with the committed cel_pfd ran through to lock, so a change to the detector is not taken before the loop bench's ff settling run has passed with it.
