# CI time

CI's wall time is a design figure: at most 40 minutes on 8 cores (30 aimed at), and at most 200 CPU minutes for the rows, the faults and `make test` together, so that a machine with 2 cores still finishes inside 120 minutes. This note keeps the budget of every bench and what the last clean-clone check measured against it.

## How CI runs

- `.ci/run` installs make, gcc and the Python packages, then `.ci/check_tools` fails at once, naming the tool, if ngspice 45 with OSDI and d_cosim, Verilator, Icarus, the asap7 kit, `signoff`, Python 3.11 or numpy 2 is missing.
- It makes one core slot a core in build/slots and exports `CELBENCH_SLOTS`. Every ngspice run, model run and Verilator build of every bench takes a free slot under flock before it starts (`celbench.spice.core`), so the benches that run side by side never run more simulations than the machine has cores. A crashed process frees its slot.
- `make test` runs beside `signoff run`, which starts every bench run at once (`-j` twice the cores). The slots, not `-j`, hold the simulations to the cores. The logic bench's model runs are short, so they poll for a slot fifty times a second and take a freed slot first.
- signoff runs the faults after every row. fault_circuit_bench runs its command on the clean copy and on the planted one, the other two rerun their row on the planted copy.
- `.ci/run` prints its wall time and, through `times`, the CPU time of itself and its children.

## Budget and the check of ffb0e59

`bash .ci/run` in a fresh clone of ffb0e59, with an empty HOME and nothing else running on the machine (8 cores). CPU a corner as each bench printed it:

| step | phase | tt | ss | ff | CPU in all | design |
|---|---|---|---|---|---|---|
| blocks | rows | 1716 s | 1731 s | 1772 s | 87.0 min | 12 min a corner |
| loop | rows | 2510 s | 2397 s | 2263 s | 119.5 min | 25 min a corner |
| pfd | rows | 643 s | 621 s | 633 s | 31.6 min | 6 min a corner |
| duty | rows | | 689 s | | 11.5 min | 4 min |
| bandswitch | rows | 573 s | 522 s | 611 s | 28.4 min | 8 min a corner |
| logic | rows | 192 s once | | | 3.2 min | |
| the three faults and `make test` | faults, beside the rows | | | | 52.0 min (the rest of the total) | |
| measured in all (`times`) | | | | | 333.2 min | 200 min |
| flow (not built) | rows | | | | 30 to 45 min (estimate) | |
| fault_layout (not built) | faults | | | | 5 min (estimate) | |

The rows took 2566 s of wall time (20 of 23 spec items passed, the three flow rows are not built), the faults 528 s (3 of 3 passed), and `make test` passed 805 tests in 2178 s beside the rows. The whole check took 3103 s of wall time and 333.2 CPU minutes, exit 0, and its verdict was SIGNOFF OPEN. It misses the 40 minutes of wall time, the 200 CPU minutes and the loop bench's 25 CPU minutes (pending rows ci_wall_time, ci_cpu_total and loop_cpu_time).

Every bench took about twice its CPU of the quiet check of 3320f95 (1508 s, 163.8 CPU minutes), the unchanged ones too: the pfd bench, whose decks did not change, took 621 to 643 s against 278 to 290 s, and the duty bench 689 s against 349 s. The decks, netlists and bench code of the pfd and duty benches are the same in both revisions, so the machine gave less work per CPU second in this check; we did not find why. After the check, one pfd deck of the check (tt, seed 10, its first run) took 8.1 to 8.7 CPU s alone and 11.7 to 14.4 CPU s each with eight copies at once, so eight simulations side by side cost some 1.6 times the CPU of one alone, and CI keeps all eight slots busy. The logic and model changes of this check added some 3 CPU minutes a corner to the blocks bench (the four lock-hold cases, 32 to 38 CPU s, and the second-target, re-init, frequency-step and range-end cases), measured by model runs alone.

## What the figures say

- On the machine of this check CI misses its wall time and CPU budgets by far, with the same benches that met them on 3320f95. The rows' wall time is set by the loop bench (about 40 CPU minutes a corner here).
- The flow and the layout fault would add some 35 to 50 CPU minutes more, so they must come with cuts elsewhere: the blocks bench is over its design figure, and fault_circuit_model reruns the whole blocks bench at tt for a jitter figure.
- CPU time depends on the load as much as on the code. The checks of f72ddb9 and 2b5af16, on machines that other runs shared, took 362.4 and 384.6 CPU minutes and 3370 and 3785 s, with the loop bench at 43 to 47 minutes a corner; a quiet check of 26d901e took 174 CPU minutes and 1972 s. Budgets are judged on a quiet check.
- On 2 cores the check of 26d901e took 5091 s, about 35 minutes inside the 120-minute landing limit, so every CPU minute added to CI costs about half a minute of that margin. At the 333 CPU minutes of the check of ffb0e59 a 2-core machine would need some 170 minutes, past that limit.
- Each bench's `minutes` holds with its three corners sharing 2 cores only if the other benches leave it a core: on 2 cores signoff runs four bench processes at once and the slots share the two cores among them.
- `make wires` (26 runs, 280 CPU minutes on 3a919ab) and `make crossings` (16 runs, 125 CPU minutes) are recorded studies, not CI steps.
