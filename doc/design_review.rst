Design review table
===================

We keep one row a finding of the design reviews. They are the first round on the plan (O, L, B,
G), the second review's cases (R2), the reviews at the first, third and sixth landings (M, N, P),
the review of the energy redesign (E), the review of the threshold search (S) and the review of
the four-array change (Q). Each row says what fails, how badly, what we changed, and which test
or run covers it now. A part that does not exist yet says "not built yet" with the step of the
order of work (architecture, section 8) that builds it.

Severity is **high** where a binding row or a fault's catch would be judged wrongly, or CI would
overrun its budget. It is **medium** where a figure or a part is off but no row would pass
falsely, and **low** for the documents and the order of work.

These runs are named below.

* Run 9107b1c is ``.ci/run`` on a clean clone of commit 9107b1c with ``taskset -c 0,1`` and an
  empty HOME. It took 29 s, 102 tests passed, and the verdict was SIGNOFF OPEN with drc, lvs
  and pex passing on all seven cells.
* Run 5532914 is ``make pair-mismatch`` at commit 5532914 (clean tree). Its report is
  ``doc/reports/pair_mismatch.md``.
* Sizing run b705329 is ``make sizing`` at commit b705329 (clean tree), the comparator's four
  benches at the five gate corners on the schematic, as the sizes were then.
* CI run b705329 is ``.ci/run`` on a clean clone of commit b705329 with ``taskset -c 0,1`` and an
  empty HOME, with the comparator held to its rows on the schematic.
* CI run 789d555 is the same at commit 789d555, the first with the comparator laid out. Its
  figures are in ``doc/layout.md``.
* Sizing run a01c8f0 is the sizing study at commit a01c8f0 (clean tree), with the hand model on
  the kit's device figures and the phase-by-phase deck. Its report was committed in bececa9.
* CI run 9f4a02a is ``.ci/run`` on a clean clone of commit 9f4a02a with an empty HOME, the first
  with the benches at 100 ps. Its figures are in ``doc/budget.md``.
* Sizing run 4d729c8 is the sizing study at commit 4d729c8 (clean tree), with the signed-off
  design and the three attempts of the energy redesign at the five gate corners. Its report is
  ``doc/reports/o_only_redesign.md``.
