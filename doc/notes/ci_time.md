# CI time

CI's wall time is a design figure: at most 40 minutes on 8 cores (30 aimed at), and at most 200 CPU minutes for the rows, the faults and `make test` together, so that a machine with 2 cores still finishes inside 120 minutes. This note keeps the budget of every bench and fault through the release and what the last clean-clone check measured against it.

## How CI runs

- `.ci/run` installs make, gcc and the Python packages, then `.ci/check_tools` fails at once, naming the tool, if ngspice 45 with OSDI and d_cosim, Verilator, Icarus, the asap7 kit, `signoff`, Python 3.11 or numpy 2 is missing.
- It makes one core slot a core in build/slots and exports `CELBENCH_SLOTS`. Every ngspice run, model run and Verilator build of every bench takes a free slot under flock before it starts (`celbench.spice.core`), so the benches that run side by side never run more simulations than the machine has cores. A crashed process frees its slot.
- `make test` runs beside `signoff run`, which starts every bench run at once (`-j` twice the cores). The slots, not `-j`, hold the simulations to the cores. The logic bench's model runs are short, so they poll for a slot fifty times a second and take a freed slot first; the first clean-clone check without that gave the logic bench's run no slot for its whole 10-minute time-out.
- signoff runs the faults after every row. fault_circuit_bench runs its command on the clean copy and on the planted one, the other two rerun their row on the planted copy.
- `.ci/run` prints its wall time and, through `times`, the CPU time of itself and its children.

## Budget and figures

CPU minutes a corner, measured in the clean-clone check of fdfdbde (`bash .ci/run` with an empty HOME, 8 cores, every slot busy for the whole rows phase), unless the column says otherwise. CPU time on this machine grows by a third or more when every core is busy, so the same benches run alone take less (the loop bench 31 to 40 minutes, the blocks bench 20).

| step | phase | corners | CPU a corner | CPU in all | design |
|---|---|---|---|---|---|
| blocks | rows | tt, ss, ff | 26.7, 25.4, 28.4 min | 80.5 min | 12 min a corner |
| loop | rows | tt, ss, ff | 48.1, 45.3, 45.3 min | 138.7 min | 25 min a corner |
| pfd | rows | tt, ss, ff | 10.3, 10.4, 10.5 min | 31.2 min | 6 min a corner |
| logic | rows | once | 1.2 min (run alone) | 1.2 min | |
| reset | rows | once | under 0.5 min | 0.5 min | |
| `make test` | beside the rows | once | 5.7 min (run alone) | 5.7 min | |
| fault_logic (reset) | faults | once | under 0.5 min | 0.5 min | |
| fault_circuit_model (blocks at tt) | faults | tt | about 27 min | 27 min | |
| fault_circuit_bench (signs_kp, clean and planted) | faults | tt | 4.0 and 4.7 min (run alone) | 8.7 min | |
| built so far | | | | about 294 min | 200 min |
| duty (not built) | rows | ss | 4 min (estimate) | 4 min | |
| bandswitch (not built) | rows | tt, ss, ff | 8 min (estimate) | 24 min | |
| flow (not built) | rows | once | 14 min (estimate) | 14 min | |
| fault_layout (not built) | faults | once | 5 min (estimate) | 5 min | |
| through the release | | | | about 341 min | 200 min |

The rows phase of that check took 2308 s of wall time, set by the three loop benches, which finished last. The faults phase was not timed to its end, because the check was stopped once the logic bench had failed on its time-out.

## What the figures say

- The whole of CI does not fit its budget. Built so far it comes to about 294 CPU minutes against 200, and about 50 minutes of wall time against 40, so a 2-core machine would take some two and a half hours. Through the release it would come to about 341 CPU minutes. The pending list carries this as ci_cpu_total, and the loop bench's share as loop_cpu_time.
- The loop bench is nearly half of it. Its transistor run (about 15 minutes a corner, held at a 3 ps step by the time-step collapse at ff), its settling run (13 to 15 minutes) and its detector fits (7 minutes) are the targets, with the record of what was tried in doc/notes/transistor_run_start.md.
- The blocks bench has grown from 12 to about 26 CPU minutes a corner under load: about 17 minutes of DCO sweep, settling and noise runs, and 9 minutes of model cases, of which the driver-order, gate and unreachable-target starts added about 4. The fault on the jitter row reruns the whole bench at tt, another 27 minutes, and a shorter command that still moves a model row would save most of it.
- The pfd bench takes about 10 minutes a corner under load against 6. Its 3 ps maximum step is set by the latches' regeneration, which collapses the time step at 5 ps.
- Each bench's `minutes` holds with its three corners sharing 2 cores only if the other benches leave it a core: on 2 cores signoff runs four bench processes at once and the slots share the two cores among them.
