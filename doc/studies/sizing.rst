Transistor sizing of the first cells
====================================

The first three cells are ib_nand6_1, ib_aoi222_1 and ib_oai222_1. We sized their transistors by simulation twice. The first sweep ran at a 50 ps ramp and 6.48 fF against single kit cells. The second ran at the comparison point of the specification against the kit composition of each function, and it sets the widths in the cells now.

Widths in the cells
-------------------

Every device has one finger. The figures are those of the bench below at tt, worst over every arc, beside the kit composition of the same function under the same bench.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 10 12 12 12

   * - Cell
     - NMOS W
     - PMOS W
     - Sites
     - Worst delay
     - Worst slew
     - Input capacitance
   * - ib_nand6_1
     - 0.74 um
     - 0.42 um
     - 8
     - 277.2 ps
     - 232.4 ps
     - 2.44 fF
   * - Composition: sg13g2_and4_1, sg13g2_nand3_1
     -
     -
     -
     - 312.1 ps
     - 121.0 ps
     - 3.75 fF
   * - ib_aoi222_1
     - 0.42 um
     - 1.12 um
     - 9
     - 229.7 ps
     - 210.8 ps
     - 3.03 fF
   * - Composition: sg13g2_a221oi_1, sg13g2_and2_1
     -
     -
     -
     - 278.7 ps
     - 213.2 ps
     - 3.59 fF
   * - ib_oai222_1
     - 0.74 um
     - 0.94 um
     - 9
     - 201.5 ps
     - 212.7 ps
     - 3.41 fF
   * - Composition: three sg13g2_nor2_1, sg13g2_or3_1
     -
     -
     -
     - 237.6 ps
     - 61.7 ps
     - 3.75 fF

The second sweep changed one cell. ib_oai222_1 took a PMOS of 0.94 um where it had 1.12 um, which makes its worst delay 7.6 ps smaller and its worst slew 24.3 ps larger at the same width. ib_aoi222_1 keeps its widths. For ib_nand6_1 the walk chooses NMOS of 1.48 um in two fingers, which the generator does not route within its limits, so the cell keeps its widths and the choice stays open in signoff/pending (see Results).

Sizing at the comparison point
------------------------------

Bench
~~~~~

The bench is the one of *AO2222 in one stage or two* (Bench), run by ``tools/stage_study.py topology`` with a study file for each cell, benches/topology/ib_nand6_1.toml, ib_aoi222_1.toml and ib_oai222_1.toml. The input is a linear ramp of 161 ps from rail to rail, which passes the kit's 20 and 80 % thresholds 96.6 ps apart, and the output drives 11.5 fF. Both figures are given once, in benches/comparison.toml. The corners are tt (mos_tt, 1.20 V, 27 C) and ss (mos_ss, 1.08 V, 125 C).

Every input is switched in every state of the other inputs that leaves the output to it, as the function in the cell's description gives. That is one state per input for the NAND6 and nine for the AOI222 and the OAI222. The tables give the worst delay, which is the larger of the worst rise and the worst fall, the worst output slew, and the largest input capacitance over all arcs. The netlists are pre-layout, and a device of two fingers is simulated as one device with ng=2.

The swept circuit has one width for every NMOS and one for every PMOS, in the stack order of the cell's netlist (benches/topology/nand6_sized.sp, aoi222_sized.sp and oai222_sized.sp). The kit composition is the netlist that ``make compositions`` writes from the kit cells that Yosys and ABC map the function to, with the kit's SPICE subcircuits.

Rule
~~~~

We keep the points whose largest input capacitance is at most the composition's within 2 %. Their least width is proven by the placer with ``--width-only``, as for ib_ao2222_2, because the generator does not route every point of the sweep. The kept points are walked in order of increasing area, and points of equal area in order of worst delay. A point replaces the choice only when its worst delay is at least 5 % below the choice's.

Results
~~~~~~~

All figures of this section come from one run of each study on commit 9e3e14c, three runs at a time on two cores each. The whole sweep of a cell, with every point's rise, fall, slew, capacitance and width, is printed by the run and written to build/topology/CELL/topology.txt. A run is ``python tools/stage_study.py topology --study benches/topology/CELL.toml`` after ``make compositions``, and the three took 0.6, 5.2 and 5.0 minutes.

.. list-table::
   :header-rows: 1
   :widths: 14 13 13 60

   * - Cell
     - Points
     - Kept
     - Walk
   * - ib_nand6_1
     - 20
     - 13
     - 0.74 um NMOS and 0.42 um PMOS at 8 sites and 277.2 ps first. 1.48 um NMOS and 0.42 um PMOS at 14 sites and 252.1 ps replaces it, 9.1 % below. Chosen.
   * - ib_aoi222_1
     - 25
     - 12
     - 0.42 um NMOS and 1.12 um PMOS at 9 sites and 229.7 ps first. No later point is 5 % faster. Chosen.
   * - ib_oai222_1
     - 25
     - 14
     - 0.74 um NMOS and 0.94 um PMOS at 9 sites and 201.5 ps first. No later point is 5 % faster. Chosen.

