# Run-time budget

The budget of architecture section 5 is 7,070 CPU-s, and CI must end within 60 minutes on 2
cores.

## Measured

The run is `.ci/run` on a clean clone of commit 9107b1c, with `taskset -c 0,1` and an empty HOME
(run 9107b1c in the review table).

| part | runs | clock cycles | s a cycle | measured | budget (CPU-s) |
|---|---|---|---|---|---|
| layouts, netlists, check-guard-ring, check-fingers (7 cells) | 1 | - | - | under 3 s | 600 for build, pytest, drc, lvs and pex |
| pytest (102 tests, 4 ngspice runs among them) | 1 | - | - | 16.8 s | in the 600 |
| signoff drc, 7 cells | 1 | - | - | 4 s | in the 600 |
| signoff lvs, 7 cells | 1 | - | - | 3 s | in the 600 |
| signoff pex, 7 cells | 1 | - | - | 3 s | in the 600 |
| fault guard_ring_segment_deleted | 1 | - | - | 2 s | in the 1,900 of faults |
| **CI wall time** | | | | **29 s** | 3,600 s |

The pytest ngspice runs are the cc_pair mismatch deck, twice with 5 samples and once with 100,
each a single-threaded ngspice process.

No comparator bench is built yet. Its rows are on `signoff/pending`, and the bench columns
(runs x clock cycles x seconds a cycle) are filled as each bench lands.

## Outside CI

| run | measured |
|---|---|
| `make pair-mismatch`, 100 samples on each of two netlists (run 5532914) | 9 s |
