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
     - An AOI22 on pairs A and B and one on pairs C and D, each with pair A (or C) next to VDD in its PMOS stack, and a NAND2 whose NMOS are two stacks of two, in each of which the A and B stage drives the device next to X. The NAND2 is at drive 2, with 2.24 um PMOS in two fingers and the width of its stack devices swept. 22 transistors.
   * - Kit composition
     - Two sg13g2_a22oi_1 and an sg13g2_nand2_2 from the kit's SPICE netlist. The A22OI has A1 and B2 next to its output, so pin 1 of the second pair of each A22OI goes to its B2. 20 transistors.

The two-stage circuit falls into three channel-connected stages, the two AOI22 and the NAND2. Each NAND2 stack has an inner node of its own, nx0 and nx1, so the placer can put one AOI22 and one NAND2 stack in each half of the double-height cell. The netlists of commit ec5d222 wrote the NAND2 NMOS as one stack per input pair joined at one inner node nx, with each device 1.48 um wide in two fingers of 0.74 um, so both fingers of the stack had to sit in one half. The circuit is the same to within the capacitance of the inner node. On one core, ``python -m ibgen ib_ao2222_2 --width-only --jobs 1`` proves 11 sites for the joined netlist in 27 s and 10 sites for the two stacks in 5 s. The generator routed the cell with two stacks at 10 sites, 4.80 x 7.56 um or 36.29 um², in 17 s on one core, and ibcheck reports it clean.

Bench
-----

Each run simulates one configuration in ngspice with the kit's PSP models at the typical corner (mos_tt, 1.20 V, 27 C) and the slow corner (mos_ss, 1.08 V, 125 C). The output drives 11.5 fF, four sg13g2_inv_1 A inputs of the kit's typical Liberty.

The input transition is the comparison point of 96.6 ps in the kit's convention. The kit's Liberty measures transitions between 20 and 80 % of the supply with a slew derate of 1, so the bench reads those thresholds from the typical Liberty and drives a linear ramp from 0 to 100 % of the supply in 161 ps, which passes 20 and 80 % 96.6 ps apart. The bench of *Transistor sizing of the first cells* (Bench of the first sweep) sets its ramp of 50 ps from 0 to 100 %, which is 30 ps in the kit's convention, at 6.48 fF. Its own note says so and we left it unchanged, so its figures are not at the comparison point.

Every input is switched with its partner high, in each of the 27 states of the other three pairs that leave X to it (no input, pin 1 or pin 2 high in each pair). That makes 216 arcs per configuration and corner, and the tables give the worst over all of them. Delays run from 50 % of the input to 50 % of X, and the output slew from 20 to 80 % of X, the thresholds of the Liberty. The input capacitance is the charge that the input source delivers over the rising edge and takes back over the falling edge, averaged and divided by the supply as in *Transistor sizing of the first cells* (Bench of the first sweep), and the tables give the largest over all arcs of a pin kind.

A device of several fingers is simulated as one device with ng set to its finger count, so that the kit model counts the shared diffusions. The cell's netlist writes each finger on its own line, and the bench merges the fingers on the same nets before it simulates the cell. The devices of the two NAND2 stacks differ in their inner node, so the bench simulates them as separate devices. All netlists are pre-layout, so no delay includes wiring. The deck sets the charge tolerance chgtol to 1e-16, because with the default one run of the one-stage circuit stopped at a side-state change with a time step too small. The deck also caps the time step at 20 ps, because without the cap one run of the AOI222 kit composition failed the same way. The run that this note gives used both settings.

Sizing
------

Each circuit was swept at the typical corner over its first-stage widths and, for the two stages, the width of each NAND2 stack device. We keep the points whose largest input capacitance is at most that of the kit composition, 3.75 fF, within 2 %, so that no configuration loads its drivers more than the kit composition does. Among those we size by area. The kept points of both configurations are walked together in order of increasing layout area, and points of equal area in order of worst delay, which is the larger of the worst rise and the worst fall. The first point is the choice, and a later point replaces it only when its worst delay is at least 5 % below the choice's. The walk has one order, so the choice does not depend on the order in which the points were simulated.

The area of a point is the least width that our placer proves for it, as a double-height cell on our site of 0.48 x 7.56 um, so a double-height site counts as two. The study flattens the point's bench netlist into a CDL with one finger a line, as cells/ib_ao2222_2.cdl is written, and runs the generator with ``--width-only``, which proves the width over every split into halves and stops before routing. We take the proven width rather than a routed layout because the generator does not route every point of the sweep (*Cell generator*, Known misses). For the chosen point the routed cell has the proven width. A point over the capacitance limit takes no part in the walk, so the study does not prove its width.

