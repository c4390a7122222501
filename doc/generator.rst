Cell generator
==============

The generator turns a hand-written CDL schematic and a short cell description into a layout and its LEF. It is the Python package ibgen, one module a stage, and it runs one process a cell. The rules it encodes come from rules/sg13g2_rules.json, and the grid it works on is the row template of *Row template*.

Stages
------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Stage
     - Module
     - Work
   * - Read
     - cdl, cell
     - Reads the CDL subcircuit (MOS devices only, each written once with its total width) and the description (height, drive, pins, function). The pins must equal the subcircuit's ports. Each gate length must be one that the template can draw, and the longest sets the column pitch.
   * - Fold
     - fold
     - Splits a device wider than its band into the fewest equal fingers on the 5 nm grid.
   * - Place
     - place
     - CP-SAT orders the NMOS and PMOS fingers in gate slots and flips them. Fingers that abut share their facing net, and an NMOS and a PMOS in one slot share their gate. The placer proves the least width in sites first and then the least summed span of the nets on that width.
   * - Route
     - route
     - CP-SAT assigns each grid node and edge to at most one net, picks the diffusion contacts and one gate pad a gate, hangs every node that a net uses from one of its terminals, and makes each pin cover a track point.
   * - Draw
     - layout, lef
     - Writes the GDS to build/gds and the LEF to build/lef from the same rectangles. ``make lef`` copies the LEF into lef/.

Each constraint group of the routing model is one function in ibgen/route.py, named after the rule that it encodes, and ``build`` calls them in turn.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Constraint
   * - ``edge_ends``
     - A wire uses the two grid nodes that it joins.
   * - ``diffusion_contacts``
     - Every diffusion column of a routed net gets a contact on one of its rows.
   * - ``one_pad_a_gate``
     - Every gate gets exactly one pad.
   * - ``poly_spacing``
     - Gate pads keep Gat.b from each other and from the neighbouring gates.
   * - ``no_touching_nets``
     - Metal1 of two nets never touches.
   * - ``metal1_spacing``
     - Metal1 shapes that do not touch keep M1.b, or are shapes of one net joined by a wire that covers the gap, since the rule also applies to notches.
   * - ``via1_landings``
     - A Via1 and its landings on Metal1 and Metal2 carry one net.
   * - ``via1_spacing``, ``metal2_spacing``
     - V1.b between vias and M2.b between Metal2 shapes, as for M1.b.
   * - ``connectivity``
     - Every node that a net uses, other than its root, has one parent across a used wire of the net, one level nearer the root.
   * - ``metal1_area``, ``metal2_area``
     - Every net other than the supplies holds M1.d of Metal1, and M2.d of Metal2 where it uses Metal2.
   * - ``pin_cover``
     - Every pin covers a track point of the platform's Metal1 grid.

The exclusion of touching nets is a group of its own, apart from M1.b. Without M1.b the router may still bring two nets too close, but it cannot short them, so a layout built without it fails DRC and not LVS.

Placement
---------

The placer settles the width before the order. It starts from a lower bound and asks, for each width in sites from there, whether the fingers fit on the slots that the width holds. A row of fingers needs one strip of diffusion for every two nets of odd degree in its diffusion graph, and a gate needs as many slots as it has fingers in its fuller row, so the bound is the larger of the two. Once a width is feasible, a second solve minimises the span on it. Fingers that are interchangeable (one kind, one gate, the same pair of nets and size) keep their listed order, and one finger without a twin stays in the left half of the row, since the mirrored row is the same placement.

A cell of more than 16 fingers that falls into several channel-connected stages is placed stage by stage. Each stage gets its least width and span as above, and a third solve orders the stages and mirrors them, with a free slot between two stages whose facing diffusion carries different nets. It minimises the width and then the span of the nets across the stages. Two stages abut without a free slot only at ends that can face each other, so the count of such ends bounds the free slots from below, and the width is usually proven at once. The least span over every order and mirroring of up to twelve stages comes from a dynamic programme over the set of stages placed from the left, and it bounds the span from below, since a free slot only lengthens a span. On four copies of the 24-finger test case with their nets renamed apart, 48 fingers a row in twelve stages, the placement proved its optimum in 11 s on one core. Past twelve stages the span has no exact bound. The stages keep their own order of fingers, so such a cell can be wider than a placement of all its fingers at once. The 24-finger two-stage test case takes 16 sites this way. A placement of all its fingers at once proved 15 sites but did not prove its least span within the limit.

Routing
-------

The placer's best placement need not route, because the router sees the wiring that the placer leaves out. The generator therefore tries placements in the order of the placer's objective, twelve at each width, and widens the cell by one site up to two times. A cell that does not route by then fails the build with its name.

