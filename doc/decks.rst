QA decks
========

The decks judge a library through its library file and nothing
else. yokeqa/library.py reads the file and checks it whole before any deck
runs. A missing key, an unknown or misspelt key, a file named for a cell
that does not exist, an unset variable in a path, an entry of the wrong
form and a layer whose number differs from the kit's stop the run with exit
2, with the file and the key named.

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
       with {cell}; paths are relative to the library file's folder and may
       hold environment variables such as $PDK_ROOT
   * - layer_map
     - the kit's KLayout layer properties, sg13g2.lyp, against which every
       entry of layers is checked by name
   * - supplies
     - the power and ground net names
   * - devices
     - each model name of a transistor or of an instance card that is not
       a subcircuit, mapped to nmos, pmos, diode or resistor
   * - layers
     - GDS layer and datatype of Activ, GatPoly, Cont, Metal1, its pin and
       label layers, Via1, Metal2 and its label layer, pSD, NWell and
       ThickGateOx, each equal to the layer map's entry of that name
       (Activ.drawing, Metal1.pin, Metal1.text, Metal2.text and so on)
   * - tracks
     - Metal1's horizontal and Metal2's vertical tracks, each with pitch and
       offset in um; the offset lies from zero up to the pitch
   * - rules
     - Via1's size (V1.a), its Metal1 enclosure (V1.c) and endcap (V1.c1),
       and Metal1's least width (M1.a), in um, each a whole number of nm
   * - references
     - the reference inverter of each drive (key drive_N) or of one cell
       (key the cell's name), which must be among the cells; a cell whose
       outputs are all constant needs none

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - file
     - source
   * - libraries/yq_hv.toml
     - written by cells/library.py from the row template and the drawing
       layers, with its GDS and netlists named from libraries/, as
       ../build/gds/{cell}.gds and ../cells/{cell}.spice, and compared with a
       fresh build by signoff's rebuilt check
   * - libraries/sg13g2_stdcell.toml
     - the kit's 84 cells and device models from its sg13g2_stdcell.cdl, and
       Metal1 and Metal2 pitch and offset from its sg13g2_tech.lef
   * - libraries/sg13g2_io.toml
     - six cells of the kit's I/O library and their device models from its
       sg13g2_io.cdl, and the tracks of the same sg13g2_tech.lef

Writing a library file
----------------------

Another library reaches the decks through a file of its own. The file
below judges two cells of the kit's 1.2 V library, sg13g2_inv_1 and
sg13g2_nand2_1. It is tests/cases/library/two_cells.toml, and
tests/test_drive.py runs the three decks through it and checks the drive
finding that the example of report.json under `The report`_ shows.

.. code-block:: toml

   # two cells of the kit's 1.2 V library, the worked example of doc/decks.rst, Writing a library file
   name = "sg13g2_two_cells"
   mode = "report"
   cells = ["sg13g2_inv_1", "sg13g2_nand2_1"]
   gds = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
   netlist = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
   layer_map = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

   # the supply ports and transistor models of the CDL
   [supplies]
   power = ["VDD"]
   ground = ["VSS"]

   [devices]
   sg13_lv_nmos = "nmos"
   sg13_lv_pmos = "pmos"

   # the layer map's Activ.drawing, GatPoly.drawing, Cont.drawing, Metal1.drawing, Metal1.pin,
   # Metal1.text, Via1.drawing, Metal2.drawing, Metal2.text, pSD.drawing, NWell.drawing and
   # ThickGateOx.drawing
   [layers]
   activ = [1, 0]
   gate_poly = [5, 0]
   contact = [6, 0]
   metal1 = [8, 0]
   metal1_pin = [8, 2]
   metal1_label = [8, 25]
   via1 = [19, 0]
   metal2 = [10, 0]
   metal2_label = [10, 25]
   psd = [14, 0]
   nwell = [31, 0]
   thick_oxide = [44, 0]

   # the Metal1 and Metal2 tracks of the kit's sg13g2_tech.lef
   [tracks]
   metal1 = { direction = "horizontal", pitch = 0.42, offset = 0 }
   metal2 = { direction = "vertical", pitch = 0.48, offset = 0 }

   # the kit's layout rules V1.a, V1.c, V1.c1 and M1.a, in um
   [rules]
   via1_size = 0.19
   via1_enclosure = 0.01
   via1_endcap = 0.05
   metal1_width = 0.16

   # the inverter that each cell whose name ends in _1 is held to
   [references]
   drive_1 = "sg13g2_inv_1"

Some keys describe the library and some the kit that it is drawn in. The
kit's keys come from the kit's files and are the same for every library
drawn in it, except the tracks of a library with a grid of its own. The
harness checks each layer against the kit's layer map. The library's own
keys are taken as written, and a cell, a file or a model that they name
wrongly stops the run.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - key
     - from
     - how it is filled in
   * - name, mode
     - library
     - the name that report.json carries, and ``report`` while the
       library's findings are being read or ``gate`` once every finding
       should fail the run
   * - cells
     - library
     - the cells to judge, each named alike in the GDS and in the netlist
   * - gds, netlist
     - library
     - the library's GDS and LVS netlist (CDL or SPICE), one file for all
       cells or one for each through {cell}
   * - supplies
     - library
     - the netlist's power and ground ports
   * - devices
     - library
     - each transistor model of the netlist as nmos or pmos, and a diode
       model, such as yq_hv's antenna diode, as diode
   * - references
     - library
     - the inverter of each drive, under drive_N for the cells whose names
       end in _N, and under a cell's own name for a cell with no drive
       number
   * - layer_map
     - kit
     - the kit's sg13g2.lyp
   * - layers
     - kit
     - the layer map's number of each entry that the file's comment names
   * - tracks
     - kit
     - Metal1's and Metal2's pitch and offset from the tech LEF that the
       library is routed with, or the library's own grid where it has one
       (yq_hv's are offset by half a pitch)
   * - rules
     - kit
     - Via1's size, enclosure and endcap and Metal1's least width from the
       kit's layout rules

``yokeqa check LIBRARY`` reads libraries/LIBRARY.toml, so the file is
saved there under the name that the command is given.

Running the decks
-----------------

``yokeqa check LIBRARY`` loads libraries/LIBRARY.toml, runs the Euler-path,
drive-sizing and pin-access decks, and writes build/qa/LIBRARY/report.json
with the library's tracks, each cell's GDS and netlist file, the layers
that hold no shape in any cell (``unused layers``), one entry for each deck
and cell, and a line for each cell that did not pass a deck. ``make qa`` runs it on yq_hv and on
the kit's two libraries, and ``make test`` runs ``make qa``. Each deck gives each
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
       order allows, in the whole cell or in one group of runs beside a
       stage left out, the two rows read their judged gates in different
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

The exit status is 0 when the run passes, 1 when a cell fails it in the
library's mode, and 2 when the run stops. A deck that cannot run, a library
file that fails its check and a netlist line that cannot be read stop the
run, and the message names the file, the cell and the place in it (a line
of the netlist, a position in the layout, a pin or a device). The three
KLayout decks read their cells through yokeqa/decks/cells.rb, which reads each GDS
file once, stops on a missing GDS, a layout it cannot read or a cell
missing from its GDS, and puts the GDS file's name before every error that
a deck raises on a cell. The harness passes KLayout's message on whole. A
cell whose netlist has transistors and whose layout holds no shape on Activ
or on GatPoly stops the run with the layer named, since every gate of the
cell would be missing from the decks' view.

Netlists
--------

yokeqa/netlist.py reads the LVS netlist of a library, in SPICE or in CDL as
the kit writes it, and flattens each judged cell's subcircuit with the
subcircuits that it instantiates. A first pass reads only the cards that
bound each subcircuit, and the cards inside one are read when a judged cell
needs it, so a card that the reader cannot read stops the run only in a
subcircuit that a judged cell uses. Every error names the netlist file and
the line, with the line's text.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - card
     - reading
   * - ``M`` and ``X`` of a model mapped to nmos or pmos
     - a transistor with drain, gate, source and bulk, w, l, ng and m
   * - ``X`` of a model mapped to diode or resistor, ``D``
     - a diode or resistor between two nodes, which the decks do not judge
   * - ``X`` of any other model
     - an instance of a subcircuit of the same file, with no parameters
   * - ``/`` before the model of an ``X`` card, apart or on the name
     - the nodes before it and the model after it, as in the kit's
       ``XR0 vss sub! / ptap1``
   * - ``R`` and ``C``
     - two nodes and a value, and the CDL fields ``$SUB=`` (a third node),
       ``$[model]`` (which may stand for the value), ``$W=`` and ``$L=``
   * - ``.PARAM``, bare or with values
     - skipped, and a card that names a parameter fails as a number it is
       not
   * - a parameter given twice
     - read once when both values are equal, as ``b=0`` on a card and its
       continuation, and a failure otherwise
   * - a net whose name ends in ``!``
     - a global net, such as the substrate sub!, that keeps its name in
       every subcircuit

A ``.subckt`` inside another, an ``.ends`` outside one, a subcircuit with
no ``.ends``, another card outside the subcircuits and a file that is
missing or is not text fail whichever cells are judged.

The tests are in tests/test_netlist.py, on one small CDL case of
tests/cases/netlist for each convention of the table: a bare ``.PARAM``, a
resistor with ``$SUB=`` and ``$[model]`` continued on a second line and
one with no value, a ``.subckt`` card that repeats ``b=0``, and a tap and
two instances with ``/`` before the model. Each case is read, and a copy
with one card garbled fails with the file and the line: a value that is
no number, a CDL field that is not read, a second model, a node after the
fields, one or two names after ``/``, two slashes, a tap with three nodes,
an unknown model, too few nodes for a subcircuit, a parameter with two
values and a CDL field on a transistor. In tests/cases/netlist/unused.cdl
a subcircuit with a garbled width beside a judged inverter is not read,
and fails with its line when it is judged, when a judged cell instantiates
it, and when the whole file is read. A subcircuit defined twice and an
``.ends`` that names another stop only a cell that uses them. A missing
``.ends``, a ``.subckt`` inside another, an element or an ``.include``
outside the subcircuits, a missing cell, a wrong path, a file that is not
text and a text that is no netlist fail with the file named. The kit's
sg13g2_io.cdl is read whole, its 46 subcircuits with the thick- and
thin-oxide devices of sg13g2_LevelUp.

Euler-path deck
---------------

The layout side is yokeqa/decks/gate_columns.rb, a KLayout script in Ruby that the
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
An Activ island lies wholly in ThickGateOx or wholly out of it (rules TGO.a
and TGO.b of the kit's layout rules, section 5.7), so in a row that holds
devices of two models the search names every diffusion net for its
device's model, and a thick- and a thin-oxide device meet only across a
break.
sg13g2_LevelDown of the kit's I/O library, a thick-oxide inverter driving a
thin-oxide one on the same supplies, needs one break in each row.

A gate net with as many fingers in the NMOS row as in the PMOS row stands
in one column for each finger, and each finger is a device of its own in
the search. Two fingers of a device side by side lead from a net back to
the same net, so a cell of two-finger devices reaches its least only in
an order that parts the fingers, and the reason of a finding names that
order column by column. On the kit's sg13g2_nor3_2 it reads "gate columns
in the order A B C C B A", where the kit draws each device's two fingers
side by side and its PMOS row breaks once. A gate net whose rows hold
different numbers of fingers (the kit has one, A of sg13g2_buf_4, with one
NMOS finger and two PMOS fingers) stands in as many columns as the row with
more distinct devices of that net has, and the other row's merged fingers
fill those columns in groups.

The two sides meet in yokeqa/check.py. The layout names only its labelled
nets, so its named gate nets must be ports of the netlist and the two must
count the same gate nets. Fingers of one device side by side read as one
column. When every stage is judged, a row's break count is its islands less
one, and it is a finding when some shared order of the netlist has no more
breaks in either row and fewer in one.

A cell with a stage that is not applicable is judged on the runs of its
judged columns (review case R2). A run is a stretch of adjacent judged
columns in one row between columns left out. Inner nets of the layout
cannot be matched by name to the netlist's, so the harness splits the
layout into stages of its own, with each column as one device between its
two diffusion nets, and classifies them as it does the netlist. The layout
and the netlist must judge the same number of stages on the same number of
gate nets, and the layout's named gate nets of judged stages must be ports
of the netlist, or the cell is undecided.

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
       only, and against the least of the stages of its own runs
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
with its layout stage.

The count of all judged columns together is held to the least of all judged
stages. That least leaves room for a needless break inside one run, since
the runs are not joined across the stages left out, so each run is also
held to the least of its own stages (review case R5). Runs that share a
layout stage, in either row, form one group. For each group the search
runs again over the group's own layout stages, and the breaks counted
inside the group's runs must not exceed a pair that the search finds. A
finding names the group by the positions of its first and last judged
columns.

Of the kit's 25 cells with a stage left out (flip-flops, latches, clock
gates, multiplexers, and tristate inverters and buffers), 14 pass and 11
are findings. In nine of them (sg13g2_dfrbp_1, dfrbpq_1, lgcp_1, sdfbbp_1,
sdfrbp_1, sdfrbp_2, sdfrbpq_1, sdfrbpq_2 and slgcp_1) a group of runs near
the output holds one break more than its own stages need in one row, most
often between a NAND of the reset and the output inverter that its output
drives. In sg13g2_dfrbp_2 and dfrbpq_2 the count of all judged columns
exceeds the least of all judged stages, which the search over single
fingers finds at one NMOS and one PMOS break, against two and two, and two
and one, when fingers were merged. Before these repairs all 25 passed, and
the kit's Euler count was 69 pass and 6 findings.

.. list-table:: Euler-deck run times, from a clock around the deck and the
   judgement (``check.euler_deck``), in one run of each deck of
   ``check.DECKS`` on 2026-12-20 with the machine otherwise idle
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - time
     - result
   * - yq_hv, 11 cells
     - 2.9 s
     - 6 pass, 5 not applicable
   * - sg13g2_stdcell, 84 cells
     - 4.1 s
     - 58 pass, 17 findings, 9 not applicable, none undecided

The tests are in tests/test_euler.py (the worked case y = AB + CDE of the
reference "CMOS circuits and Euler-path layout", section "Euler Path Layout
for y = AB + CDE", with no break, the state bound at and one under its
count, fingers, stages that are not applicable and unreadable netlists) and
tests/test_check.py (one break over the least in either row, two columns
swapped in either row, gate nets that disagree, and a missing GDS, a cell
missing from its GDS and a gate with no net).
tests/cases/euler/oxides.spice holds buffers of a thick- and a thin-oxide
inverter on one pair of supplies, in either order and in the PMOS row
alone, which need one break in each row that mixes models, and the buffer
in one oxide, which needs none. For review case R2,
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
neither side and with two diffusion nets on one side stop the deck. For
review case R5, row tables of three inverters, a transmission gate and two
inverters (tests/cases/euler/beside.spice, cell five) hold each group of
runs at its own least, which is one break in each row for the three and
none for the two, while all five together allow two. Each group at its
least passes, and one break past it in either group is a finding, with the
three first and with the two first. The listed miss of release one,
test_needless_break_inside_a_run_is_a_finding, now passes. A NOR3 whose
devices have two fingers each (tests/cases/euler/fingers.spice) with the
fingers side by side is a finding that names the order A B C C B A, and
that order, drawn as the search placed it, passes. Three planted faults test
the deck on the library.
tests/faults/aoi21_extra_break.patch splits yq_hv_aoi21_1's NMOS strip
after Y's column and moves B1's PMOS device and NMOS drain contact with
the column,
tests/faults/aoi22_extra_break.patch splits yq_hv_aoi22_1's NMOS strip
after Y's centre column and widens the cell to ten sites to hold the
island of B2 and B1, and
tests/faults/oai22_pmos_order.patch cuts yq_hv_oai22_1's B2 and B1 poly
columns in the middle band and crosses them, so that its PMOS row reads
A1 A2 B1 B2. signoff's faults check runs ``yokeqa check yq_hv`` on each.

Drive-sizing deck
-----------------

The layout side is yokeqa/decks/devices.rb, a KLayout script in Ruby that extracts
each cell's transistors with KLayout's MOS device extractor. A gate (poly
over Activ) inside NWell and pSD is a PMOS, one outside both is an NMOS, and
ThickGateOx over it makes it sg13_hv, otherwise sg13_lv. A gate in only one
of NWell and pSD stops the run. Each device is reported with its model, W
and L in whole nanometres, and the nets of its gate, source and drain, which
follow Cont, Metal1, Via1 and Metal2 to the labels on Metal1 and on Metal2.
A label names the net of the shape of its own metal under it, so a label
on Metal2 names Metal1 only through a Via1, as sg13g2_LevelUp of the kit's
I/O library labels its output o.

The harness, yokeqa/drive.py, reads those devices, the ports of the cell's
LVS netlist and the netlist's transistors. An output is a port that lies
on a source or drain. Its stage is every device channel-connected to it
through nets other than the supplies. The stage's NMOS form its pull-down
to ground and its PMOS its pull-up to power. The layout's stage of each
output must reach the same networks as the netlist's stage of that port,
so an output that a cut drain contact or strap has parted from one of its
networks is a finding that names the missing network (review case R3). An
output whose netlist stage has only one network too, as in the kit's ties,
is not applicable. For every state of the network's gate nets, taken as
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

A network that no state turns on because gates on a supply rail hold it
off makes its output a constant when the other network is on in every
state. Some libraries draw a tie cell so, as an inverter with its input on
a rail (review case R4). The output is not applicable, with a reason that
names the network that is never on and the rail, and a cell whose outputs
are all constant needs no reference inverter. When the other network
depends on an input, the output floats while that network is off, and the
cell is a finding.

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
     - a network's worst L/W exceeds the reference's, and the reason names
       the network furthest over, its worst state and both values; or an
       output reaches fewer or other networks than the netlist's stage; or
       a network held off by a rail leaves its output floating
   * - not applicable
     - the cell has no transistor, no output on a diffusion, or its outputs
       are ties with one network in the netlist and in the layout,
       constants held by gates on a rail, or stages with a device on the
       other type's supply
   * - undecided
     - a network that conducts in some state is not series-parallel, its
       gate nets have more than 4,096 states, no state turns it on and no
       gate on a rail explains it, or the layout does not label an output
       of the netlist

A device of a model the library does not list, a W or L off the 5 nm grid,
a garbled entry in the deck's report, and a cell with no reference
inverter stop the run with exit 2, and the message names the GDS file, the
cell and the device's position. The report gives each network's worst
state, its L/W as a fraction and a number, the reference's, the margin,
and the devices that carry the current in the worst state, each with the
centre of its gate, its W and its L (`The report`_).

.. list-table:: drive-deck run times, from a clock around the deck and the
   judgement (``check.drive_deck``), in the same run as the Euler deck's
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - time
     - result
   * - yq_hv, 11 cells
     - 3.6 s
     - 6 pass, 5 not applicable
   * - sg13g2_stdcell, 84 cells
     - 5.4 s
     - 46 pass, 29 findings, 9 not applicable, none undecided

Of each run, about 3.7 s is KLayout's start-up, which an empty script
took on this machine at the drive deck's first landing.

In 28 of the kit's 29 findings the worst state conducts through a stack of
k devices in series, and the worst L/W is k times the reference's, or up to
2.31 times for a stack of two (a count made from the report with the deck's
devices). The kit draws its stacks at the inverter's width.
sg13g2_nand2_1, for example, puts two NMOS of 0.74 um in series against
sg13g2_inv_1's single 0.74 um. The 29th is sg13g2_sighold, whose keeper
devices are 0.70 um long in the kit's CDL, weak by design.

The tests are in tests/test_drive.py. They cover stacks of two and three at
exactly k times the reference and a step narrower at either end (DR2), two
parallel chains of four and one finger of them a step narrower (DR3), PMOS
pairs of 0.365 um for four inputs and one finger of A's or of D's pair a
step narrower, the worst state picked in both orders, a gate tied to a supply, a bridge
network, the state limit at and one past 12 gate nets, a tie, bad and
garbled device entries, a missing and an unreadable layout, a garbled
netlist, an unlabelled output and a cell with no reference inverter. On
devices written in the test they cover an output with its pull-down or its
pull-up cut off, a tie with one network in the netlist too, a layout that
reaches a network the netlist lacks, the tie-high with both gates on VSS
and the tie-low with both on VDD, and the case just past them, where one
device's gate is on a rail and the other's on an input: with the pull-up
held on it is judged and passes, and with the pull-down held off the
output floats and it is a finding. tests/drawing.py draws the same cases as
small sg13_hv cells with gdstk (netlists in tests/cases/drive/outputs.spice),
and one run of the three decks on them gives the same verdicts. The drawn
ties pass every deck in gate and in report mode, with no reference
inverter named for them, and the cell with its pull-down cut off fails a
gate run and passes a report run. Two more drawn inverters label their
output on Metal2 alone, one over a Via1 to the output's Metal1, whose
drains the deck names Y and which passes, and one with no Via1, whose
output the layout does not label and which is undecided. For the places in
report.json the tests cover the devices of the worst state picked in both
orders (an AOI21's weak branch alone and its weak stack alone), a device
that conducts and leads nowhere, which carries no current, the devices of
an undecided bridge network and of a tie's stage, and a device entry with a
garbled position. Two more drawn inverters, one with its NMOS and one with
its PMOS further under the reference, are findings whose networks hold the
one device of the worst state at its gate's centre with its W and L, and
the drawn inverter and the one cut off its NMOS hold their devices in the
same way. Two checks compare the deck with a second source. The deck's W, L
and terminals
of yq_hv_oai22_1 and yq_hv_nand4_1 (sg13_hv) and sg13g2_nand2_2 (sg13_lv)
equal those of the netlist that ``signoff extract`` writes, and
sg13g2_nand2_1's pull-down equals 2 x 0.13 / 0.74, worked out in the test
from the widths in the kit's CDL. That cell runs through the worked library
file above, and the devices of its two worst states lie at gates that the
test reads from the kit's GDS with gdstk. On the library, tests/test_check.py
holds yq_hv_nand4_1's two NMOS chains at the reference's 3/2 and its PMOS
pairs at 45/73 (DR3). Two planted faults test the deck on the library.
tests/faults/oai22_pmos_narrow.patch narrows yq_hv_oai22_1's B1 PMOS to
1.455 um, and tests/faults/aoi21_output_off_pull_down.patch trims Y's Metal1
of yq_hv_aoi21_1 0.165 um on the left, so that Y reaches its NMOS drain no
more but keeps its two Metal2 tracks and its Metal1 track (review case R3).
That cell passes the Euler and pin decks, and the drive deck reports "Y's
pull-down is missing". signoff's faults check runs ``yokeqa check yq_hv``
on each.

Pin-access deck
---------------

The layout side is yokeqa/decks/pin_access.rb, a KLayout script in Ruby that the
harness runs with the library's tracks and rules in nanometres. For each
Metal1 label it takes the Metal1 shape under the label and the Metal1.pin
shapes within it, and merges those of one name into the pin. A label on no
Metal1, or on Metal1 with no pin shape, stops the run with the cell and the
label named. A name that is labelled only on Metal2 is reported as such, with the box
of the Metal2 under its label, and a Metal2 label on no Metal2 stops the
run.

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
as not judged. report.json gives each judged pin's Metal2 and Metal1 hits
and the box of its merged pin shapes, in um, with the box's layer.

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

.. list-table:: pin-deck run times, from a clock around the deck and the
   judgement (``pins.deck``), in the same run as the Euler deck's
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - time
     - result
   * - yq_hv, 11 cells
     - 4.0 s
     - 9 pass, 2 not applicable (tap and fill)
   * - sg13g2_stdcell, 84 cells
     - 3.8 s
     - 3 pass, 75 findings, 6 not applicable

Most of each run is KLayout's start-up. The whole of ``yokeqa check`` with
the three decks took 9.2 s on yq_hv and 13.2 s on the kit's library, from
/usr/bin/time right after that run.

``make benchmark`` ends with benches/decks_speed.py, which places the kit's
84 cells side by side in one GDS, and times ``yokeqa check sg13g2_stdcell``
and the kit's own KLayout DRC (run_drc.py with one thread and no density
rules) on those cells in one run.

.. list-table:: benches/decks_speed.py under ``taskset -c 2,3`` on
   2026-12-20, while a characterisation ran on two other cores
   :header-rows: 1
   :widths: 50 25 25

   * - run
     - time
     - result
   * - the three decks on the kit's 84 cells
     - 16.4 s
     - as in the tables above
   * - the kit's DRC on the same cells
     - 115.8 s
     - pSD.k, where the cells meet side by side
   * - the decks over the DRC
     - 0.14
     - the decks take a seventh of the DRC's time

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
pieces, the least pin named in both orders, the box and layer that a
finding holds for a pin a step short, for a pin in two pieces and for a
pin labelled on Metal2 alone, and the failures below. The
second source is sg13g2_inv_1 of the kit on its tech LEF's tracks, whose
hits equal a count worked out in the test from its pin coordinates (A
holds Metal2 at x = 0.48 and Metal1 at y = 1.68, Y holds Metal2 at
x = 0.96 and no Metal1 track). A missing pin label, a label on no Metal1
or on Metal1 with no pin shape, a Metal2 label on no Metal2, a garbled
track or rule variable, a garbled entry and a garbled netlist fail. The planted fault
tests/faults/pin_off_track.patch moves yq_hv_inv_1's A pin 5 nm to the
right, and signoff's faults check runs ``yokeqa check yq_hv`` on it.

The second source on the kit's library is OpenROAD's own pin-access
analysis, the ``pin_access`` command of its detailed router.
``make pin-access`` runs benches/pin_access.py in OpenROAD's Python outside CI
and writes tests/fixtures/sg13g2_stdcell_pin_access.txt, which is
committed. The script reads the kit's tech LEF and cell LEF, places one
instance of each of the 84 cells on a row of CoreSite with ten sites between
cells, makes every routing layer's tracks from the tech LEF (Metal1 at
y = 0.42 k and Metal2 at x = 0.48 k), gives each signal pin a net of its
own, since ``pin_access`` skips a pin with no net, and runs ``pin_access``
with no option, as the flow's global-route script does on this platform.
The file lists each signal pin's LEF rectangles and access points, each
with its place, layer, OpenROAD's type of its two coordinates and its vias
up or planar directions. yokeqa/access.py sets them against the deck's
Metal2 hits in build/qa/sg13g2_stdcell/report.json, and its ``table``
writes the comparison as reStructuredText tables for the findings report.

An access point of OpenROAD is a place on the pin, not a track. Each
coordinate comes from a list in order of cost: a track (Metal2 for x,
Metal1 for y), a half track, the centre of a rectangle of the pin, and the
place where a via's enclosure meets the pin's edge. ``pin_access`` keeps
every place where Via1_XY or Via1_YY passes its DRC inside the cell, and
it stops at the first cost that gives the pin three separate points
(``-min_access_points``, 3 by default). On Metal1 it keeps only points with
a via up. Its DRC takes a
via's Metal1 over the pin's edge as Metal1 of the same net, where the deck
needs the enclosure inside the pin. A Metal2 hit of the deck therefore
stands against a Metal2 track that holds OpenROAD's points, and a pin's two
counts differ for the causes below. Both sides try the via either way
round, so a turned via is no cause.

.. list-table:: the pin deck against OpenROAD 26Q2's ``pin_access`` on the
   kit's 283 signal pins, from the file of ``make pin-access`` and the
   report of ``make qa``, as tests/test_access.py reads them
   :header-rows: 1
   :widths: 22 58 20

   * - kind
     - cause
     - pins
   * - same count
     - as many access points as Metal2 hits, in sg13g2_einvn_8's A one on
       each of its five hits
     - 1
   * - points along a hit track
     - OpenROAD counts each place on the track where a via fits
     - 250
   * - points off the Metal2 tracks
     - the tracks give fewer than three separate points, so OpenROAD goes
       on to half tracks, centres and enclosure edges
     - 92
   * - a track outside the layout's pin
     - the LEF pin holds Metal1 of the net that the layout does not mark
       with Metal1.pin, as most of sg13g2_a221oi_1's Y, and the via fits
       there
     - 14
   * - a via over the pin's edge
     - every via on the track overhangs the LEF pin, as at x = 0.96 of
       sg13g2_inv_2's Y by 10 nm
     - 44
   * - a hit track that OpenROAD leaves
     - at x = 3.36 of sg13g2_a221oi_1's Y the via overhangs at each Metal1
       track, and six points at track crossings stop the search
     - 1
   * - a pin on Metal2 alone
     - sg13g2_sdfbbp_1's D, which the deck does not judge, with three
       points on Metal2
     - 1

A pin can show several kinds, so the rows add up to more than the 282 pins
that differ. On 232 of the 282 pins that the deck judges, OpenROAD's points
on Metal2 tracks lie on the deck's hits and on no other track. The kinds
come from rules on the file's data, and a pin that no rule explains stops
the comparison with its line named. A run of ``make pin-access`` that
wrote the committed file again unchanged took 14.7 s on 8 threads (62 s of
processor time). tests/test_access.py checks these figures, that every
signal pin of the 84 cells is in both sources, that each pin that differs
has a reason, and, in the kit's GDS, that the 53 vias that fit the LEF pin
on a track outside the layout's pin lie on Metal1 outside Metal1.pin. It
holds each rule to a probe pin of
tests/cases/access/rules.txt, refuses a pin that no rule explains, and
fails on a missing file and on the bad lines of tests/cases/access.

The kit's I/O library
---------------------

libraries/sg13g2_io.toml judges six cells of the kit's I/O library in
report mode: the inverter, NAND2 and NOR2 of the core side, the two level
shifters up to the pad ring's supply and the one down from it. These are
the library's cells that draw transistors of their own and are not pads
or clamps. sg13g2_GateDecode and sg13g2_GateLevelUpInv draw no transistor
but place the judged cells, and the decks read only the devices drawn in
a cell itself. The supplies are vdd and iovdd for power and vss and iovss
for ground. The library's one inverter, sg13g2_io_inv_x1, is every cell's
reference.

.. list-table:: the decks on sg13g2_io, from ``make qa`` on the tree that
   added the library, 2026-12-20
   :header-rows: 1
   :widths: 24 14 14 48

   * - cell
     - Euler
     - drive
     - pins
   * - sg13g2_io_inv_x1
     - pass
     - pass
     - finding, no hit on i or nq
   * - sg13g2_io_nand2_x1
     - pass
     - finding
     - finding, no hit on i0, i1 or nq
   * - sg13g2_io_nor2_x1
     - pass
     - finding
     - finding, no hit on i0, i1 or nq
   * - sg13g2_LevelUp
     - pass
     - finding
     - finding, i and o on Metal2 alone
   * - sg13g2_LevelUpInv
     - pass
     - finding
     - finding, i and o on Metal2 alone
   * - sg13g2_LevelDown
     - pass
     - finding
     - finding, no hit on core, pad on Metal2 alone

The signal pins of the core cells are vertical Metal1 strips 0.21 um wide,
under the 0.29 um of a Via1 with its endcaps across them and of a Metal1
wire's enclosure length along them, so none holds a hit. The drive
findings of the NAND2 and the NOR2 are their series stacks of two at the
inverter's width, as in the kit's 1.2 V cells. sg13g2_LevelDown's output
pull-down is 2.75 um wide against the inverter's 3.93 um. The level
shifters' outputs are thick-oxide inverters of L 0.45 um, set against the
thin-oxide reference of L 0.13 um, with a pull-down of 9/38 against
13/393. ``time taskset -c 6,7 yokeqa check sg13g2_io`` took 16.6 s on
2026-12-20, while other work shared the machine's other cores.

tests/test_check.py runs the decks on the library once and holds each
cell's drive verdict, sg13g2_LevelUp's o, labelled on Metal2 alone, at
9/38 and 3/26, and sg13g2_LevelDown at its least of one break in each
row. tests/test_library.py loads the file.

The report
----------

``yokeqa check LIBRARY`` writes build/qa/LIBRARY/report.json, from which
``yokeqa report`` writes the findings tables and ``yokeqa picture`` draws
the cells. Positions and sizes in it are in um, in the cell's own
coordinates as its GDS holds them.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - key
     - meaning
   * - library, mode
     - the library file's name and mode
   * - tracks
     - the Metal1 and Metal2 tracks that the pin deck read, each with its
       direction, pitch and offset
   * - layers
     - each layer of the library file with its GDS layer and datatype
   * - unused layers
     - the layers that hold no shape in any cell
   * - files
     - each cell's GDS and netlist file
   * - decks
     - for each deck (euler, drive and pins) each cell's result

A cell's result in each deck holds its status and its reason, as the
deck's section gives them, and the keys below. An Euler finding's breaks,
a drive finding's devices and a pin finding's boxes are the places in the
layout that the finding names.

.. list-table::
   :header-rows: 1
   :widths: 10 16 74

   * - deck
     - key
     - meaning
   * - euler
     - states
     - the states that the search visited
   * - euler
     - least
     - the least breaks that an order of the netlist's judged stages
       allows in each row, taken alone
   * - euler
     - layout
     - each row's count of islands and its gate columns from left to
       right, each with its position x, its island, its gate net, the
       diffusion nets on its left and right, and its layout stage where a
       stage is left out
   * - euler
     - left out
     - the devices of each stage that is not judged, with the reason
   * - euler
     - breaks
     - each break that the deck counts or finds needless, with its row,
       the positions of the columns on its left and right and its kind
       (``counted`` or ``needless``)
   * - drive
     - networks
     - the pull-down and pull-up of each output, or the output's stage
       where the networks are not judged, with the keys of the table below
   * - drive
     - reference cell
     - the reference inverter, where a network is judged
   * - pins
     - pins
     - each signal pin's Metal2 hits (the x of each track), Metal1 hits
       (the y of each track), box (left, bottom, right, top) and the layer
       of the box, ``metal1_pin`` for the merged pin shapes. A pin labelled
       on Metal2 alone has its status and the box of its Metal2, on layer
       ``metal2``, and a supply pin its status alone.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - key of a network
     - meaning
   * - output, network
     - the output and ``pull-down``, ``pull-up`` or ``stage``
   * - status, reason
     - ``judged``, ``finding``, ``not applicable`` or ``undecided``, with
       the reason of any but a judged network
   * - state
     - the worst state, each gate net at 0 or 1
   * - worst, worst_value
     - the L/W of the worst state as a fraction and as a number
   * - reference, reference_value, margin
     - the reference inverter's L/W of the same type, and 1 less the ratio
       of the worst L/W to it
   * - devices
     - for a judged network, the devices that carry the current in its
       worst state, on a path from the output to the supply that passes
       no net twice. For an undecided network, all of its devices, and for
       a stage every device of the output's stage in the layout. Each
       device has the extractor's name, its model, its gate net, the
       centre x and y of its gate, and its W and L.

The three examples below are entries of
build/qa/sg13g2_stdcell/report.json from a run of ``make qa`` on
2026-12-20, each under its deck's key and with sg13g2_nor3_2's layout rows
left out. tests/test_report.py checks them against the report that
``make qa`` leaves.

sg13g2_nor3_2's PMOS row breaks once, between its gate columns at
x = 1.145 and 2.165, where the order A B C C B A needs no break.

.. code-block:: json

   {
     "euler": {
       "sg13g2_nor3_2": {
         "status": "finding",
         "reason": "0 NMOS and 1 PMOS diffusion breaks, where the netlist allows 0 and 0 (gate columns in the order A B C C B A)",
         "states": 33,
         "least": {"nmos": 0, "pmos": 0},
         "breaks": [{"row": "pmos", "left": 1.145, "right": 2.165, "kind": "counted"}]
       }
     }
   }

sg13g2_nand2_1's pull-down is over sg13g2_inv_1's in the state A=1 B=1,
where its two NMOS conduct in series. Their gates lie at x = 0.705 and
1.215 on y = 0.96, each 0.74 um wide and 0.13 um long. The pull-up meets
its reference, and its worst state is one PMOS alone.

.. code-block:: json

   {
     "drive": {
       "sg13g2_nand2_1": {
         "status": "finding",
         "reason": "Y's pull-down has L/W 0.3514 in its worst state (A=1 B=1), over the reference's 0.1757",
         "networks": [
           {
             "output": "Y",
             "network": "pull-down",
             "status": "judged",
             "state": "A=1 B=1",
             "worst": "13/37",
             "worst_value": 0.35135135135135137,
             "reference": "13/74",
             "reference_value": 0.17567567567567569,
             "margin": -1.0,
             "devices": [
               {"name": "$1", "model": "sg13_lv_nmos", "gate": "B", "x": 0.705, "y": 0.96, "w": 0.74, "l": 0.13},
               {"name": "$2", "model": "sg13_lv_nmos", "gate": "A", "x": 1.215, "y": 0.96, "w": 0.74, "l": 0.13}
             ]
           },
           {
             "output": "Y",
             "network": "pull-up",
             "status": "judged",
             "state": "A=1 B=0",
             "worst": "13/112",
             "worst_value": 0.11607142857142858,
             "reference": "13/112",
             "reference_value": 0.11607142857142858,
             "margin": 0.0,
             "devices": [{"name": "$3", "model": "sg13_lv_pmos", "gate": "B", "x": 0.705, "y": 2.62, "w": 1.12, "l": 0.13}]
           }
         ],
         "reference cell": "sg13g2_inv_1"
       }
     }
   }

sg13g2_inv_1's Y holds one Metal2 hit and no Metal1 hit, since its pin,
0.23 um wide from x = 0.855 to 1.085, is shorter across than a via's
length of Metal1 wire (0.29 um). A holds one hit of each.

.. code-block:: json

   {
     "pins": {
       "sg13g2_inv_1": {
         "status": "finding",
         "reason": "Y has 1 Metal2 hit and 0 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1",
         "pins": {
           "Y": {"metal2": [0.96], "metal1": [], "box": [0.855, 0.61, 1.085, 3.175], "layer": "metal1_pin"},
           "A": {"metal2": [0.48], "metal1": [1.68], "box": [0.31, 1.52, 0.625, 1.85], "layer": "metal1_pin"},
           "VDD": {"status": "not judged, a supply pin"},
           "VSS": {"status": "not judged, a supply pin"}
         }
       }
     }
   }

Pictures
--------

``yokeqa picture LIBRARY CELL ...`` draws cells of a library that
``yokeqa check`` has judged, each into build/qa/LIBRARY/pictures/CELL.png.
With ``--findings`` in place of the cells it draws every cell that has a
finding in any deck. The harness, yokeqa/picture.py, reads the verdicts,
the library's tracks and each cell's GDS file from
build/qa/LIBRARY/report.json and the layer map from the library file, and
works out the marks. yokeqa/decks/picture.rb then draws every picture of the
command in one KLayout run in batch, with the kit's layer properties on a
black background, since the kit's colours for Metal2, Via1 and ThickGateOx
are too pale to read on white. Each picture is 1200 by 800 pixels. Its
title names the cell, the library and each deck's status, and the cell
with its marks is fitted below the title and above the legend with a
margin of 30 pixels. The marks lie on layers of their own, 1000/0 to
1003/0, outside the kit's numbers. The legend shows each kind of mark that
the picture holds in its colour, with the figures of the finding.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - mark
     - drawn as
     - meaning
   * - break
     - hatched magenta box
     - a diffusion break between two adjacent judged columns that the Euler
       deck counts, in a row with more breaks than the finding allows. The
       box spans the two gates' centres and the height of the row's islands
       between them. For a finding in one group of runs, only the breaks
       between the group's first and last judged columns are marked.
   * - break beside a stage left out
     - hatched magenta box
     - a break between a judged column and a column left out with one
       diffusion net on both sides
   * - order
     - orange outline
     - where the rows' gate orders differ, each gate (poly over Activ) of a
       judged column whose net differs from the other row's at the same
       place in the order, with fingers side by side read as one
   * - pin
     - red outline
     - a signal pin with fewer than 2 Metal2 or 1 Metal1 hits, as the box
       of its merged pin shapes
   * - track
     - white line
     - a track over a short pin that the pin misses, on each layer where
       the pin is short, drawn 0.2 um past the pin's edges

A cell with no finding gets a picture with its title and no mark, and
``--unmarked`` draws a cell with a finding in the same way. A drive finding
is named in the title and not marked, since a network's L/W has no single
place in the layout. A pin labelled on Metal2 alone is named in the legend
and not outlined. The Euler deck writes into report.json, for each judged
cell, the place of every break that it counts and of every needless one,
and the harness marks those. Where its marks in a row differ in number
from the breaks that the finding's reason counts there, the picture stops
with exit 2. Beside the pictures lie marks.json, which the harness
passes to the script, and pictures.json, the script's report.

Each case below stops ``yokeqa picture`` with exit 2.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - input
     - message
   * - no report.json, or a garbled one
     - the report's path and the cells to draw
   * - a cell that is not in the report
     - the report's path and the cell
   * - a short pin with no box, in a report written before the pin deck
       kept the boxes
     - the report's path, the cell and the pin
   * - a GDS file that is missing or cannot be read, or a cell missing from
       its GDS
     - the cell, the GDS file and KLayout's whole message
   * - KLayout missing from the PATH, or failing outside a cell
     - each cell with its GDS file, and KLayout's message

``make pictures`` removes build/qa/sg13g2_stdcell/pictures and draws the
kit's cells with a finding from the report that ``make qa`` left. It does
not run the decks, so it stops when the report is missing.

.. list-table:: picture run times, from /usr/bin/time around each command,
   in one sequence on 2026-12-20 on 8 cores that other work kept 5 to 7
   busy
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - time
     - result
   * - ``make pictures``
     - 15.1 s
     - 75 pictures of sg13g2_stdcell in one KLayout run
   * - ``taskset -c 0,1 make pictures``, on two cores that the other work
       shared
     - 24.6 s
     - the same 75 pictures
   * - ``make picture``
     - 4.6 s
     - build/block/6_final.png, 1600 by 1600 pixels

About 3.7 s of each run is KLayout's start-up, and each picture takes
about 0.15 s after it.

The tests are in tests/test_picture.py. They draw sg13g2_nor3_2, with one
PMOS break over the least and every signal pin short of Metal2 hits, from
tests/cases/picture/report.json, which holds that cell's entries from
build/qa/sg13g2_stdcell/report.json. The cell is drawn marked and unmarked
in one KLayout run. The tests check the marks (the break between the
columns at x = 1.145 and 2.165, the four pins, and Y's two missed Metal2
tracks at x = 2.4 and 2.88), read each PNG's chunks with struct and zlib,
check their CRCs and the size of 1200 by 800, and check that the marked
picture's pixel data differ from the unmarked one's. A missing report and
an unknown cell stop ``yokeqa picture`` with exit 2. The tests take about
5 s.

Bad input
---------

A library drawn elsewhere reaches the decks through a file that its user
writes, so the harness refuses what it cannot trust before any deck runs
(review case R6). Each case below stops the run with exit 2, and its
message names the file and the key, layer, cell or line.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - input
     - message
   * - an unknown key in the library file or one of its tables, such as a
       ``metal3`` layer or a misspelt ``[refrences]``
     - the file, the table and the unknown key, with the keys that the
       decks read
   * - a layer whose number differs from the kit's layer map
     - the file, the key, its number and the layer map's entry, as in
       "layer via1 is 99/0, where the layer map gives Via1.drawing as 19/0"
   * - a cell whose netlist has transistors and whose layout holds no shape
       on Activ or GatPoly
     - the GDS file, the cell, the layer and the netlist
   * - a GDS that cannot be read, or one without the named cell
     - the cell, the GDS file and KLayout's whole message
   * - an error that a deck raises on a cell, such as a gate in NWell
       without pSD
     - the GDS file, the cell, the place and the whole message
   * - a netlist line that cannot be read in a subcircuit that a judged
       cell uses, or a cell missing from the netlist
     - the netlist file, the line and its text, or the cell
   * - a netlist file that is missing or is not text
     - the netlist file

A layer that the library draws on no cell is not an error, since yq_hv
draws no Via1 or Metal2 and the kit's library no ThickGateOx, and
report.json lists such layers under ``unused layers``. A layer on a wrong
number therefore fails against the layer map even where no cell draws on
it.

The tests are in tests/test_library.py (each unknown key through
``yokeqa check`` with exit 2, Via1, Metal2 and Metal2's label of yq_hv and
Activ and GatPoly of the kit's library on 99/0, a datatype one off through
``yokeqa check``, and a layer map that is missing, garbled, empty or
without an entry) and tests/test_check.py (KLayout's message kept whole, a
gate in pSD alone, an unreadable GDS, a cell missing from its GDS, a
garbled netlist line and a missing subcircuit, yq_hv_inv_1 with its Activ
or its GatPoly taken out, yq_hv's unused layers, and a deck report with a
missing or garbled census of the layers).

Starting a library file
-----------------------

``yokeqa init --gds GDS --netlist NETLIST --lef TECH_LEF`` writes a first
library file for a library drawn elsewhere, which its user then completes.
yokeqa/start.py reads the three files below and writes
libraries/NAME.toml, where NAME is the GDS file's name, or the file that
``--out`` gives. It never writes over a file that exists.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - option
     - input
   * - ``--gds``
     - the layout of the cells, read with KLayout
   * - ``--netlist``
     - the LVS netlist of the cells, SPICE or CDL, read whole with the
       harness's netlist reader
   * - ``--lef``
     - the tech LEF
   * - ``--layer-map``
     - the kit's layer properties, by default
       $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - key
     - written from
   * - name
     - the file's name
   * - cells
     - the cells that the GDS and the netlist share, the netlist's names
       matched without regard to case
   * - gds, netlist, layer_map
     - the paths given, from $PDK_ROOT where they lie under it and relative
       to the working folder where they lie there
   * - supplies
     - the ports of those cells named like VDD, VPWR or VCC (power) and VSS
       or GND (ground)
   * - devices
     - each model of the netlist's M lines and of its X lines that name no
       subcircuit, typed by the words nmos, pmos, diode or antenna in its
       name. A D line is a diode by its letter and needs no entry.
   * - layers
     - the layer map's entry of each layer that the decks read
   * - tracks
     - DIRECTION, PITCH and OFFSET of the LEF's first two routing layers,
       in the LEF's order, as Metal1 and Metal2. Of two values it takes the
       one across the tracks (y for horizontal tracks, x for vertical ones).

Only a person can give the mode, the four rules from the kit's layout
rules and the reference inverters, so the file gives each of them a value
that begins "complete by hand" followed by what is asked. The same holds
for a model whose name holds none of the type words, or the words of two
types, for a supply that no port is named like, and for a track whose
layer has no OFFSET. The words hold spaces, so no name from a netlist
can begin with them, and every other key so marked takes gate or report, a
list, a number or a table. ``yokeqa check`` and every command that loads the file stop with
exit 2 while any value begins with them, and the message names the file
and each such key, as in "rules.via1_endcap is still to be completed by
hand". The command prints the keys left open.

A GDS, netlist or LEF that is missing or cannot be read stops the command
with exit 2, and the message names the file, and the line for the netlist
and the LEF. The LEF's LAYER sections must close with their END, and a
routing layer of the two must give its DIRECTION as HORIZONTAL or VERTICAL
and its PITCH and OFFSET as one or two numbers. A GDS and a netlist that
share no cell, a layer map without a layer that the decks read and a file
that exists stop it in the same way.

On the kit's sg13g2_stdcell.gds, sg13g2_stdcell.cdl and sg13g2_tech.lef,
the file that ``yokeqa init`` writes equals libraries/sg13g2_stdcell.toml
in every key but the six it marks (mode, references and the four rules).
The two sg13g2_stdcell.toml files load as one library once those six are
given the committed values. The tests are in tests/test_init.py, on the
kit's views and on cells drawn in the test with gdstk from
tests/cases/init/cells.spice with tests/cases/init/tech.lef. They cover the
shared cells, a model whose type is a question
(tests/cases/init/question.spice), supply names and their question, each
marked key refused by the loader and one through ``yokeqa check``, a wrong
path for each of the three files and for the layer map, a GDS that is text
or cut short, a garbled netlist line, garbled LEF sections and statements,
a LEF with one routing layer and a file that exists.

Command line and packaging
--------------------------

``yokeqa check LIBRARY`` takes the library file by path or by name. An
argument that ends in .toml, holds a folder or names something that exists
is a path, and any other argument is the name of a file under libraries/
in the current folder, so ``yokeqa check libraries/yq_hv.toml`` and
``yokeqa check yq_hv`` run the same file. The gds, netlist and layer_map
paths inside the file are read from the file's own folder after their
environment variables are expanded, so a run gives the same report from any
folder. The report goes to OUT/NAME/report.json, with NAME the name that
the file gives.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - argument
     - meaning
   * - LIBRARY
     - the library file, by path (libraries/yq_hv.toml) or by name (yq_hv)
   * - ``--cell NAME``
     - judges that cell and the reference inverter that the drive deck
       holds it to, which the library's references give for the cell or for
       its drive. The report and the JUnit file hold those cells alone.
   * - ``--junit FILE``
     - writes one JUnit test case for each deck and cell to FILE
   * - ``--out OUT``
     - the folder of the reports, build/qa by default

A cell whose name gives no drive and that has no references entry of its
own is judged alone, and the drive deck stops the run if one of its outputs
needs a reference after all. The exit status is the verdict that CI reads.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - exit status
     - meaning
   * - 0
     - the run passed, with no undecided cell and, in gate mode, no finding
   * - 1
     - a finding in gate mode, or an undecided cell in either mode
   * - 2
     - a library file or a deck that cannot run, as under Bad input and
       below, with the file named

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - library file given
     - message
   * - a path that does not exist, or a name with no file under libraries/
     - the path and "no library file"
   * - a folder
     - the path and "a folder, not a library file"
   * - a file that is not TOML, such as a garbled file or a GDS file
     - the path and "not a library file", with the TOML reader's line and
       column where it gives them
   * - a ``--cell`` that the file does not list
     - the file, the cell and the number of cells that the file lists

The JUnit file holds one test suite for each deck, named LIBRARY.DECK, and
in it one test case for each cell, with the suite's name as its classname,
the cell as its name and the cell's GDS file as its file. Each suite and
the file as a whole count their tests, failures, errors and skipped cases.
A case's outcome follows the library's mode as the exit status does.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - status
     - gate mode
     - report mode
   * - pass
     - passed, with the status and the reason in its output
     - passed, with the status and the reason in its output
   * - finding
     - failure, with the reason as its message
     - passed, with the status and the reason in its output
   * - not applicable
     - skipped, with the reason as its message
     - skipped, with the reason as its message
   * - undecided
     - error, with the reason as its message
     - error, with the reason as its message

A run that stops with exit 2 writes no JUnit file and removes one that an
earlier run left at the same path, so that CI reads no stale cases.

The KLayout decks are package data of yokeqa, in yokeqa/decks, which the
harness finds through importlib.resources, so that an installed package
finds them in its own folder (review item DR18). ``make package``, which
``make test`` runs after ``make qa``, works in a folder outside the
repository, yokeqa-package- and a hash of the checkout's path under
$TMPDIR, which it names in build/package.folder. It copies pyproject.toml
and yokeqa/ to the folder's source/, builds the wheel from that copy with
``pip wheel`` so that no earlier build's files reach it, installs the wheel
into a fresh virtual environment in venv/, and runs ``yokeqa check`` from
run/ on libraries/sg13g2_stdcell.toml by its absolute path, with ``--out
.`` and ``--junit junit.xml``. tests/test_package.py then checks that the
folder lies outside the repository, that the wheel holds the five deck
files, that the environment imports yokeqa from its own site-packages, that
the installed run's report
has the counts of the report of ``make qa`` and equals it whole, and that
its JUnit counts equal its report's.

tests/test_command.py runs the five kit cells of
tests/cases/command/kit_cells.toml by path in gate mode, then the command
again in report mode on the same verdicts, and compares the JUnit cases of
both with report.json, case by case and in each suite's counts. It also
holds an undecided cell in both modes, ``--cell`` on yq_hv.toml by its
absolute path from another folder, the reference inverter that ``--cell``
takes for a cell with a drive, with an entry of its own and with neither,
an unknown cell, the help text, each library file of the table above and
a deck that cannot run, each with exit 2.

What the decks do not judge
---------------------------

The review of release one ran the decks on random layout faults of the
yq_hv cells. The faults that passed every deck there fall under the limits
below, which the decks do not state.

- The drive deck sizes only the stages that drive an output port. The inner
  stages of a multi-stage cell, such as the buffer's first stage, are not
  held to the reference.
- The reference inverter defines the L/W that every other cell is held to,
  so a reference drawn narrower than its schematic passes the drive deck,
  and with it every cell sized to it. Only LVS ties the reference to its
  schematic.
- The Euler deck leaves out every stage that is not a complementary static
  CMOS gate (transmission gates, clocked inverters, ties) and judges the
  breaks beside them only where both sides carry one net.
- A gate net with more fingers in one row than in the other is searched
  with merged fingers, so its least is the least of that coarser model.
- A group of runs beside a stage left out is held to the least of its
  layout stages, which the layout's gate columns give without the device
  models, so a break that parts a thick- from a thin-oxide device there
  counts against that least.
- The drive deck reads the devices drawn in a cell itself and not those of
  the cells it places, so a cell such as the kit's sg13g2_GateDecode is
  left out of the library file.
- The drive deck holds every output to the reference inverter's L/W of
  its type, whatever the oxide, so a thick-oxide output is held to a
  thin-oxide reference where the library has no thick-oxide inverter.
- The pin deck judges pins on Metal1 tracks and Metal2 tracks over them,
  and reports a pin labelled on Metal2 alone without judging it. It reads
  the layout's Metal1.pin shapes, where a router reads the LEF pin, which
  on 14 of the kit's pins holds more of the net's Metal1, so those pins
  may have tracks that the deck does not count.
- None of the decks checks the kit's layout rules or LVS, which signoff
  does for yq_hv.