* The drc, lvs and pex run of the clean-ups is ``signoff run --only drc,lvs,pex`` on the tree
  of commit e019dc2, whose GDS matched that of commit aba5575 with an XOR of zero polygons.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - O1
     - pfet trim units are nearly off at nodes precharged to VDD, so their weight moves 10x
       over the corners
     - high
     - the unit is an nfet, gate on the node, source and drain on the control line, body VSS
     - ``tests/test_primitives.py::test_moscap_schematic_counts_units_and_dummies``, ``signoff lvs`` on
       moscap_array in run 9107b1c. ``tests/test_lsb.py::test_lsb_spread_leaves_the_range``
       holds the spread of the extracted cell's LSB over the five corners.
   * - O2
     - magnitude bits split between X and O arrays break the carry (step 7 to 8 goes
       negative at fs_hot)
     - high
     - every bit drives X and O units in one fixed ratio (1:1). Each control-line inverter
       has one nfet and one pfet finger for every four units of its bit. In a scratch run of
       this study (not kept), one pfet finger for every bit let an off bit-5 line follow its
       node, and the 31 to 32 step read 3.7 mV against 0.6 mV at sf_cold.
     - trim_sweep at five corners on the extracted cell in CI run 9f4a02a (``doc/budget.md``),
       and on the schematic in sizing run a01c8f0, monotonic at all five.
       The schematic's negative step at ff_cold came from the benches' 200 ps time step and not
       from the inverters (``doc/layout.md``, Control-line drivers), and the benches now step at
       100 ps. The carry steps within 50 % of the mean are not tested yet.
   * - O3
     - no drift equation, and the permitted sigma fails the drift row
     - high
     - a drift equation in the sizing code (``drift_bound``), which states the bound it uses.
       X:O is 1:1, so O-node weight is not favoured beyond that.
     - ``tests/test_sizing.py::test_drift_bound_follows_the_swing``. The hand bound and the
       predicted drift are in the report of sizing run a01c8f0. The drift bench is not built
       yet (step 4).
   * - O4
     - a rendered deck cannot name extracted devices for per-device trnoise
     - high
     - noise is a ``command`` bench that reads ``$SIGNOFF_NETLIST``
     - not built yet (step 5, with a renumbered-netlist test)
   * - O5
     - energy from an ideal clock source misses the driver's C x V^2, and end codes never
       toggle at +/-10 mV
     - high
     - CLK from an inverter on its own metered supply, inputs about each code's own threshold,
       output changes counted
     - ``tests/test_benches.py::test_clock_driver_reads_the_capacitor``,
       ``tests/test_benches.py::test_energy_counts_every_toggle`` and
       ``tests/test_benches.py::test_comparator_that_stops_toggling_fails``
   * - L1
     - the Verilator model restarts at every transient and after ``reset``
     - high
     - read the bit lines the cell sees at the end of the loop, hold them with sources
     - not built yet (step 6)
   * - L2
     - the same as O5
     - high
     - as O5
     - as O5
   * - L3
     - the doubled-LSB fault is caught only while 2 x LSB > 1.2 mV at some corner
     - high
     - B = 6, LSB at the strongest corner 0.72 to 1.1 mV, the 0.6 mV stretch row left unmet
     - ``tests/test_lsb.py::test_doubled_lsb_is_caught_at_the_strongest_corner`` on the
       extracted cell at five corners. The extracted wiring halved the step of the first unit,
       and the unit was lengthened to 0.20 um to bring it back (``doc/layout.md``). The fault's
       catch is not built yet (step 4).
   * - L4
     - a bisection bracket that misses the threshold is clamped silently
     - high
     - full bracket +/-95.6 mV, both edge decisions checked, an edge result is a failed
       measure. A cycle with no decision by 7 ns runs again to 10 ns, just before the clock
       falls. A bisection trial that still gets no decision is taken as the threshold only if
       half a resolution either side, or else one resolution either side, decides each way.
       On the extracted cell at sf_cold the latch hung for over 10 ns within 10 uV of its
       threshold, which half a resolution could not settle.
     - ``tests/test_benches.py::test_threshold_outside_the_bracket_fails`` and
       ``tests/test_benches.py::test_no_decision_gives_no_figure`` on a behavioural
       comparator
   * - L5
     - the calibration residual sits at its 1-step limit by construction
     - high
     - the step is the distance to the neighbour across zero, both thresholds at 0.001 mV
     - not built yet (step 6)
   * - B1
     - trim_sweep and its fault take CI past 60 minutes
     - high
     - a search from a predicted step, per-bench CPU budget. A P-side code takes its mirror
       image's step on the N side, an N-side code the last step that flipped the same bits.
       The search steps away from the prediction by one, two, four resolutions until the
       decision turns, and each cycle stops once it has decided. The sweep finds codes 0, 32
       and 63 on the full bracket too and fails past 0.05 mV between the two. In a scratch run
       of the sizing study (not kept), the interpolation of OP - ON from two trials missed by
       up to 0.5 mV at loaded codes, so it is not used.
     - the sweep's own check at three codes a corner on the extracted cell in every signoff
       run, ``tests/test_benches.py::test_search_just_past_the_check_fails``,
       ``tests/test_benches.py::test_carry_seeds_from_the_same_carry``,
       ``tests/test_benches.py::test_mirror_predicts_the_p_side``, and ``doc/budget.md``
   * - B2
     - B and the unit cannot be chosen before corner data
     - medium
     - a schematic sizing study at five corners comes before any layout
     - the report of sizing run b705329, committed in e72a66e
   * - B3
     - on 2 cores CI ran about two hours
     - high
     - a budget on 2 cores, ``doc/budget.md``
     - CI run 789d555, recorded in ``doc/budget.md``
   * - B4
     - the noise row has no decision count, so it is either too costly or fails at random
     - high
     - levels at +/-1 and +/-2 predicted sigma, N set for a false miss under 0.1 %
     - not built yet (step 5)
   * - B5
     - the order of work did not fit three-hour issues
     - low
     - the order was split into sizing study, layout, benches
     - each issue names its runs; this issue's are run 9107b1c and run 5532914
   * - G1
     - a guard ring alone cannot pass LVS, because its schematic holds no device
     - medium
     - the ring's own cell encloses one device whose body is the ring's net
     - ``signoff lvs`` on guard_ring in run 9107b1c

Second review
-------------

R2-1 and R2-2 are not simulated yet, because their benches do not exist. Their rules stand in
the reasons of their rows on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R2-1
     - calibration takes one noisy decision a bit, and its bench has no noise. With 0.8 mV rms
       against a 0.7 mV step the search ends a step off often, which a noiseless bench cannot
       show.
     - high
     - the mismatch bench carries the comparator's input noise, and the loop decides each bit
       by majority of N decisions
     - not built yet (step 6, row calibration)
   * - R2-2
     - the noise bench sizes every source at the preamp-phase point, where the reset switches
       and latch nfets are off. The reset kT/C of 20 fF at 125 C alone is 0.52 mV a node.
     - high
     - reset kT/C added on XP, XN, OP and ON each cycle, latch devices sized where they
       conduct, both in the prediction too
     - not built yet (step 5, row noise)
   * - R2-3
     - delay is timed to the first output edge, while the SR latch's second output follows
       later
     - high
     - each case starts with the opposite decision held, timed from CLK 50 % to the later
       output's 50 %
     - ``tests/test_benches.py::test_delay_is_the_worst_of_six``, and delay on the extracted
       cell at ss_hot in CI run 789d555 (``doc/layout.md``)

