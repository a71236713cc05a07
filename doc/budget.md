# Run-time budget

Budget of architecture section 5: 7,070 CPU-s, CI within 60 min on 2 cores.

## Measured

Run: `.ci/run` on a clean clone of commit 3c96968, 2026-12-22, `taskset -c 0,1`, empty HOME.

| part | runs | clock cycles | s a cycle | measured | budget (CPU-s) |
|---|---|---|---|---|---|
| layouts, netlists, check-guard-ring | 1 | - | - | under 2 s | 600 (build, pytest, drc, lvs, pex together) |
| pytest (55 tests) | 1 | - | - | 8.1 s | (in the 600) |
| signoff drc, 3 cells | 1 | - | - | 4 s | (in the 600) |
| signoff lvs, 3 cells | 1 | - | - | 2 s | (in the 600) |
| signoff pex, 3 cells | 1 | - | - | 2 s | (in the 600) |
| fault guard_ring_segment_deleted | 1 | - | - | 2 s | (in the 1900 of faults) |
| **CI wall time** | | | | **19 s** | 3,600 s |

No bench is built yet: the rows of the specification are on `signoff/pending`, and the bench
columns (runs x clock cycles x seconds a cycle) are filled as each bench lands.
