NAND6 in one stage or three
===========================

A six-input NAND can be one complex gate or a tree of kit cells. This study compares the two for delay, input capacitance and area, and gives our choice for ib_nand6_1.

Design
------

Both configurations have the ports A, B, C, D, E and F in and Y out, with Y = !(A & B & C & D & E & F).

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Configuration
     - Circuit
     - Slowest input
   * - One stage
     - ib_nand6_1: six NMOS in series, A next to Y and F next to VSS, and six PMOS in parallel. Every NMOS is 0.74 um wide and every PMOS 0.42 um, each in one finger, as in the cell's netlist and in *Transistor sizing of the first cells* (Widths in the cells).
     - F, which must discharge all five inner nodes of the stack.
   * - Three stages
     - Two sg13g2_nand3_1 on A B C and on D E F, an sg13g2_nor2_1 and an sg13g2_inv_1, all taken from the kit's SPICE netlist. The NAND3 on A B C drives the NOR2 input A, whose PMOS sits next to VDD.
     - C, the input next to VSS in that NAND3.

Bench
-----

The bench is the one of *Transistor sizing of the first cells* (Bench of the first sweep). The input ramp is 50 ps and the load 6.48 fF for both configurations. The one stage switches F and A, the three stages switch C, F and A, and the table gives the worst rise and fall over those inputs with the input that set them. The input capacitance is taken on the slowest input. We ran the typical corner (mos_tt, 1.20 V, 27 C) and the slow corner (mos_ss, 1.08 V, 125 C). Both netlists are pre-layout, so neither delay includes wiring.

The area of the three stages is the sum of the area attributes of its four cells in the kit's typical Liberty, 2 x 9.072 + 7.2576 + 5.4432 um². The area of the one stage is the size of its generated layout, 8 sites or 3.84 x 3.78 um, as the LEF written by ``make`` gives it.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 16 16 18

   * - Configuration
     - Corner
     - Rise delay
     - Fall delay
     - Input capacitance
     - Area
   * - One stage
     - tt, 1.20 V, 27 C
     - 133.4 ps (F)
     - 196.2 ps (F)
     - 2.31 fF (F)
     - 14.515 um²
   * - Three stages
     - tt, 1.20 V, 27 C
     - 119.6 ps (C)
     - 199.1 ps (C)
     - 3.64 fF (C)
     - 30.84 um²
   * - One stage
     - ss, 1.08 V, 125 C
     - 202.9 ps (F)
     - 317.0 ps (F)
     - 2.16 fF (F)
     - 14.515 um²
   * - Three stages
     - ss, 1.08 V, 125 C
     - 182.6 ps (C)
     - 316.2 ps (C)
     - 3.44 fF (C)
     - 30.84 um²

The delays and input capacitances come from ``python3 tools/stage_study.py study``, which needs ``PDK_ROOT`` to point at the kit and writes its decks, logs and build/study/results.json under build/study/. The four runs took a few seconds.

Choice
------

We keep ib_nand6_1 as one stage. The worst delays of the two configurations are within 2 % of each other (196.2 against 199.1 ps at tt, 317.0 against 316.2 ps at ss), so delay does not decide between them. The one stage takes less than half the area of the three stages (14.515 against 30.84 um²), loads its driver about a third less (2.31 against 3.64 fF at tt) and has 12 transistors in six fingers per row against 18 transistors for the three stages. The three stages rise faster, but their fall passes through the series PMOS of the NOR2 and sets their worst delay.
