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
       label layers, Via1, Metal2 and its label layer, pSD, NWell and
       ThickGateOx
   * - tracks
     - Metal1's horizontal and Metal2's vertical tracks, each with pitch and
       offset in um; the offset lies from zero up to the pitch
   * - rules
     - Via1's size (V1.a), its Metal1 enclosure (V1.c) and endcap (V1.c1),
       and Metal1's least width (M1.a), in um, each a whole number of nm
   * - references
     - the reference inverter of each drive (key drive_N) or of one cell
       (key the cell's name), which must be among the cells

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

``yokeqa check LIBRARY`` loads libraries/LIBRARY.toml, runs the Euler-path,
drive-sizing and pin-access decks, and writes build/qa/LIBRARY/report.json
with the library's tracks, one entry for each deck and cell, and a line for
each cell that did not pass a deck. ``make qa`` runs it on yq_hv and on
the kit's library, and ``make test`` runs ``make qa``. Each deck gives each
cell one status. The Euler-path deck's are below, and the other decks use
the same words with their own meanings.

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
line that cannot be read stop the run with exit 2. The three KLayout decks
read their cells through decks/cells.rb, which reads each GDS file once and
stops with the cell named on a missing GDS, a layout it cannot read or a
cell missing from its GDS.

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
passes while the cell's count stays within that least. The test
test_needless_break_inside_a_run_is_a_finding keeps that case as a listed
miss, and signoff/pending holds it as deck/euler_runs. The kit's 25 cells
with a stage left out (flip-flops, latches, clock gates, multiplexers, and
tristate inverters and buffers) all pass.

.. list-table:: Euler-deck run times, from the harness's own clock around
   the deck and the judgement (``check.euler_deck``), on 2026-12-20 while a
   CI run shared the machine
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - time
     - result
   * - yq_hv, 11 cells
     - 3.7 s
     - 6 pass, 5 not applicable
   * - sg13g2_stdcell, 84 cells
     - 5.4 s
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

Drive-sizing deck
-----------------

The layout side is decks/devices.rb, a KLayout script in Ruby that extracts
each cell's transistors with KLayout's MOS device extractor. A gate (poly
over Activ) inside NWell and pSD is a PMOS, one outside both is an NMOS, and
ThickGateOx over it makes it sg13_hv, otherwise sg13_lv. A gate in only one
of NWell and pSD stops the run. Each device is reported with its model, W
and L in whole nanometres, and the nets of its gate, source and drain, which
follow Cont, Metal1, Via1 and Metal2 to Metal1's labels.

The harness, yokeqa/drive.py, reads only those devices and the ports of the
cell's LVS netlist. An output is a port that lies on a source or drain. Its
stage is every device channel-connected to it through nets other than the
supplies. The stage's NMOS form its pull-down to ground and its PMOS its
pull-up to power. For every state of the network's gate nets, taken as
independent, the devices that conduct are reduced to one L/W between the
output and the supply. A gate tied to a supply keeps that level in every
state. A dangling branch is dropped, series L/W add and
parallel W/L add, all as exact fractions of nanometres. The largest L/W
over the states that turn the network on is its worst case, and it is a
finding when it exceeds the reference inverter's L/W of the same type.
The reference is the inverter of the cell's drive (its name's last number)
or the one the library file names for that cell, and its own worst case is
found the same way. A uniform stack at k times the reference width equals
the reference, and two parallel chains merge in the same reduction.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - status
     - meaning
   * - pass
     - every network is at or under the reference's L/W; the reason gives
       the least margin, 1 less the ratio of the worst L/W to the
       reference's
   * - finding
     - a network's worst L/W exceeds the reference's; the reason names the
       network furthest over, its worst state and both values
   * - not applicable
     - the cell has no transistor, no output on a diffusion, or an output
       with only a pull-down or only a pull-up (a tie or a pass stage), or
       a device on the other type's supply
   * - undecided
     - a network that conducts in some state is not series-parallel, its
       gate nets have more than 4,096 states, no state turns it on, or the
       layout does not label an output of the netlist

A device of a model the library does not list, a W or L off the 5 nm grid,
a garbled entry in the deck's report, and a cell with no reference
inverter stop the run with exit 2. The report gives each network's worst
state, its L/W as a fraction and a number, the reference's and the margin.

.. list-table:: drive-deck run times, from the harness's own clock around
   the deck and the judgement (``check.drive_deck``), on 2026-12-20 while a
   CI run shared the machine
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - time
     - result
   * - yq_hv, 11 cells
     - 3.9 s
     - 6 pass, 5 not applicable
   * - sg13g2_stdcell, 84 cells
     - 6.0 s
     - 46 pass, 29 findings, 9 not applicable, none undecided

Of each run, about 3.7 s is KLayout's start-up, which an empty script
takes on this machine.

In 28 of the kit's 29 findings the worst state conducts through a stack of
k devices in series, and the worst L/W is k times the reference's, or up to
2.31 times for a stack of two (a count made from the report with the deck's
devices). The kit draws its stacks at the inverter's width.
sg13g2_nand2_1, for example, puts two NMOS of 0.74 um in series against
sg13g2_inv_1's single 0.74 um. The 29th is sg13g2_sighold, whose keeper
devices are 0.70 um long in the kit's CDL, weak by design.

