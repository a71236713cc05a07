# Layout of the trimmed comparator

![trimmed_comparator](trimmed_comparator.png)

`trimmed_comparator` is placed by `inirow_cells/blocks/comparator_layout.py` from the rows of
fingers that its design object makes, and the schematic is written from the same rows, so a
size lives in `inirow_cells/sizes.py` only. Each schematic instance carries the area and
perimeter of the diffusion beside its gate as drawn, a strip shared by two gates split between
them. The picture is made by `make picture` from the GDS.

Magic's extraction writes the same values for most devices, but a device whose source and drain
are one net gets that net's whole diffusion on one terminal besides the halves of the others. On
the extracted netlist the tail carries 13.19 um2 of n+ diffusion against 7.02 um2 drawn, the
control line cp[5] 17.80 against 11.79 um2 and VSS 31.79 against 19.19 um2, while XP, XN, OP, ON,
the set lines and the outputs carry what is drawn. The tail and the control lines are driven
nodes, so the extra junction capacitance moves little, and we leave it as extracted.

## Floorplan

The core sits on the cell's vertical centre line. Its nfets are below, in a p+ ring: the tail
switch with the output buffers and the SR latch's nfets, then the input pair as one cc_pair row,
then the latch nfets. Its pfets are above, in an n-well with an n+ ring: the latch pfets, then the
reset switches with the buffers' and the SR latch's pfets. The P side's trim bank is placed on the
left of the core and the N side's on the right, as its mirror image. A bank holds the O array next
to the core, the six control lines, and the X array outside, in one p+ ring with the control-line
inverters' nfets below the arrays. The inverters' pfets sit under the bank in an n-well of their
own.

Every net is joined by vertical met2 trunks, one x a net, and one horizontal met3 rail
(`inirow_cells/draw/route.py` and `inirow_cells/draw/wire.py`). A pin is a met1 bus or gate bar
of a row. The router refuses two nets whose trunks or rails come closer than their pitch before
anything is written, and DRC and LVS judge the rest.

## Trim arrays

A unit is one nfet finger whose gate is the node and whose source and drain sit on its bit's
control line. Each array holds the 63 units of one node in a grid of 7 rows and 9 columns
(`moscap_array.py`).
Bit 0 is the centre unit, and every other bit takes pairs of places that mirror each other
through the centre, so each bit's centroid is the array's centre. A pair of mirrored rows is
filled with the largest bit left, and what it leaves over with whole smaller bits, so a row holds
one or two bits. The centre row is b3 b3 b3 b3 b0 b3 b3 b3 b3, for example.

A row is one diffusion. A dummy finger with its gate on VSS closes each end, and an isolating
finger, gate on VSS too, stands where one bit's units meet another's. Rows are padded with
dummies to one length, and a full dummy row closes each column end. Neighbouring rows face each
other and share their gate bars. The control lines run in the channel between a bank's two
arrays and reach each row on its own bus, so no line runs over another bit's units.

| array | units | dummy and isolating fingers | area of the rows (um2) |
|---|---|---|---|
| one node of the comparator (0.42 x 0.20 um units) | 63 | 54 | 113 |

The sign-off cell `moscap_array` (0.42 x 0.30 um units, with its lines and ring) takes 237 um2,
against 290 um2 for the earlier array without dummies.

## Sizes revised on the extracted cell

The first sizes were chosen on the schematic by the sizing study at commit d5217ca. Its report
was in `doc/sizing.md` at that commit, and the four-array study that followed is kept in `doc/reports/sizing_six_bits.md`. The extracted cell added about 25 fF of wiring to each of XP, XN, OP and ON (table below), and its figures moved far.
With the first sizes, in an extracted run of the uncommitted tree before commit f0fc557 (not
kept), the LSB at fs_hot was 0.57 mV, below the 0.72 to 1.1 mV window of finding L3, and the
delay at ss_hot was 4.3 ns. trim_ends at ss_hot and sf_cold got no decision within 7 ns close to
the threshold. We then changed one part at a time in scratch runs of `signoff sim` on the
extracted cell (not kept).

| part | first | signed off | why |
|---|---|---|---|
| trim unit | 0.42 x 0.15 um | 0.42 x 0.20 um | the wiring halved the step, and at 0.30 um the LSB at fs_hot read 1.49 mV, past 1.2 mV |
| tail | 1 x 1.5/0.15 um | 4 x 1.5/0.15 um | the X nodes carry 25 fF more, and two tail fingers took 0.9 ns off the delay at ss_hot, four another 0.5 ns |
| latch nfets | 2 x 1.0/0.3 um | 4 x 1.0/0.15 um | at sf_cold the latch hung at about 0.6 V for over 10 ns within 20 uV of the threshold |
| latch pfets | 2 x 1.0/0.3 um | 2 x 1.0/0.15 um | as above, and with four pfet fingers it still hung |
| output buffers, n and p | 0.42 and 0.84 um | 0.84 and 1.68 um | at ss_hot the SR latch took 1.7 ns of the 2.9 ns decision |
| SR latch NOR gates, n and p | 0.42 and 0.84 um | 1.0 and 2.0 um | as above |

