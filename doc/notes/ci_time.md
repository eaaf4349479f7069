# CI time

CI's wall time is a design figure: at most 40 minutes on 8 cores (30 aimed at), and at most 200 CPU minutes for the rows, the faults and `make test` together, so that a machine with 2 cores still finishes inside 120 minutes. This note keeps the budget of every bench and what the last clean-clone check measured against it.

## How CI runs

- `.ci/run` installs make, gcc and the Python packages, then `.ci/check_tools` fails at once, naming the tool, if ngspice 45 with OSDI and d_cosim, Verilator, Icarus, the asap7 kit, `signoff`, Python 3.11 or numpy 2 is missing.
- It makes one core slot a core in build/slots and exports `CELBENCH_SLOTS`. Every ngspice run, model run and Verilator build of every bench takes a free slot under flock before it starts (`celbench.spice.core`), so the benches that run side by side never run more simulations than the machine has cores. A crashed process frees its slot.
- `make test` runs beside `signoff run`, which starts every bench run at once (`-j` twice the cores). The slots, not `-j`, hold the simulations to the cores. The logic bench's model runs are short, so they poll for a slot fifty times a second and take a freed slot first.
- signoff runs the faults after every row. fault_circuit_bench runs its command on the clean copy and on the planted one, the other two rerun their row on the planted copy.
- `.ci/run` prints its wall time and, through `times`, the CPU time of itself and its children.

## Budget and the check of 3320f95

`bash .ci/run` in a fresh clone of 3320f95, with an empty HOME and nothing else running on the machine (8 cores). CPU a corner as each bench printed it:

| step | phase | tt | ss | ff | CPU in all | design |
|---|---|---|---|---|---|---|
| blocks | rows | 843 s | 825 s | 857 s | 42.1 min | 12 min a corner |
| loop | rows | 1203 s | 1185 s | 1196 s | 59.7 min | 25 min a corner |
| pfd | rows | 290 s | 290 s | 278 s | 14.3 min | 6 min a corner |
| duty | rows | | 349 s | | 5.8 min | 4 min |
| bandswitch | rows | 275 s | 270 s | 303 s | 14.1 min | 8 min a corner |
| logic | rows | 61 s once | | | 1.0 min | |
| the three faults and `make test` | faults, beside the rows | | | | 26.7 min (the rest of the total) | |
| measured in all (`times`) | | | | | 163.8 min | 200 min |
| flow (not built) | rows | | | | 30 to 45 min (estimate) | |
| fault_layout (not built) | faults | | | | 5 min (estimate) | |

The rows took 1228 s of wall time (20 of 23 spec items passed, the three flow rows are not built), the faults 276 s (3 of 3 passed), and `make test` passed 723 tests in 1068 s beside the rows. The whole check took 1508 s of wall time and 163.8 CPU minutes, and its verdict was SIGNOFF OPEN. A second quiet check, of 795c09b (the same circuits and benches, with this note, the README and the pending list changed), gave the same verdict and items in 1398 s and 157.7 CPU minutes (rows 1093 s, faults 300 s, `make test` 723 passed in 810 s).

## What the figures say

- The check meets its 40 minutes of wall time and its 200 CPU minutes, and every loop bench is inside its 25 CPU minutes. The rows' wall time is set by the loop bench (about 20 minutes a corner, its transistor run 499 to 565 s and its settling run 261 to 334 s).
- The flow and the layout fault would bring the total to some 200 to 215 CPU minutes, so they must come with cuts elsewhere: the blocks bench is over its design figure (14 against 12 CPU minutes a corner), and fault_circuit_model reruns the whole blocks bench at tt for a jitter figure.
- CPU time depends on the load as much as on the code. The checks of f72ddb9 and 2b5af16, on machines that other runs shared, took 362.4 and 384.6 CPU minutes and 3370 and 3785 s, with the loop bench at 43 to 47 minutes a corner; a quiet check of 26d901e took 174 CPU minutes and 1972 s. Budgets are judged on a quiet check.
- On 2 cores the check of 26d901e took 5091 s, about 35 minutes inside the 120-minute landing limit, so every CPU minute added to CI costs about half a minute of that margin.
- Each bench's `minutes` holds with its three corners sharing 2 cores only if the other benches leave it a core: on 2 cores signoff runs four bench processes at once and the slots share the two cores among them.
- `make wires` (26 runs, 280 CPU minutes on 3a919ab) and `make crossings` (16 runs, 125 CPU minutes) are recorded studies, not CI steps.
