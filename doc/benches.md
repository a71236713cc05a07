# Threshold benches

The comparator's benches are ngspice decks rendered from `inirow_cells/benches/templates/`. Each
finds the input threshold of `trimmed_comparator` at some trim codes, and signoff runs them on the
extracted cell at the six gate corners. This note describes how a threshold is found, because the
trim rows and the CI budget both rest on it.

## One decision

A decision is one clock cycle. The inputs are set with `alter` to plus and minus half the trial
voltage about 0.9 V, the clock rises at 0.2 ns, and a transient runs with steps of at most 100 ps.
The cycle has decided once OP and ON sit in opposite outer quarters of the supply and OUTP and
OUTN agree with them. Two `stop when` breakpoints, one for each sense, end the transient as soon
as that holds, and the decision is read from the last point. A cycle that has not decided by
10 ns, just before the clock falls, reads as no decision. A cycle that ends earlier without a
decision has been cut short by the simulator, and it fails the measure.

A threshold is a small difference that regeneration grows, and ngspice's error control does not
watch it. Its charge floor (`chgtol`) is 10 fC by default, while a trim unit adds about 1 fC to
a node, so below that floor the error control lets the step grow to the 100 ps cap while the
thresholds still move. Every bench therefore sets `chgtol=1e-18` and keeps the default relative
tolerance of 1e-3. The short steps then fall where the nodes' charge moves, from the clock edge
to the decision, and the step stays at 100 ps elsewhere. We tried breakpoints every 20 ps in the
evaluation interval first. ngspice cuts the first step after each breakpoint to a tenth and
restarts the integration at first order there, so they cost about as much as a global step of a
few picoseconds, and the thresholds they gave still moved with the breakpoints' spacing.
The six-bit study (`doc/reports/sizing_six_bits.md`) records the thresholds at these settings
beside a fifth of the step and of the tolerance, and beside ngspice's default floor, on the
schematic and the extracted cell.
`tests/test_time_step.py` repeats one carry of it. The sizing runs on the light schematics of the
four-array candidates use a relative tolerance of 1e-4, which that study shows converged on
them in the same way.

In reset only leakage holds the tail node. A `.nodeset` gives it a starting value of 0.4 V, which
the operating point's direct solve needs at ff_cold. Without it, every one of the 408 operating
points of the sweep at ff_cold in CI run 674d336 fell back to gmin stepping, and with it one did
in CI run 910399f. A netlist that has lost the tail net's name, as a fault's extraction can, runs
without the starting value.

A cycle near the threshold decides later, because the latch starts from a smaller imbalance, but
even a few microvolts from the threshold it decides within a few nanoseconds. Stopping on the
decision saves most of the 10 ns window. The delay bench still runs its timed cycles to 7 ns,
because it measures the outputs' crossings.

## The full bracket

A threshold without a prediction is found on the full bracket of +/-95.6 mV. The decisions at
both ends are checked first, then the bracket is halved until it is at most 0.02 mV wide, and the
threshold is its middle. Each halving tries a sixteenth of a resolution above the middle, so that
a balanced circuit never gets a trial on its exact threshold. This takes 16 cycles. A threshold
within one resolution of a bracket end, a bracket end that decides the wrong way, a bisection
that runs out of its 17 steps, or a cycle with no decision that the rule below cannot place is a
failed measure, and the bench prints no figures.

A cycle with no decision puts the threshold at that trial. It is taken there once trials half a
resolution either side decide each way, or else one resolution either side, which leaves it
known to one resolution rather than half of one. Otherwise the measure fails.

## The sweep's search

trim_sweep finds the threshold at every code from -63 to 63. The first two codes are found on the
full bracket. Every further code starts from a prediction, the last threshold plus a predicted
step.

| code | predicted step |
|---|---|
| P side (code above 0), mirror measured | the step of its mirror image on the N side, from magnitude c to c - 1, which flips the same bits |
| carry seen before | the last step with the same carry, scaled by how much the bit-0 step has shrunk since |
| new carry | the trend, which weighs the last step as much as all the steps before it |

The carry is the count of trailing ones of the magnitude on the way up, or trailing zeros on the
way down, one less than the bits that the step flips. The step from code 0 to 1 has carry 0. A
P-side code has its mirror whenever the sweep started at or below minus that code.

The search decides at the prediction, then steps away from it in the direction that decision
gives, by one resolution, then two, four and so on, until the decision turns. These trials sit on
the prediction plus whole resolutions. The last two trials bracket the threshold and have both
decided, and the bracket is halved down to one resolution. A prediction within one resolution
costs two cycles. A search that has not turned after seven trials, 2.54 mV from the prediction,
falls back to the full bracket.

A searched code must end on a bracket of at most one resolution, its low end below its high end,
or the measure fails. So every threshold of the sweep comes from such a bracket whose two ends
have decided each way, as on the full bracket, and only the number of cycles depends on the
prediction. The figures are step_max, the largest change between adjacent codes either way, and
step_min, the least change in the code's own direction.

## The check against the full bracket

At codes 0, 32 and 63 the sweep also finds the threshold on the full bracket and compares the
two. It prints the largest difference as `search_against_full_mv`, and a difference of more than
0.05 mV is a failed measure. Both thresholds lie within half a resolution of the true one, so
they differ by at most 0.02 mV unless the search is wrong. signoff runs this at every corner on
the extracted cell, so the comparison is part of every sign-off run. The bench tests check that a
gap of 0.045 mV passes and one of 0.055 mV fails, either way, on a patched copy of the templates.

## Running a deck outside signoff

The tests and studies run the same decks with `inirow_cells/benches/run.py`. ngspice's stdout
goes to `ngspice.out` and its stderr to `ngspice.err` in the run folder. With one file for both,
the two streams were cut into each other in the middle of a line on a second machine, and a
warning spliced into a figure (`MP = 27.000000 and TNOM`) broke two bench tests there.

Figures are read from stdout only, and error lines are looked for on both streams. The deck's own
`echo NAME = value` lines say which figures it prints, so a run must print each of those and no
other. A figure that is missing, cut or garbled fails with the line quoted, and so does a
non-zero exit status, with the first error line or the last line ngspice wrote. The device table
of the hand model runs ngspice the same way. A stand-in ngspice in
`tests/cases/stand_in_ngspice/` writes each of these cases for the runner's tests.

## Known limits

A step within one resolution of 0 or of 1.2 mV can read on either side of its limit, because each
threshold is known to half a resolution. A comparator that hangs undecided over more than half a
resolution either side of its threshold gets no figure. Both stay as listed misses in the bench
tests.
