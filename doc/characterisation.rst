Characterisation
================

The characteriser is the Python package ibchar. It runs ngspice on the netlist that ``signoff extract`` writes for each cell (build/extracted/NAME.spice), with the kit's MOS models at the corner, and writes one Liberty file a corner through the PyPI package liberty-parser. ``make`` runs it for the two CI corners into build/lib, and ``make lib`` copies the two files into lib/, where they are committed. signoff's ``rebuilt`` check holds the committed files to the ones that CI builds again.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Corner
     - Process
     - Supply
     - Temperature
     - File
   * - typ_1p20V_27C
     - tt
     - 1.20 V
     - 27 C
     - lib/ibcells_typ_1p20V_27C.lib
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 C
     - lib/ibcells_slow_1p08V_125C.lib

Conventions
-----------

The characteriser reads its conventions from the kit's typical Liberty, so that our tables sit beside the kit's point for point. Delay runs from 50 % of the input to 50 % of the output, and slew from 20 % to 80 %, with a slew derate of 1. The input is a straight ramp from rail to rail that takes the slew divided by 0.6. Units are those of the kit: ns, pF, pW, and pJ for internal energy.

The slew and load indices are subsets of the kit's seven points. The unconditional tables take the grid that ``GRID`` names and the fastest-state tables the one that ``FAST_GRID`` names. The README's budget table gives the choice and the run behind it.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Grid
     - Slew (ns)
     - Load (pF)
   * - 7 x 7
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
     - 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3
   * - 5 x 5
     - 0.0186, 0.0966, 0.3294, 1.263, 2.5074
     - 0.001, 0.0234, 0.0648, 0.18, 0.3
   * - 4 x 4
     - 0.0186, 0.0966, 0.6408, 2.5074
     - 0.001, 0.0234, 0.108, 0.3

Arcs
----

Every input of a cell has its sensitising side states, the states of the other inputs in which the input moves the output. For each input the characteriser simulates every sensitising state at the middle of the kit's grid, 0.3294 ns and 0.0648 pF. The slowest state for each output edge gives the unconditional tables of that edge, so cell_rise and rise_transition may come from one state and cell_fall and fall_transition from another. A side state that is not the slowest by delay can give a slower output edge than the transition table holds, and OpenSTA then gives the next stage a shorter input transition than the cell drives. The fastest state for each output edge gives a conditional timing group whose ``when`` names the whole state, with both edges taken in that state. OpenSTA then times setup through the slowest state and hold through the fastest. An input with one sensitising state has no conditional group.

The cells must be unate in every input. A cell that is not is refused before any run.

Runs
----

Each ngspice run is one process with one thread, in its own folder under build/char/CORNER/CELL, and the runs are spread over ``JOBS`` workers. One run sweeps one input in one side state over its grid, or one input over its side states at the middle point. Between points it changes the sources and the load with ``alter``, so the circuit and the models load once.

Each input edge has a transient of its own, which starts from the operating point. A run has three stages.

1. A probe simulates each input in its first side state at the middle point and takes the drive resistance of the cell from the slowest output edge, as the slew over ln 4 and the load.
2. The search simulates every side state at the middle point with twice the probe's resistance.
3. The sweeps run each chosen state over its grid with 1.25 times the resistance that the search measured for that input.

The transient window of a point is the input ramp, 0.1 ns and seven time constants of that resistance with the load and 10 fF. A time step is at most a two-hundredth of the window. At the end of the window the output must lie within 1 % of the supply from its rail.

The build fails, naming the cell, the corner, the arc, the side state, the slew and the load, when a run does not converge, which includes a failed gmin stepping that no completed source stepping follows, a measure fails or is missing, a line cannot be read, a value is not a finite number, an edge has not settled by the end of its window, or a delay or a slew is not positive.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is measured
   * - Delay and slew
     - From each edge's transient, by the thresholds above.
   * - Internal energy
     - The charge that VDD delivers over the window, less the leakage current at its end over the window, times the supply. Where the output rises, the load's C V\ :sup:`2` is taken off. The input's coupling returns charge to VDD while the output falls, so a fall_power entry may be negative, and the sum of an input's rise and fall entries is the figure to compare.
   * - Pin capacitance
     - The charge that the input source delivers over each edge's window, over the supply, at the middle point. rise_capacitance and fall_capacitance are the largest over the input's sensitising states, and capacitance is their mean.
   * - Leakage
     - The operating point of every input state, as the power of all sources, so the gate current that a high input drives is counted. cell_leakage_power is the mean of the states.
   * - max_capacitance, max_transition
     - The largest load and the largest slew of the grid.

signoff's arcs check simulates each table again at one grid point and at its bends, every pin capacitance, three leakage states and the mean, and the rise and fall energy of one input of each cell at one point. tests/test_liberty.py checks the figures that it does not simulate again, each at one point: another leakage state and internal energy and rise and fall capacitance of another input of ib_nand6_1 by a second simulation, the mean leakage and the limits by hand. tests/test_characteriser.py sets the characteriser's delay, slew and capacitance on the kit's sg13g2_inv_1 beside the kit's typical Liberty.

Choices against the plan
------------------------

- **One transient for each edge.** The plan lets one transient carry both input edges. We found that the second edge then starts where the first left the inner nodes, and that differs from the operating point that the kit's tables and signoff's arcs check start from. On ib_aoi222_1 at the slow corner, with A2 falling and A1 high, at a slew of 2.5074 ns and 1 fF, the second edge of a shared transient gave 362 ps and a transient from the operating point 405 ps. Two transients of one window each cost about what one transient of two windows costs.
- **Leakage of all sources.** Leakage counts the gate current of the high inputs, as signoff's arcs check does. Counted from VDD alone, the state of ib_nand6_1 with every input high but D read 23.9 pW at the typical corner, where all sources give 71.9 pW.

Known limits
------------

- Only combinational, unate cells with one output. The configuration bit needs setup, hold and pulse width by bisection, which the characteriser does not have yet.
- A negative delay, which a very slow input into a light load can give, fails the build rather than being written.