Review at the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - M1
     - the schematic wrote ``m=4``, and the kit's mismatch ignores ``m``, so schematic Monte
       Carlo drew the spread of one finger (0.43 against 0.21 relative current spread)
     - high
     - every rendered schematic writes one instance a finger, as extraction does, and no
       instance carries ``m=``
     - ``make check-fingers`` (instances against gate fingers read from the GDS, per device
       kind, and any ``m=`` fails) with ``tests/test_fingers.py``, and
       ``tests/test_primitives.py::test_schematic_writes_one_instance_a_finger``. Run 5532914
       gave an offset sigma of 15.18 mV on the schematic against 14.68 mV extracted (ratio
       0.968, limit 25 %), and the Pelgrom hand figure is 14.43 mV
       (``tests/test_pair_mismatch.py::test_spread_matches_pelgrom``).
   * - M2
     - own Monte Carlo was not repeatable with ``set rndseed`` inside ``.control``
     - medium
     - every own deck that draws seeds with ``setseed N`` before its sample loop
     - ``tests/test_pair_mismatch.py::test_two_runs_print_equal_figures`` and
       ``::test_deck_seeds_before_the_loop``
   * - M3
     - the MOS-capacitor array is 3 % gate and has no dummies. Four arrays alone would take
       1,160 um2 against the 800 um2 area row.
     - medium
     - a common-centroid array of 7 by 9 units with a dummy finger at every row end, isolating
       fingers between bits, dummy rows at the column ends and shared gate bars. An array's
       rows take 113 um2 in the comparator, and the cell is 1,463 um2, still over 800 um2
       (``doc/layout.md``).
     - ``tests/test_primitives.py::test_moscap_bits_are_binary_and_centred``,
       ``::test_moscap_rows_are_equal_and_closed_by_dummies`` and
       ``::test_moscap_lines_run_beside_the_units``, and drc and lvs on moscap_array and
       trimmed_comparator in CI run 789d555
   * - M4
     - the review table was kept as ``docs/review.md``, not where the specification names it
     - low
     - the documents are in ``doc/``, and this table is ``doc/design_review.rst`` with the four
       columns
     - this file
   * - M5
     - only the sign-off sizes went through signoff, not the imbalanced pair, the p-kind pair
       or other bit counts
     - medium
     - cc_pair_imbalanced (dW/W 0.2), cc_pair_p, cc_pair_8f and moscap_array_4b are in the
       signoff library
     - drc, lvs and pex pass on all seven cells in run 9107b1c

Review at the third landing
---------------------------

N1 and N4 are answered in later steps of the order of work, and their rows say so. N8 was
answered by the CI budget change, and the other five were mended with the hand-model repair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - N1
     - energy is 1,093 fJ on the extracted cell at tt against 400 fJ. The LSB is about
       (Id/gm) dC_u / C_node, so with the unit and Id/gm of these sizes each node must carry
       about 50 fF to keep the step under 1.2 mV, and the energy follows.
     - high
     - the energy redesign puts every trim unit on the O nodes and cuts the pair, the latch
       and the logic. Its three attempts read 442, 331 and 378 fJ on the schematic at tt with
       every held row met at the five corners, against 717 fJ for the signed-off design. The
       wiring of today's layout style, scaled to the redesign's size, would add about 294 fJ,
       so 400 fJ on an extracted cell is out of reach until a layout with a few times less
       wiring is drawn. The redesign stays a candidate, and the row stays open.
     - energy on the extracted cell in every CI run, still on ``signoff/pending``. Sizing run
       4d729c8 (``doc/reports/o_only_redesign.md``) records the options, the attempts and the
       analysis.
   * - N2
     - the rendered schematic carried W and L only, so it had no junction capacitance at
       the drawn diffusion
     - medium
     - the comparator's schematic and its layout are made from the same rows of fingers, and
       every instance writes the area and perimeter of the diffusion on each side of its gate
       (a shared strip split between its two gates), as extraction reports them
     - ``tests/test_diffusion.py::test_schematic_diffusion_equals_the_drawn`` against the
       layout read with KLayout, ``::test_every_comparator_instance_carries_its_diffusion``.
       The report of sizing run a01c8f0 says how far delay and energy moved.
   * - N3
     - the hand model could not steer the design: the LSB was 4x off, the delay 107 ps
       against 857 ps, and node capacitances up to 1.8x off
     - medium
     - device figures from the kit's models at each corner (``inirow_cells/sizing/
       kit_devices.py``); the pair's threshold with body effect; the LSB with the X and O
       swings at the decision; unit and junction capacitance from the models; the delay as
       four phases; kT/C on the four nodes
     - ``tests/test_sizing.py::test_hand_within_thirty_percent_of_the_schematic``, its listed
       misses, and the report of sizing run a01c8f0
   * - N4
     - the trim step at ff, 1.62 V, 125 C has almost no margin (1.187 mV against 1.2 mV on
       the extracted cell)
     - high
     - not built yet: ``make crossings``, which runs the shortest benches at the crossings
       outside CI (order of work, step 3b)
     - not built yet
   * - N5
     - the package's imports ran in a circle, blocks to cells to sizes to blocks, and benches
       reached up into the cells
     - low
     - the sizes and the bench conditions are numbers at the bottom and import nothing of the
       project, the blocks read them, the cells list the blocks, and the bench renderer takes
       the trim bits from the built netlist
     - ``tests/test_house.py::test_no_import_circle``, ``::test_no_import_runs_up`` and
       ``::test_design_numbers_import_nothing_of_the_project``
   * - N6
     - comments sent the reader to the plan and the reviews
     - low
     - the comments say their reason, or go
     - the before-stop hook's pointer check, a search in review and not a gate
   * - N7
     - five near-copies of one finger row, a second GDS reader, a dead branch and two unused
       rules, and a schematic that stepped backwards at ff_cold
     - medium
     - one row builder, one GDS reader, the branch and the rules gone, and the GDS of every
       cell unchanged (XOR of zero polygons) with the same devices in every schematic. The
       backward step came from the benches' 200 ps time step, not from the line inverters,
       whose lines move by 45 mV at most and whose replacement by ideal sources moved the steps
       by 0.04 mV at most. The benches now step at 100 ps, and the inverters keep their sizes.
     - ``signoff run --only drc,lvs,pex`` passed on all eight cells.
       ``tests/test_time_step.py::test_carry_thresholds_agree_with_a_fifth_of_the_step``
       (one carry of the extracted cell, which took over from the schematic's step from code 0
       to 1), and
       trim_sweep on the schematic at ff_cold in sizing run a01c8f0 with step_min 0.750 mV
   * - N8
     - trim_sweep is 2.7 to 6 times its CPU budget, and CI ran 70 minutes on a slower machine
     - high
     - each cycle stops once it has decided, and trim_sweep searches outward from a predicted
       step, about two cycles a code, checked against the full bracket at three codes a corner.
       pytest runs one worker a core and leaves the comparator's sign-off benches to signoff.
     - ``doc/budget.md`` records the CI run of this change and each bench's CPU seconds

