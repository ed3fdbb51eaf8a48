=============================
hullpath design review record
=============================

1. Scope
========

This is the project's own record of the findings of the design review of the
architecture, L1 to L5, B1 to B5 and O1 to O5, of one further case, R1,
from a second reading of the plan, of findings W1 and W2 of the review of
the repair work, and of finding T1 of the review of the decoder block work.
Each row gives the failing case, its severity, the fix made to the plan and
the test or run that covers it, with the part of the project that holds
that test.

The figures in the failing cases are the reviewers' own, from small SKY130
ngspice decks of the decode path with lumped wires and no extracted wiring.
None of them was run again for this record. Nothing was simulated for R1, and
its severity is the project's own grading.

The SKY130 kit file, its reader, the leaf cells inv1, inv4, inv16, inv64 and
nand2, and the bitcell with its well tap exist. The SKY130 sign-off
configuration lists the five gates, a tile of each gate over its mirror, the
bitcell tile, the split-supply tile and the chain tile ``nand2_chain`` for
DRC, LVS and extraction. The
sizing tool's ``hullpath shapes``, ``hullpath sweep``, ``hullpath pick`` and
``hullpath predict`` exist with their tests, which cover findings L5 and O5
in full and parts of L1, L2, L3, L4, B2, B4, O1, O2 and O3. The design file of
shape (6,0) on SKY130 is committed.
Where a part of a fix is built, the last column says so. Every part that is
not built stands in the project's pending list.

2. Findings
===========

2.1 Limits and errors
---------------------

The findings on limits, errors and mode changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - L1
     - The pick was screened at nominal supply and temperature only. A path
       with 1.08 ns and 325 ps at ss, 1.8 V and 27 C took 1.56 ns and 489 ps
       at ss, 1.6 V and -40 C, so the least-energy pick would fail the delay
       and rise rows. At 1.6 V the cold end is the slower one.
     - Blocker
     - ``hullpath pick`` screens delay and rise at ss at the low supply and at
       both temperature ends, energy at tt at the high supply, and leakage at
       ff, 125 C and the high supply (architecture, section 3.8 Corners, hull
       and pick).
     - A tool test in which the pick rejects a candidate that passes only at
       nominal. The delay and rise rows.
     - The pick and its test are built. In the test, (6,0) with n = 0 and
       k = 1.5 meets the delay row less the margin at ss, 1.8 V and 27 C and
       misses it at ss, 1.6 V and -40 C. The rows come with the benches.
   * - L2
     - The design file was not tied to the drawn shape. The plan swept only
       16,384 bits, whose r = 6 shape (6,3) has 256 cells on a word line,
       while the layout is shape (6,0) of 2,048 bits with 32 cells. The
       prediction with 512 access gates and the extracted bench with 64 read
       1.31 ns and 0.77 ns at tt with a 4x last stage, 41% apart.
     - Major
     - The design file is picked from shape (6,0) of 2,048 bits, and
       ``hullpath predict`` uses the bench's load (architecture, sections 3.1
       Shapes and 3.8 Corners, hull and pick).
     - The delay_error row. A test that the design file's shape equals the
       drawn array's.
     - The kit file names the drawn array, 64 rows of 32 cells, and
       ``hullpath predict`` refuses a design of any other shape, with tests
       for (5,1) and (7,0). The committed design is (6,0) of 2,048 bits. The
       row comes with the benches, and the test against the drawn bounding
       box with rowdec6.
   * - L3
     - Leakage was never screened, and SG13G2 kept its minimum lengths. With a
       0.15/0.3 um inverter and k = 2, each of the 63 idle lines holds
       19.2 um of off pmos, which leaks 18.1 uA at ff, 125 C and 1.32 V
       against the 10 uA row.
     - Major
     - The tool computes the leakage of every candidate and the pick filters
       on it. The SG13G2 lengths and largest pmos width are set from one
       leakage run (architecture, sections 3.4 Minimum devices, 3.7 Delay and
       energy models and 3.8 Corners, hull and pick).
     - The leakage row on both kits. A tool test that compares the tool's
       leakage with a static run of the full decoder.
     - The tool computes leakage for every candidate, and the pick rejects a
       candidate over the leakage limit less the margin, with a test. The
       comparison with a static run of the full decoder is not built. The
       rows come with the benches and the SG13G2 part.
   * - L4
     - The full bench at c = 3 could not run. Shape (6,3) with real access
       gates on all 64 lines is about 33,800 kit devices, more than the
       24 GB machine holds. One merged gate of 256 x 0.42 um = 107.5 um was
       also wider than the 100 um widest bin of nfet_01v8 that the reviewers
       used.
     - Major
     - The access gates are lumped at the two ends of the word-line pi section
       as kit devices no wider than the widest bin, alike in path and full
       netlists (architecture, section 3.6 Wire model).
     - The r = 6 acceptance on (6,0) in CI and on (6,3) in a committed report.
       A second simulation of 256 real cells against the lumped load on one
       line.
     - The kit file names the combined model set, whose widest bin ends at
       1010 um at every length, and sets ``width_max_um`` to 1000 um. The
       path netlist lumps the access gates at both ends of the word-line pi
       as kit instances with ``m=``, and the netlist tests check the pi
       against a hand calculation at 32 and 256 cells. The runs come with the
       acceptance.
   * - L5
     - A 5 ns energy window cut slow transitions. Candidate (6,3) with n = 1
       and k = 0 crossed VDD/2 3.1 ns after the step and rose over 6.3 ns,
       so its energy read 26% low. At ss, 1.6 V and -40 C it crossed at
       6.1 ns, and a legal candidate became an error.
     - Minor
     - Each run lasts until every node has settled within 1% of VDD, up to
       50 ns of simulated time. A candidate that has not settled by then is
       marked too slow, apart from simulator errors (architecture, section 3.7
       Delay and energy models).
     - A test with a deliberately slow candidate that must be reported too
       slow and not as an error.
     - Covered. The path test ``path-too-slow`` runs a candidate whose word
       line cannot settle and requires the row to read too slow, and the
       sweep tests require a failed run to give an error row.

