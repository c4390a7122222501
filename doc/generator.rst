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

Each constraint of the routing model names its rule. Metal1 shapes of two nets never come within M1.b, and two shapes of one net within M1.b must be joined by a wire that covers the gap, since the rule also applies to notches. Gate pads keep Gat.b from each other and from the neighbouring gates. Every net other than the supplies holds M1.d of Metal1.

Search
------

The placer's best placement need not route, because the router sees the wiring that the placer leaves out. The generator therefore tries placements in the order of the placer's objective, twelve at each width, and widens the cell by one site up to two times. A cell that does not route by then fails the build with its name.

The router has no objective, because the flow model gives a weak lower bound on wire length, and a search for the least length ran into the limit without a proof on ib_oai222_1. Without an objective, CP-SAT proves a routing as soon as it finds one. The router then trims dead ends of wire one at a time, and keeps each trim only if the same model still holds with every Metal1 choice fixed, so a trimmed wire that a pin, a bridge or M1.d needed stays.

The solver runs with one worker, a fixed seed and a limit in deterministic seconds, so a build gives the same layout on every machine. An infeasible model moves the search on, and a limit reached without an answer fails the build.

Checks
------

The checker ibcheck reads only the written GDS, the rule table and the CDL. It measures the rules again with KLayout region operations and compares the extracted netlist with the CDL, and it imports nothing from ibgen. ``make`` runs it on every cell after the generator, and a violation fails the build.
