AO2222 in one stage or two
==========================

ib_ao2222_2 can be one AOI2222 stage followed by an inverter, or two AOI22 stages joined by a NAND2 as in the kit composition. This study compares the two for delay, output slew, input capacitance and transistor count, gives our choice, and says which pin of each pair takes the select.

Design
------

All configurations have the ports A1, A2, B1, B2, C1, C2, D1 and D2 in and X out, with X = A1 & A2 | B1 & B2 | C1 & C2 | D1 & D2. In operation each pair joins a data input with a one-hot select, so X is 0 while every select is 0. Pin 1 of a pair (A1, B1, C1, D1) drives the NMOS next to the stage output in its stack, and pin 2 (A2, B2, C2, D2) the NMOS next to VSS.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Configuration
     - Circuit
   * - One stage
     - An AOI2222 with four NMOS stacks of two and four parallel PMOS pairs in series, pair A next to VDD, followed by an inverter of 1.48 um NMOS and 2.24 um PMOS, each in two fingers, twice the widths of sg13g2_inv_1. 18 transistors.
   * - Two stages
     - An AOI22 on pairs A and B and one on pairs C and D, each with pair A (or C) next to VDD in its PMOS stack, and a NAND2 whose device next to X takes the A and B stage. The NAND2 is at drive 2, with 2.24 um PMOS in two fingers and its NMOS swept. 20 transistors.
   * - Kit composition
     - Two sg13g2_a22oi_1 and an sg13g2_nand2_2 from the kit's SPICE netlist. The A22OI has A1 and B2 next to its output, so pin 1 of the second pair of each A22OI goes to its B2. 20 transistors.

The two-stage circuit falls into three channel-connected stages, the two AOI22 and the NAND2, so each can take either half of the double-height cell.

Bench
-----

Each run simulates one configuration in ngspice with the kit's PSP models at the typical corner (mos_tt, 1.20 V, 27 C) and the slow corner (mos_ss, 1.08 V, 125 C). The output drives 11.5 fF, four sg13g2_inv_1 A inputs of the kit's typical Liberty.

The input transition is the comparison point of 96.6 ps in the kit's convention. The kit's Liberty measures transitions between 20 and 80 % of the supply with a slew derate of 1, so the bench reads those thresholds from the typical Liberty and drives a linear ramp from 0 to 100 % of the supply in 161 ps, which passes 20 and 80 % 96.6 ps apart. The bench of *Transistor sizing of the first cells* (Bench of the first sweep) sets its ramp of 50 ps from 0 to 100 %, which is 30 ps in the kit's convention, at 6.48 fF. Its own note says so and we left it unchanged, so its figures are not at the comparison point.

Every input is switched with its partner high, in each of the 27 states of the other three pairs that leave X to it (no input, pin 1 or pin 2 high in each pair). That makes 216 arcs per configuration and corner, and the tables give the worst over all of them. Delays run from 50 % of the input to 50 % of X, and the output slew from 20 to 80 % of X, the thresholds of the Liberty. The input capacitance is the charge that the input source delivers over the rising edge and takes back over the falling edge, averaged and divided by the supply as in *Transistor sizing of the first cells* (Bench of the first sweep), and the tables give the largest over all arcs of a pin kind.

A device of several fingers is simulated as one device with ng set to its finger count, so that the kit model counts the shared diffusions. The cell's netlist writes each finger on its own line, and the bench merges the fingers on the same nets before it simulates the cell. All netlists are pre-layout, so no delay includes wiring. The deck sets the charge tolerance chgtol to 1e-16, because with the default one run of the one-stage circuit stopped at a side-state change with a time step too small. The deck has since also capped the time step at 20 ps for a run of the AOI222 kit composition that failed the same way, after the run that this note gives, so the note's figures come from the deck without the cap.

Sizing
------

Each circuit was swept at the typical corner over its first-stage widths and, for the two stages, the NAND2 NMOS. We keep the points whose largest input capacitance is at most that of the kit composition, 3.75 fF, within 2 %, so that no configuration loads its drivers more than the kit composition does. Among those we size by area. The kept points of both configurations are walked together in order of increasing layout area, and points of equal area in order of worst delay, which is the larger of the worst rise and the worst fall. The first point is the choice, and a later point replaces it only when its worst delay is at least 5 % below the choice's. The walk has one order, so the choice does not depend on the order in which the points were simulated.