2.2 Budgets
-----------

The findings on run time, memory and leakage budgets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - B1
     - The r = 6 full bench needed about 51 minutes and 27 GB a run. With 512
       real access gates on each of 64 lines it holds about 33,800 devices,
       and the measured cost grows as about N^1.64.
     - Blocker
     - The lumping of L4, which brings the full bench to about 1,300 devices.
     - The measured time and memory of the full bench in the first acceptance
       report.
     - Not built. Comes with the acceptance.
   * - B2
     - Eight SKY130 runs at once needed about 34 GB. Folded at bitcell pitch
       into fingers of about 0.5 um, a 16x inverter was about 41 devices and
       a word-line driver about 63, so the access bench reached about 5,400
       devices, 2.5 minutes and 4.3 GB a run.
     - Blocker
     - Driver devices are drawn as few wide fingers with the gate along the
       word line. Every SKY130 bench stays under 2,000 kit devices. Parallel
       runs are capped by memory through ``signoff run -j`` and the tool's
       worker count (architecture, sections 3.9 ngspice runs, 5.1 Leaf cells
       and 10 Budgets).
     - The device count and peak memory of one access run, measured and
       reported when the bench lands.
     - The leaf cells are drawn this way, and inv16 is 8 devices. The
       word-line drivers of k = 0, 1, 1.5 and 2 are 6, 10, 16 and 46
       devices, and the picked k = 1.5 driver beside three rows of 32
       bitcells is 624. The sweep's worker count is capped by the kit's
       memory figure per run, 800 MB after a measured peak of 748 MB for the
       largest path netlist. The measured access run comes with the benches.
   * - B3
     - CI on SKY130 alone came to about 69 minutes at 2 minutes a run. It held
       54 sign-off runs, 36 fault runs, 48 acceptance runs and RC extraction of
       the whole assembly of about 16,500 transistors.
     - Blocker
     - The 20 mismatch samples run once, at tt, the low supply and -40 C.
       Benches stay under 2,000 devices, about 30 s a run. The assembly is
       extracted with capacitance only, since no bench simulates it
       (architecture, sections 6.3 Corners and rows and 10 Budgets).
     - The CI time table, measured by part on each landing that adds runs.
     - The table exists with the times of the leaf cells' layout, tests and
       sign-off and the peak memory of one run of an extracted inv16. It
       grows with each part that adds simulation runs. ``rowdec6`` is
       1,244 devices and is extracted with resistance, and
       ``rowdec6_array``, 13,532 devices, with capacitance only.
   * - B4
     - No single SKY130 pmos length met both delay and leakage. About 1,189
       minimum pmos widths are off with the address held. At L = 0.18 um
       they leak 12.0 uA, over the row. At L = 0.25 um throughout, the path
       takes 1.61 to 1.68 ns at ss, 1.6 V and -40 C, over 1.5 ns.
     - Major
     - The kit file sets the length per role, starting from 0.25 um on the
       word-line stage pmos and 0.18 um on every other pmos, which gave about
       1.16 ns, 208 ps and 1.9 uA in the reviewer's deck. The pick screens at
       the worst conditions as in L1 (architecture, section 3.4 Minimum
       devices).
     - The delay and leakage rows.
     - The kit file holds 0.25 um for the word-line stage pmos, 0.18 um for
       other pmos and 0.15 um for nmos, and the leaf cells take their pmos
       length by role. The pick report of SKY130 lists the screens of six
       length settings, and these lengths were kept from them. The rows come
       with the benches.
   * - B5
     - SG13G2 leakage rules out k = 2 and caps the pmos width. At L = 0.13 um
       a 0.3/0.6 um inverter leaks 11.4 uA. With k = 2 about 4,480 minimum
       pmos widths are off, 10.1 uA from the pmos alone even at 0.15 um.
     - Major
     - As L3, with the largest pmos width and the lengths set in the SG13G2
       kit file from one leakage run.
     - The SG13G2 leakage row. The pick's leakage screen.
     - The pick's leakage screen is built. The rest comes with the SG13G2
       part.

