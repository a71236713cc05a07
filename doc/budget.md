# Run-time budget

The budget of architecture section 5 is 7,070 CPU-s, and CI must end within 60 minutes on 2
cores.

## CI

### The charge floor

Every bench now sets ngspice's charge floor to 1e-18 C (`doc/benches.md`), which puts more time
points where the nodes' charge moves, so each clock cycle costs more. CI run 92e0bc1, the first
commit with the floor and the runner's longer time-out, is `.ci/run` on a clean clone with an
empty HOME and `taskset -c 0,1`, with the old `doc/sizing.md` put back into the clone because
its report had not been generated yet. The sizing runs of the six-bit study
(`doc/reports/sizing_six_bits.md`) kept the other six cores busy the whole time, so its figures
are upper bounds on this host's.

| part | run 92e0bc1 (s) | run 5f7597e, before the floor (s) |
|---|---|---|
| pytest, one worker a core | 1,324 | 666 |
| trim_sweep at tt | 1,095 | about 400 |
| trim_sweep at ss_hot | 1,080 | about 400 |
| trim_sweep at ff_cold | 986 | about 400 |
| trim_sweep at sf_cold | 1,130 | about 400 |

trim_sweep ran the same 389 to 419 cycles a corner before the floor. Its line of the plan's
budget, 1,000 CPU-s for the five corners, was already past at 1,924 to 2,455 CPU-s, and the
floor takes it further. No other line is cut to pay for it. The budget that holds is the
60 minutes of CI on two cores, which the landing commit's own CI run judges on a machine with
nothing else running.

### A sixth gate corner

The locked limits now gate at sf_hot (sf, 1.98 V, 125 C) too. Every bench that runs at every
gate corner runs once more. The cost below was estimated before any CI run had six corners.
The runs that followed are in the table after it.

We ran trim_sweep on the extracted cell of commit 3ba4a59 at all six corners with
`signoff sim`, one corner a run and two runs at a time, on a host whose other cores were busy.
The sweep took 458 clock cycles at sf_hot against 405 to 446 at the five other corners, because
more codes there missed their prediction by more than one resolution. ngspice took 318 s at
sf_hot and 294 to 408 s at the others. trim_ends took 22 s at sf_hot.

| bench | runs at | extra a sixth corner costs (CPU-s, estimate) | from |
|---|---|---|---|
| trim_sweep | every gate corner | 1,080 to 1,240 | 986 to 1,130 s a corner in run 92e0bc1, times 458 cycles over the other corners' mean of 417 |
| trim_ends | every gate corner | about 25 | 126 CPU-s for five corners in run 2760aac |
| delay | ss_hot only | none | |
| energy | tt only | none | |

signoff runs two benches at a time on the two cores. So the sixth corner adds 550 to 630 s to
CI's wall time while both cores stay busy, and up to the sweep's whole 1,240 s when it is the
last run left. The fault input_device_half_fingers reruns trim_ends at every gate corner, but
it stops after a few cycles at each, so it adds a few seconds. In pytest, the LSB check on the
extracted cell and the hand model's phase runs on the schematic take one more run each, which
were not timed alone.

CI runs 21613d6 and 0800b7d are `.ci/run` on clean clones with an empty HOME, the first on
`taskset -c 2,3` and the second on `taskset -c 0,1`, at the same time and with nothing else
running. The host was much faster than during the runs below, so the seconds compare with each
other and not with theirs. Both ended green with verdict SIGNOFF OPEN, and trim_step failed at
sf_hot only, at 1.393 mV, as its pending row says.

| part | run 21613d6 (s) | run 0800b7d (s) |
|---|---|---|
| pytest, one worker a core | 579 | 564 |
| signoff spec, six corners | 740 | 729 |
| faults, three | 30 | 25 |
| **CI wall time** | **1,355** | **1,322** |

In run 0800b7d trim_sweep took 172 to 225 s a corner (216 s at sf_hot), trim_ends 14 to 20 s,
delay 25 s and energy 86 s.

CI runs 674d336, 910399f and 2760aac are `.ci/run` on a clean clone of their commit inside the
project's folder, with an empty HOME and `taskset -c 0,1`. Each ended green with verdict SIGNOFF
OPEN and the lock compared and passed. The machine was slower during the second, as the energy
bench shows, which did not change between them and took 113 s in the first and 186 s in the
second. It was slower again during run 2760aac (energy 256 s), whose change touched no deck,
netlist or layout that signoff runs. The pytest time of run 2760aac is from a separate run of
`make pytest` on a clean clone with `taskset -c 0,1` and nothing else running, because other
cores were busy during that CI run's pytest (590 s there).

| part | run 674d336 (s) | run 910399f (s) | run 2760aac (s) | budget (CPU-s) |
|---|---|---|---|---|
| pytest, one worker a core | 334 | 386 | 572 | 600 for build, pytest, drc, lvs and pex |
| signoff drc, lvs and pex, 8 cells | 16 | 20 | 18 | in the 600 |
| signoff spec, the comparator's four benches on the extracted cell | 620 | 896 | 1,298 | see below |
| faults, three | 30 | 38 | 43 | 1,900 |
| **CI wall time** | **990** | **1,328** | **1,940** | 3,600 s |