Connectivity is a tree of levels and not a flow. A used node takes one parent, and the parent's level is lower, so every used node hangs from the root. In single runs on one core, the first routing of ib_oai222_1 took 1.6 s against 13.6 s with the flow model of commit 0f4cbb9, and that of the 24-finger test case 4.0 s against 149 s.

The first solve has no objective, so that CP-SAT proves a routing as soon as it finds one. A second solve keeps only the grid choices of the first routing and minimises the wire length among them under the same model, so every wire that a pin, a bridge or M1.d needs stays. Where that solve reaches its limit before its proof, the router trims dead ends of its best routing, all at once where the model still holds and one at a time where it does not.

Metal2 is on the grid only for a cell whose description sets ``metal2 = true``. It runs on the Metal1 grid in both directions and lands through Via1, with a landing on each metal. The library cells leave Metal2 to the block router. The supplies keep to Metal1 in every cell.

A net that changes metal falls into pieces on each metal, and M1.d and M2.d hold for every piece. A via's node and landing alone are smaller than either least area, so a used via takes one more wire of its net on each metal. After each solve the router measures every piece of every net, and a piece that is still too small becomes a cut that asks the next solve for a wire more. Before these rules the Metal2 router drew layouts that the checker rejected. A probe of ib_test_latch_1 routed in 14 s and the checker found seven Metal1 pieces of 0.0609 um2, each a contact node under a via.

The solver runs with one worker, a fixed seed and a limit in deterministic seconds, so a build gives the same layout on every machine. An infeasible model moves the search on, and a limit reached without an answer fails the build and writes no layout.

Double height
-------------

A description with ``height = 2`` names its rails, VSS, VDD and VSS from the bottom. The placer chooses the half of every finger as part of the placement, so parallel fingers of one device may sit in both halves. A description that still lists an ``upper`` half is refused, because a split written by hand cannot be shown to be the least.

The model gives each finger a half, a slot and a flip, with the rules of a single row in each half. A net with terminals in both halves crosses on GatPoly at a slot of its own (*Row template*, Crossing between the halves). At that slot every gate in either half is the net's own, and a PMOS slot that the crossing passes empty has no PMOS beside it, since that Activ would sit closer than Gat.d to the poly. A net with no gate, such as X or an inner node of a stack, therefore crosses only at a slot that is empty in both halves. The width is the wider half together with the crossing slots, so a crossing past the end of the fingers widens the cell.

The placer first proves the least width over every split. From the lower bound up, each width in sites is solved for the fewest crossing nets, and the first width that has an answer is the least. The bound is half the fingers of the fuller kind, or half the gate columns that the gates need, whichever is larger. The halves may swap and the row may be read from the right, so one finger without a twin stays in the lower half and in the left half of the used slots. Redundant counts let the solver prove a narrow width infeasible sooner. Each half must hold the columns that its gates need, one empty column for each crossing of a net with no gate, and for the PMOS one more slot left empty beside such a crossing. A second solve then minimises the span of the nets on that width, for the split that the first solve gave. The span here is that of each net across both halves, with its crossing slot as one of its terminals.

ib_ao2222_2 writes its NAND2 NMOS as two stacks, each with an inner node of its own. Both stacks are the same circuit to within the inner node's capacitance, and the placer may put one of them in each half beside one AOI22, which a single stack with its two fingers joined at one inner node does not allow. With ``--width-only`` on one core the placer proves 10 sites for the two stacks in 5 s, and 11 sites for the joined stack of commit ec5d222 in 27 s. Before the split, in single runs on one core, the solver proved 6, 7 and 8 slots infeasible in 0.5, 0.8 and 12 s, found the fewest crossings on 9 slots in 5 s, and proved the least span for that split in 42 s. On the earlier circuit of 26 fingers, which the sizing walk has since replaced, the proof at 9 slots took 50 s without the redundant counts and 29 s with them, and over every split the span was not proven within 120 deterministic seconds, about nine minutes. That is why the second solve keeps the split.

Each half is routed as a row of its own with the crossing slot as a terminal, a pad in the half where the net has other terminals and none where its gate at that slot is all it has there. A PMOS gate fed from the middle rail with no NMOS below it keeps its Gat.c end cap below. The upper half is routed in its own frame, with the pin tracks that the platform's grid gives it, and turned over when it is drawn. Where a half does not route, the generator tries the next placement and then a wider cell, as for a single row.

``--width-only`` proves each cell's least width and stops there, with no routing and no layout written. The AO2222 sizing study takes its areas from it.

