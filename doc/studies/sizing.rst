Transistor sizing of the first cells
====================================

The first three cells are ib_nand6_1, ib_aoi222_1 and ib_oai222_1. We sized their transistors by simulation, and this note gives the bench, the rule for the choice, the widths in the cells and the kit cell nearest to each.

Bench
-----

Each run simulates one cell in ngspice with the kit's PSP models at the typical corner (mos_tt, 1.20 V, 27 C). The switching input is driven by a ramp of 50 ps from 0 to 100 % of the supply, and the output drives 6.48 fF, which lies between the 1 fF and 23.4 fF index points of the kit's Liberty tables. Delays run from 50 % of the input to 50 % of the output.

The bench switches the input farthest from the output in the stacks and the input nearest to it, one after the other in the same transient. The other inputs are held so that the switching input alone sets the output, through one conducting device in each series group. The table gives the worst rise and the worst fall over both inputs. In all 192 runs of the sweep the farthest input was the slower one on both edges.

The input capacitance is taken on the farthest input. It is the charge that the input source delivers over the rising edge and takes back over the falling edge, averaged and divided by the supply. For pin D of sg13g2_nand4_1 this gives 3.63 fF, where the kit's Liberty lists 3.00 fF, so we compare capacitances only within our own bench.

The test tests/test_stage_crosscheck.py runs this bench on sg13g2_nand4_1 and checks each figure for pin D against the kit's typical Liberty at 25 C, interpolated at 6.48 fF and at the 30 ps that the ramp takes from 20 to 80 %, to lie within 0.75 to 1.33 times the Liberty value with rise and fall in the Liberty's order, and ``python3 -m pytest -s tests/test_stage_crosscheck.py`` printed 56.75 ps against 55.58 ps in the Liberty for the rise, 138.47 ps against 130.38 ps for the fall and 3.63 fF against 3.00 fF for the input capacitance.

A device wider than one finger (0.74 um for NMOS, 1.16 um for PMOS) is simulated with its total width and ng set to its finger count, so that the kit model counts the shared diffusions. The CDL keeps one device with its total width and ``ng=1``, and the layout generator folds it. Both limits come from the row template, as *Row template* (Devices) gives. The NMOS band starts 0.30 um above the substrate tie's pSD for pSD.j and ends below the gate contacts of the lower pad row for Cnt.e. The PMOS band starts above the gate contacts of the upper pad row for Cnt.e and ends where the pSD over the PMOS, which stops at y = 3.60 um, still encloses the PFET gate by 0.30 um for pSD.i.

Rule for the choice
-------------------

The sweep gives every NMOS in a cell one width from 0.42, 0.54, 0.64, 0.74, 1.24, 1.48 and 2.22 um, and every PMOS one width from 0.30, 0.42, 0.54, 0.74, 0.94, 1.12, 1.24, 1.86 and 2.48 um. That is 63 points per cell. We keep the points whose slower edge is at most 1.5 times the faster one. Among those we take the fewest fingers in the fuller diffusion row, which sets the cell width at about 0.51 um per finger. A tie goes to the smallest worst delay.

Widths in the cells
-------------------

All three cells have one finger per device, six fingers per row. The table gives the widths in the cell netlists with their figures from the sweep, and the kit cells under the same bench.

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

Running the sweep
-----------------

The figures above come from ``python3 tools/stage_study.py sizing``, which needs ``PDK_ROOT`` to point at the kit. It writes each deck and its log under build/sizing/, the whole sweep of each cell to build/sizing/<cell>.txt and the results to build/sizing/results.json, and it prints the rule's choice for each cell with its kit cell. The rows for the widths in the cells are taken from build/sizing/<cell>.txt. It runs two ngspice processes at a time, each on one thread, and took about two minutes on this machine. The benches are defined in benches/sizing/benches.toml and the deck template in benches/sizing/delay.sp.in.
