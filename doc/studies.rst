Studies
=======

P/N ratio
---------

The ratio study fixes r, the width of the reference inverter's PMOS over that
of its NMOS. Its bench, benches/pn_ratio.py, runs as signoff's pn_ratio
bench on the extracted yq_hv_inv_1 at each corner. It sweeps the PMOS width
from 0.30 to 1.50 in steps of 0.05, with the drawn width added, by rewriting
the PMOS line of the extracted netlist. The areas and perimeters of the
drain and source keep the drawn diffusion length, and the wiring capacitors
stay as extracted. At each width one chain runs in the same ngspice process.
An ideal 0.1 ns ramp drives a driver, which drives the inverter under test
and three more, each of which drives four copies, and the inverter under
test drives four copies, each of which drives four more. Every gate of a
chain has the width of its sweep point. Delays run from 50 % of the input to
50 % of the output.

.. list-table:: ``signoff sim signoff/yokeqa.toml pn_ratio``, r = 2.43 drawn
   :header-rows: 1
   :widths: 52 16 16 16

   * - figure
     - tt
     - ss
     - spec row limit
   * - ratio for equal rise and fall delay
     - 3.458
     - 3.315
     - at least 2.43
   * - ratio for least average delay
     - 2.813
     - 3.195
     - at least 2.43
   * - FO4 average at the equal-delay ratio (ps)
     - 155.3
     - 231.8
     -
   * - FO4 average at the least-average ratio (ps)
     - 154.4
     - 231.8
     -
   * - FO4 rise at the drawn r (ps)
     - 164.2
     - 246.5
     -
   * - FO4 fall at the drawn r (ps)
     - 145.4
     - 222.2
     -
   * - FO4 average at the drawn r (ps)
     - 154.8
     - 234.3
     - at most 160 at tt, 244 at ss
   * - average delay at the drawn r above the least (%)
     - 0.29
     - 1.11
     - at most 1.5

The whole run of ``make`` gave the same five spec figures. The limits of the
FO4 rows are the trial inverter's of the plan (yokeqa architecture, Row
template), 160 ps at tt and 244 ps at ss. The penalty's limit is the 1.5 %
that the plan accepts as the cost of the template's bound on r (yokeqa
architecture, Sizing for equal drive). The equal-delay ratio must lie above
the drawn r, so that the rising edge is the slower one.

Choice of r
~~~~~~~~~~~

The plan takes the ratio closest to the measured least-average ratio that
the row allows, and returns the row from 4.62 to 5.04 when that ratio lies
above 2.00 (DR13). The least-average ratio measured 2.78 at tt and 3.16 at ss
on the 4.62 row's inverter, so the row is 5.04 and r = 0.73 / 0.30 = 2.43.
That is the largest ratio for which NOR3's three series PMOS fit one 2.20
finger, with r Wn on 10 nm (doc/row_template.rst). The spec row on the
least-average ratio holds that choice: below 2.43 a smaller r would lie
closer.

The same bench on the 4.62 row's inverter with r = 2.00, run with ``signoff
sim`` before the row changed, gave the figures below. The return to 5.04
buys 0.5 % of FO4 at tt and 1.3 % at ss for 9.1 % more area in every cell,
which the plan's rule does not weigh.

.. list-table:: ``signoff sim`` of the pn_ratio bench on the 4.62 row, r = 2.00 drawn
   :header-rows: 1
   :widths: 60 20 20

   * - figure
     - tt
     - ss
   * - ratio for equal rise and fall delay
     - 3.463
     - 3.318
   * - ratio for least average delay
     - 2.781
     - 3.161
   * - FO4 average at the drawn r (ps)
     - 155.6
     - 237.4
   * - average delay at the drawn r above the least (%)
     - 1.50
     - 3.15

The plan's trials gave a least-average ratio of about 1.6. On the extracted
cell much of the load does not grow with the PMOS. The wiring on A is
0.49 fF against 0.60 fF for the gate of a 0.30 NMOS, and the PMOS gate
carries 1.36 fF per um against the NMOS's 1.98 fF per um at pre_layout=0. A
side run of the bench with the wiring capacitors removed found a
least-average ratio between 1.6 and 1.7 again. The textbook ratio of the reference
"Static CMOS logic and logical effort" belongs to another process and is not
used.

