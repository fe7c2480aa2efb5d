Characterisation
================

The characteriser in char/ writes one Liberty file per corner under
liberty/ and the Verilog models under verilog/. It simulates the flat
netlist with parasitics that ``signoff extract`` writes to build/extracted/,
which is the netlist that signoff's arcs check simulates again, with the
kit's sg13_hv and diode models of the corner.

Running it
----------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - command
     - result
   * - ``make liberty``
     - extracts the cells and writes build/liberty/yq_hv_tt_3p3V_25C.lib and
       build/liberty/yq_hv_ss_3p0V_125C.lib
   * - ``make verilog``
     - writes build/verilog/CELL.v from the typical Liberty
   * - ``make benchmark``
     - characterises the whole library on two workers in a folder of its own
       and prints the number of ngspice runs and the time

The committed files under liberty/ and verilog/ are copies of these, and
signoff's rebuilt check compares them with a fresh build. The corners are
read from the locked signoff/yokeqa.limits.toml, so the characteriser and
signoff simulate the same process, supply and temperature.

Corners and tables
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - choice
   * - corners
     - tt at 3.3 V and 25 C, ss at 3.0 V and 125 C
   * - input slew (ns)
     - 0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3.0, from 20 % to 80 % of a straight
       ramp
   * - load (pF)
     - 0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12
   * - thresholds
     - 50 % for delay, 20 % and 80 % for transition
   * - limits
     - max_transition 3.0 ns on every input and max_capacitance 0.12 pF on
       every output, the ends of the tables
   * - units
     - ns, pF, pJ for internal energy, pW for leakage

Each arc is one ngspice process that runs all 49 points of its table in
turn, with one thread. The processes are shared across a pool of workers,
one for each core that the machine gives the run. A point's longest time
step is a tenth of the input ramp or of the load's time constant behind
20 kohm, whichever is shorter, and never under 2 ps.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - how it is measured
   * - delay and transition
     - for every input, output and input edge, in every side state in which
       that input alone switches the output. The table holds, point by
       point, the side state with the longest delay, with that state's
       transition and energy.
   * - internal energy
     - the supply's energy from the start of the input ramp until the
       output has settled, less the final state's leakage over that window,
       and less the load's C V\ :sup:`2` where the output rises
   * - pin capacitance
     - the charge that the input source gives over its swing, divided by
       the swing, averaged over every point and side state of the input's
       arcs, with the least and greatest as the range
   * - leakage
     - the supply's power in a DC solution of every input state, and their
       mean as the cell's figure

An input that switches no output, which is the diode's A in
yq_hv_antenna_1, takes its capacitance from an AC analysis at thirteen
biases across the swing, integrated into a charge. A ramp would not serve
there. The kit's diode models carry a transit time of 0.7 us, with which
ngspice's time step falls to femtoseconds in reverse bias and the transient
current settles near 3.6 uA, against a DC current of 0.48 nA at 3.3 V.

A cell with no input and no output, a tap or a fill, gets its area,
dont_touch, dont_use and, for the fill, is_filler_cell. Its leakage is
still simulated, and it is zero because the cell holds no device. signoff's
logic and arcs checks find nothing to simulate in these cells and say so.

Failures
--------

The run stops with an error that names the cell, the corner, the arc and
the table point where an extracted netlist is missing or lacks the cell or a
supply port, where ngspice exits with an error or prints one, where a
measurement does not trigger, where the output has not settled within 1 % of
its rail at the end of a point, where a transition is not positive, or where
an input draws no charge. No figure is filled in or extrapolated.

Verilog models
--------------

char/verilog.py writes each cell's ports and function from the typical
Liberty, with a specify path for each arc. Its rise and fall delays are the
cell_rise and cell_fall values at the middle point of the table, 0.3 ns of
input slew and 0.014 pF of load.

Second sources
--------------

signoff's arcs check simulates again one delay and one transition of each
table, the pin capacitance, three leakage states and the sum of the rise
and fall energy of each pin. tests/test_char_sources.py compares the
figures that it does not separate, or does not simulate, with a hand
calculation or a second deck.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - figure
     - second source
     - tolerance
   * - yq_hv_inv_1 A capacitance at tt
     - Cox W L of both gates from the model cards' oxide thickness, and A's
       wiring from the extracted netlist
     - 80 % to 100 % of the hand value
   * - yq_hv_antenna_1 A capacitance at tt
     - the diode's junction charge over the swing from its C(V), A's wiring,
       and the transit time times the reverse current of a DC run
     - 10 %
   * - yq_hv_inv_1 rise and fall energy at tt, 0.12 ns and 0.014 pF
     - a second deck with one pulse, the supply's energy split at the
       pulse's middle
     - 10 % or 1 fJ, each edge on its own