Review of the energy redesign
-----------------------------

A fresh reviewer was given only the locked specification and the written redesign (attempt 1
of ``doc/reports/o_only_redesign.md``) with its schematic, and hunted with small ngspice runs
of its own. Its runs read the kit through ``libs.tech/ngspice/sky130.lib.spice``, while our
benches read ``libs.tech/combined/sky130.lib.spice``, so its figures differ from ours by a few
percent. We repeated each failing case on our benches and give our figures here. The hunts
for the range
at the weakest corner (41.1 mV at fs_hot, 28.7 mV at fs, 1.62 V, -40 C), the pair's headroom
and the delay at ss_hot and sf_cold (1.49 ns at most), monotonic steps at ff_cold and at sf,
1.98 V, 125 C, and the noise (about 0.38 mV rms at fs_hot from the pair and reset kT/C, latch
noise left out) found nothing. None of these faults reaches the design that CI signs off.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - E1
     - the LSB rises with supply and temperature, so the five gate corners miss its peak. At
       sf, 1.98 V, 125 C the step from code 0 to 1 is 1.42 mV, over the 1.2 mV row and outside
       the 0.72 to 1.1 mV window. Over the full grid the LSB spreads 2.8 times, so a smaller
       unit alone would take the range under 25 mV at fs, 1.62 V, -40 C.
     - high
     - none in this change, because the redesign is not laid out and the full grid
       (``make corners-full``) is not built yet. Before the redesign is laid out, its LSB's
       spread over supply and temperature must narrow, for example with part of each bit
       back on the X nodes, whose swing follows the supply rather than the pfets' threshold.
     - ``tests/test_redesign_review.py::test_step_holds_at_slow_n_fast_p_hot_and_high_supply``,
       a listed miss. Re-measured at all 45 points at the sizing runs' step in the six-bit
       study (``doc/reports/sizing_six_bits.md``, the O-only redesign section): 1.409 mV there
       and a spread of 2.32 times.
   * - E2
     - at the gate corners the step row and the window pass with little margin. At ff_cold
       the step from code 0 to 1 is 1.078 mV against the window's 1.1 mV, and the hand LSB
       there is 0.90 mV.
     - medium
     - none on the schematic. The wiring of a layout lowers the LSB (the signed-off design
       went from 1.54 to about 1.0 mV at tt), so the unit is set again on the redesign's
       extracted cell.
     - sizing run 4d729c8, the five-corner table of the redesign. Re-measured at the sizing
       runs' step in the six-bit study: 0.992 mV at ff_cold.
   * - E3
     - the trim step moves more over the drift box than the hand model says. From tt, 1.8 V,
       27 C to 1.62 V, -40 C the LSB falls by 25 %, against 12 % by hand, so the hand drift
       of 1.4 mV on the worst of 20 samples is about half of the trim term alone. A sample
       beyond 8 mV then moves by more than 2 mV. With the schematic's spread of 4.5 mV over
       twelve seeded samples (sizing run 4d729c8), at least one of 20 samples lies there in
       about four draws of five.
     - medium
     - none yet. The drift bench decides the row. The hand sensitivity is a listed miss, and
       the same change as for E1 narrows it.
     - ``tests/test_redesign_review.py::test_hand_sensitivity_change_matches_the_schematic``,
       a listed miss. Re-measured at the sizing runs' step in the six-bit study: the LSB falls
       by 20 %, against 12 % by hand.
   * - E4
     - a supply that settles just before the first evaluation leaves the trim-loaded O node
       low, because one 0.42 um reset pfet charges it with its 63 units. With the supply
       ramped over 9 ns and the first evaluation at 10 ns, at ss_hot and code +63, 1 mV short
       of the threshold, OP starts evaluating at 1.57 V and the first decision flips. In
       steady operation the node settles within about 1 ns, a tenth of the reset phase.
     - low
     - none in the cell, because no row states power-up. The datasheet is to state one full
       reset phase after the supply settles, and the calibration loop discards its first
       decision. Two fingers on the O nodes' reset pfets would also mend it, at a little
       more clock energy.
     - ``tests/test_redesign_review.py::test_first_decision_after_a_late_supply``, a listed
       miss, with its deck in ``tests/cases/energy_review/``

Review of the threshold search
------------------------------