Second source
~~~~~~~~~~~~~

tests/test_pn_ratio.py runs one sg13_hv_nmos and one sg13_hv_pmos of 1 um by
0.45 um at tt and takes each one's effective drive current, the mean of its
current at (VDD, VDD / 2) and at (VDD / 2, VDD). The NMOS gives 2.76 times
the PMOS's. The test then runs the bench's sweep at tt and holds each ratio
of the table below within 30 % of 1, which a factor of 2, the inverse ratio
or a swapped rise and fall would break.

.. list-table:: tests/test_pn_ratio.py at tt, r = 2.43 drawn
   :header-rows: 1
   :widths: 70 30

   * - comparison
     - measured over estimate
   * - equal-delay ratio against the drive ratio
     - 1.25
   * - least-average ratio against the square root of the drive ratio times
       the load that does not grow with the PMOS over the load that does
     - 0.99
   * - FO4 rise over fall at the drawn r against the drive ratio over r
     - 0.99

tests/test_char_sources.py compares the bench's FO4 rise and fall at tt with
the typical Liberty at a load of four input capacitances and at the slews
that the tables give when they are followed round the chain. With the
straight ramp the tables gave 167.9 ps and 152.4 ps against the bench's
164.2 ps and 145.4 ps, inside the test's 10 %. With the gate-shaped input
edge they give 179.6 ps and 160.5 ps, and the fall lies 10.3 % above the
bench's, so the test is a listed miss and signoff/pending holds it as
char/fo4_tables. The edge adds about 5 % to the inverter's delays in the
tables, and the output transitions that feed the next stage round the chain
grow with it, while signoff's arcs check agrees with the tables to 0.1 % on
the inverter.

Logical effort
--------------

The logical-effort bench, benches/logical_effort.py, runs as signoff's
logical_effort bench on the extracted INV, NAND2, NAND3, AOI21, OAI22,
NOR3, NAND4, AOI22, OAI21 and BUF at each corner, by the method of the reference "Static CMOS logic and
logical effort" (section "Logical effort"). For each input pin, output edge
and side state in which that pin alone switches the output, a chain of three
copies of the gate runs at electrical effort h = 1 to 6. Each stage drives
the same pin of h copies, one of them the next stage, so that the middle
stage sees an edge shaped by its own kind of gate and a load of h times its
own input capacitance. The middle stage's delay, 50 % to 50 %, is taken in
the slowest side state at each h, and a straight line d = g h + p is fitted
over the six points. tau is the slope of the inverter's line for the same
output edge, so that the inverter's g is 1 for either edge. Each gate, pin
and side state is one ngspice process with its six chains, and the processes
share the cores.

.. list-table:: ``signoff sim signoff/yokeqa.toml logical_effort``, tau in ps
   :header-rows: 1
   :widths: 40 20 20 20

   * - corner
     - rise
     - fall
     - mean, spec row limit
   * - tt
     - 40.88
     - 32.96
     - 36.92, at most 40
   * - ss
     - 60.29
     - 50.73
     - 55.51, at most 61

The limits of tau are a quarter of the FO4 of the plan's trial inverter
(yokeqa architecture, Row template), since FO4 = tau (4 + p) with p above
zero. The spec rows on g take the largest g of each gate over its pins and
edges, and hold it at or under the ratio of the gate's input capacitance to
the inverter's from the drawn widths, which the width rule assumes, and
above half of it, where a tau or an edge would be wrong. A buffer of two
equal stages has a slope of one tau, so its g is held to 1.

