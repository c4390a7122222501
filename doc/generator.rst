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
     - Reads the CDL subcircuit (MOS devices only, each written once with its total width) and the description (height, drive, pins, function). The pins must equal the subcircuit's ports.
   * - Fold
     - fold
     - Splits a device wider than its band into the fewest equal fingers on the 5 nm grid.
   * - Place
     - place
     - CP-SAT orders the NMOS and PMOS fingers in gate slots and flips them. Fingers that abut share their facing net, an NMOS and a PMOS in one slot share their gate, and the model minimises the width in sites and then the summed span of the nets.
   * - Route
     - route
     - CP-SAT assigns each Metal1 grid node and edge to at most one net, picks the diffusion contacts and one gate pad a gate, connects every net by a flow from one of its terminals, and makes each pin cover a track point.
   * - Draw
     - layout, lef
     - Writes the GDS to build/gds and the LEF to build/lef from the same rectangles. ``make lef`` copies the LEF into lef/.

Each constraint group of the routing model is one function in ibgen/route.py, named after the rule that it encodes, and ``solve`` calls them in turn.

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
   * - ``connectivity``
     - Every net is a flow from one of its terminals to each node that it uses.
   * - ``metal1_area``
     - Every net other than the supplies holds M1.d of Metal1.
   * - ``pin_cover``
     - Every pin covers a track point of the platform's Metal1 grid.

The exclusion of touching nets is a group of its own, apart from M1.b. Without M1.b the router may still bring two nets too close, but it cannot short them, so a layout built without it fails DRC and not LVS.

Search
------

The placer's best placement need not route, because the router sees the wiring that the placer leaves out. The generator therefore tries placements in the order of the placer's objective, twelve at each width, and widens the cell by one site up to two times. A cell that does not route by then fails the build with its name.

The router has no objective, because the flow model gives a weak lower bound on wire length, and a search for the least length ran into the limit without a proof on ib_oai222_1. Without an objective, CP-SAT proves a routing as soon as it finds one. The router then trims dead ends of wire one at a time, and keeps each trim only if the same model still holds with every Metal1 choice fixed, so a trimmed wire that a pin, a bridge or M1.d needed stays.

The solver runs with one worker, a fixed seed and a limit in deterministic seconds, so a build gives the same layout on every machine. An infeasible model moves the search on, and a limit reached without an answer fails the build.

Checks
------

The checker ibcheck reads only the written GDS, the rule table and the CDL. It measures the rules again with KLayout region operations and compares the extracted netlist with the CDL, and it imports nothing from ibgen. ``make`` runs it on every cell after the generator, and a violation fails the build.

The extraction traces every bulk terminal through the drawn shapes. A PMOS bulk is its NWell, which reaches VDD through the N+ Activ of the well tie, its Cont and the Metal1 of the rail. An NMOS bulk is the substrate, the cell's box outside the NWell, which reaches VSS the same way through the substrate tie. A bulk that does not reach its rail fails the cell, and the finding names the rail and the tie that is cut off. The latch-up rules LU.a and LU.b count a tie only where a Cont lands on it.

Cnt.g and Cnt.j have no value in the kit's value file. The rule table takes them as conditions from the kit's full DRC deck, and ``make rules`` fails if the deck no longer states them.