The threshold search of this change (``doc/benches.md``) went to a fresh reviewer, who was given
only the locked specification, that note and the bench templates, and who ran its cases on the
behavioural comparator. It found no fault in the search's own logic. On every behavioural case
it ran, the sweep's thresholds agree with the full bracket to within one resolution, including
non-monotonic codes, a step past 1.2 mV at a major carry, thresholds at the bracket's edge and a
comparator that never decides. Its faults lie in what guards the search and in how figures are
read off the thresholds.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - S1
     - the check against the full bracket at codes 0, 32 and 63 cannot see a wrong search at
       other codes, because the predictions there are good and the search never doubles.
       With the search halving only down to four resolutions, 20 codes are off by up to
       31.8 uV and the check passes. With the bracket's ends left unswapped on an upward
       search, and a 0.5 mV jump at code 20, that code is off by 50.5 uV and the check passes.
     - medium
     - every searched code must end on a bracket of at most one resolution with its low end
       below its high end, or the measure fails. The check at three codes stays, with the
       0.05 mV that the budget issue states, and the per-code rule carries the weight.
     - ``tests/test_benches.py::test_broken_search_fails``, with both bugs as patches in
       ``tests/cases/``
   * - S2
     - step_max was the largest signed step, so a sweep of -1.5 mV steps read -1.485 mV and
       passed the 1.2 mV trim_step row, which is the largest change between adjacent codes.
       trim_monotonic still failed such a cell.
     - medium
     - step_max is now the largest change either way, and step_min the least in the code's
       own direction. The signed-off cell's steps are all positive, so its figures are the same.
     - ``tests/test_benches.py::test_largest_change_is_taken_either_way``
   * - S3
     - each threshold is known to half a resolution, so a step is known to one, and a step
       within 0.02 mV of a limit can read on either side of it. With bit 1 at 2.99 units the
       step from magnitude 3 to 4 rises by 10 uV, and step_min reads -0.005 mV, so a monotonic
       cell fails trim_monotonic. The same holds at the 1.2 mV trim_step limit.
     - medium
     - none yet, as the 0.02 mV resolution is the plan's. The signed-off cell's least step
       (0.33 mV) and largest (1.00 mV) lie 16 and 10 resolutions from their limits in CI run
       910399f. The fix is to find both codes of such a step again at a sixteenth of the
       resolution before taking the step.
     - ``tests/test_benches.py::test_step_just_above_zero_reads_positive``, a listed miss
   * - S4
     - a cycle with no decision puts the threshold at that trial only when trials half a
       resolution or one resolution either side decide each way. A comparator that hangs
       within 15 uV either side of its threshold therefore gets no figure, and one whose band
       is lopsided, 18 uV on one side and 1 uV on the other, is read 17.9 uV off.
     - medium
     - none yet. No bench of CI runs 674d336 and 910399f failed on this rule at any corner. The fix is to
       find both edges of the band by bisection and take its middle, failing only a band wider
       than a stated limit.
     - ``tests/test_benches.py::test_dead_band_of_fifteen_microvolts_is_measured``, a listed
       miss, on the behavioural comparator's dead band
   * - S5
     - the bisection stopped silently at its 17 steps with a bracket wider than asked. At a
       resolution of 1 uV the full bracket ends 1.46 uV wide and the threshold 0.61 uV off.
       At 6 bits and 0.02 mV it is not reached.
     - low
     - a bisection that runs out of steps before its width is a failed measure
     - ``tests/test_benches.py::test_bisection_out_of_steps_fails``
   * - S6
     - the written design differed from the source on the carry (trailing bits, one less than
       the bits flipped), the trend (the last step weighed as much as all before), the P side
       without a mirror, the metastable bracket of up to two resolutions, and the search's
       trials, which carry no sixteenth-resolution offset
     - low
     - ``doc/benches.md`` now says what the source does
     - reading
   * - S7
     - ngspice prints "Too many iterations without convergence" at the first breakpoint of a
       behavioural run, and a transient that a real convergence failure ends early read as no
       decision. On the extracted cell it appears once, at ff_cold, in CI run 910399f, and
       that sweep's figures equal those of CI run 674d336, where it does not appear.
     - low
     - a cycle that ends before its window with no decision, or a timed cycle that ends
       before its window at all, is a failed measure
     - ``tests/test_benches.py::test_broken_search_fails``, with ``transient_ends_early.patch``

Review at the sixth landing
---------------------------