The same `make pytest` on a clean clone of a3f7c92, the commit before, took 689 s right after it
on the same host, so the two streams and the stand-in tests cost pytest nothing that this host's
drift does not hide. The pytest column is wall time on two workers. In CPU time pytest took
1,099 s at 2760aac and 1,310 s at a3f7c92 (user time), so pytest alone is past the 600 CPU-s
line for build, pytest, drc, lvs and pex on this host.

Before run 674d336, CI run 7216473 took 2,127 s, with pytest at 784 s and spec at 1,313 s.
pytest runs on pytest-xdist, one file a worker. The seeded-against-full bisection on the
schematic left pytest, because the sweep now checks itself on the extracted cell in every
signoff run. The behavioural bench runs no longer load the kit's models, and the energy runs
that pytest compares with the hand model and with the energy anatomy average two decisions
instead of eight.

## Benches, on the extracted cell

A clock cycle is one transient of a bisection or a search, and it stops once the cycle has
decided. An undecided cycle runs to 10 ns and counts once. signoff runs two benches at a time on the two cores, so the seconds of a run are
CPU-seconds.

| bench | runs | clock cycles a run | run 674d336 (CPU-s) | run 910399f (CPU-s) | run 2760aac (CPU-s) | budget (CPU-s) |
|---|---|---|---|---|---|---|
| trim_sweep | 5 corners | 389 to 419 | 975 | 1,282 | 1,924 | 1,000 |
| trim_ends | 5 corners | 32 | 73 | 118 | 126 | 100 |
| delay | 1 (ss_hot) | 54 | 23 | 35 | 52 | 120 with energy |
| energy | 1 (tt) | 48, and three transients of nine 20 ns cycles | 113 | 186 | 256 | in the 120 |

The seconds include the 5 s that ngspice takes to load the kit's models. trim_sweep is inside its
budget in run 674d336, 28 % over it in run 910399f and 92 % over in run 2760aac, with the same
cycles a corner in all three, so the seconds a cycle follow the host. Delay with energy is 13 %
over in the first, 84 % in the second and 157 % in the third, because the energy transients at
their 20 ps step are dear.

The sweep's cycles, by code, in run 910399f:

| corner | codes at 2 cycles | at 4 or 5 | at 6 to 10 | full bracket (16) | cycles |
|---|---|---|---|---|---|
| tt | 107 | 15 | 3 | 2 | 389 |
| ss_hot | 103 | 19 | 3 | 2 | 402 |
| ff_cold | 99 | 23 | 3 | 2 | 407 |
| sf_cold | 98 | 24 | 3 | 2 | 419 |
| fs_hot | 102 | 22 | 1 | 2 | 397 |

Each count adds the 48 cycles of the three full-bracket checks. Two cycles is the least a code can
take with both ends of its bracket decided, and four in five codes take it. No search fell back
to the full bracket. Before this change the sweep ran 689 to 738 cycles a corner with 7 to 10
fallbacks (signoff sim run ce9e5a9, which took 2,929 CPU-s for the five corners on this machine).

The new figures equal the old within the bisection's resolution. Against signoff sim run
ce9e5a9, every threshold of the sweep at every code and corner in run 910399f lies within
0.018 mV, the trim rows' figures within 0.018 mV, trim_ends's figures are unchanged, and the
delay moved by 0.09 ps. The check against the full bracket (`search_against_full_mv`) read
-0.010 to 0.013 mV.

## Faults

| fault | row it reruns | CPU-s |
|---|---|---|
| guard_ring_segment_deleted | own check, `make check-guard-ring` | not timed alone |
| input_device_half_fingers | trim_range, trim_ends at every gate corner, five in these runs | in the 30 to 38 s of the three |
| tail_gate_open | delay at ss_hot | in the 30 to 38 s of the three |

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
| six-bit sizing runs, time-step comparison at b0a19f1, 96 runs on the schematic and the extracted cell | 20,226 run-s |
| six-bit sizing runs, four-array attempts 1 to 3, 52 runs, most at b0a19f1 | 35,438 run-s |
| six-bit sizing runs, four-array attempts 4 to 8, 30 runs | 15,789 run-s |
| six-bit sizing runs, the O-only redesign's LSB at 45 points | 1,549 run-s |
| hand search of the six-bit study, 72 candidates, 2 workers | about 19 min wall |
| seven-bit sizing runs (`make sizing`), six candidates, 3 of them at all 45 points, 177 runs | 91,000 run-s |
| the same runs' idle-device check, four runs with and without the arrays' padding | 3,551 run-s |
| hand figures of the six seven-bit candidates and the floor's search (`seven_bits hand`) | about 100 s wall |

A run-s is a second of one ngspice run on its one thread. The sizing runs shared the cores with
other work at times, so they overstate the CPU a little. The seven-bit runs shared eight cores
with up to twenty runs at once, so theirs overstate it by up to five times. One codes run of
14 codes at one point took 178 s alone (92 clock cycles at sf, 1.98 V, 125 C) and 270 to 930 s
while the cores were shared. The arrays' padding dummies, whose four terminals sit on one rail,
are left out of every sizing run. They move no threshold and cost 3.2 times the time.