2.3 Ordinary operation
----------------------

The findings on ordinary operation are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - O1
     - No pmos length passed delay and leakage for every candidate, and the
       sweep could not tell. In the whole r = 6 decoder with 32-cell lines,
       no candidate met 1.5 ns at ss, 1.6 V and -40 C with L = 0.25 um, and
       (1,1.5) took 1.73 ns there while the sweep saw 1.26 ns at ss, 1.8 V
       and 27 C. At L = 0.18 um, (1.5,1.5) met delay at 1.10 ns and leakage
       at 7.6 uA, but k = 2 leaked 15 to 17 uA. With the delay row failing on
       the clean design, kchain_1x could not turn a passing row into a
       failing one.
     - Blocker
     - The screens of L1 and L3, with lengths per role as in B4 chosen from
       those screens (architecture, sections 3.4 Minimum devices and 3.8
       Corners, hull and pick).
     - The pick report, which lists every length tried with its screened
       delay and leakage. The delay and leakage rows.
     - The pick report of SKY130 is built. With the kit's lengths four
       candidates of (6,0) pass every screen, and the pick is n = 1, k = 1.5.
       The rows come with the benches.
   * - O2
     - The tool sized a 256-cell line while the layout has 32 cells. For
       (1.5,1.5) at L = 0.18 um the 256-cell line gave 1.44 ns and an 862 ps
       rise at ss, 1.6 V and -40 C, against 1.10 ns and 100 ps with 32 cells,
       so the delay_error row would miss by 31 to 39%.
     - Major
     - As L2. The design file also records the shape and the cells per word
       line, and ``hullpath predict`` reads them.
     - As L2.
     - As L2. The design file records the shape and 32 cells per word line,
       and ``hullpath predict`` simulates with them.
   * - O3
     - The full bench was too slow, and the merge rule could not be built. A
       full decoder of 1,598 devices took 3.4 minutes for a 4 ns transient at
       a 2 ps step, one of 3,934 devices 17 minutes, and one of 5,438 devices
       did not finish its operating point in 28 minutes, so 48 full-bench runs
       put CI far past 60 minutes. No SKY130 bin held a single wide gate
       (pfet_01v8 at L = 0.25 um ended at 7 um), ``nf`` stopped with a fatal
       model error and the kit's ``mult`` was ignored. ``m=64`` on the kit
       instance matched 64 repeated instances exactly.
     - Major
     - Identical loads are merged with ``m=`` on kit device instances,
       checked once per kit against repeated instances. A device above the
       widest bin is split into instances. CI runs three full-bench
       candidates at three corners and a committed report holds all 16
       (architecture, sections 3.5 Path netlist, 3.6 Wire model and
       4 Verification of the model).
     - The ``m=`` test. The acceptance in CI and its report.
     - The path test ``path-m64`` finds ``m=64`` on a kit instance equal to
       64 instances within 0.5%. The path netlist splits a device into
       islands no wider than the finger limit or the widest bin, which a
       netlist test checks with a narrowed bin. The runs come with the
       acceptance.
   * - O4
     - The strap_open fault could not fail. With continuous poly under the
       strap, a cut strap leaves the word line one net, so LVS sees nothing.
       The added 1 kOhm of poly on a quiet line moved no unselected line by
       more than 34 uV against a 180 mV limit. A fault entry also names only
       one check.
     - Major
     - Each cell's poly word line is contacted to the metal strap and not
       joined to the next cell's poly, so the strap alone joins the line and
       a cut splits it. The fault names ``lvs`` (architecture, sections 5.1
       Leaf cells and 6.4 Faults).
     - The strap_open fault entry.
     - Covered. The bitcell's poly word line is contacted to the metal1
       strap in the middle of the cell and stops 0.865 um inside both side
       edges, and the bitcell's own strap now stops 0.07 um short of them.
       ``row32`` draws one strap over its 32 cells. The fault
       ``strap_open`` cuts it between two cells of a group, Magic's DRC
       passes the cut, and sign-off's LVS of row32 and of ``driver_row``
       catches it.
   * - O5
     - The 4, 2, 1 weight check did not match the tool's own structure. The
       plan's r = 4 decoder of a 3-bit and a 1-bit predecoder has rising
       counts of 4, 1, 1, 2, 2, 1 and 1 per gate stage, so a 4, 2, 1 test
       would fail or test a structure never built.
     - Minor
     - The enumerator takes any gate structure. The source method's two
       2-to-4 predecoders give 4, 2 and 1, and the r = 6 decoder gives 6, 2,
       2, 2, 2, 1 and 1 (architecture, section 3.7 Delay and energy models).
     - Both enumeration tests.
     - Covered. The logic tests check 4, 2 and 1 on the source method's
       decoder and 6, 2, 2, 2, 2, 1 and 1 on the r = 6 decoder.