The latch devices keep their gate area for nfets (0.6 um2 a side) and halve it for pfets, so the
Pelgrom offset of the pfets grows by about 1.4 times (issue 4 measures the offset spread).

## Rows on the extracted cell

CI run 9f4a02a is `.ci/run` on a clean clone of commit 9f4a02a with an empty HOME, the first with
the benches at 100 ps (`doc/budget.md` says how it was run). signoff ran the four benches on the
netlist it extracted from the layout, which is the layout of CI run 789d555.

| corner | step_max (mV) | step_min (mV) | LSB (mV) | range (mV) | delay (ns) | energy (fJ) |
|---|---|---|---|---|---|---|
| tt | 0.957 | 0.509 | 0.930 | 45.34 | | 1,093 |
| ss_hot | 1.004 | 0.546 | 0.982 | 48.00 | 2.210 | |
| ff_cold | 0.893 | 0.480 | 0.866 | 42.01 | | |
| sf_cold | 0.978 | 0.334 | 0.917 | 43.05 | | |
| fs_hot | 0.988 | 0.607 | 0.986 | 48.50 | | |

trim_step (at most 1.2 mV), trim_monotonic (at least 0 mV), trim_range (at least 25 mV) and
delay (at most 3 ns) are met. Against CI run 789d555 at 200 ps, no step moved by more than 0.02
mV, no range by more than 0.04 mV, and the delay by 0.004 ns. The LSB at fs_hot, the strongest
corner, is inside the 0.72 to 1.1 mV window of finding L3, so a doubled bit 0 would step by
about 2 mV there. Energy is not met, at 1,093 fJ against 400 fJ. `doc/reports/energy_anatomy.md`
splits it by part, and the X nodes with their arrays and wiring take about half of it. The row
stays on `signoff/pending` with its figure.

These runs had five gate corners. The locked limits have since added sf_hot (sf, 1.98 V, 125 C),
where the step peaks, and there the same cell misses trim_step. `signoff sim` of trim_sweep on
the extracted cell of commit 3ba4a59, one corner a run, reads:

| corner | step_max (mV) | step_min (mV) | LSB (mV) |
|---|---|---|---|
| tt | 0.964 | 0.504 | 0.939 |
| ss_hot | 0.996 | 0.547 | 0.996 |
| ff_cold | 0.888 | 0.475 | 0.867 |
| sf_cold | 0.992 | 0.324 | 0.907 |
| fs_hot | 0.986 | 0.611 | 0.981 |
| sf_hot | 1.393 | 0.692 | 1.355 |

The largest step at sf_hot is from code 1 to 2. trim_monotonic holds there, and so does trim_range
at 64.91 mV from trim_ends. trim_step stays on the pending list with its figure. The five other gate
corners hold it, but the step also exceeds 1.2 mV between them, at sf, 1.62 V and 1.8 V, 125 C and
at ff, 1.98 V, 125 C. The LSB at sf_hot lies above the 0.72 to 1.1 mV window of finding L3, so
sf_hot, not fs_hot, is now the strongest gate corner, and a doubled bit 0 can no longer be told from
the cell by this row.

## Control-line drivers

Each control line is driven by an inverter from its trim pin. Both devices of bit k's inverter
have `driver_fingers(k)` fingers of 0.42/0.15 um, one for every four units of the bit, so bits 0
to 2 get one finger, bit 3 two, bit 4 four and bit 5 eight. A high trim bit pulls the line to 0
and turns its units on, and a low bit holds the line at VDD.

When the X and O nodes fall in evaluation, the units push charge into their lines, and a line
that moves changes the load it trims. In 2 ps transients of the schematic at ff_cold, an on line
moved by at most 35 mV and an off line dipped by at most 45 mV, while the X nodes swing by about
1.9 V. We then replaced the twelve inverters with ideal sources. At a 50 ps step, the steps of
codes -8 to 8 at ff_cold, and of codes 28 to 36 (the 31 to 32 carry) at ff_cold and sf_cold,
moved by at most 0.04 mV. These were scratch runs at commit e019dc2 (not kept). The inverters
hold their lines well, and their sizes stay.

The negative step came from the benches' time step instead, 200 ps then. ff_cold is the fastest
corner, and the schematic carries no wiring, so its X nodes fall in about 0.4 ns. ngspice then
took about six time points between the X nodes' fall and the latch's decision, and close to the
threshold the decision could come out on the wrong side. At code 0 and +0.4 mV, for example, the
schematic decided OUTN at 200 ps and OUTP at 50 ps. Over the whole sweep at ff_cold the
thresholds moved by up to 0.97 mV between 200 ps and 50 ps, while over codes -8 to 8 a 50 ps and
a 20 ps step agreed within 0.05 mV. The extracted cell is slower and takes about 22 time points
there. At ff_cold its thresholds of codes -8 to 8 agree within 0.06 mV at 200 ps and 50 ps, so
the rows signed off on it stood.

