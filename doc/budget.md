# Run-time budget

The budget of architecture section 5 is 7,070 CPU-s, and CI must end within 60 minutes on 2
cores.

## CI

CI run 7216473 is `.ci/run` on a clean clone of commit 7216473 inside the project's folder, with
an empty HOME and `taskset -c 0,1`, while a pytest run used one other core. It ended green in
2,127 s with verdict SIGNOFF OPEN, the lock compared and passed.

| part | wall (s) | budget (CPU-s) |
|---|---|---|
| pytest, 327 tests and 5 expected failures | 784 | 600 for build, pytest, drc, lvs and pex |
| signoff drc, lvs and pex, 8 cells | 11 | in the 600 |
| signoff spec, the comparator's four benches on the extracted cell | 1,313 | see below |
| faults, three | 26 | 1,900 |
| **CI wall time** | **2,127** | 3,600 s |

Building the layouts, schematics and benches and the two own checks take the rest. This change
added the redesign's hand figures to the sizing study's tests (kit tables at nine corners and
supplies), its block and hand-model tests, and the review's three failing cases, five short
transients on its schematic. pytest runs its ngspice decks two at a time, so its 784 s is about
1,570 CPU-s, still well over its 600 CPU-s line. CI run 9f4a02a, before this change, ran pytest
in 785 s on a shared machine.

## Benches, on the extracted cell

A clock cycle is one transient of a bisection, which steps at 100 ps since this change. A cycle
with no decision by 7 ns runs again to 10 ns and counts twice. signoff runs two benches at a time
on the two cores, so the seconds of a run are CPU-seconds. Figures from CI run 9f4a02a.
The benches have not changed since, and CI run 7216473 spent 1,313 s in spec.

| bench | runs | clock cycles a run | s a cycle | CPU-s | budget (CPU-s) |
|---|---|---|---|---|---|
| trim_sweep | 5 corners | 689 to 738 | 0.65 to 0.79 | 2,528 | 1,000 |
| trim_ends | 5 corners | 32 | 0.63 to 0.78 | 109 | 100 |
| delay | 1 (ss_hot) | 54 | 0.67 | 36 | 120 with energy |
| energy | 1 (tt) | 48, and three transients of nine 20 ns cycles | - | 130 | in the 120 |

The seconds a cycle include the 5 s that ngspice takes to load the kit's models. trim_ends is
9 % over its line, and delay with energy, at 166 CPU-s, 38 % over theirs.

trim_sweep is 2.5 times its budget, and it sets the CI wall time. At 100 ps a cycle takes about
as long as it did at 200 ps, and fewer seeded brackets fall back to the full one (7 to 10 a
corner), so the sweep took 2,528 CPU-s against 2,723 in CI run 789d555. The cycles close to the
threshold remain dear, because the latch regenerates slowly there and such a cycle often runs to
10 ns.

## Faults

| fault | row it reruns | CPU-s |
|---|---|---|
| guard_ring_segment_deleted | own check, `make check-guard-ring` | not timed alone |
| input_device_half_fingers | trim_range, trim_ends at five corners | in the 30 s of the three |
| tail_gate_open | delay at ss_hot | in the 30 s of the three |

Both comparator faults fail early, because no decision at the bracket's ends stops their
benches after a few cycles.

## Outside CI

| run | measured |
|---|---|
| `make pair-mismatch`, 100 samples on each of two netlists (run 5532914) | 9 s |
| sizing study at a01c8f0, 40 bench and phase runs, 3 attempts and 24 offset samples, 4 workers | about 28 min wall |
| sizing study at 4d729c8, the signed-off design and three attempts at five corners, the redesign's phases and 12 offset samples, 7 workers | about 25 min wall |
| `make energy-anatomy` at bececa9, four metered energy runs, 2 workers | 102 s wall |
| `make layout-offset` at f0fc557, four bisections on two netlists | 45 s wall, 112 CPU-s |
| trim_sweep on the extracted cell at 50 ps, five corners, `signoff sim` at e019dc2 | 3,739 CPU-s |