A second machine ran ``.ci/run`` on a clean clone of commit a3f7c92 and probed the energy
redesign's schematic with its trim units on X only, O only and split. P1, P3 and P4 belong to
step 3c of the order of work, the four arrays and their layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - P1
     - the redesign has no trim units on XP and XN (``unit_w_x = 0``), so it is not the
       comparator of the specification, which has arrays on both regeneration nodes and both
       output nodes
     - high
     - four arrays again on the schematic. ``FOUR_ARRAYS`` puts 2^k units of bit k on its side's
       X node and 2^k on its O node, and an array may carry some bits only
       (``low_bits_on_x``). No four-array attempt holds the step and the range over the whole
       grid, so the sizes stay a candidate and the signed-off cell keeps its arrays in CI.
     - ``tests/test_sizing_runs.py::test_chosen_design_has_units_on_all_four_nodes``, and the
       grid runs of the attempts (``doc/reports/sizing_six_bits.md``)
   * - P2
     - the bench runner wrote ngspice's stdout and stderr into one file. On the second machine
       the two streams were cut into each other in the middle of a line (``MP = 27.000000 and
       TNOM``), and two tests of ``tests/test_benches.py`` failed three runs in three.
     - high
     - stdout and stderr go to ``ngspice.out`` and ``ngspice.err``. Figures are read from
       stdout only, error lines from both, and every figure that the deck echoes must be
       printed, and no other. The device table runs ngspice the same way. A stand-in ngspice
       in ``tests/cases/stand_in_ngspice/`` writes a figure in two halves around a flushed
       warning, an error on stderr alone, a garbled, a cut and a stray figure line.
     - ``tests/test_benches.py::test_figure_split_by_a_warning_is_read_whole`` and
       ``::test_error_on_stderr_alone_fails_quoted``;
       ``tests/test_kit_devices.py::test_error_on_stderr_fails``
   * - P3
     - the benches' 100 ps step misjudges thresholds on light nodes, by up to 0.96 mV with O
       units and 14.5 mV with X units against a 20 ps step
     - high
     - every bench lowers ngspice's charge floor from 1e-14 to 1e-18 C, so that the error
       control sees the units' charge, and keeps 100 ps as the largest step. On the extracted
       cell the thresholds then agree with a fifth of the step and the tolerance within
       0.02 mV. The signed-off cell's schematic still moves by more at ss_hot's top codes,
       which is a listed miss, and the sizing runs use a relative tolerance of 1e-4 on their
       light schematics.
     - ``tests/test_time_step.py::test_carry_thresholds_agree_with_a_fifth_of_the_step``, and
       the recorded comparison in ``doc/reports/sizing_six_bits.md``
   * - P4
     - no node has a wiring budget, and the signed-off cell's wiring is most of its energy gap
       (25 to 27 fF on each swing node)
     - medium
     - not built yet, step 3c
     - not built yet
   * - P5
     - the sizes lived in ``sizing/design.py``, so the blocks imported the sizing folder while
       its hand model read the blocks' rows
     - low
     - the sizes are ``inirow_cells/sizes.py`` on the ground floor, and the whole sizing folder
       stands above the blocks
     - ``tests/test_house.py::test_blocks_and_cells_read_no_sizing_module``

Review of the four-array change
-------------------------------

A reviewer worked failing cases by hand on the plan for the four arrays, before its work items
were filed. Every row belongs to step 3c.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - Q1
     - with the LSB spreading 2.8 times over the grid, step and range cannot both be judged at
       the gate corners alone
     - high
     - the gate runs on the grid before energy is compared: largest step at most 1.14 mV and
       range at least 26.3 mV at every point run. No attempt passes it.
     - ``tests/test_grid.py::test_candidate_gate_just_past_each_limit``, and the grid tables
       of ``doc/reports/sizing_six_bits.md``
   * - Q2
     - a global time step short enough to converge would cost 2.5 times or more on every bench
     - high
     - the charge floor puts the short steps where the nodes' charge moves, from the clock
       edge to the decision, and leaves 100 ps elsewhere. Breakpoints every 20 ps cost about
       as much as a global step of a few picoseconds, because ngspice cuts the step after each
       one to a tenth.
     - ``doc/budget.md``, the CI run that lands the floor
   * - Q3
     - the time-step test cannot judge 0.02 mV with thresholds resolved to 0.02 mV
     - medium
     - both thresholds of each comparison are resolved to 0.002 mV, and the fifth divides the
       largest step and the relative tolerance. CI holds one carry of the extracted cell, and
       the full set is a recorded run.
     - ``tests/test_time_step.py::test_fifth_divides_the_step_and_the_tolerance``, and the
       recorded comparison in ``doc/reports/sizing_six_bits.md``
   * - Q4
     - a schematic at 330 fJ lands near 450 fJ once wired, and a unit below 0.42 x 0.15 um
       breaks diff/tap.2
     - medium
     - three attempts, none near 280 fJ. The X arrays' off units and the parts that no array
       changes take more than 280 fJ by hand before any node's own capacitance, so the aim is
       out of reach with four arrays of the smallest unit that can be drawn.
     - the energy table of ``doc/reports/sizing_six_bits.md``
   * - Q5
     - the doubled-LSB fault's catch depends on which units of bit 0 the patch doubles
     - medium
     - the sizing runs' patch doubles every unit of bit 0, on X and on O, and its step is
       simulated at ff_cold. The fault in CI lands with the offset and drift issue.
     - ``tests/test_sizing_runs.py::test_doubled_lsb_doubles_every_bit0_unit``, and the
       doubled-LSB line of ``doc/reports/sizing_six_bits.md``

Review of the four arrays on the schematic
------------------------------------------

