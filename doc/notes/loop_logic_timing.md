# Loop logic timing

Every fb path of the logic must meet the fastest fb that the loop can make at each corner, the DCO's top over N = 8, with the 5 % derate, and the falling-edge paths must meet fb's high phase of two DCO periods. From the blocks bench's fits (band 15, fine 255) that is 1805 ps with a 451 ps high phase at the slow corner and 1168 ps with a 292 ps high phase at the fast one. `make timing` synthesises rtl/ with the stock flow's synthesis step (Yosys with read_slang, flow/config.mk) and times the netlist with OpenSTA at the kit's slow and fast Liberty corners against flow/constraint.sdc.

## Failure

A trial of the stock flow on the loop logic routed cleanly, but with fb at 1.17 ns its worst setup slack was -3.08 ns at slow and -0.90 ns at fast. The first `make timing` on the logic of d7ad21a (RVT cells, as the trial) gave -2.95 ns at slow. The paths:

- the loop filter's band state through band_base, 15 adders summing the roll-over table every cycle, into the linear code, then the ramp filter's difference and clamp into feed_forward (4.72 ns at slow);
- the integrator itself, from the reference monitor's edge count through the slip step, four adders in series, the roll tests and the clamp into the state and the dither (4.03 ns);
- everything that reads `rolled`, which came at the end of that chain (gear, lock detector, roll-over table).

## Fix

- The table's sums below each band are registers, swept again one entry a cycle after a change of the table, and the ramp filter's step waits for them (doc/notes/ramp_feed_forward.md). The stored word of the next N and its sums are registered a cycle ahead of the step.
- The integrator forms the plain sum, both rolled sums and both roll tests side by side from the registered terms and adds the slip step, which arrives last from the reference monitor, in one final adder each. The gain offset at a change of lock is registered, so the lock flag no longer starts the integrator's cycle, and it reaches the integrator one cycle later.
- The room that cuts the acquisition step at the ends of band 15 and band 0 is read from the registered state, one integral step old.
- The roll-over table takes a roll a cycle later, from the registered state after it.
- The band leaves on its rising-edge flops only. Its falling-edge halves never changed, and Yosys merged their source with the integrator's band, whose buffer chain then fed the half-cycle path. Eight falling-edge flops, each with its own clock inverter in the flow, are gone.
- The reference monitor registers its count of edges in the cycle with the count itself, so the falling-edge rearm reads registers only.
- The flow config maps the logic to the kit's LVT cells, the threshold of the analog blocks and of the kit buffers between them and the logic, and does not map full-adder cells, whose ripple chains replaced the prefix adders' carry trees.

The model, the logic bench and every case give the same behaviour except where a register was added: the gain offset and the table's learning act a cycle later, a step right after a new target waits a cycle, and the acquisition step's room at the range ends is one integral step old. Every blocks-bench case passed at every corner on the fits of the clean-clone check of 77cd6e3, with cold lock at 2.522, 2.630 and 2.858 us at tt, ss and ff as before (model).

## Figures

`make timing` on the logic that carries this note: 13,692 cells after synthesis; worst setup slack 67.1 ps at slow and 82.6 ps at fast, worst hold slack 44.8 ps and 23.7 ps, both on the reference monitor's falling-edge rearm and the fine and dither flops. The run takes about a minute. The recovery and removal checks of the asynchronous resets are printed but not judged: before placement the reset nets are unbuffered (one inverter drives every reset pin, 6.3 ns of recovery miss at slow), and the flow builds their tree. The flow's own rows, with wires, are pending until the flow is built.