.. list-table:: ``signoff sim signoff/yokeqa.toml logical_effort``, tt and ss
   :header-rows: 1
   :widths: 12 6 8 10 10 10 10 12 10 12

   * - gate
     - pin
     - output
     - g at tt
     - g at ss
     - p at tt
     - p at ss
     - g from widths
     - textbook g
     - margin (%)
   * - INV
     - A
     - rise
     - 1.00
     - 1.00
     - 0.39
     - 0.43
     - 1.00
     - 1
     - 0
   * - INV
     - A
     - fall
     - 1.00
     - 1.00
     - 0.63
     - 0.62
     - 1.00
     - 1
     - 0
   * - NAND2
     - A
     - rise
     - 1.20
     - 1.20
     - 0.60
     - 0.67
     - 1.29
     - 4/3
     - 7
   * - NAND2
     - A
     - fall
     - 1.17
     - 1.22
     - 0.59
     - 0.59
     - 1.29
     - 4/3
     - 6
   * - NAND2
     - B
     - rise
     - 1.18
     - 1.19
     - 0.97
     - 1.05
     - 1.29
     - 4/3
     - 8
   * - NAND2
     - B
     - fall
     - 0.91
     - 0.96
     - 0.95
     - 0.95
     - 1.29
     - 4/3
     - 26
   * - NAND3
     - A
     - rise
     - 1.33
     - 1.35
     - 2.16
     - 2.28
     - 1.58
     - 5/3
     - 15
   * - NAND3
     - A
     - fall
     - 0.84
     - 0.92
     - 1.45
     - 1.54
     - 1.58
     - 5/3
     - 42
   * - NAND3
     - B
     - rise
     - 1.46
     - 1.47
     - 1.66
     - 1.81
     - 1.58
     - 5/3
     - 7
   * - NAND3
     - B
     - fall
     - 1.16
     - 1.25
     - 1.14
     - 1.19
     - 1.58
     - 5/3
     - 21
   * - NAND3
     - C
     - rise
     - 1.39
     - 1.40
     - 1.05
     - 1.17
     - 1.58
     - 5/3
     - 12
   * - NAND3
     - C
     - fall
     - 1.35
     - 1.44
     - 0.63
     - 0.66
     - 1.58
     - 5/3
     - 9
   * - AOI21
     - A1
     - rise
     - 1.40
     - 1.39
     - 1.91
     - 2.01
     - 2.00
     - 2
     - 30
   * - AOI21
     - A1
     - fall
     - 1.34
     - 1.39
     - 2.12
     - 2.16
     - 2.00
     - 2
     - 31
   * - AOI21
     - A2
     - rise
     - 1.34
     - 1.34
     - 1.49
     - 1.57
     - 2.00
     - 2
     - 33
   * - AOI21
     - A2
     - fall
     - 1.58
     - 1.61
     - 1.84
     - 1.91
     - 2.00
     - 2
     - 19
   * - AOI21
     - B1
     - rise
     - 1.54
     - 1.54
     - 1.03
     - 1.13
     - 2.00
     - 2
     - 23
   * - AOI21
     - B1
     - fall
     - 1.45
     - 1.45
     - 1.59
     - 1.52
     - 2.00
     - 2
     - 27
   * - OAI22
     - A1
     - rise
     - 1.28
     - 1.27
     - 1.45
     - 1.47
     - 2.00
     - 2
     - 36
   * - OAI22
     - A1
     - fall
     - 1.51
     - 1.54
     - 2.96
     - 3.05
     - 2.00
     - 2
     - 23
   * - OAI22
     - A2
     - rise
     - 1.66
     - 1.68
     - 0.81
     - 0.85
     - 2.00
     - 2
     - 16
   * - OAI22
     - A2
     - fall
     - 1.51
     - 1.56
     - 2.36
     - 2.45
     - 2.00
     - 2
     - 22
   * - OAI22
     - B1
     - rise
     - 1.30
     - 1.28
     - 2.27
     - 2.41
     - 2.00
     - 2
     - 35
   * - OAI22
     - B1
     - fall
     - 1.23
     - 1.27
     - 3.38
     - 3.47
     - 2.00
     - 2
     - 36
   * - OAI22
     - B2
     - rise
     - 1.60
     - 1.61
     - 1.60
     - 1.69
     - 2.00
     - 2
     - 20
   * - OAI22
     - B2
     - fall
     - 1.14
     - 1.21
     - 2.79
     - 2.87
     - 2.00
     - 2
     - 40
   * - NOR3
     - A
     - rise
     - 1.39
     - 1.38
     - 2.20
     - 2.26
     - 2.42
     - 7/3
     - 43
   * - NOR3
     - A
     - fall
     - 1.87
     - 1.82
     - 4.11
     - 4.03
     - 2.42
     - 7/3
     - 23
   * - NOR3
     - B
     - rise
     - 1.65
     - 1.64
     - 1.50
     - 1.57
     - 2.42
     - 7/3
     - 32
   * - NOR3
     - B
     - fall
     - 1.82
     - 1.80
     - 3.40
     - 3.35
     - 2.42
     - 7/3
     - 25
   * - NOR3
     - C
     - rise
     - 2.11
     - 2.10
     - 0.28
     - 0.37
     - 2.42
     - 7/3
     - 13
   * - NOR3
     - C
     - fall
     - 1.93
     - 1.92
     - 2.09
     - 2.10
     - 2.42
     - 7/3
     - 20
   * - NAND4
     - A
     - rise
     - 1.99
     - 2.10
     - 3.37
     - 3.63
     - 1.87
     - 2
     - -12
   * - NAND4
     - A
     - fall
     - 1.14
     - 1.26
     - 1.91
     - 2.11
     - 1.87
     - 2
     - 33
   * - NAND4
     - B
     - rise
     - 1.90
     - 2.01
     - 2.86
     - 3.09
     - 1.87
     - 2
     - -7
   * - NAND4
     - B
     - fall
     - 1.35
     - 1.46
     - 1.65
     - 1.81
     - 1.87
     - 2
     - 22
   * - NAND4
     - C
     - rise
     - 1.76
     - 1.86
     - 2.24
     - 2.44
     - 1.87
     - 2
     - 1
   * - NAND4
     - C
     - fall
     - 1.52
     - 1.63
     - 1.16
     - 1.26
     - 1.87
     - 2
     - 13
   * - NAND4
     - D
     - rise
     - 1.66
     - 1.74
     - 1.37
     - 1.52
     - 1.87
     - 2
     - 7
   * - NAND4
     - D
     - fall
     - 1.64
     - 1.75
     - 0.54
     - 0.59
     - 1.87
     - 2
     - 6
   * - AOI22
     - A1
     - rise
     - 1.39
     - 1.38
     - 2.67
     - 2.82
     - 2.00
     - 2
     - 31
   * - AOI22
     - A1
     - fall
     - 1.23
     - 1.26
     - 3.21
     - 3.25
     - 2.00
     - 2
     - 37
   * - AOI22
     - A2
     - rise
     - 1.34
     - 1.34
     - 2.26
     - 2.39
     - 2.00
     - 2
     - 33
   * - AOI22
     - A2
     - fall
     - 1.46
     - 1.49
     - 3.00
     - 3.05
     - 2.00
     - 2
     - 26
   * - AOI22
     - B1
     - rise
     - 1.64
     - 1.64
     - 1.57
     - 1.68
     - 2.00
     - 2
     - 18
   * - AOI22
     - B1
     - fall
     - 1.12
     - 1.19
     - 1.68
     - 1.66
     - 2.00
     - 2
     - 41
   * - AOI22
     - B2
     - rise
     - 1.73
     - 1.74
     - 1.23
     - 1.34
     - 2.00
     - 2
     - 13
   * - AOI22
     - B2
     - fall
     - 1.53
     - 1.59
     - 1.46
     - 1.45
     - 2.00
     - 2
     - 20
   * - OAI21
     - A1
     - rise
     - 1.29
     - 1.29
     - 1.25
     - 1.31
     - 2.00
     - 2
     - 35
   * - OAI21
     - A1
     - fall
     - 1.51
     - 1.55
     - 1.58
     - 1.62
     - 2.00
     - 2
     - 23
   * - OAI21
     - A2
     - rise
     - 1.67
     - 1.67
     - 0.56
     - 0.63
     - 2.00
     - 2
     - 16
   * - OAI21
     - A2
     - fall
     - 1.46
     - 1.52
     - 1.05
     - 1.07
     - 2.00
     - 2
     - 24
   * - OAI21
     - B1
     - rise
     - 1.11
     - 1.11
     - 1.57
     - 1.67
     - 1.29
     - 4/3
     - 14
   * - OAI21
     - B1
     - fall
     - 0.91
     - 0.95
     - 2.22
     - 2.30
     - 1.29
     - 4/3
     - 26
   * - BUF
     - A
     - rise
     - 0.85
     - 0.91
     - 2.09
     - 2.14
     - 1.00
     - 1
     - 9
   * - BUF
     - A
     - fall
     - 0.97
     - 0.89
     - 2.68
     - 2.73
     - 1.00
     - 1
     - 3