.. list-table::
   :header-rows: 1
   :widths: 13 9 9 14 8 8 8 9 7 15

   * - Configuration
     - First NMOS
     - First PMOS
     - Last NMOS per stack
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
     - 282.7 ps
     - 342.6 ps
     - 74.3 ps
     - 3.03 fF
     - 20
     - 36.29 um² (10 sites)
   * - One stage
     - 0.42 um
     - 1.48 um
     - 1.48 um
     - 305.9 ps
     - 282.9 ps
     - 75.1 ps
     - 3.46 fF
     - 28
     - 50.80 um² (14 sites)
   * - One stage, over the limit
     - 0.42 um
     - 2.24 um
     - 1.48 um
     - 388.1 ps
     - 238.0 ps
     - 81.6 ps
     - 4.77 fF
     - 28
     - Not proven
   * - One stage
     - 0.74 um
     - 1.12 um
     - 1.48 um
     - 192.1 ps
     - 407.7 ps
     - 78.5 ps
     - 3.74 fF
     - 20
     - 36.29 um² (10 sites)
   * - One stage, over the limit
     - 0.74 um
     - 1.48 um
     - 1.48 um
     - 203.5 ps
     - 332.0 ps
     - 65.1 ps
     - 4.17 fF
     - 28
     - Not proven
   * - One stage, over the limit
     - 0.74 um
     - 2.24 um
     - 1.48 um
     - 246.5 ps
     - 271.3 ps
     - 63.3 ps
     - 5.48 fF
     - 28
     - Not proven
   * - Two stages
     - 0.42 um
     - 0.74 um
     - 0.74 um (1.48 um per input)
     - 203.8 ps
     - 236.2 ps
     - 69.4 ps
     - 2.32 fF
     - 24
     - 36.29 um² (10 sites)
   * - Two stages
     - 0.42 um
     - 0.74 um
     - 1.11 um (2.22 um per input)
     - 217.5 ps
     - 230.6 ps
     - 65.7 ps
     - 2.32 fF
     - 28
     - 39.92 um² (11 sites)
   * - Two stages
     - 0.42 um
     - 1.12 um
     - 0.74 um (1.48 um per input)
     - 226.6 ps
     - 197.8 ps
     - 63.7 ps
     - 3.03 fF
     - 24
     - 36.29 um² (10 sites)
   * - Two stages
     - 0.42 um
     - 1.12 um
     - 1.11 um (2.22 um per input)
     - 240.6 ps
     - 190.4 ps
     - 67.4 ps
     - 3.03 fF
     - 28
     - 39.92 um² (11 sites)
   * - Two stages
     - 0.74 um
     - 0.74 um
     - 0.74 um (1.48 um per input)
     - 152.2 ps
     - 261.3 ps
     - 72.0 ps
     - 3.03 fF
     - 24
     - 36.29 um² (10 sites)
   * - Two stages
     - 0.74 um
     - 0.74 um
     - 1.11 um (2.22 um per input)
     - 160.7 ps
     - 255.2 ps
     - 63.5 ps
     - 3.04 fF
     - 28
     - 39.92 um² (11 sites)
   * - Two stages, chosen
     - 0.74 um
     - 1.12 um
     - 0.74 um (1.48 um per input)
     - 163.7 ps
     - 214.6 ps
     - 62.7 ps
     - 3.75 fF
     - 24
     - 36.29 um² (10 sites)
   * - Two stages
     - 0.74 um
     - 1.12 um
     - 1.11 um (2.22 um per input)
     - 172.3 ps
     - 206.9 ps
     - 54.3 ps
     - 3.75 fF
     - 28
     - 39.92 um² (11 sites)

The last stage's PMOS is 2.24 um in every point. The widths are totals per device, and a device wider than the finger limits of *Transistor sizing of the first cells* (Bench of the first sweep), 0.74 um for NMOS and 1.16 um for PMOS, is folded into equal fingers. In the one stage the last NMOS is the inverter's one device. In the two stages it is each device of each NAND2 stack, so each NAND2 input has twice that width in all, and a 1.11 um device is two fingers of 0.555 um.

The delays, slews, capacitances and areas come from one run of ``python tools/stage_study.py topology`` on this machine, on the working tree that became commit 382a2a1, while other work ran on its other cores. Its width proofs of the 11 points within the limit ran two generator processes at a time and took 6.1 minutes. The study gives the placer 300 deterministic seconds a point rather than the library's placement limit of 60 (benches/topology/topology.toml).