2.4 Second review
-----------------

The case from the second reading of the plan is listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - R1
     - No check shows that each address selects its own word line. If the
       rowdec6 schematic and the tiling script both swapped the two predecode
       groups, address 1 would raise word line 8 and LVS would stay clean,
       because both views agree. The access and leak benches apply only
       addresses 0 and 63, so every row of the specification would pass. A
       driver on lines 1 to 62 that never asserts would pass as well, and
       line 63 is not part of the glitch figure.
     - Major
     - A decode test applies all 64 addresses to the LVS schematic of
       rowdec6, at switch level or in ngspice without array rows, and
       requires the addressed word line high and the other 63 low. LVS ties
       the drawn decoder to that schematic.
     - The decode test.
     - Not built. Comes with rowdec6.

2.5 Review of the repair
------------------------

The findings of the review of the cell repair, calibration and driver work
that this record covers so far are listed below. Findings W3, W4 and W5 of
that review concern the acceptance, the calibration and the driver work and
are not yet recorded here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - W1
     - Bitcell margins held as goals made sign-off fail. ``signoff`` runs a
       bench only when a specification row uses it, so a bench read only by
       a goal is not run, and the goal reports that no figure was measured.
       Adding sf and fs as corners would instead hold every locked row at
       them, from 12 to 20 access points.
     - Major
     - The margins are the project's own specification rows with a minimum
       and a written reason, on a command bench of the bitcell tile that
       runs its own sf and fs, temperature, supply and split-supply points.
       The rows carry ``corners = ["tt"]`` with a reason, and no corner is
       added.
     - The bitcell rows in ``signoff run``.
     - Covered. ``benches/sky130/bitcell.tcl`` is a command bench of
       ``bitcell_tile`` that runs its own 16 points. The rows
       ``read_margin`` and ``write_trip`` hold it with minima of 147 mV and
       0.211 V and ``corners = ["tt"]``, and no corner was added. The bitcell
       report gives the points, the minima's reason and the figures.
   * - W2
     - Abutting the driver to the row at the same rails shorted VDD to VDDA.
       The gate, well-tap and bitcell cells all draw full-width metal1 rails
       at the same heights and an nwell band from y = 1.36 to 2.72 um, so a
       plain abutment joins the decoder supply to the array's in metal and
       through the well.
     - Major
     - The driver shares VSS with the row. Its VDD rail and nwell stop at
       least the nwell spacing before the row, and the row's own taps tie
       its well to VDDA (architecture, section 5.1 Leaf cells). An abutment
       tile shows the split.
     - LVS of the abutment tile, and of ``rowdec6_array`` with a VDDA pin.
     - The tile ``split_tile`` holds two mirrored rows of inv16 beside a
       well tap and a bitcell, and ``driver_row`` three rows of the picked
       word-line driver beside ``row32``, the middle row mirrored. In both
       the rows share VSS, and the driver's VDD rail and nwell stop 1.27 um
       before the row's leading tap, whose nwell and rail carry VDDA.
       Sign-off's DRC and LVS pass both against schematics with VDD and VDDA
       apart. ``rowdec6_array`` holds ``rowdec6`` beside 64 rows of
       ``row32``, with VDDA joined by a metal2 strap past the rows' closing
       taps, and passes DRC and LVS with VDD and VDDA as separate ports.

