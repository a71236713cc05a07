# Run-time budget

The budget of architecture section 5 is 7,070 CPU-s, and CI must end within 60 minutes on 2
cores.

## CI

CI run 789d555 is `.ci/run` on a clean clone of commit 789d555, with `taskset -c 0,1` and an
empty HOME, the first with the comparator laid out. It ended green in 1,981 s with verdict SIGNOFF
OPEN. `make sizing` ran on other cores for part of it.

| part | wall (s) | budget (CPU-s) |
|---|---|---|
| pytest, 207 tests and 1 expected failure | 347 | 600 for build, pytest, drc, lvs and pex |
| signoff drc, lvs and pex, 8 cells | 7 | in the 600 |
| signoff spec, the comparator's four benches on the extracted cell | 1,596 | see below |
| faults, three | 30 | 1,900 |
| **CI wall time** | **1,981** | 3,600 s |

Building the layouts, schematics and benches and the two own checks take the rest.

pytest runs its ngspice decks two at a time. Its 347 s on 2 cores is about 690 CPU-s, so pytest
alone is over the 600 CPU-s line.

## Benches, on the extracted cell

A clock cycle is one transient of a bisection. A cycle with no decision by 7 ns runs again to
10 ns and counts twice. signoff runs two benches at a time on the two cores, so the seconds of a
run are CPU-seconds.

| bench | runs | clock cycles a run | s a cycle | CPU-s | budget (CPU-s) |
|---|---|---|---|---|---|
| trim_sweep | 5 corners | 686 to 763 | 0.70 to 0.92 | 2,723 | 1,000 |
| trim_ends | 5 corners | 32 | 0.59 to 0.84 | 108 | 100 |
| delay | 1 (ss_hot) | 54 | 0.76 | 41 | 120 with energy |
| energy | 1 (tt) | 48, and three transients of nine 20 ns cycles | - | 137 | in the 120 |

The seconds a cycle include the 5 s that ngspice takes to load the kit's models. trim_ends is
8 % over its line, and delay with energy, at 178 CPU-s, 48 % over theirs.

trim_sweep is 2.7 times its budget, and it sets the CI wall time. Seeding each code from
the last step with the same carry cut its fallbacks to the full bracket from about half the codes
to 7 to 10 a corner. A 200 ps step for the threshold benches cut the time of a short cycle by
about 2.5 times in a scratch comparison (not kept), and moved the end thresholds by 12 to 36 uV
against 100 ps. The delay bench times its six cycles at 100 ps still. The cycles close to the threshold remain dear, because the latch regenerates
slowly there and such a cycle often runs to 10 ns.

## Faults

| fault | row it reruns | CPU-s |
|---|---|---|
| guard_ring_segment_deleted | own check, `make check-guard-ring` | not timed alone |
| input_device_half_fingers | trim_range, trim_ends at five corners | 29 |
| tail_gate_open | delay at ss_hot | 19 |

Both comparator faults fail early, because no decision at the bracket's ends stops their
benches after a few cycles.

## Outside CI

| run | measured |
|---|---|
| `make pair-mismatch`, 100 samples on each of two netlists (run 5532914) | 9 s |
| `make sizing` at 789d555, 20 bench runs, 3 attempts and 24 offset samples, 2 workers | about 51 min wall, beside CI run 789d555 |
| `make layout-offset` at f0fc557, four bisections on two netlists | 45 s wall, 112 CPU-s |
| `make energy-anatomy` at 3a57b2e, four metered energy runs on two netlists, 2 workers | 113 s wall for the runs, 118 s for the target, 219 CPU-s |
