QA decks
========

The decks judge a library through its file under libraries/ and nothing
else. yokeqa/library.py reads the file and checks it whole before any deck
runs. A missing key, a file named for a cell that does not exist, an unset
variable in a path, or an entry of the wrong form stops the run with the
file and the key named.

Library files
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - key
     - meaning
   * - name
     - the library's name
   * - mode
     - ``gate``, where every finding fails the run, or ``report``, where
       findings are reported and only a deck that cannot run or an
       undecided cell fails
   * - cells
     - the cells to judge
   * - gds, netlist
     - the layout and the LVS netlist, one file for all cells or a pattern
       with {cell}; paths are relative to the repository's root and may hold
       environment variables such as $PDK_ROOT
   * - supplies
     - the power and ground net names
   * - devices
     - each transistor model name, mapped to nmos or pmos
   * - layers
     - GDS layer and datatype of Activ, GatPoly, Cont, Metal1, its pin and
       label layers, pSD and NWell
   * - tracks
     - Metal1's horizontal and Metal2's vertical tracks, each with pitch and
       offset in um; the offset lies from zero up to the pitch
   * - references
     - the reference inverter of each drive, which must be among the cells

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - file
     - source
   * - libraries/yq_hv.toml
     - written by cells/library.py from the row template and the drawing
       layers, and compared with a fresh build by signoff's rebuilt check
   * - libraries/sg13g2_stdcell.toml
     - the kit's 84 cells and device models from its sg13g2_stdcell.cdl, and
       Metal1 and Metal2 pitch and offset from its sg13g2_tech.lef

Running the decks
-----------------

``yokeqa check LIBRARY`` loads libraries/LIBRARY.toml, runs the decks, and
writes build/qa/LIBRARY/report.json with one entry for each cell and a line
for each cell that did not pass. ``make qa`` runs it on yq_hv and on the
kit's library, and ``make test`` runs ``make qa``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - status
     - meaning
     - exit in gate mode, in report mode
   * - pass
     - every judged figure meets the netlist's least, and the reason names
       the stages left out
     - passes, passes
   * - finding
     - a row has more diffusion breaks between judged columns than some gate
       order allows, the two rows read their judged gates in different
       orders, or a break beside a stage left out has the same net on both
       sides
     - fails, passes
   * - not applicable
     - the cell has no transistor, or none of its stages is a complementary
       static CMOS gate
     - passes, passes
   * - undecided
     - the search reached its bound, or the layout and the netlist count
       different gate nets or judge different stages
     - fails, fails

A deck that cannot run, a library file that fails its check and a netlist
line that cannot be read stop the run with exit 2.

Euler-path deck
---------------

The layout side is decks/gate_columns.rb, a KLayout script in Ruby that the
harness runs in batch with the cells, their GDS files and the layers as
variables. For each cell it takes the Activ islands that carry a gate (poly
over Activ), puts each in the PMOS row when it lies inside NWell and in the
NMOS row otherwise, and reads each row's gates left to right with the net of
each gate and the nets of the diffusion on its left and on its right. A
gate's net follows poly, Cont, Metal1, Via1 and Metal2 to Metal1's labels,
and a diffusion's net (Activ not under poly) follows Cont to the same
layers, in the same extraction. A net with no label is named $N, so an
uncontacted diffusion between two gates of one island is a net of its own.
A layout that cannot be read, a cell missing from its GDS, a gate that
reaches no Metal1, and a gate with no diffusion on one side or with two
diffusion nets on one side stop the run with the cell named. The harness
checks the report whole, and a row, a position, an island or a net that is
missing or garbled stops the run in the same way.

The netlist side is yokeqa/netlist.py and yokeqa/euler.py. The netlist is
split into channel-connected stages, the fingers of one device merge into
one edge with a count, and each stage is judged when its pull-down and
pull-up are dual series-parallel networks of the same gates. For the judged
stages together, a depth-first search over the order of gate columns finds
every pair of NMOS and PMOS break counts that no other shared order beats
in both rows. It counts every state it enters, and at 100,000 states the cell
is undecided. The largest of the kit's cells, sg13g2_sdfbbp_1, takes 1,816.