The textbook values come from the same method with the reference's PMOS of
twice the NMOS width, which gives 4/3 for NAND2 in its own text. They belong
to another process and are shown only beside the measured ones. The margin
is how far the larger of the two corners' g lies under the value from the
drawn widths. Every gate with a series stack but NAND4 lies under that value
on every pin and edge, by 6 % (NAND2 A fall) to 43 % (NOR3 A rise), so the
width rule leaves that margin on those stacks. NAND4 lies 12 % over it on
A's rise and 7 % on B's, where A's and B's poly joins above the PMOS strip
add about 1.2 fF to each input beyond the gates (doc/row_template.rst,
yq_hv_nand4_1). Its spec row le_g_nand4 is not met and stands on
signoff/pending. OAI21's B1 has a single 0.73 PMOS and is set against
(0.60 + 0.73) / (0.30 + 0.73), its A1 and A2 against the value of the spec
row. The rows above come from the run of ``make signoff`` on the tree that
added release two, which gave tau as in the table before.

The study meets the Liberty at h = 4 (DR6). tests/test_logical_effort.py
runs the chains at tt at h = 4, looks up the typical Liberty's cell_rise or
cell_fall at the input slew that the middle stage saw (20 % to 80 %) and at
four times the Liberty's capacitance of the pin, and compares the two
delays within 5 %. A Liberty with cell_rise and cell_fall swapped fails the
comparison on more than half of the arcs.

