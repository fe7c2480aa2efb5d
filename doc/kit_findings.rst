Kit findings
============

This report runs the three decks on the kit's own library, sg13g2_stdcell,
for a user who must decide which of its 84 cells to trust, to fix or to
avoid. The library is judged in report mode, so a finding does not fail
the run, and no cell is undecided.

The run
-------

``make report`` runs ``yokeqa check sg13g2_stdcell`` on
libraries/sg13g2_stdcell.toml, which names the kit's GDS and CDL under
$PDK_ROOT, and then ``yokeqa report sg13g2_stdcell`` with the kit's typical
Liberty, sg13g2_stdcell_typ_1p20V_25C.lib. The tables below are that
command's output, committed as doc/kit_findings_tables.rst and compared with
a fresh build by signoff's rebuilt check. They give each deck's counts,
each cell's status in each deck, one row with its figure, limit and reason
for every verdict that is not a pass, and the three second sources.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - input
     - value
   * - tracks
     - the kit tech LEF's, Metal1 horizontal at a pitch of 0.42 and Metal2
       vertical at 0.48, both with offset 0 (DR8)
   * - rules of the pin deck
     - Via1 0.19 square (V1.a), its Metal1 enclosure 0.01 and endcap 0.05
       (V1.c, V1.c1), and Metal1's least width 0.16 (M1.a), from the kit's
       layout rules
   * - devices
     - sg13_lv_nmos and sg13_lv_pmos of the kit's CDL, 0.13 long
   * - reference inverters
     - sg13g2_inv_1, _2, _4, _8 and _16 for the cells of each drive, and
       sg13g2_inv_1 for sg13g2_sighold, which has no drive number

doc/decks.rst states what each deck judges and, in its section "What the
decks do not judge", what none of them does.

Euler-path findings
-------------------

17 cells have more diffusion breaks than their netlist needs, or rows in
two orders.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - cause
     - cells
     - which
   * - a stage left out beside the judged ones (a transmission gate or a
       clocked inverter), with one more break between judged columns than
       the stages of that run need, most often between a NAND of the reset
       and the inverter that its output drives
     - 9
     - sg13g2_dfrbp_1, dfrbpq_1, lgcp_1, sdfbbp_1, sdfrbp_1, sdfrbp_2,
       sdfrbpq_1, sdfrbpq_2, slgcp_1
   * - a stage left out, with more breaks between all judged columns than
       the least of all judged stages, which the search over single fingers
       finds at one in each row
     - 2
     - sg13g2_dfrbp_2, dfrbpq_2
   * - the two fingers of each device side by side in a series chain,
       where an order that parts them needs no break
     - 2
     - sg13g2_nor3_2 (PMOS, one break), sg13g2_nor4_2 (PMOS, two)
   * - an input inverter or output inverter on an island of its own, where
       the netlist lets it share a strip
     - 2
     - sg13g2_a21o_2, sg13g2_nand2b_2
   * - a single compound stage with an NMOS break that another order saves
     - 1
     - sg13g2_a221oi_1
   * - rows read in two orders, NMOS B1 B2 A1 A2 and PMOS A1 B1 B2 A2
     - 1
     - sg13g2_a22oi_1

The 9 cells that are not applicable hold no transistor (the antenna diode
and the fills) or no stage that is a complementary static CMOS gate (the
decaps and the ties). Of the 25 cells with a stage left out, 14 pass.

Each finding's reason names an order of gate columns, finger by finger,
that reaches the least. A user who redraws a cell can take that order as
it stands. The extra breaks cost area and add the capacitance of two
diffusion ends to a net, but no cell is wrong for them. The two-order
finding of sg13g2_a22oi_1 is the one that asks for more than a respacing,
since its poly cannot run straight from row to row.

The second source is the count of Activ islands that carry a gate in each
row, read from the same GDS with gdstk and not with KLayout. Where every
stage is judged, each row's breaks are its islands less one, and the two
agree on every such finding. Beside a stage left out, the deck counts only
the breaks between judged columns, and the islands bound that count from
above on every such cell. The pictures of ``make pictures`` below show the
same islands with each counted break marked.