The two sides meet in yokeqa/check.py. The layout names only its labelled
nets, so its named gate nets must be ports of the netlist and the two must
count the same gate nets. Fingers of one device side by side read as one
column. When every stage is judged, a row's break count is its islands less
one, and it is a finding when some shared order of the netlist has no more
breaks in either row and fewer in one.

A cell with a stage that is not applicable is judged on the runs of its
judged columns (review case R2). Inner nets of the layout cannot be matched
by name to the netlist's, so the harness splits the layout into stages of
its own, with each column as one device between its two diffusion nets, and
classifies them as it does the netlist. The layout and the netlist must
judge the same number of stages on the same number of gate nets, and the
layout's named gate nets of judged stages must be ports of the netlist,
or the cell is undecided.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - between two adjacent columns
     - effect
   * - one island, one diffusion net facing both
     - no break
   * - two islands, or one island whose strips a tap rail joins with a
       different net on each side of the gap
     - a break
   * - a break between two judged columns
     - counted against the netlist's least, searched over the judged stages
       only
   * - a break between a judged column and a column left out
     - a finding when the diffusion nets on its two sides are the same net,
       and not counted otherwise
   * - a break between two columns left out
     - not judged

The NMOS and PMOS orders of the judged columns must be the same, so a
clocked stage with the clock on its NMOS gate and the inverted clock on its
PMOS gate does not read as an order difference. The reason of a pass or a
finding names the devices of each stage left out, and the cell's entry in
report.json lists those stages with their reasons and marks each column
with its layout stage. The count is held to the least of all judged stages
together, so a run whose own columns could do with fewer breaks still
passes while the cell's count stays within that least. The kit's 25 cells
with a stage left out (flip-flops, latches, clock gates, multiplexers, and
tristate inverters and buffers) all pass.

.. list-table:: ``make qa`` run times, from /usr/bin/time
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - time
     - result
   * - ``yokeqa check yq_hv``, 11 cells
     - 4.5 s
     - 6 pass, 5 not applicable
   * - ``yokeqa check sg13g2_stdcell``, 84 cells
     - 6.6 s
     - 69 pass, 6 findings, 9 not applicable, none undecided
   * - the kit's KLayout DRC (sg13g2_maximal.drc, one thread) on the same 84
       cells placed side by side
     - 18.1 s
     - one error of the maximal rule set, for comparison only

The tests are in tests/test_euler.py (the worked case y = AB + CDE of the
reference "CMOS circuits and Euler-path layout", section "Euler Path Layout
for y = AB + CDE", with no break, the state bound at and one under its
count, fingers, stages that are not applicable and unreadable netlists) and
tests/test_check.py (one break over the least in either row, two columns
swapped in either row, gate nets that disagree, and a missing GDS, a cell
missing from its GDS and a gate with no net). For review case R2,
tests/test_check.py draws its cells in the test with gdstk from the
netlists of tests/cases/euler/beside.spice. It covers a transmission gate
beside an inverter of two fingers with no needless break and with one in
either row, the fingers split by the transmission gate, a break beside a
clocked inverter with the same supply and with different nets on its two
sides, the judged column on either side and the break in either row, and
the diffusion nets that the deck reads. On row tables it covers two strips
that a tap rail joins, judged columns in another order in either row, the
clock and the inverted clock in one column, a layout that judges another
stage, and a report with a missing or garbled net, row, island or
position. Drawn gates with no diffusion on one side, with diffusion at
neither side and with two diffusion nets on one side stop the deck. Two
planted faults test the deck on the library.
tests/faults/aoi21_extra_break.patch splits yq_hv_aoi21_1's NMOS strip
after Y's column and moves B1's PMOS device and NMOS drain contact with
the column, and
tests/faults/oai22_pmos_order.patch cuts yq_hv_oai22_1's B2 and B1 poly
columns in the middle band and crosses them, so that its PMOS row reads
A1 A2 B1 B2. signoff's faults check runs ``yokeqa check yq_hv`` on each.