With a straight ramp in the Liberty, 21 of the 28 arcs lay within 5 %, and
seven, INV A rise, NAND2 B rise, NAND3 A rise, AOI21 B1 rise and fall, OAI22
B2 fall and BUF A fall, parted by 5 to 10 %. The load was not the cause. A
sensing source on the middle stage's load measured the charge of the four
loads within 0.5 % of four times the Liberty's capacitance on the 14 arcs of
INV, NAND2, NAND3 and BUF where it was read. The Liberty is now
characterised with the edge of yq_hv_inv_1 driving four copies of itself
(doc/characterisation.rst, Input edge), and the same comparison, run again
at tt on the new typical Liberty, put 24 of release one's 28 arcs within
5 %.

.. list-table:: DR6 at h = 4 and tt, the arcs outside 5 % with the gate-shaped
   edge, from the chains of tests/test_logical_effort.py on the tree that
   added release two
   :header-rows: 1
   :widths: 40 20 20 20

   * - arc
     - study (ps)
     - Liberty (ps)
     - difference
   * - AOI21 B1 fall
     - 243.9
     - 277.9
     - +14.0 %
   * - NOR3 C fall
     - 323.2
     - 366.1
     - +13.3 %
   * - AOI22 B1 fall
     - 203.2
     - 228.2
     - +12.3 %
   * - NOR3 B fall
     - 352.4
     - 385.6
     - +9.4 %
   * - AOI22 B2 fall
     - 249.2
     - 271.0
     - +8.8 %
   * - BUF A fall
     - 216.5
     - 235.0
     - +8.6 %
   * - OAI21 A2 fall
     - 227.5
     - 245.4
     - +7.9 %
   * - NAND4 D rise
     - 326.3
     - 351.2
     - +7.6 %
   * - OAI22 B2 fall
     - 243.3
     - 261.5
     - +7.5 %
   * - AOI22 B1 rise
     - 330.5
     - 306.8
     - -7.2 %
   * - NAND3 C rise
     - 268.4
     - 287.1
     - +7.0 %
   * - OAI21 B1 rise
     - 243.7
     - 257.1
     - +5.5 %
   * - NOR3 A fall
     - 381.4
     - 400.9
     - +5.1 %

