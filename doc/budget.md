# Run-time budget

The budget of architecture section 5 is 7,070 CPU-s, and CI must end within 60 minutes on 2
cores.

## CI

CI run b705329 is `.ci/run` on a clean clone of commit b705329, with `taskset -c 0,1` and an empty
HOME. It ended green in 1,064 s with verdict SIGNOFF OPEN. `make sizing` ran on the other cores
at the same time, which may have slowed it (drc took 229 s here against 5 s in run 9107b1c).

| part | wall (s) | budget (CPU-s) |
|---|---|---|
| layouts, schematics, benches, check-guard-ring, check-fingers | under 10 | 600 for build, pytest, drc, lvs and pex |
| pytest, 173 tests and 1 expected failure | 322 | in the 600 |
| signoff drc, lvs and pex, 7 cells | 237 | in the 600 |
| signoff spec, the comparator's four benches on the schematic | 726 | see below |
| fault guard_ring_segment_deleted | 4 | in the 1,900 of faults |
| **CI wall time** | **1,064** | 3,600 s |

pytest runs its ngspice decks two at a time. The largest are the seeded-against-full check
(15 decks of about 52 clock cycles), the LSB at five corners and 18 decks on the behavioural
comparator. Its 322 s on 2 cores is about 640 CPU-s, so pytest alone fills the 600 CPU-s line.

## Benches, on the schematic

Clock cycles are one-cycle transients of the bisections, counted by each deck. Seconds a cycle
come from sizing run b705329 (`make sizing` and `doc/sizing.md`), with five single-threaded runs on six
free cores, so they are CPU-seconds. The energy bench also runs three transients of nine 20 ns
cycles each, which are in its seconds but not in its cycle count.

| bench | runs | clock cycles a run | s a cycle | CPU-s | budget (CPU-s) |
|---|---|---|---|---|---|
| trim_sweep | 5 corners | 596 to 733 | 0.40 | 1,308 | 1,000 |
| trim_ends | 5 corners | 32 to 35 | 0.58 | 95 | 100 |
| delay | 1 (ss_hot) | 54 | 0.46 | 25 | 120 with energy |
| energy | 1 (tt) | 48 and 27 long | - | 77 | in the 120 |

trim_sweep is 31 % over its budget, and the extracted netlist will cost more a cycle. Each code
takes four cycles when its seeded bracket holds (two to confirm it and two to halve it) and
about 21 when it falls back to the full bracket. Fallbacks were 0 to 8 a corner. The window of
a cycle was cut from 9.5 to 7 ns and the output step raised from 50 to 100 ps, which saved
about a third at sf_cold. We have not found a cheaper sweep that keeps the 0.02 mV resolution
of the specification. This stays open until the layout lands (issue 8), where the cost is
measured on the extracted netlist.

## Outside CI

| run | measured |
|---|---|
| `make pair-mismatch`, 100 samples on each of two netlists (run 5532914) | 9 s |
| `make sizing` at b705329, 20 bench runs, 3 attempts and 24 offset samples, 5 workers | 572 s wall, 2,537 CPU-s |