Drive-sizing findings
---------------------

29 cells have a network weaker than the reference inverter of their drive.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - cause
     - cells
     - which
   * - a stack of two devices at the inverter's width, L/W twice the
       reference's, or 2.06 times on the _2 NAND2s, whose stacked devices
       are 1.44 wide against sg13g2_inv_2's 1.48
     - 19
     - the NAND2s, NOR2s, A21OIs, A22OI, XOR2, XNOR2, and the three-state
       EINVNs and EBUFNs
   * - a stack of two at the inverter's width of devices 0.15 long against
       the inverter's 0.13, 2.31 times
     - 1
     - sg13g2_o21ai_1
   * - a stack of three or four at the inverter's width
     - 8
     - sg13g2_nand3_1, nand3b_1, nand4_1, nor3_1, nor3_2, nor4_1, nor4_2,
       a221oi_1
   * - the bus keeper's weak feedback, by design, 0.70 long
     - 1
     - sg13g2_sighold

The kit sizes its gates by drive and not by the width rule of the
reference "Static CMOS logic and logical effort" (section "Sizing for equal
drive"), so a _1 gate with a stack is slower into a load than sg13g2_inv_1.
The findings are not faults of the cells. They show where a block that
mixes the kit's gates with the assumption of equal drive will find its
slow edges. The 9 cells that are not applicable hold no transistor, no
output on a diffusion (the decaps), or an output with one network in the
netlist too (the ties).

The second source is the kit's typical Liberty. For each finding the table
below sets the deck's L/W over the reference's against the slope of the
cell's delay with load over the slope of the reference inverter that the
deck used, for the same output edge (DR20), along the middle row of input
slews, and from the slowest input of that edge. The slopes follow the L/W
ratios closely in order, and in size within the spread that the table
gives, which is the effect of the short 0.13 devices: an NMOS stack drives
more than its L/W says, and a PMOS stack about as much. sg13g2_sighold has
no timing arc and is not compared.

Pin-access findings
-------------------

75 cells have a signal pin with fewer than two Metal2 hits or no Metal1
hit on the tech LEF's tracks. Of the kit's 283 signal pins, 251 hold one
Metal2 hit and 18 none, and 43 hold no Metal1 hit, since the shorter side
of each such pin is 0.23 to 0.285, under the 0.29 of a Metal1 wire's
enclosure length. sg13g2_sdfbbp_1's D is labelled on Metal2 alone in the
kit's GDS and is not judged. The cells that pass are sg13g2_inv_8,
sg13g2_inv_16 and sg13g2_buf_16, and the 6 that are not applicable have no
signal pin (the fills and decaps).

The kit draws its pins to be reached by one Via1 on one Metal2 track, which
serves a router that places its vias freely. The plan asks for two Metal2
hits so that a router keeps a choice on a crowded row, and a user who
routes densely with the kit's cells may want to judge that again.

The second source is OpenROAD's own pin access (``pin_access`` of its
detailed router) on the kit's LEF and the tech LEF's tracks, from the
committed output of ``make pin-access`` (doc/decks.rst, Pin-access deck).
OpenROAD counts places on a pin where a via fits, and not tracks, so its
count and the deck's Metal2 hits agree on one pin of 283 only. On the
tracks they agree closely: on 232 of the 282 pins that the deck judges,
OpenROAD's points on Metal2 tracks lie on the deck's hits and on no other
track. The other 50 pins differ for causes that the tables name pin by
pin. On 44 every via on a track overhangs the LEF pin a little, which
OpenROAD's rule check takes as Metal1 of the same net and the deck does
not, and on 14 the LEF pin holds Metal1 of the net that the GDS does not
mark as pin. Both are differences of definition, and the deck's is the
stricter.

Pictures
--------

``make pictures`` draws every cell of the kit with a finding into
build/qa/sg13g2_stdcell/pictures, with the kit's layer properties, the
Euler deck's counted breaks or differing columns and the pin deck's short
pins and missed tracks marked. The pictures are not committed.

Tables
------

.. include:: kit_findings_tables.rst