2.6 Review of the decoder block work
------------------------------------

The finding of the review of the decoder block work that this record covers
so far is listed below. Findings T2 to T5 of that review concern the wire
corners, the CI budget, the step study and the glitch figure, and are not
yet recorded here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - T1
     - The NAND2 repair was ordered after the cells that need it. The NAND2's
       B pad (x 3.395 to 3.685 um) lay to the right of its output strap
       (x 2.93 to 3.21 um) in a 3.78 um cell, so the output could not reach
       the next gate's input in metal1 at input level. The obvious wire
       joined B to the output and passed DRC.
     - Major
     - The NAND2 is redrawn before the word-line driver and the predecoder,
       with B's spine between its two device pairs and the output at the
       right edge. The driver grows from a wired chain tile.
     - LVS of the wired chain tile.
     - Covered. ``nand2`` now puts B's spine between its pairs and is
       3.57 um wide. ``nand2_chain`` abuts it to inv1, inv4 and inv16,
       wired output to input at bus level, over its mirror, and sign-off
       matches its 32 devices and 8 ports against a schematic that joins
       each output to the next input and B to its own pin only. The fault
       ``nand2_input_joined`` draws the bar from B to the output, which
       Magic's DRC passes, and sign-off's LVS of the tile catches it. The
       layout tests require every gate's output to be the last metal at bus
       level.

3. Parts
========

The parts named in the last column are listed below with their state.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Part
     - Contents
     - State
   * - Kit and leaf cells
     - SKY130 kit file, kit reader, inv1, inv4, inv16, inv64 and nand2 in
       layout and schematic, with a tile of each gate over its mirror and
       the chain tile of a NAND2 wired to inv1, inv4 and inv16
     - Built
   * - Bitcell
     - 6T bitcell, well tap, the signed-off 2 x 2 bitcell tile, the
       split-supply tile and the bitcell bench with its margin rows
     - Built
   * - Sizing tool
     - ``hullpath shapes`` and ``hullpath sweep`` with shapes, decode logic,
       class enumerator, path netlists with ``m=`` merging and device
       splitting, the ngspice runner with its 50 ns cap, energy, leakage, the
       hull and its plot
     - Built
   * - Pick
     - ``hullpath pick`` with its screens, the design file of shape (6,0),
       ``hullpath predict`` and the pick report
     - Built for SKY130
   * - Acceptance
     - ``hullpath verify`` and its reports
     - Not built
   * - Decoder layout
     - predec3to8, wldrv, row32, rowdec6 and rowdec6_array
     - wldrv and predec3to8 are built for every chain value, and row32,
       the tile of the picked driver beside row32, rowdec6 and rowdec6_array
       are built. rowdec6 misses the stretch row on area.
   * - Benches
     - access and leak benches with the specification rows
     - Not built. The bench of the word-line drivers on their extracted
       cells is built and runs in CI.
   * - Faults
     - kchain_1x, strap_open, source_coupled and poly_diff_space, and the
       project's own nand2_input_joined
     - poly_diff_space is built on nand2 and caught by the sign-off DRC,
       nand2_input_joined on nand2_chain and caught by its LVS, and
       strap_open on row32 and caught by LVS. kchain_1x and source_coupled
       are not built.
   * - Wire calibration
     - per-length wire values from drawn test wires
     - Not built
   * - SG13G2
     - kit file, cells, layout, benches, faults and own rule script
     - Not built
   * - CI time table
     - measured CI time by part and check, with the peak memory of one run
     - Built for the leaf cells
   * - Datasheet
     - the decoder datasheet
     - Not built

4. Specification
================

No fix eased a requirement, and every limit stands as written in the locked
limits files. The mismatch row runs its 20 samples at one point, tt at the
low supply and -40 C, as the locked limits file sets it.