A fresh reviewer had the specification and the design only: the six-bit four-array
candidate ``SIX_BIT_FOUR_ARRAYS`` (then named ``FOUR_ARRAYS``), both trim arrangements, the
benches' error control and the sizing runs. It worked each fault at its worst point on the
schematic with the sizing runs' error control, and read the grid runs of attempt 1. Each open
fault has a strict expected failure in ``tests/test_four_array_review.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - F1
     - the candidate's LSB is 1.498 mV at sf, 1.98 V, 125 C, past the 1.2 mV row, and
       1.178 mV at tt, 1.8 V, 125 C, past the 1.14 mV gate
     - high
     - none on these sizes. The LSB peaks hot at the high supply, off the gate corners, and
       the hand equations put it there too (1.377 mV).
     - ``tests/test_four_array_review.py::test_candidate_step_holds_at_slow_n_fast_p_hot_and_high_supply``
   * - F2
     - no node weight mends F1, because the LSB spreads too far for both limits: 1.498 mV
       against a least range of 28.1 mV at fs, 1.62 V, -40 C, a ratio of 0.053 where 1.14 over
       26.3 allows 0.043
     - high
     - none within the levers of this issue. The X units' share of the step moves with the
       X swing over the O swing, which the O-only redesign does not see, so weight on O
       narrows the spread. Attempt 2 tries it and steps further, because its O units are
       four times larger.
     - ``tests/test_four_array_review.py::test_candidate_spread_leaves_room_for_both_limits``
   * - F3
     - the candidate spends 570 fJ at tt and the top code on the schematic, before any
       wiring, against the 400 fJ row and the 280 fJ aim
     - high
     - three attempts recorded in ``doc/reports/sizing_six_bits.md``, with the parts that set
       the floor. The energy row stays open.
     - ``tests/test_four_array_review.py::test_candidate_energy_holds_at_tt``
   * - F4
     - the benches' error control moves the candidate's thresholds at codes 62 and 63 at
       ff_cold by 0.027 to 0.032 mV against a fifth of the step and the tolerance
     - medium
     - the sizing runs use a relative tolerance of 1e-4, which agrees with a fifth there. The
       benches keep 1e-3, because they run on the extracted cell, where it converges, and
       1e-4 would multiply the CPU of every cycle in CI (``doc/reports/sizing_six_bits.md``
       gives the seconds a cycle of each).
     - ``tests/test_four_array_review.py::test_bench_error_control_converged_on_the_candidate``
   * - F5
     - with bit 0 alone on X one X unit steps 1.433 mV at tt, 1.98 V, 125 C and 1.769 mV at
       sf, 1.98 V, 125 C
     - medium
     - none that can be drawn: the unit is the smallest the rules allow, so the X nodes
       would have to be heavier. The fixed ratio is the candidate.
     - ``tests/test_four_array_review.py::test_low_bit_arrangement_step_holds``
   * - F6
     - with bits 0 and 1 on X the carry from 3 to 4 steps 1.11 mV down at tt, 1.98 V, 125 C,
       where one X unit is worth about 1.75 O units against the bound of 4/3
     - medium
     - the arrangement is dropped at these sizes
     - ``tests/test_four_array_review.py::test_two_low_bits_arrangement_is_monotonic``
   * - F7
     - the hand equations of the low-bits arrangement miss the schematic: the X unit's step
       1.95 mV by hand against 1.43 mV, and the carry from 1 to 2 -0.57 mV by hand against
       +0.19 mV, at tt, 1.98 V, 125 C
     - medium
     - not mended yet. The X unit's added charge and r are to be corrected before the carry
       bound chooses j. The fixed-ratio equations stay within 1.04 to 1.22 times the
       schematic's LSB at the points checked.
     - ``tests/test_four_array_review.py::test_hand_low_bit_step_and_carry_match_the_schematic``
   * - F8
     - the grid's gate passed a candidate whose grid had points missing, because it judged
       only the points given
     - medium
     - the gate judges the whole grid, and a point not run or failed stops the candidate
     - ``tests/test_four_array_review.py::test_gate_stops_a_candidate_with_points_not_run``
       and ``tests/test_grid.py::test_a_step_down_or_a_failed_point_stops_the_candidate``

The reviewer found sound the doubled-LSB catch (2.03 mV at fs_hot, the strongest gate corner),
the fixed ratio's monotonic steps (least 0.523 mV, every carry positive at 16 points), the range
row as sized (28.1 mV at the weakest point found), the delay (1.42 ns at ss_hot), the
schematic's symmetry at code 0, and the sizing runs' error control at ff_cold. It did not look
at offset, drift, noise, calibration or the threshold model, the extracted cell, the bottom
code, or the grid points that had not finished.

Review of the seven-bit design
------------------------------