Each crossing breaks the middle well tie for 0.27 um. A piece of tie that is left under Act.d (0.122 um2, 0.41 um at the strip's 0.30 um height) is left out, and a contact goes only where it lies Cnt.c inside a piece that remains. The checker's LU.a and LU.b then judge the ties that remain.

Greedy baseline
---------------

``--placer greedy`` places a cell with the greedy left-to-right placer of the area study instead of the solver and routes it with the same router. It takes the fingers in netlist order and puts each in the first slot past the last finger of its row, flipped to share diffusion with its left neighbour where it can, and one slot further where it cannot or where the column already holds another gate. In a double-height cell each finger goes to the half where it lands further left, the lower one on a tie, and each crossing net then takes the first slot from the left that lets it through both halves. A placement that does not route is given the same two extra sites on the right as the solver's. ``make greedy`` runs the study of doc/studies/greedy_area.rst.

Run times
---------

In a farm-bench run pinned to one processor, two runs each, the generator took a median of 8.1 s of processor time for the three library cells together, against 146 s for the generator of commit 0f4cbb9. The 24-finger test case generated in 7 s in a single run. ib_ao2222_2 took 64 s in ``make library`` before its NAND2 became two stacks, almost all of it in the placement of the halves, and 17 s after, in a single run on one core.

Known misses
------------

- The 20-device flip-flop test case ib_test_dff_1 and the 12-device latch ib_test_latch_1 do not route. On Metal1 alone CP-SAT proves the placements that the generator tries infeasible, the flip-flop's within 2 s each and the latch's 36 in 5 min 35 s. A transmission gate pair on shared gate columns puts its two diffusion nets on opposite corners, so they cross, and one metal between two rails cannot cross them. The kit's flip-flops cross on GatPoly, which our router does not draw. With Metal2 on the grid the first solve for the flip-flop reached its limit without a routing at 60 and at 300 deterministic seconds, and at 600 s with eight workers. The latch routed only while its via pieces were allowed under M1.d. Both tests stay in as expected failures.
- Placement of a double-height cell reached its limit of 60 deterministic seconds without a proven optimum for 8 of the 14 sweep points of the AO2222 sizing study as it stood before the NAND2 became two stacks: the four one-stage points with 1.48 or 2.24 um first PMOS and the four two-stage points with 0.74 um first PMOS. In the one probe that we traced, the one-stage point with 0.42 um first NMOS and 1.48 um first PMOS, it was the second solve, the least span for the split, after the width was proven. At a limit of 300 deterministic seconds the first two points had not finished after 32 minutes. These circuits do not generate, while the library's ib_ao2222_2 does. There is no test case for it, since each failure costs minutes of processor time.
- The NAND6 that the sizing walk chooses, with every NMOS of 1.48 um in two fingers and every PMOS of 0.42 um, does not route. Its least width is proven at 14 sites, and over 25 placements at 14 to 16 sites no placement routed, in 11 minutes on two shared cores before we stopped the run. Written as two separate stacks of 0.74 um, the circuit did not route in its first 5 placements at 14 sites. ib_nand6_1 therefore keeps NMOS of 0.74 um (*Transistor sizing of the first cells*). There is no test case for it, since each failure costs minutes of processor time.

  The two-stack form cannot route on our grid at any width, by a count across one column. A stack whose inner nodes carry no contact shares its diffusion from end to end, so the two stacks lie side by side, and the column at the inner end of the left stack has one finger of every input on each side. Poly runs only up and down a gate column, and Metal1 runs up and down only on diffusion columns and across only between neighbouring ones, so each of the six gate nets must take a node of that column. The stack's end net, Y or VSS, holds the column at y = 0.64 or 0.98 um, and nodes of two nets on the rows y = 0.64 and 0.98 um, or on 2.88 and 3.22 um, lie closer than M1.b. That leaves four rows for six nets. The form with each input's two fingers joined at shared inner nodes gives every inner node four fingers, so each of the five inner nodes needs contacts and Metal1 of its own as well. A GatPoly strip in a pad row's window (*Row template*) would let one gate net cross the column on poly in each of the two windows, six crossings in all, so the chosen point waits for strips in the row.

Checks
------

The checker ibcheck reads only the written GDS, the rule table and the CDL. It measures the rules again with KLayout region operations and compares the extracted netlist with the CDL, and it imports nothing from ibgen. ``make`` runs it on every cell after the generator, and a violation fails the build.

The extraction traces every bulk terminal through the drawn shapes. A PMOS bulk is its NWell, which reaches VDD through the N+ Activ of the well tie, its Cont and the Metal1 of the rail. An NMOS bulk is the substrate, the cell's box outside the NWell, which reaches VSS the same way through the substrate tie. A bulk that does not reach its rail fails the cell, and the finding names the rail and the tie that is cut off. The latch-up rules LU.a and LU.b count a tie only where a Cont lands on it.

Cnt.g and Cnt.j have no value in the kit's value file. The rule table takes them as conditions from the kit's full DRC deck, and ``make rules`` fails if the deck no longer states them. M2.c1 has no key there either, and the table takes its value from the end of the deck's text for the rule. The checker measures the Via1 and Metal2 rules on every cell, so a cell without Metal2 passes them with nothing to measure.