The tests are in tests/test_drive.py. They cover stacks of two and three at
exactly k times the reference and a step narrower at either end (DR2), two
parallel chains of four and one finger of them a step narrower (DR3), the
worst state picked in both orders, a gate tied to a supply, a bridge
network, the state limit at and one past 12 gate nets, a tie, bad and
garbled device entries, a missing and an unreadable layout, a garbled
netlist, an unlabelled output and a cell with no reference inverter. Two
checks compare the deck with a second source. The deck's W, L and terminals
of yq_hv_oai22_1 (sg13_hv) and sg13g2_nand2_2 (sg13_lv) equal those of the
netlist that ``signoff extract`` writes, and sg13g2_nand2_1's pull-down
equals 2 x 0.13 / 0.74, worked out in the test from the widths in the kit's
CDL. The planted fault tests/faults/oai22_pmos_narrow.patch narrows
yq_hv_oai22_1's B1 PMOS to 1.455 um, and signoff's faults check runs
``yokeqa check yq_hv`` on it.

Pin-access deck
---------------

The layout side is decks/pin_access.rb, a KLayout script in Ruby that the
harness runs with the library's tracks and rules in nanometres. For each
Metal1 label it takes the Metal1 shape under the label and the Metal1.pin
shapes within it, and merges those of one name into the pin. A label on no
Metal1, or on Metal1 with no pin shape, stops the run with the cell and the
label named. A name that is labelled only on Metal2 is reported as such.

A Metal2 hit is a vertical Metal2 track on which a Via1 with its Metal1
enclosures fits wholly inside the pin. With the kit's rules that is a box of
0.29 by 0.21 um centred on the track, its endcaps across the track or along
it. A Metal1 hit is a horizontal Metal1 track along which a Metal1 wire of
the least width (0.16 um), centred on the track, lies inside the pin for one
via's enclosure length (0.29 um). The deck finds both by cutting a strip
along the track out of the pin, so the fit is exact in whole nanometres and
a pin that meets the box's edge still counts.

The harness, yokeqa/pins.py, takes the signal pins from the ports of the
cell's LVS netlist. A signal pin with no Metal1 label, or a garbled entry
in the deck's report, stops the run with exit 2. The supply pins are listed
as not judged.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - status
     - meaning
   * - pass
     - every signal pin has at least 2 Metal2 hits and 1 Metal1 hit; the
       reason names the pin with the fewest
   * - finding
     - a signal pin has fewer, or is labelled on Metal2 alone; the reason
       lists each such pin with its counts
   * - not applicable
     - the cell has no signal pin

yq_hv is judged on the row template's tracks (Metal1 at y = 0.21 + 0.42 k
and Metal2 at x = 0.24 + 0.48 k, in um) and the kit's library on its tech
LEF's (offsets 0), and report.json records the tracks used (DR8).

.. list-table:: pin-deck run times, from the harness's own clock around the
   deck and the judgement (``pins.deck``), on 2026-12-20 while a CI run
   shared the machine
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - time
     - result
   * - yq_hv, 11 cells
     - 4.0 s
     - 9 pass, 2 not applicable (tap and fill)
   * - sg13g2_stdcell, 84 cells
     - 3.1 s
     - 3 pass, 75 findings, 6 not applicable

Most of each run is KLayout's start-up. The whole of ``yokeqa check`` with
the three decks took 11.1 s on yq_hv and 14.9 s on the kit's library, from
/usr/bin/time in the same session.

Of the kit's 283 signal pins, 251 hold one Metal2 hit on its own tracks
and 18 none, so 75 of its cells fall under the plan's least of two. 43 pins
hold no Metal1 hit, and the shorter side of each one's bounding box is 0.23
to 0.285 um, under the wire's 0.29 um. One
pin, sg13g2_sdfbbp_1's D, is labelled on Metal2 alone in the kit's GDS.
The three cells that pass are sg13g2_inv_8, sg13g2_inv_16 and
sg13g2_buf_16.

The tests are in tests/test_pins.py. They cover a pin at exactly two
Metal2 hits and one Metal1 hit, a step short at either end or at either
edge, a pin one step off its track either way, a via turned along a narrow
pin, a Metal1 wire at, a step under and a step off its length, a pin in two
pieces, the least pin named in both orders, and the failures below. The
second source is sg13g2_inv_1 of the kit on its tech LEF's tracks, whose
hits equal a count worked out in the test from its pin coordinates (A
holds Metal2 at x = 0.48 and Metal1 at y = 1.68, Y holds Metal2 at
x = 0.96 and no Metal1 track). A missing pin label, a label on no Metal1
or on Metal1 with no pin shape, a garbled track or rule variable, a garbled
entry and a garbled netlist fail. The planted fault
tests/faults/pin_off_track.patch moves yq_hv_inv_1's A pin 5 nm to the
right, and signoff's faults check runs ``yokeqa check yq_hv`` on it.