The benches now step at 100 ps. A faster redesign would have met the same fault on the extracted
cell, and at this step the schematic agrees with the 50 ps runs within 0.02 mV.
`tests/test_time_step.py::test_bench_time_step_resolves_the_fastest_decision` holds the step from
code 0 to 1 at ff_cold against a step a fifth as long.

The table holds `signoff sim` runs of trim_sweep on the schematic and on the extracted cell at
commit e019dc2, a clean tree, whose layout and schematic are unchanged since. The 50 ps runs used a
scratch copy of the configuration whose trim_sweep deck was rendered with `t_step` at 50 ps (not
kept). The 100 ps column comes from the same deck rendered at 100 ps, run on the schematic outside
signoff.

| corner | schematic at 200 ps, step_min (mV) | step_max (mV) | at 100 ps, step_min (mV) | step_max (mV) | at 50 ps, step_min (mV) | step_max (mV) | extracted at 50 ps, step_min (mV) | step_max (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.818 | 1.545 | 0.818 | 1.538 | 0.807 | 1.535 | 0.499 | 0.956 |
| ss_hot | 0.850 | 1.608 | 0.840 | 1.595 | 0.839 | 1.595 | 0.548 | 0.993 |
| ff_cold | -0.456 | 3.025 | 0.750 | 1.457 | 0.750 | 1.452 | 0.473 | 0.890 |
| sf_cold | 0.785 | 1.500 | 0.764 | 1.457 | 0.761 | 1.463 | 0.325 | 0.988 |
| fs_hot | 0.838 | 1.658 | 0.848 | 1.641 | 0.862 | 1.643 | 0.618 | 0.986 |

At 200 ps the schematic's one negative step was from code 0 to 1 at ff_cold. At 100 ps and at
50 ps it is monotonic at all five corners. Its step_max is the step next to code 0 and lies above
the 1.2 mV row at every corner, because its nodes lack the wiring of the extracted cell. That row
is judged on the extracted cell.

On the extracted cell the 50 ps figures lie within 0.012 mV of those of CI run 789d555 above,
whose layout has the same geometry as commit e019dc2. A 200 ps run at e019dc2 repeated that CI
run's figures. The 50 ps sweep took 3,739 s over the five corners against 2,536 s at 200 ps, with
three runs at a time. At 100 ps on the schematic a clock cycle took as long as at 200 ps, 0.70
to 0.91 s, and fewer cycles fell back to the full bracket.

## Wiring and the offset it adds

`make layout-offset` sums the extracted capacitors on each node and finds the threshold at code
0 on both netlists. Its run 789d555 (`doc/reports/layout_offset.md`) gives:

| node | wiring (fF) | mirror node | wiring (fF) |
|---|---|---|---|
| xp | 25.28 | xn | 25.21 |
| op | 26.46 | on | 27.05 |

The layout adds a systematic offset of -1.18 mV at tt. The middle of the trim range moves by
-0.96 mV, a second estimate that agrees. It is about one LSB and is trimmed out with the rest of
the offset. OP and ON differ by 0.6 fF because the cross-coupled nets take rails at two heights
and the router picks their trunks one net at a time. Exact mirror routing of these two nets is
not built.

## Area

The cell is 56.96 x 25.68 um, 1,463 um2 against the 800 um2 stretch row, so 663 um2 (83 %)
over. `python3 -m inirow_cells.blocks.comparator` prints the regions:

| region | um2 |
|---|---|
| the four arrays' rows | 452 |
| the rest of the two banks' p+ rings (control lines, inverter nfets, node lines, rings) | 346 |
| the two inverter n-wells | 106 |
| core nfets and pfets, with their rings | 303 |
| space between the regions | 256 |

The arrays take the most. A unit row of 0.42 um diffusion needs 1.88 um of pitch for its bus and
gate bars, and 54 of an array's 117 fingers are dummies or isolating fingers.

## Faults

Each fault is a patch to the generator, so the layout and the schematic change together, and
signoff simulates the row it names on the extracted netlist of the patched cell. In CI run
789d555 both were caught, by a failed measure and not by a simulator error.

| fault | row | how it fails |
|---|---|---|
| input_device_half_fingers | trim_range | INP's device keeps 4 of its 8 fingers. The threshold lies beyond +95.6 mV at every corner, both ends of the full bracket decide alike, and trim_ends prints no range. |
| tail_gate_open | delay | The tail switch's gate is a net of its own, joined to nothing. The comparator decides at neither end of the full bracket at codes -63, 0 and 63, so the delay bench's timing measures find no output edge and it prints no decision_ns. |

guard_ring_segment_deleted leaves out the top side of every ring, and `make check-guard-ring`
finds all 14 rings open, 6 of them the comparator's.