The walk starts from the smallest points, the two one-stage points with 1.12 um first PMOS and the four two-stage points with 0.74 um NAND2 NMOS per stack, all at 10 sites. Among them the two-stage point with 0.74 um first NMOS and 1.12 um first PMOS has the least worst delay, 214.6 ps, and comes first. No later point is 5 % faster. The fastest point of all, the same circuit with 1.11 um NAND2 NMOS per stack, is 206.9 ps at 11 sites, only 3.6 % below. The other three points of 11 sites and the one-stage point of 14 sites are slower than the first point. The walk's choice is therefore the two-stage point with 0.74 um first NMOS, 1.12 um first PMOS, 0.74 um NAND2 NMOS per stack and 2.24 um NAND2 PMOS.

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
     - 305.9 ps (A2)
     - 282.9 ps (A2)
     - 75.1 ps
     - 3.39 fF
     - 3.46 fF
     - 18 (28)
   * - Two stages
     - tt, 1.20 V, 27 C
     - 163.7 ps (C2)
     - 214.6 ps (C2)
     - 62.7 ps
     - 3.64 fF
     - 3.75 fF
     - 22 (24)
   * - Kit composition
     - tt, 1.20 V, 27 C
     - 159.4 ps (C2)
     - 209.6 ps (C2)
     - 61.8 ps
     - 3.65 fF
     - 3.75 fF
     - 20 (24)
   * - One stage
     - ss, 1.08 V, 125 C
     - 484.5 ps (A2)
     - 423.0 ps (A2)
     - 120.8 ps
     - 3.20 fF
     - 3.27 fF
     - 18 (28)
   * - Two stages
     - ss, 1.08 V, 125 C
     - 245.5 ps (C2)
     - 322.9 ps (C2)
     - 100.2 ps
     - 3.44 fF
     - 3.55 fF
     - 22 (24)
   * - Kit composition
     - ss, 1.08 V, 125 C
     - 238.3 ps (C2)
     - 314.7 ps (C2)
     - 98.7 ps
     - 3.45 fF
     - 3.55 fF
     - 20 (24)

The select capacitance is that of pin 2 and the data capacitance that of pin 1, as the pin assignment below gives. In the one stage the worst rise switches A2 with only A1 high, and the worst fall switches A2 with pin 1 of every other pair high, which leaves one PMOS conducting in each pair of the series stack. In both two-stage circuits the worst rise switches C2 with only C1 high, and the worst fall switches C2 with D1 and one pin of each of pairs A and B high. Which pins of pairs A and B are high moves that delay by less than 0.1 ps.

The cell netlist ib_ao2222_2 gives the same figures as the chosen two-stage point at both corners, to the tenth of a picosecond.

The figures come from the run of ``python tools/stage_study.py topology`` that Sizing names. It writes its decks and logs under build/topology/, the sweep and the comparison tables to build/topology/topology.txt and every arc to build/topology/results.json. Its ngspice runs, each one process on one thread and two at a time, took 7.3 minutes for the 128 at tt and 1.9 minutes for the 32 at ss. The benches are defined in benches/topology/topology.toml and the deck template in benches/topology/delay.sp.in. We did not run the fast corner or 150 C, and the select-off bench is not part of this study.

Choice
------

We build ib_ao2222_2 as two AOI22 stages and a NAND2 with two NMOS stacks of 0.74 um devices, the walk's choice. At the least area of 10 sites its worst delay at tt is 37 % below that of the faster one-stage point, 342.6 ps, and the one-stage point that comes nearest, 305.9 ps, takes 14 sites. The inner node of the one stage carries the drains of four NMOS stacks, the PMOS pair next to it and the gate of the inverter, and it rises through four PMOS in series. Within the kit composition's input capacitance, wider PMOS leave narrower NMOS, so one of the two edges stays slow. Even the point with 0.74 um NMOS and 2.24 um PMOS, at 5.48 fF, keeps a worst delay of 271.3 ps.

Before layout the chosen circuit is slower than the kit composition. Its worst delay is 2.4 % higher at tt (214.6 against 209.6 ps) and 2.6 % at ss (322.9 against 314.7 ps), and its worst output slew is 1.5 % higher at both corners (62.7 against 61.8 ps at tt and 100.2 against 98.7 ps at ss). Our post-layout Liberty of the routed cell gives a worst delay of 197.6 ps at tt at the comparison point, below the bench's figure, which fits the bench's two separate NAND2 devices overstating the drain capacitance that the layout shares. NAND2 stacks of 1.11 um devices would gain 3.6 % in delay for a second finger in each of the four devices and one more site, which the walk does not take.

The netlist cells/ib_ao2222_2.cdl writes the chosen circuit with one finger per line. Each AOI22 has 0.74 um NMOS and 1.12 um PMOS in one finger each. The NAND2 has two NMOS stacks with inner nodes of their own, nx0 and nx1, each of two 0.74 um devices in one finger, so each input has 1.48 um of NMOS in all. Its PMOS are 2.24 um per input as two fingers of 1.12 um. That is 12 NMOS and 12 PMOS fingers.

Pin assignment
--------------

Pin 1 of each pair (A1, B1, C1, D1) takes the data and pin 2 (A2, B2, C2, D2) the select. The select is a static configuration signal, so it holds the NMOS next to VSS on and keeps the node between the two NMOS at VSS. A data edge then moves the AOI22 output alone. Were the data on the device next to VSS, each edge would also charge or discharge that middle node through the select device.

The simulation agrees. Over all arcs the worst delay of pin 1 is 203.1 ps against 214.6 ps for pin 2 at tt, and 305.9 against 322.9 ps at ss. Pin 1 loads its driver slightly more, 3.75 against 3.64 fF at tt. The worst delay of the cell is therefore on a select input, C2.

In the two-stage circuit pairs C and D drive the NAND2 devices next to VSS, and the worst arcs of the cell are on C2.