In ib_nand6_1 the worst edge is the fall through the six NMOS in series, so a wider NMOS is the only lever. At 0.74 um, the widest single NMOS finger, the cell is already 11 % faster than its composition. Two fingers of 0.74 um make it 9.1 % faster again, at 14 sites instead of 8, and every wider PMOS at 1.48 um NMOS loads the inputs more than the composition does. The generator did not route that point. Over 25 placements at 14 to 16 sites it found no route, in a probe of 11 minutes on two shared cores that we stopped, and the same circuit written as two separate stacks of 0.74 um did not route in its first 5 placements at 14 sites either. Written as two stacks it cannot route on our grid at any width, since six gate nets must cross one column that holds four wires (*Cell generator*, Known misses). The cell keeps 0.74 um until the generator draws GatPoly strips in the row.

In ib_aoi222_1 the three PMOS in series make the rise the worst edge at every kept point with PMOS of 1.12 um or less, so a wider NMOS finger at no extra width does not speed the worst edge. The 0.74 um NMOS with 1.12 um PMOS loads its inputs with 3.75 fF, over the composition's 3.59 fF.

In ib_oai222_1 the fall through three NMOS in series is the worst edge at 1.12 um PMOS. At 0.94 um the rise and fall come within 3 ps of each other, and the worst delay is 7.6 ps below that of 1.12 um.

Output slew
~~~~~~~~~~~

The walk judges delay, and the worst output slew of each cell stays above its composition's, except for ib_aoi222_1 at tt. The NAND6 and OAI222 compositions end in a short stack, an sg13g2_nand3_1 and the output inverter inside sg13g2_or3_1, while our cells drive 11.5 fF through stacks of six and three. The AOI222 composition ends in sg13g2_a221oi_1, with a stack of three PMOS as in our cell. The table gives what meeting the composition's slew would cost in one stage.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Cell
     - Worst slew, tt
     - Composition
     - What meeting it would cost
   * - ib_nand6_1
     - 232.4 ps
     - 121.0 ps
     - The least slew of the sweep, 119.2 ps, needs 2.22 um NMOS and 1.12 um PMOS, 6.21 fF of input capacitance against the composition's 3.75 fF. Meeting it within the capacitance takes an output stage of its own, as in the three-stage form of *NAND6 in one stage or three*, which has not been run at this point.
   * - ib_aoi222_1
     - 210.8 ps
     - 213.2 ps
     - At tt the cell's slew is 2.4 ps below the composition's, and at ss it is 350.7 ps against 328.1 ps. No kept point has a lower slew at tt. The point with 0.54 um NMOS and 1.48 um PMOS gives 173.2 ps at tt, for 3.73 fF of input capacitance, 4 % over the composition's, and 14 sites instead of 9.
   * - ib_oai222_1
     - 212.7 ps
     - 61.7 ps
     - The least slew of the sweep, 126.4 ps at 1.48 um NMOS and 2.24 um PMOS with 6.72 fF of input capacitance, is still twice the composition's. Meeting it takes an output stage of its own, as the inverter inside sg13g2_or3_1 gives the composition.

Composition figures from the kit's Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make compositions`` also times each composition with OpenSTA on the kit's typical Liberty at the same point. Its figures come from the kit's characterised tables, while the bench simulates the kit's schematic netlists in every sensitising state.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Composition of
     - Worst delay, OpenSTA / bench
     - Worst slew, OpenSTA / bench
     - Input capacitance, Liberty / bench
   * - ib_nand6_1
     - 305.4 / 312.1 ps
     - 125.8 / 121.0 ps
     - 3.11 / 3.75 fF
   * - ib_aoi222_1
     - 243.6 / 278.7 ps
     - 212.9 / 213.2 ps
     - 3.09 / 3.59 fF
   * - ib_oai222_1
     - 231.5 / 237.6 ps
     - 59.7 / 61.7 ps
     - 3.07 / 3.75 fF

tests/test_composition_crosscheck.py simulates one input of each composition in ngspice, the input of its worst delay, on the netlists that ``signoff extract`` draws from the kit's layout of its cells. The other inputs hold the first state that leaves the output to that input, and the test demands each delay and slew within 0.75 to 1.33 times OpenSTA's, with the two edges in OpenSTA's order. In its run on commit 9e3e14c, printed by ``pytest -s``, it gave these figures.