The area of a point is the least width that our placer proves for it, as a double-height cell on our site of 0.48 x 7.56 um, so a double-height site counts as two. The study flattens the point's bench netlist into a CDL with one finger a line, as cells/ib_ao2222_2.cdl is written, and runs the generator with ``--width-only``, which proves the width over every split into halves and stops before routing. We take the proven width rather than a routed layout because the generator does not route every point of the sweep (*Cell generator*, Known misses). For the chosen point the routed cell has the proven width.

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 9 9 9 9 10 8 14

   * - Configuration
     - First NMOS
     - First PMOS
     - Last NMOS
     - Worst rise
     - Worst fall
     - Worst slew
     - Input capacitance
     - Fingers
     - Layout area
   * - One stage
     - 0.42 um
     - 1.12 um
     - 1.48 um
     - 282.4 ps
     - 342.5 ps
     - 73.5 ps
     - 3.03 fF
     - 20
     - 36.29 um² (10 sites)
   * - One stage
     - 0.42 um
     - 1.48 um
     - 1.48 um
     - 305.5 ps
     - 282.7 ps
     - 74.4 ps
     - 3.46 fF
     - 28
     - 50.80 um² (14 sites)
   * - One stage, over the limit
     - 0.42 um
     - 2.24 um
     - 1.48 um
     - 387.9 ps
     - 237.9 ps
     - 80.8 ps
     - 4.77 fF
     - 28
     - 50.80 um² (14 sites)
   * - One stage
     - 0.74 um
     - 1.12 um
     - 1.48 um
     - 192.2 ps
     - 407.6 ps
     - 76.6 ps
     - 3.75 fF
     - 20
     - 36.29 um² (10 sites)
   * - One stage, over the limit
     - 0.74 um
     - 1.48 um
     - 1.48 um
     - 203.3 ps
     - 331.9 ps
     - 63.9 ps
     - 4.18 fF
     - 28
     - 50.80 um² (14 sites)
   * - One stage, over the limit
     - 0.74 um
     - 2.24 um
     - 1.48 um
     - 246.2 ps
     - 271.2 ps
     - 62.5 ps
     - 5.49 fF
     - 28
     - 50.80 um² (14 sites)
   * - Two stages
     - 0.42 um
     - 0.74 um
     - 1.48 um
     - 198.0 ps
     - 228.6 ps
     - 66.2 ps
     - 2.32 fF
     - 24
     - 39.92 um² (11 sites)
   * - Two stages
     - 0.42 um
     - 0.74 um
     - 2.22 um
     - 214.7 ps
     - 225.8 ps
     - 64.4 ps
     - 2.32 fF
     - 26
     - 43.55 um² (12 sites)
   * - Two stages
     - 0.42 um
     - 1.12 um
     - 1.48 um
     - 220.9 ps
     - 191.9 ps
     - 61.0 ps
     - 3.03 fF
     - 24
     - 39.92 um² (11 sites)
   * - Two stages
     - 0.42 um
     - 1.12 um
     - 2.22 um
     - 237.8 ps
     - 186.6 ps
     - 66.1 ps
     - 3.03 fF
     - 26
     - 43.55 um² (12 sites)
   * - Two stages
     - 0.74 um
     - 0.74 um
     - 1.48 um
     - 148.4 ps
     - 253.6 ps
     - 68.6 ps
     - 3.04 fF
     - 24
     - 39.92 um² (11 sites)
   * - Two stages
     - 0.74 um
     - 0.74 um
     - 2.22 um
     - 158.9 ps
     - 250.4 ps
     - 61.0 ps
     - 3.04 fF
     - 26
     - 43.55 um² (12 sites)
   * - Two stages, chosen
     - 0.74 um
     - 1.12 um
     - 1.48 um
     - 159.8 ps
     - 208.6 ps
     - 60.0 ps
     - 3.75 fF
     - 24
     - 39.92 um² (11 sites)
   * - Two stages
     - 0.74 um
     - 1.12 um
     - 2.22 um
     - 170.4 ps
     - 203.0 ps
     - 53.3 ps
     - 3.75 fF
     - 26
     - 43.55 um² (12 sites)

The last stage's PMOS is 2.24 um in every point. The widths are totals per device, and a device wider than the finger limits of *Transistor sizing of the first cells* (Bench of the first sweep), 0.74 um for NMOS and 1.16 um for PMOS, is folded into equal fingers. The delays, slews and capacitances are those of the sweep run that Results names, whose netlists have not changed since.

The delays, slews, capacitances and areas come from one run of ``python tools/stage_study.py topology`` on this machine, with the repository's virtual environment and ``PDK_ROOT`` pointing at the kit. Its width proofs ran two generator processes at a time and took 15.3 minutes, most of it in the two two-stage points with 0.74 um first PMOS and a 2.22 um NAND2 NMOS, where the placer needed over 300 s each to prove 11 sites infeasible. The library's placement limit of 60 deterministic seconds does not decide those two, so the study gives the placer 300 (benches/topology/topology.toml).

The walk starts from the smallest points, the two one-stage points with 1.12 um first PMOS at 10 sites, and the one with 0.42 um first NMOS comes first on its worst delay of 342.5 ps. The two-stage point with 0.74 um first NMOS, 1.12 um first PMOS and 1.48 um NAND2 NMOS comes first among the points of 11 sites, at 208.6 ps, 39 % below, and replaces it. No later point is 5 % faster. The fastest point of all, the same circuit with a 2.22 um NAND2 NMOS, is 203.0 ps, only 2.7 % below, for one more site. The walk's choice is therefore the two-stage point with 0.74 um first NMOS, 1.12 um first PMOS, 1.48 um NAND2 NMOS and 2.24 um NAND2 PMOS.

Results
-------

The table gives each configuration at its own walk's choice, the two stages at the chosen point and the one stage at its point of 1.48 um first PMOS.

