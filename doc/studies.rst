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
and three more, and the inverter under test drives four copies, each of
which drives four more. Every gate of a chain has the width of its sweep
point. Delays run from 50 % of the input to 50 % of the output.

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
that the tables give when they are followed round the chain. The tables give
167.9 ps and 152.4 ps against the bench's 164.2 ps and 145.4 ps, inside the
test's 10 %.

Characterisation budget
-----------------------

``make benchmark`` characterises the library at both corners on two workers.
On the nine cells drawn so far, which hold 7 of the 21 side states of release
one's arcs, it made 48 ngspice runs with 302 s of simulation in 151 s. Each
side state and input edge is one run of about 11 s at either corner, so
release one's 84 such runs would take about 8 minutes on two cores against
the budget of 12. The budget is measured when AOI21 and OAI22 are drawn, and
stands on signoff/pending until then.