.. list-table::
   :header-rows: 1
   :widths: 18 18 32 32

   * - Composition of
     - Arc
     - Delay, OpenSTA / ngspice
     - Slew, OpenSTA / ngspice
   * - ib_nand6_1
     - B rise, Y fall
     - 305.4 / 289.3 ps
     - 117.8 / 119.9 ps
   * - ib_nand6_1
     - B fall, Y rise
     - 186.2 / 171.5 ps
     - 67.2 / 66.9 ps
   * - ib_aoi222_1
     - A2 rise, Y fall
     - 163.4 / 153.0 ps
     - 51.7 / 51.4 ps
   * - ib_aoi222_1
     - A2 fall, Y rise
     - 243.6 / 201.4 ps
     - 165.0 / 130.8 ps
   * - ib_oai222_1
     - A1 rise, Y fall
     - 231.5 / 229.2 ps
     - 59.6 / 61.5 ps
   * - ib_oai222_1
     - A1 fall, Y rise
     - 189.0 / 181.8 ps
     - 58.4 / 57.3 ps
   * - ib_ao2222_2
     - A1 rise, X rise
     - 146.6 / 133.2 ps
     - 65.1 / 63.0 ps
   * - ib_ao2222_2
     - A1 fall, X fall
     - 205.1 / 160.1 ps
     - 80.8 / 80.5 ps

The two lowest ratios are 0.78 for the AO2222 fall delay and 0.79 for the AOI222 rise slew. We have not traced whether the state that the test simulates is the one that sets the kit's table for those arcs.

First sweep
-----------

Bench of the first sweep
~~~~~~~~~~~~~~~~~~~~~~~~

Each run simulates one cell in ngspice with the kit's PSP models at the typical corner (mos_tt, 1.20 V, 27 C). The switching input is driven by a ramp of 50 ps from 0 to 100 % of the supply, and the output drives 6.48 fF, which lies between the 1 fF and 23.4 fF index points of the kit's Liberty tables. Delays run from 50 % of the input to 50 % of the output.

The bench switches the input farthest from the output in the stacks and the input nearest to it, one after the other in the same transient. The other inputs are held so that the switching input alone sets the output, through one conducting device in each series group. The table gives the worst rise and the worst fall over both inputs. In all 192 runs of the sweep the farthest input was the slower one on both edges.

The input capacitance is taken on the farthest input. It is the charge that the input source delivers over the rising edge and takes back over the falling edge, averaged and divided by the supply. For pin D of sg13g2_nand4_1 this gives 3.63 fF, where the kit's Liberty lists 3.00 fF, so we compare capacitances only within our own bench.

The test tests/test_stage_crosscheck.py runs this bench on sg13g2_nand4_1 and checks each figure for pin D against the kit's typical Liberty at 25 C, interpolated at 6.48 fF and at the 30 ps that the ramp takes from 20 to 80 %, to lie within 0.75 to 1.33 times the Liberty value with rise and fall in the Liberty's order, and ``python3 -m pytest -s tests/test_stage_crosscheck.py`` printed 56.75 ps against 55.58 ps in the Liberty for the rise, 138.47 ps against 130.38 ps for the fall and 3.63 fF against 3.00 fF for the input capacitance.

A device wider than one finger (0.74 um for NMOS, 1.16 um for PMOS) is simulated with its total width and ng set to its finger count, so that the kit model counts the shared diffusions. The CDL keeps one device with its total width and ``ng=1``, and the layout generator folds it. Both limits come from the row template, as *Row template* (Devices) gives. The NMOS band starts 0.30 um above the substrate tie's pSD for pSD.j and ends below the gate contacts of the lower pad row for Cnt.e. The PMOS band starts above the gate contacts of the upper pad row for Cnt.e and ends where the pSD over the PMOS, which stops at y = 3.60 um, still encloses the PFET gate by 0.30 um for pSD.i.

Rule of the first sweep
~~~~~~~~~~~~~~~~~~~~~~~

The sweep gives every NMOS in a cell one width from 0.42, 0.54, 0.64, 0.74, 1.24, 1.48 and 2.22 um, and every PMOS one width from 0.30, 0.42, 0.54, 0.74, 0.94, 1.12, 1.24, 1.86 and 2.48 um. That is 63 points per cell. We keep the points whose slower edge is at most 1.5 times the faster one. Among those we take the fewest fingers in the fuller diffusion row, which sets the cell width at about 0.51 um per finger. A tie goes to the smallest worst delay.