.. list-table::
   :header-rows: 1
   :widths: 15 14 12 12 11 12 12 12

   * - Configuration
     - Corner
     - Worst rise
     - Worst fall
     - Worst slew
     - Select capacitance
     - Data capacitance
     - Transistors (fingers)
   * - One stage
     - tt, 1.20 V, 27 C
     - 305.5 ps (A2)
     - 282.7 ps (A2)
     - 74.4 ps
     - 3.40 fF
     - 3.46 fF
     - 18 (28)
   * - Two stages
     - tt, 1.20 V, 27 C
     - 159.8 ps (C2)
     - 208.6 ps (C2)
     - 60.0 ps
     - 3.65 fF
     - 3.75 fF
     - 20 (24)
   * - Kit composition
     - tt, 1.20 V, 27 C
     - 159.2 ps (C2)
     - 209.3 ps (C2)
     - 60.9 ps
     - 3.65 fF
     - 3.75 fF
     - 20 (24)
   * - One stage
     - ss, 1.08 V, 125 C
     - 484.3 ps (A2)
     - 422.8 ps (A2)
     - 119.8 ps
     - 3.21 fF
     - 3.27 fF
     - 18 (28)
   * - Two stages
     - ss, 1.08 V, 125 C
     - 239.0 ps (C2)
     - 313.3 ps (C2)
     - 95.8 ps
     - 3.45 fF
     - 3.56 fF
     - 20 (24)
   * - Kit composition
     - ss, 1.08 V, 125 C
     - 238.0 ps (C2)
     - 314.5 ps (C2)
     - 97.4 ps
     - 3.45 fF
     - 3.56 fF
     - 20 (24)

The select capacitance is that of pin 2 and the data capacitance that of pin 1, as the pin assignment below gives. In the one stage the worst rise switches A2 with only A1 high, and the worst fall switches A2 with pin 1 of every other pair high, which leaves one PMOS conducting in each pair of the series stack. In both two-stage circuits the worst rise switches C2 with only C1 high, and the worst fall switches C2 with A2, B2 and D1 high.

The cell netlist ib_ao2222_2 gives the same figures as the chosen two-stage point at both corners, to the tenth of a picosecond.

The figures come from the run of ``python tools/stage_study.py topology`` that Sizing names. It writes its decks and logs under build/topology/, the sweep and the comparison tables to build/topology/topology.txt and every arc to build/topology/results.json. Its 160 ngspice runs, each one process on one thread and two at a time, took 28.7 minutes on this machine while other work ran on its other cores. The benches are defined in benches/topology/topology.toml and the deck template in benches/topology/delay.sp.in. We did not run the fast corner or 150 C, and the select-off bench is not part of this study.

Choice
------

We build ib_ao2222_2 as two AOI22 stages and a NAND2 with 1.48 um NAND2 NMOS, the walk's choice. The two stages are faster than the one stage by a third or more, 208.6 against 342.5 ps at tt for the points of least area, and the one-stage point that comes nearest, 305.5 ps, takes 14 sites against 11. The inner node of the one stage carries the drains of four NMOS stacks, the PMOS pair next to it and the gate of the inverter, and it rises through four PMOS in series. Within the kit composition's input capacitance, wider PMOS leave narrower NMOS, so one of the two edges stays slow. Even the point with 0.74 um NMOS and 2.24 um PMOS, at 5.49 fF, keeps a worst delay of 271.2 ps.

Against the kit composition the chosen circuit is 0.3 % faster in worst delay before layout at tt (208.6 against 209.3 ps) and 0.4 % at ss (313.3 against 314.5 ps), and its worst output slew is 1.5 % lower at tt (60.0 against 60.9 ps) and 1.6 % at ss (95.8 against 97.4 ps). The 2.22 um NAND2 NMOS would gain 2.7 % in delay for a third NMOS finger a side and one more site, which the walk does not take.

The netlist cells/ib_ao2222_2.cdl writes the chosen circuit with one finger per line. Each AOI22 has 0.74 um NMOS and 1.12 um PMOS in one finger each. The NAND2 has 1.48 um NMOS per input as two fingers of 0.74 um and 2.24 um PMOS per input as two fingers of 1.12 um. That is 12 NMOS and 12 PMOS fingers.

Pin assignment
--------------

Pin 1 of each pair (A1, B1, C1, D1) takes the data and pin 2 (A2, B2, C2, D2) the select. The select is a static configuration signal, so it holds the NMOS next to VSS on and keeps the node between the two NMOS at VSS. A data edge then moves the AOI22 output alone. Were the data on the device next to VSS, each edge would also charge or discharge that middle node through the select device.

The simulation confirms it. Over all arcs the worst delay of pin 1 is 197.2 ps against 208.6 ps for pin 2 at tt, and 296.2 against 313.3 ps at ss. Pin 1 loads its driver slightly more, 3.75 against 3.65 fF at tt. The worst delay of the cell is on a select input, C2, and the worst delay from a data input is 197.2 ps at tt.

In the two-stage circuit pairs C and D drive the NAND2 device next to VSS, and the worst arcs of the cell are on C2.
