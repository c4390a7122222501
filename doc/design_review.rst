Design review
=============

The design review of the architecture plan found ten failing cases, and each fix is now in the plan. The table below keeps, for each case, the fix and the test or run that covers it. Most of the library is not built yet. Where the covering part is missing, the table names the row of the pending list that stays open until it is built. Rows 11 to 13 are three cases from a second review, for parts not built yet. That review gave no severity, so we rated these three by the harm of a miss. Rows 14 to 18 come from the review of the plan's changes after the first three cells landed. Row 19 is a miss of our own checker, found by planting faults in copies of the built layouts, and we rated it the same way. Rows 20 to 22 are our own findings from the Metal2 router and the first double-height cell, and rows 23 and 24 from cells written for a probe with unequal finger widths and longer gates, rated the same way. Rows 25 to 27 come from the review of the plan's changes after the four central cells were drawn, and rows 28 to 31 from the review of the routed slice before it was built.

Thesis below means "A 16X16 Basic-Cell High Speed Silicon Germanium Field Programmable Gate Array".

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Our Liberty passed as ADDITIONAL_LIBS never reaches Yosys or OpenROAD on the ihp-sg13g2 platform, so a block with ib_ao2222_2 stops or is flattened into kit gates.
     - high
     - Our Liberty goes in ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, and the block flow fails when the synthesised netlist lacks any of our row cells.
     - Not built yet. The rows ``ibcells:routed``, ``open:block:x2_input_path`` and ``open:block:demonstrator`` stay open until it is.
   * - 2
     - A configuration with only the fast and 150 C corners is refused, so those two Liberty files would never be simulated again.
     - high
     - The qualification configuration names all four corners and includes its locked limits.
     - ``signoff validate`` was run on both configurations and passes. ``make corners`` characterises the fast and 150 C corners into build/qualification and runs the qualification configuration. Its liberty and arcs checks passed on the four files of commit fa166b1, with the fast and 150 C ones written by its characteriser on 5 x 5 tables.
   * - 3
     - Characterisation takes 27 to 42 min on two cores at 6,860 grid runs and about 1,650 side-state runs per corner, against a budget of 15 to 20 min.
     - high
     - Both edges go in one transient with a window sized from each point, and the grid (7 x 7, 5 x 5 or 4 x 4 of the kit's indices) is chosen from a measured two-core CI time under 45 min.
     - Not built yet. The rows ``open:liberty:typ_1p20V_27C`` and ``open:liberty:slow_1p08V_125C`` stay open until it is, and the grid is chosen then from the README's budget table.
   * - 4
     - The CI total left out the second routed block, the fault copies and the side-state search of ``signoff``, up to 95 min in the worst case.
     - high
     - Every stage and fault copy is budgeted and measured. A fault rebuilds only its one cell, and CI runs one whole ``signoff run`` on a configuration that grows in the order of the specification.
     - The README's budget table, measured on a clean clone under ``taskset -c 0,1``, with the fault copy of ib_aoi222_1. Characterisation and the routed blocks join it when they are built.
   * - 5
     - A first routed block of ib_ao2222_2 alone leaves the other three central cells untried in OpenROAD and in routed DRC and LVS.
     - medium
     - The first routed block is the X2 input path of the demonstrator, in which all four central cells have a real role.
     - Not built yet. The rows ``ibcells:routed`` and ``open:block:x2_input_path`` stay open until it is.
   * - 6
     - A deleted spacing constraint need not change the layout, and the fault then changes nothing.
     - medium
     - The router has no objective and stops at its first legal routing, which one worker and a fixed seed make deterministic. A test generates the chosen cell with and without the router's M1.b group and demands that the layouts differ, that the checker finds M1.b broken and nothing else, so that no two nets are shorted. One fault entry builds that cell's layout for drc, and a second runs the checker, which must name the rule.
     - tests/test_spacing_fault.py on ib_aoi222_1, and the [[fault]] entries ``metal1_spacing_deleted_drc`` and ``metal1_spacing_deleted_checker`` in signoff/ibcells.toml.
   * - 7
     - Committed fast and 150 C Liberty files go stale after a layout change, and naming them as rebuilt views would fail every landing.
     - medium
     - ``make corners`` writes them under build/, which is not committed, and a datasheet figure taken from them names that run.
     - Git ignores build/. The run by ``make corners`` is not built yet, under ``open:liberty:fast_1p32V_m40C`` and ``open:liberty:slow_1p08V_150C``.
   * - 8
     - One stage against two stages cannot be compared for the wide NAND and NOR, because two inverting stages give the complement.
     - medium
     - One stage is compared against three (nand4, nor2 and inverter for NAND8, nor4, nand2 and inverter for NOR8), with both areas and delays in the datasheet.
     - Not built yet. The rows ``open:datasheets``, ``open:cell:ib_nand8_2``, ``open:cell:ib_nor6_1`` and ``open:cell:ib_nor8_2`` stay open until it is.
   * - 9
     - The abutment check judges at most 500 junctions in a normal run, and ten single-height cells with three kit cells in four flips make 640.
     - low
     - The plan states that a normal run covers at most 500 junctions and a release run every pair.
     - The release run, ``signoff run --release``, which can pass only once the pending list is empty.
   * - 10
     - A 0.16 um Metal1 wire on the y = 3.36 um track ends 0.12 um from the VDD rail, where M1.b needs 0.18 um.
     - low
     - The template document lists the usable y tracks. Our grid uses j = 2 to 6, because the track y = 0.48 um also lies within M1.b of the VSS rail.
     - The generator has no grid row on y = 3.36 um. The checker and the drc check of ``signoff run`` pass on ib_nand6_1 and ib_aoi222_1. The other cells stay under their ``open:cell`` rows.
   * - 11
     - A write enable of ib_cfgbit_1 that closes near a shifting edge of the configuration clock can store a bit in motion, and no view of the cell times that pair.
     - high
     - Setup and hold of the write enable's closing edge against the configuration clock's shifting edge go in the cell's Liberty and Verilog model, and the demonstrator constrains them.
     - Not built yet. The row ``open:cfgbit:write_enable_timing`` stays open until it is.
   * - 12
     - Arcs taken only in the slowest sensitising side state make hold analysis optimistic, because a faster side state gives a shorter delay.
     - medium
     - Characterisation also sweeps the fastest sensitising side state and writes conditional arcs, so that hold analysis uses the lesser delay.
     - signoff's arcs check simulates each conditional arc in the state that its ``when`` names. tests/test_liberty.py has OpenSTA time ib_aoi222_1 from A1 and finds the least delay at least 5 % below the greatest.
   * - 13
     - A test of the functions of Table 2.2 alone leaves select codes and enables of Tables 4.5 to 4.9 of the thesis untried, and a pattern that cannot tell two sources apart hides a wrong select.
     - medium
     - The reference model extends to Tables 4.5 to 4.9, and the test tries every select code of each multiplexer and both states of each enable, with patterns that tell every source apart.
     - Not built yet. The row ``open:demonstrator:table_coverage`` stays open until it is.
   * - 14
     - The CI budget did not close. Generation took 73 to 152 s a cell, and the fastest-state tables and the generator test were not counted, so the worst case came to 63 min on two cores.
     - high
     - The budget is counted in core-minutes from measured rates. The levers, in order, are the generator's speed of at most 2 core-minutes a cell, the grid, fastest-state tables at 4 x 4, and large cells built as abutted sections. A gap is written down, and nothing is dropped from CI.
     - The README's budget table, measured on a clean clone under ``taskset -c 0,1``. Characterisation is not built yet, under ``open:liberty:typ_1p20V_27C`` and ``open:liberty:slow_1p08V_125C``.
   * - 15
     - The kit's index point nearest a fanout of four is 1 fF for some cells and 23.4 fF for others, so cells would be judged at loads 23 times apart.
     - medium
     - Every cell is judged at one point, an input slew of 0.0966 ns and a load of 11.5 fF (four sg13g2_inv_1 inputs), interpolated in every table, ours and the kit's.
     - Built. The three single-height cells are sized at this point against their kit compositions (*Transistor sizing of the first cells*), the specify delays are read here, and the four datasheets give their figures here. ``open:study:sizing_comparison_point`` stays open for ib_nand6_1, whose chosen point the generator does not route, and ``open:datasheets`` for the seven cells still to come.
   * - 16
     - liberty-parser renames wire_load_from_area entries on writing, so two of them collide and OpenSTA warns, which the liberty check of ``signoff`` refuses.
     - medium
     - Our Liberty header carries no wire-load groups, and a test reads every written file in OpenSTA with no warning and compares attributes after a round trip.
     - tests/test_liberty.py: OpenSTA reads each committed file with no warning, and a round trip through the writer keeps every attribute.
   * - 17
     - The router's M1.b group also kept two nets from touching, so deleting it could merge nets, and the spacing fault would fail LVS rather than DRC.
     - medium
     - The exclusion of touching nets is its own group in the router, apart from M1.b, and the fault's test demands that the patched layout shorts no two nets.
     - tests/test_spacing_fault.py, and the two spacing faults of row 6.
   * - 18
     - The platform's Metal1 y tracks run every 0.48 um from the die origin while rows are 3.78 um high, so a cell's y tracks match the router's in one row pair of four, and the pin rule was measured in a frame the router does not use.
     - low
     - Pin access is also measured in the routed block, with OpenROAD's access points per pin for our cells beside the kit's. The pin row stays open as written.
     - tools/pin_access.py in ``make slice-compare``, whose run on commit 647e21d found at least 3 and on average 9.27 access points on a pin of our cells in the routed slice, against 3 and 9.46 on the kit's cells beside them, and pin access 31 times as long a unique instance. ``open:template:pin_access`` stays open for the specification's two landings.
   * - 19
     - A cell with every Cont of its substrate tie deleted passes both ibcheck and the kit's DRC deck. With the well tie's Conts deleted, or either tie's Activ deleted under its Conts, it passes ibcheck. ibcheck tied the bulks to the rails itself and did not measure Act.c, Cnt.g, Cnt.j, LU.a or LU.b.
     - high
     - ibcheck traces every bulk through its well or the substrate, the tie's Activ, Cont and Metal1 to its rail, and names the rail and the tie where the path is cut. It measures the five rules from the rule table.
     - tests/test_checker.py: the four cut ties on the test inverter, a tie on a Metal1 island, an NMOS in the NWell, and each new rule at and just past its limit.
   * - 20
     - With Metal2 on the grid, the router held M1.d and M2.d for each net as a whole. A net that changes metal falls into pieces, and a latch test case routed with seven Metal1 pieces of 0.0609 um2, each a contact under a Via1, which ibcheck refused.
     - medium
     - A used Via1 takes one more wire of its net on each metal, and after every solve the router measures each piece and cuts a piece that is too small from the next solve.
     - tests/test_generator.py: the union area by hand, a piece just under and at M1.d, pieces on both metals, and a lone via piece that must not route. No library cell uses Metal2.
   * - 21
     - A net that crosses between the halves of a double-height cell on GatPoly through an empty slot beside a PMOS would run 0.04 um from that PMOS's Activ, where Gat.d needs 0.07 um.
     - high
     - A crossing slot holds gates of the crossing net or is empty with empty PMOS slots on both sides, and a PMOS gate that crosses has no wider neighbour.
     - tests/test_generator.py, each case of the crossing rule, and the kit's DRC deck on ib_ao2222_2 in ``signoff run``.
   * - 22
     - The two outer VSS rails of a double-height cell meet only in the block, so ibcheck found VSS open in two pieces and the upper half's substrate on a net of its own.
     - medium
     - ibcheck joins the labelled pieces of each supply port of the CDL, as the block's LVS joins the rows' rails, and signoff's configuration names VSS as joined for the cell. Any other net in two pieces is still an open.
     - tests/test_checker.py: the double-height test case is clean, and fails with its middle well tie cut off and with its crossing left open.
   * - 23
     - Where two fingers that share a diffusion column differ in width, the wider finger's Activ reached 0.15 um past the column and stood 0.04 um from the narrower finger's gate poly, where Gat.d needs 0.07 um. ib_test_step_1 and ib_test_step_2 failed ibcheck there with the generator of commit e3f7d8b, and four of five cells written for an earlier probe on commit d012a51 failed ibcheck and the kit's DRC.
     - high
     - The wider finger's Activ reaches 0.12 um past a shared column beside a narrower finger, Gat.d from its gate, and the column's contacts stay within the narrower finger.
     - tests/test_generator.py: ib_test_step_1 and ib_test_step_2 generate clean, the least width of ib_test_step_1 in both orders of its devices, its shared column's contact rows, and a step drawn at 0.06 um failing with Gat.d where one at 0.07 um passes.
   * - 24
     - The generator drew every gate at Gat.a whatever length the CDL gave, so a cell with l=0.15u failed the device comparison, and nothing said that the length had been ignored.
     - medium
     - Each gate is drawn at its CDL length, the column pitch follows the cell's longest gate, and a length the template cannot draw stops the generator with the device's name before any solve.
     - tests/test_generator.py: ib_test_length_1 generates clean, the pitch at 0.13 and 0.15 um, and lengths of 120 nm and 135 nm refused.
   * - 25
     - Splitting ib_ao2222_2's NAND2 across the halves makes four nets cross (ab, cd, X, nx). X and nx have no gate, so they cross only through empty slots at the end of the row. Two 7-slot halves put them at slots 7 and 8, which leaves a middle tie piece of 0.072 um2 between the breaks, under Act.d (0.122 um2), and a crossing at slot 0 leaves 0.114 um2. Act.d was not in our rule table, so ibcheck passed such pieces. The halves were also aligned after each was placed, so the crossing slots were not part of the width that the placer proved.
     - high
     - Act.d is in the rule table and ibcheck. A tie piece under Act.d is left out, and ibcheck's LU.a and LU.b judge the ties that remain. The placer chooses every finger's half with the crossing slots inside the width it proves, and takes the fewest crossing nets on that width, so a gate net carries a join where it can.
     - tests/test_checker.py: a tie piece just under and at Act.d. tests/test_generator.py: the least width of sixteen inverter fingers by hand in both orders, a row kept whole where it fits, crossings that need more slots than the row has, and tie pieces just under and at Act.d left out and kept.
   * - 26
     - The sizing rule that a point with more sites must be 5 % faster to win is not transitive. P (10 sites, 100 ps), Q (11, 96 ps) and R (12, 94.5 ps) give P over Q, Q over R and R over P, so the choice depends on the order of the points. For double-height cells sites are not area.
     - medium
     - The points are walked in order of increasing area, with a double-height site counting as two and equal areas in order of worst delay, and a point replaces the choice only when it is at least 5 % faster than the choice.
     - tests/test_topology_study.py: the walk on P, Q and R in both orders, a point just past and just inside the margin, and equal areas ordered by delay.
   * - 27
     - The C2MOS latch also needs split gate columns, since its input and feedback inverters meet the clocks in opposite orders on the two sides, so pairing the clock columns puts two different nets on PMOS and NMOS in two columns or costs a diffusion break.
     - medium
     - Both forms of the configuration bit are studied after split columns and strips are built.
     - Not built yet. ``open:cell:ib_cfgbit_1`` stays open until the study and the cell are.
   * - 28
     - The second level of X2 and X3 was drawn as a 6:1 of NAND2 and ib_nand6_1, and every select of ib_ao2222_2 came from a plain 2-to-4 decode, so its off state, the counterpart of the thesis's switched-off tree, was never used.
     - high
     - Five ib_ao2222_2 in every L1 path. A first-level select is high only for the chosen kind in the chosen direction while QE is clear and Read-EN is set, the AND of six literals from ib_nand6_1 and an inverter, and the second level's selects are clear while QE is set.
     - blocks/x2_slice for X2, routed in ``signoff run``, and tests/test_slice_sim.py, whose vectors hold every code with Read-EN clear and with QE set. X3 joins with the whole basic cell.
   * - 29
     - The plan gave roles to the four central cells and ib_cfgbit_1 only, while the whole basic cell must use every row cell.
     - high
     - A role for each of the other six cells where the basic cell's logic has that function, and a cell with none written down as a gap.
     - Not built yet. The rows ``open:block:demonstrator`` and the six ``open:cell`` rows stay open.
   * - 30
     - Four rows of Table 2.2 set X1 inverted, but X1 has no invert bit in Table 4.9, so a model that follows the settings asks for configurations that the 42-bit chain cannot hold.
     - medium
     - The model and the testbench use X1 true with the sources of X2 and X3 exchanged, and the block's document lists the four rows.
     - Not built yet. The slice has no X1, and ``open:demonstrator:reference_model`` stays open.
   * - 31
     - Table 4.8 prints the codes of the East output. Read literally for the West output, code 1110 sends FW back to the west neighbour and no code selects an East source.
     - high
     - The other outputs take the same codes with the directions turned, and the block's document gives the mapping of every output.
     - tools/basic_cell.py turns the codes for each output, blocks/x2_slice/README.rst gives the West and South mappings, and tests/test_basic_cell.py toggles every source of a multiplexer's own direction and shows that none reaches its output.
   * - 32
     - The datasheets' worst output slew was the largest Liberty slew, though another side state of ib_oai222_1 gives an edge 11.5 % slower at the slow corner.
     - low
     - The row reads worst Liberty output slew, with the reason.
     - tests/test_datasheet.py
