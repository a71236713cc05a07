# Design review table

Each finding of the design review of the plan (first round) and of the second review (issue 5),
with the test or run that covers it now, or the step of the order of work (architecture
section 8) that builds it. "Run 3c96968" is `.ci/run` on a clean clone of that commit,
2026-12-22.

## First round

| id | finding, short | covered now by | still to build |
|---|---|---|---|
| O1 | pfet trim units nearly off at nodes precharged to VDD | the unit is an nfet, gate on the node, source and drain on the control line, body VSS: `tests/test_primitives.py::test_moscap_schematic_counts_units`; `signoff lvs` on moscap_array, run 3c96968 | step 2: per-unit shift at the five corners beside `trim_ends --schematic` |
| O2 | splitting bits between X and O arrays breaks the carry | not built yet | steps 2, 3: every bit on X and O units in one ratio; trim_sweep at five corners |
| O3 | no drift equation | not built yet | steps 2, 4: drift equation in sizing, drift bench |
| O4 | a rendered deck cannot name extracted devices | not built yet | step 5: noise as a `command` bench, renumbered-netlist test |
| O5 | energy misses the clock driver and end-code toggles | not built yet | step 2: inverter-driven CLK on its own supply, capacitor test |
| L1 | Verilator model restarts every transient | not built yet | step 6: held code read from the bit lines |
| L2 | = O5 | not built yet | step 2 |
| L3 | doubled-LSB fault caught only while 2 x LSB > 1.2 mV | the array is B = 6 (`moscap_array`, bits 6) | steps 2, 4: sizing test on 2 x LSB, the fault's catch |
| L4 | a bracket that misses is silently clamped | not built yet | step 2: edge decisions checked, behavioural comparator test |
| L5 | residual sits at 1 step by construction | not built yet | step 6: neighbour-across-zero step, post-processing tests |
| B1 | trim_sweep and its fault past 60 min | not built yet | steps 2, 4: seeded bisection, fault timed in `docs/budget.md` |
| B2 | B and the unit cannot be chosen before corner data | no trim array sized yet; the sign-off size of `moscap_array` is a drawing test, not a choice | step 2: the per-corner table |
| B3 | 2 cores, not 8 | `docs/budget.md`: CI wall time 19 s on `taskset -c 0,1`, run 3c96968 | every bench adds its line |
| B4 | noise row has no decision count | not built yet | step 5 |
| B5 | order of work did not fit three-hour issues | this issue's runs: `signoff run --only drc,lvs,pex` (seconds), one whole `signoff run`, `.ci/run` 19 s | each issue's runs |
| G1 | a guard ring alone cannot pass LVS | `guard_ring` encloses an nfet in the p+ ring and a pfet in the n+ ring, bodies on the rings: `signoff lvs` passes on guard_ring, run 3c96968 | - |

## Second review (issue 5): cases read from the plan, nothing simulated yet

| id | case | held for the plan | rule for the part, and where it waits |
|---|---|---|---|
| R2-1 | calibration takes one noisy decision a bit, bench has no noise | yes: noise up to 0.8 mV rms against a step near 0.7 mV reverses a near-zero decision often, and a noiseless bench cannot see it | the mismatch bench carries the comparator's input noise; the loop decides each bit by majority of N decisions, N chosen for 0.8 mV rms; row `comparator:spec:calibration` (step 6) |
| R2-2 | noise bench leaves out reset kT/C and latch devices' noise | yes: the plan sizes every source at the static preamp-phase point, where reset switches and latch nfets are off; kT/C of 20 fF at 125 C is 0.52 mV a node | reset kT/C added on XP, XN, OP, ON each cycle; latch devices sized where they conduct; both in the `.noise` prediction too; row `comparator:spec:noise` (step 5) |
| R2-3 | delay timed to the first output edge | yes: the plan times CLK to the first output's 50 %, and an SR latch's second output follows later | each case starts with the opposite decision held; CLK 50 % to the later of the two outputs' 50 %; row `comparator:spec:delay` (steps 2, 3) |