This review had the specification and the design only. That is the seven-bit sizes
``FOUR_ARRAYS`` (pfet units on X, nfet units on O), their schematic without idle dummies, and the
sizing runs of candidate 5. Every case ran on the schematic with the sizing runs' error
control. The calibration loop is not built yet, so we judged it on a numpy model with a fixed seed
(``tests/cases/calibration_noise.py``). It searches the signed code by sign and magnitude, the
sign at code 0 and then the seven magnitude bits from the top. Each bit is a majority of N
comparisons at 0 V with independent Gaussian input noise, and the trim curve is the simulated
thresholds, linear between the codes run. Untrimmed offsets are Gaussian with 3.5 mV sigma.
The runs that are too long for CI come from
``PYTHONPATH=. python3 tests/cases/seven_bit_review_runs.py GROUP`` (groups doubled, carries,
delay, outputs, lsb), which writes its folders and a ``GROUP.json`` under
``build/review_seven_bits/``. Each open fault has a strict expected failure in
``tests/test_seven_bit_review.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - W1
     - the chosen design cannot be drawn, so it has no layout and no extracted netlist, and
       every binding row is judged on the extracted netlist.
       ``TrimmedComparator.of(FOUR_ARRAYS).draw()`` stops with "pfet X arrays are not drawn
       yet"
     - high
     - draw each X array as pfets in its own n-well with a closed n+ ring, and the complement
       inverters beside the control-line drivers. Then the trim sweep and the wired delay run
       on the extracted cell.
     - ``tests/test_seven_bit_review.py::test_chosen_design_draws``
   * - W2
     - the delay row leaves little room for wiring, and the output stage (buffers 0.42/0.84,
       NOR 0.42/0.84) spends it fastest.
       The worst code is -127. At ss, 1.62 V, 125 C it takes 2.350 ns bare and 2.532 ns with
       8 fF on each of XP, XN, OP and ON. With the nodes alone it crosses 3 ns near 28 fF a
       node (2.912 ns at 24 fF, 3.102 ns at 32 fF). With 8 fF a node, more on each of setp,
       setn, OUTP and OUTN gives 2.865 ns at 4 fF, 3.119 ns at 8 fF and 3.745 ns at 20 fF, so
       about 6 fF a net breaks the row.
     - high
     - a wiring budget for the four output nets before drawing, below 6 fF each with the
       nodes at 8 fF, or a stronger buffer and NOR where the floor plan needs more. The energy
       row is out of reach already, so the output stage is the cheaper lever.
     - ``tests/test_seven_bit_review.py::test_delay_holds_with_the_node_budget_and_light_output_wiring``
       (3.126 ns with thresholds to 0.1 mV), and groups delay and outputs
   * - W3
     - a plain binary search ends on the last code before the crossing, so its residual
       reaches one whole step without noise and any noise breaks the calibration row.
       On the model at tt (LSB 0.581 mV) the noiseless residual reaches 0.99999 steps. With
       0.1 mV rms and 63 votes 1.2 % of samples end past one step, and 31 % of 30-sample runs
       hold at least one. With the 0.8 mV that the noise row allows, 15 votes give 16 % of
       samples and 99.4 % of runs.
     - high
     - end the loop with a choice between its code and the next one outward, each judged by
       the share of ones in M comparisons, the share nearer a half winning. With 31 votes and
       M = 255 at 0.8 mV, 0.012 % of samples end past one step, 0.36 % of runs.
     - ``tests/test_seven_bit_review.py::test_loop_holds_the_residual_with_the_noise_row_at_tt``,
       ``::test_loop_holds_the_residual_with_little_noise`` and
       ``::test_loop_with_a_final_choice_holds_at_tt``
   * - W4
     - at the least LSB 0.8 mV rms is 2.2 steps, and majority votes leave the loop more than
       one code from the nearest code too often.
       Least LSB 0.362 mV at ss, 1.62 V, -40 C. On the model the plain loop ends more than one
       code off in 40 % of samples with 1 vote, 8.0 % with 15 and 1.3 % with 63. With the
       final choice of W3 (31 votes, M = 255), 0.77 % of samples still end past one step. The
       calibration row is stated at tt, so no row fails, but a part calibrated cold at the low
       supply does.
     - medium
     - 63 votes and M = 1023 (0.06 % of samples past one step), or a noise figure well below
       0.8 mV wherever calibration runs. The noise of this design is not measured yet.
     - ``tests/test_seven_bit_review.py::test_loop_ends_within_a_code_at_the_least_lsb``, and
       ``build/review_seven_bits/calibration.txt`` from ``python3 tests/cases/calibration_noise.py``
   * - W5
     - with pfet units on X the largest LSB of the grid points run so far is no longer at
       sf_hot but at ff, 1.98 V, 125 C, off the six gate corners.
       LSB 0.857 mV at ff, 1.98 V, 125 C against 0.817 mV at sf_hot. The row holds with
       0.34 mV to spare, but the trim sweep at the gate corners does not see the grid's
       largest step.
     - low
     - none for the rows. The whole-grid run judges this point, and the sizing text should
       name it as the strongest point of the seven-bit design.
     - group lsb (``build/review_seven_bits/lsb.json``), and the sizing run at that point

We found sound the carries and the doubled-LSB catch. Every carry stayed positive and below the
LSB, and the thresholds at a code and at its negative agree to 0.01 mV.

=================================  ========  =============  =============
point                              LSB (mV)  31 to 32 (mV)  63 to 64 (mV)
=================================  ========  =============  =============
sf, 1.98 V, 125 C, positive codes  0.817     0.605          0.526
sf, 1.98 V, 125 C, negative codes  0.800     0.597          0.518
sf, 1.9 V, 100 C                   0.751     0.564          0.484
ss, 1.62 V, -40 C                  0.362     0.277          0.264
=================================  ========  =============  =============

The doubled-LSB patch steps 1.593 mV at sf_hot, 0.39 mV past the row. It would slip at three of
the six gate corners and is caught at the other three, which is enough because one corner
fails the row.

=======  =================
corner   patched step (mV)
=======  =================
sf_hot   1.593
fs_hot   1.568
ss_hot   1.352
tt       1.152
ff_cold  1.057
sf_cold  0.728
=======  =================

The pfet units hold no DC path. An on unit has its source and drain on one line, and an off unit
is reverse biased to its well, so leakage at 125 C only loads the driven lines. This was read
from the netlist, not simulated. The review did not look at noise, offset, drift, the threshold
model, energy beyond reading the sizing run's 759.8 fJ at tt, the complement lines at power-up,
or the extracted cell. The delay bench drives CLK from an ideal source with 50 ps edges, so wiring on
the clock net cannot show in the delay row. We did not run a clock driver.
