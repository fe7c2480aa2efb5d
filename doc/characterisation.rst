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
   * - ``make waveform``
     - measures the input edge on the extracted inverter and writes
       build/waveform/waveform.toml
   * - ``make liberty``
     - extracts the cells and writes build/liberty/yq_hv_tt_3p3V_25C.lib and
       build/liberty/yq_hv_ss_3p0V_125C.lib
   * - ``make verilog``
     - writes build/verilog/CELL.v from the typical Liberty
   * - ``make benchmark``
     - characterises the whole library on two workers in a folder of its own
       and prints the number of ngspice runs and the time

The committed files under liberty/ and verilog/ and signoff/waveform.toml
are copies of these, and signoff's rebuilt check compares them with a fresh
build. The corners are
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
     - 0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3.0, from 20 % to 80 % of the input
       edge below
   * - load (pF)
     - 0.001, 0.0025, 0.006, 0.014, 0.03, 0.06, 0.12
   * - thresholds
     - 50 % for delay, 20 % and 80 % for transition
   * - limits
     - max_transition 3.0 ns on every input and max_capacitance 0.12 pF on
       every output, the ends of the tables
   * - units
     - ns, pF, pJ for internal energy, pW for leakage

Each arc and input edge is one ngspice process that runs all 49 points of
its table in turn, with one thread. The processes are shared across a pool
of workers, one for each core that the machine gives the run. A point's
longest time step is a tenth of a straight ramp of the point's slew (slew
over 0.6) or of the load's time constant behind 20 kohm, whichever is
shorter, and never under 2 ps.

Input edge
----------

The input is driven with the edge of a gate, not a straight ramp.
char/waveform.py runs a chain of the extracted yq_hv_inv_1 at tt, each stage
driving the next and three more copies, each of which drives four copies of
its own, so that the third stage's output drives four copies of itself
under their own load. It samples that output every 0.5 ps and takes the time
at which each edge reaches 1, 2, 5, 10, 15, 20 % and so on up to 99 % of
its swing, after the overshoot at its start. Each edge's times are counted
from its 1 % point in units of its own 20 % to 80 % time. The shape is the
mean of the rising and the falling edge, which part by at most 0.1 unit up
to 95 % and by up to 0.62 unit in the slow last few percent, with its ends
at 0 and 100 % carried on the slope of the first and the last two samples.
The shape is written to signoff/waveform.toml as signoff's [models]
waveform, which signoff/yokeqa.toml includes.

.. list-table:: the input edge, signoff/waveform.toml from ``make waveform``
   :header-rows: 1
   :widths: 50 50

   * - share of the swing
     - time in units of the 20 % to 80 % time
   * - 0, 10 %, 20 %
     - 0, 0.40, 0.60
   * - 50 %
     - 1.07
   * - 80 %, 90 %, 95 %
     - 1.60, 1.87, 2.17
   * - 98 %, 99 %, 100 %
     - 3.23, 3.74, 4.26

For each point the characteriser scales the shape so that its 20 % to 80 %
time is the point's slew, and mirrors it for a falling input. signoff's arcs
check scales the same waveform by the library's slew thresholds in the same
way, which its decks under build/signoff/yokeqa/models show (a 50 ps point
puts 0.66 V and 2.64 V 50 ps apart). A gate's edge reaches its last 20 % far
more slowly than a ramp, so the whole edge, 4.26 times the slew, and not the
ramp's 1.67 times, is part of every point's window.

.. list-table:: signoff's arcs check at tt and ss, before and after the
   gate-shaped edge, from ``signoff run signoff/yokeqa.toml`` in CI and
   ``--only arcs,liberty,rebuilt,logic`` after the change
   :header-rows: 1
   :widths: 30 35 35

   * - edge
     - items passed
     - delays, median and largest difference to ngspice
   * - straight ramp
     - 208 of 208
     - 0.07 %, 1.2 % (NAND3 B fall at ss)
   * - gate-shaped edge
     - 196 of 196
     - 0.04 %, 3.9 % (OAI22 A1 rise at tt)

The largest difference after the change comes from the screening of side
states below. At that one point of OAI22's A1 rise (slew 0.12 ns, load
2.5 fF) the screened state's delay is 96.8 ps and the slowest state's
100.7 ps, within signoff's 5 %.

Side states
-----------

An arc with more than one side state, in which its input alone switches the
output, is screened. Each side state runs on the table's four corner points
(0.02 and 3.0 ns by 1 and 120 fF), and every state whose delay is the
greatest at one corner or more runs over all 49 points (DR15). Each point of
the arc's tables then takes the delay, transition, energy and capacitance of
the state whose delay is the greatest at that point, after each state's own
leakage is taken off its energy. A tie keeps the state that comes first.

Release one's tables followed the one state whose four corner delays added
up to the most. On AOI22's B1 fall that was A1 = 0, A2 = 0, while at the
fast slews A1 = 0, A2 = 1 is slower by up to 10 %, where A2 holds the inner
node n1 to Y. signoff's arcs check found the table 8.4 % under ngspice at
0.12 ns and 1 fF on the run of the tree that added AOI22, and the tables now
follow the slowest state point by point.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - how it is measured
   * - delay and transition
     - for every input, output and input edge, in the slowest side state of
       the screening above, with that state's transition and energy
   * - internal energy
     - the supply's energy from the start of the input edge until the
       output has settled, less the supply's part of the final state's
       leakage over that window, and less the load's C V\ :sup:`2` where the
       output rises. That part is the supply's power in the leakage run
       below.
   * - pin capacitance
     - the charge that the input source gives over its swing, divided by
       the swing, averaged over every point and side state of the input's
       arcs, with the least and greatest as the range
   * - leakage
     - the power that every source delivers in a DC solution of each input
       state, the supply's and that of each input held high, and the mean of
       the states as the cell's figure

An input that switches no output, which is the diode's A in
yq_hv_antenna_1, takes its capacitance from an AC analysis at thirteen
biases across the swing, integrated into a charge. A ramp would not serve
there. The kit's diode models carry a transit time of 0.7 us, with which
ngspice's time step falls to femtoseconds in reverse bias and the transient
current settles near 3.6 uA, against a DC current of 0.46 nA at 3.3 V.
That reverse current comes from the source on A and leaves through VSS, so
the cell's leakage with A high is the power of the source on A, and the
supply's part is zero.

The leakage taken off the energy was at first the supply current at the
window's last time step. After a fast edge that current carries numerical
noise of up to 0.13 uA, which over the 3.7 ns window of a 2.5 fF point is
1.6 fJ, so the inverter's rise energy at 0.02 ns read 19.61, 18.67, 21.42
and 21.99 fJ at 1, 2.5, 6 and 14 fF. With the final state's DC leakage,
about 0.1 pA, the same runs give 19.61, 20.25, 20.78 and 21.12 fJ, within
0.5 % of a run of the second simulation below with the same straight ramp
(DR16).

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
   * - yq_hv_antenna_1 leakage with A high at tt and ss
     - a DC operating point of the extracted cell that adds the power of
       every source, VDD's and A's
     - 5 %
   * - every energy point of yq_hv_inv_1 (A) and yq_hv_nand2_1 (A and B) at
       tt, each edge on its own
     - tests/test_energy.py, one pulse per point with the same input edge,
       the supply's energy taken over each half of the pulse with quiet
       stretches longer than the characteriser's settling, and each input
       level's leakage from a DC sweep
     - 5 % or 1 fJ, whichever is larger

A garbled table, a missing table and a table on another index fail the
energy test, and a point 0.01 fJ past its bound is a finding in its tests of
the bound. Energy need not grow with the load, and fall energies may be
negative.