Of the seven arcs of the straight ramp, INV A rise, NAND2 B rise, NAND3 A
rise and AOI21 B1 rise now lie within 5 %. The study drives each gate with
its own kind of gate under a load of its own kind, where the Liberty's edge
is always an inverter's under four inverters. NOR3's falls follow the
rising edge of a NOR3, whose three series PMOS shape it unlike an
inverter's, and lie 5.1 to 13.3 % under the table. Since each point of the
tables takes its slowest side state (doc/characterisation.rst, Side
states), AOI21 B1 fall lies 14.0 % under the table where it lay 10.5 %
under the one state that the screening chose. Release two brings 28 arcs,
so 43 of the 56 lie within 5 %. The test lists the thirteen as misses, and
signoff/pending holds them as study/dr6_waveform.

Characterisation budget
-----------------------

``make benchmark`` characterises the library at both corners on two workers.
At release one, under ``taskset -c 0,1 make benchmark``, the eleven cells
made 120 ngspice runs with 1,262 s of simulation in 633 s, 10.6 minutes
against the plan's budget of 12 minutes on two cores. OAI22's twelve side
states, each with two input edges at two corners, took 48 of the runs.

Each arc's side states are now screened on the table's four corner points,
and only the slowest runs over all 49 (DR15). A screening run is a
twelfth of a full one, so an arc of s side states costs about 1 + s / 12
full runs instead of s. The gate-shaped input edge lengthens every point's
window by about 2.6 times the slew.

.. list-table:: ``taskset -c 0,1 make benchmark``, release one, on
   2026-12-20; the time is the characteriser's own, from its start to its
   Liberty
   :header-rows: 1
   :widths: 28 24 24 24

   * - run
     - ngspice runs
     - simulation (s)
     - time (s)
   * - straight ramp, every side state over all 49 points
     - 120
     - 1,156
     - 578
   * - gate-shaped edge, side states screened
     - 140
     - 1,106
     - 555
   * - with NOR3 and NAND4, the latter with its first wiring of Metal1 bars
     - 172
     - 1,556
     - 779
   * - release two, every side state slowest at a corner run whole
     - 280
     - 3,409
     - 1,709

The second run had another job's block flow on the machine's other cores
for part of its time. Release one has few side states (AOI21's B1 three and
OAI22's pins three each), so the screening saves little there.

NOR3 and NAND4 have one side state on each arc, and add 28 arcs at the two
corners and four leakage runs. NAND4's extracted netlist holds 16
transistors, and its runs are about twice as long as the release-one
average, so the simulation grew by 450 s. The third run took 779 s, 59 s
(8 %) over the budget of 12 minutes, with the whole flow of ``make signoff``
on the machine's other six cores for most of its time. AOI22 and OAI21 bring the 24 side states of
release two, which the screening is for. Since the slowest state can change
across a table, every state slowest at one corner or more now runs whole
(doc/characterisation.rst, Side states). With release two's 18 cells the
fourth run took 1,709 s, 2.4 times the budget, while a clean-clone run of
.ci/run and three other jobs shared the machine's other cores. The
characterisation inside that .ci/run, on cores 0 and 1, took 1,373 s. The
overrun stands on signoff/pending as char/budget.

CI time
-------

The plan gives .ci/run 60 minutes on two cores. A clean clone of the tree
that added release two (commit 5a8eb43), with shared/ beside it, ran
``env -u HOME taskset -c 0,1 bash .ci/run`` in 43.5 minutes and ended
SIGNOFF OPEN, with le_g_nand4 open on signoff/pending. The
characterisation took 1,373 s of it, the pytest run 308 s with 505 tests
passed and one listed miss. Other jobs shared the machine's six other
cores for most of the run.