Widths chosen by the first sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All three cells had one finger per device, six fingers per row. The table gives the widths that the first sweep chose, with their figures, and the kit cells under the same bench. ib_oai222_1 has since taken a narrower PMOS.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 8 14

   * - Cell
     - NMOS W (fingers)
     - PMOS W (fingers)
     - Worst rise
     - Worst fall
     - Ratio
     - Input capacitance
   * - ib_nand6_1
     - 0.74 um (1)
     - 0.42 um (1)
     - 133.4 ps (F)
     - 196.2 ps (F)
     - 1.47
     - 2.31 fF (F)
   * - sg13g2_nand4_1
     - 0.74 um (1)
     - 1.12 um (1)
     - 56.8 ps (D)
     - 138.5 ps (D)
     - 2.44
     - 3.63 fF (D)
   * - ib_aoi222_1
     - 0.42 um (1)
     - 1.12 um (1)
     - 163.2 ps (A2)
     - 148.6 ps (A2)
     - 1.10
     - 2.80 fF (A2)
   * - sg13g2_a221oi_1
     - 0.74 um (1)
     - 1.12 um (1)
     - 168.2 ps (A2)
     - 83.4 ps (A2)
     - 2.02
     - 3.48 fF (A2)
   * - ib_oai222_1
     - 0.74 um (1)
     - 1.12 um (1)
     - 117.1 ps (C2)
     - 125.3 ps (C2)
     - 1.07
     - 3.48 fF (C2)
   * - sg13g2_o21ai_1
     - 0.74 um (1), L 0.15 um
     - 1.12 um (1), L 0.15 um
     - 112.1 ps (A1)
     - 75.1 ps (A1)
     - 1.49
     - 3.85 fF (A1)

The six series NMOS of ib_nand6_1 set its fall delay, and with the widest single NMOS finger a narrow PMOS keeps the rise within the ratio while it also takes load off the output. In ib_aoi222_1 the three PMOS in series are the slow path, so 1.12 um, the widest PMOS of the sweep that fits one finger, is paired with the narrowest NMOS. In ib_oai222_1 the two stacks are three NMOS and two PMOS deep, and the widest single NMOS finger with the 1.12 um PMOS balances within 7 %. Of the kit cells only sg13g2_o21ai_1, at 1.49, holds rise and fall within 1.5 times of each other.

For ib_aoi222_1 and ib_oai222_1 the rule takes the widths in the cells. The 1.24 um PMOS, with which ib_aoi222_1 balances best (ratio 1.01), takes two fingers under the 1.16 um limit of pSD.i, so the rule does not take it. For ib_nand6_1 the rule takes a PMOS of 0.30 um, as the table below gives. The cell keeps 0.42 um, because the lowest PMOS contact row of the row template lies at y = 2.40 um, and a PMOS finger needs at least 0.41 um to enclose a contact there by Cnt.c. A finger of 0.30 um would get no diffusion contact. Against the rule's pick, the 0.42 um PMOS makes the rise 44.9 ps faster and the fall 8.2 ps slower, raises the input capacitance by 0.23 fF and keeps the ratio at 1.47, within the limit.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 8 14

   * - Cell
     - NMOS W (fingers)
     - PMOS W (fingers)
     - Worst rise
     - Worst fall
     - Ratio
     - Input capacitance
   * - ib_nand6_1, rule
     - 0.74 um (1)
     - 0.30 um (1)
     - 178.3 ps (F)
     - 188.0 ps (F)
     - 1.05
     - 2.08 fF (F)

Folding buys speed at the cost of width. The fastest balanced points with twelve fingers in the fuller row are in the table below. The rule does not take them, because it puts cell width first.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Cell
     - NMOS W (fingers)
     - PMOS W (fingers)
     - Worst rise
     - Worst fall
   * - ib_nand6_1
     - 1.48 um (2)
     - 0.74 um (1)
     - 110.5 ps
     - 141.5 ps
   * - ib_aoi222_1
     - 0.64 um (1)
     - 1.86 um (2)
     - 127.7 ps
     - 122.5 ps
   * - ib_oai222_1
     - 1.48 um (2)
     - 1.86 um (2)
     - 96.4 ps
     - 87.2 ps

Running the first sweep
~~~~~~~~~~~~~~~~~~~~~~~

The figures above come from ``python3 tools/stage_study.py sizing``, which needs ``PDK_ROOT`` to point at the kit. It writes each deck and its log under build/sizing/, the whole sweep of each cell to build/sizing/<cell>.txt and the results to build/sizing/results.json, and it prints the rule's choice for each cell with its kit cell. The rows for the widths in the cells are taken from build/sizing/<cell>.txt. It runs two ngspice processes at a time, each on one thread, and took about two minutes on this machine. The benches are defined in benches/sizing/benches.toml and the deck template in benches/sizing/delay.sp.in.
