Row template
============

Every yq_hv cell is drawn on one row template. Its numbers live in
cells/template.py, which takes each rule value from the rule table
cells/rules.py, and the LEF site lef/yq_hv_site.lef is written from the same
file. Lengths below are in um, and y is measured from the centre of the VSS
rail of an unflipped row.

Site and devices
----------------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - item
     - value
     - reason
   * - site
     - yq_hv_site, 0.48 by 5.04, CLASS CORE, SYMMETRY Y
     - A cell is a whole number of Metal2 tracks wide, and the height is the
       whole number of Metal1 tracks (twelve) that holds the vertical budget
       below with a PMOS row for NOR3's stack at the measured ratio.
   * - devices
     - sg13_hv_nmos and sg13_hv_pmos, L = 0.45, W at least 0.30
     - Gat.a3 sets 0.45 for the 3.3 V NFET, and one length for both types
       keeps one poly pitch.
   * - gate pitch
     - 0.83 with a contact between gates, 0.70 without
     - Cnt.f keeps 0.11 from contact to gate on each side of a 0.16 contact,
       and Gat.b1 keeps 0.25 between gates of a series stack.
   * - outline
     - prBoundary (189/4) from the origin to the cell's width and height
     - The LEF SIZE and signoff's abutment check read it.

Vertical budget
---------------

The bands add up to the height, 0.27 + 0.90 + 1.24 + 2.20 + 0.43 = 5.04, and
tests/test_template.py checks the sum.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - band
     - y
     - reason
   * - below the NMOS row
     - 0 to 0.27
     - The poly end cap (Gat.c, 0.18) and half the poly space (Gat.b) to the
       flipped row below.
   * - NMOS row
     - 0.27 to 1.17
     - One NMOS finger is at most 0.90 wide.
   * - middle band
     - 1.17 to 2.41
     - NW.d1 keeps N+ Activ 0.62 from the NWell edge at 1.79, and NW.c1 keeps
       P+ Activ 0.62 inside it. Gate contacts and input pins sit here.
   * - PMOS row
     - 2.41 to 4.61
     - One PMOS finger is at most 2.20 wide.
   * - above the PMOS row
     - 4.61 to 5.04
     - pSD.i1 needs 0.40 of pSD beyond a PMOS gate and pSD ends at the top
       edge, which leaves 0.03 to spare.

A device narrower than its row is drawn against the middle band. The NMOS
finger ends at y = 1.17 and the PMOS finger starts at y = 2.41, and the source
straps run out to the rails. The gate poly then crosses only the middle band
and its end caps, and the output's Metal1 between the drains is short.

A contact on a drain stays between y = 0.40 and 4.64. The rails are 0.44 wide,
so their edges lie 0.22 from the outline, and M1.b keeps 0.18 between a rail
and the Metal1 over a drain contact. No cell drawn so far places a drain
contact at either bound, so they are not probed.

Ratio of the reference inverter
-------------------------------

The reference inverter yq_hv_inv_1 has an NMOS of 0.30 and a PMOS of r times
that. The row bounds r from both sides. NOR3's three series PMOS of 3 r Wn
must fit one 2.20 finger, NAND4's PMOS fingers of r Wn / 2 must keep the 0.30
least width, and r Wn lies on 10 nm so that those halves lie on the grid
(DR10, DR13). On the 5.04 row r Wn may be 0.60 to 0.73 in steps of 0.01, and
tests/test_template.py checks that 0.59 and 0.74 (and the off-grid 0.595,
0.725 and 0.735) are refused.

The plan's rule takes the ratio closest to the measured least-average ratio
that the row allows, and returns the row from 4.62 to 5.04 when that ratio
lies above 2.00 (DR13). The ratio study measured 2.81 at tt and 3.20 at ss
(doc/studies.rst), so the row is 5.04 and r = 0.73 / 0.30 = 2.43, the
largest that NOR3's stack allows.

Rails, wells and implants
-------------------------

The side overhangs let P+ and N+ Activ of a logic cell start 0.105 inside a
side edge, half of Act.b, so that two abutted cells keep Act.b between their
diffusions. Each overhang is the rule at an open row end less that inset.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - layer
     - extent
     - reason
   * - rails
     - Metal1, 0.44 wide, VSS centred on y = 0 and VDD on y = 5.04, over the
       whole width, pins VSS and VDD
     - Flipped rows share rails.
   * - NWell (31/0)
     - y = 1.79 to 5.35, and 0.515 beyond each side
     - NW.c1 needs 0.62 of NWell around P+ Activ that starts 0.105 inside the
       edge. At the top, NW.c1 and NW.e1 need only 0.19 beyond the outline,
       where the PMOS row and the tap's NWell tie end at 4.61 (DR14). The
       plan's 0.31 is kept above that bound.
   * - pSD (14/0)
     - y = 1.79 to 5.04, and 0.075 beyond each side
     - pSD.c needs 0.18 around P+ Activ that starts 0.105 inside the edge, and
       abutted cells then share one pSD shape, which pSD.b requires.
   * - ThickGateOx (44/0)
     - 0.165 beyond every edge of the cell
     - TGO.a needs 0.27 beyond Activ that starts 0.105 inside the edge.
       Abutted cells and flipped rows merge into one shape, and TGO.c holds at
       gate ends too.
   * - DigiBnd
     - not drawn
     - The relaxed digital NWell rules are not relied on.

A substrate tie, in the tap and in the antenna cell, keeps its pSD inside
the cell. The pSD stays 0.155 inside the side edge, half of pSD.b, so that
abutted ties keep pSD.b between their pSD in either flip, and an NMOS finger
of any width beside it starts at the 0.105 inset and keeps 0.26 from it,
more than pSD.d (0.18). The tie's P+ Activ lies in PWell, where pSD.c1 asks
0.03 of pSD around it, so the Activ starts 0.185 inside the edge, 0.29 from a
neighbour's Activ (Act.b). pSD.c (0.18) does not apply to the tie, since the
kit's deck checks it on P+ Activ in NWell only. A tie's pSD that overhung the
side by 0.075, to merge with an abutted tie's, would hold an NMOS finger that
reaches below y = 0.84 at 0.255 from the edge (pSD.d), which costs NAND2 a
sixth site.

Tracks and pins
---------------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - layer
     - tracks
     - reason
   * - Metal1
     - horizontal, pitch 0.42, offset 0.21
     - The rails sit on the first and last of the twelve tracks, and the
       other ten keep M1.b from both rails.
   * - Metal2
     - vertical, pitch 0.48, offset 0.24
     - One track runs over the middle of each site.

Cnt.e keeps a poly contact 0.14 from Activ, so with the rows against the
middle band a gate contact's centre lies between y = 1.39 and 2.19. Only the
Metal1 tracks at 1.47 and 1.89 fall in that window, and every input pin is
planned on those two tracks (DR11). yq_hv_nand4_1 keeps its four input pins
on the track at 1.47 too, and joins each input's two gates in poly above its
0.365 PMOS strip (DR19).

Pins are Metal1 (8/0) with the same shapes on the pin layer (8/2) and a label
on 8/25, all in the top cell. Signal Metal1 keeps 0.095 from a side edge, half
of M1.b and one grid step, so that abutted cells keep M1.b between them. The
straps from the rails to the source contacts and ties belong to the supply
pins. Each signal pin reaches two Metal2 tracks where a Via1 with its Metal1
enclosures fits and lies on one Metal1 track, as the pin-access deck asks. In
yq_hv_inv_1, A runs on the track at 1.89 over the Metal2 tracks at 0.24 and
0.72. Y runs up its drain column to the first Metal1 track above the PMOS
finger, 3.57, and along it over the Metal2 tracks at 0.72 and 1.20, so that
its Metal1 crosses no gate. The strip starts 0.145 from the left edge rather
than 0.105, so that Y's drain column keeps M1.b from the end of A.

The LEF writer, cells/lef.py, reads each cell's layout. It takes the SIZE from
the prBoundary, each pin from the Metal1 pin shapes under its label, and the
rest of the Metal1 as an obstruction. It gives each input pin the gate area
and each output pin the drain area that the pin's Metal1 reaches through its
contacts (ANTENNAGATEAREA and ANTENNADIFFAREA), so that OpenROAD can check a
long wire on a pin for antennas (case R1 of the design review).

Taps and fill
-------------

Row cells have no well ties. yq_hv_tap_1, two sites wide, ties the substrate
to VSS through P+ Activ in the NMOS row and the NWell to VDD through N+ Activ
at the top of the PMOS row. LU.a and LU.b allow 20 um from any P+ or N+ Activ
to its tie, and the routed block places taps to keep that distance.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part of yq_hv_tap_1
     - reason
   * - substrate tie, 0.185 from each side, from y = 0.185 to 0.63
     - pSD.c1 keeps the P+ Activ 0.03 inside its pSD. TGO.a holds with 0.35
       of ThickGateOx beyond it.
   * - its pSD, from y = 0.155 to 0.66, 0.155 inside each side
     - pSD.b keeps 0.31 to the same tap mirrored in the flipped row below
       and to an abutted tie's pSD, and pSD.d keeps 0.26 to a neighbour's
       NMOS at the 0.105 inset.
   * - pSD over the PMOS band, 0.075 beyond each side
     - A tap without pSD there leaves a neighbour's 0.075 overhang as a sliver
       under pSD.a at the row corner, and strips at the sides alone leave a
       notch under pSD.b against the flipped row.
   * - a hole in that pSD 0.03 around the NWell tie
     - pSD.d1 keeps pSD 0.03 from N+ Activ in the NWell.
   * - NWell tie, 0.265 from each side, up to y = 4.61
     - The pSD strip beside the hole is 0.31 wide at a row end, where only
       the tap's own 0.075 overhang adds to it (pSD.a). NW.e1 needs 0.62 of
       NWell around the tie.

yq_hv_fill_1, yq_hv_fill_2, yq_hv_fill_4 and yq_hv_fill_8, one, two, four
and eight sites wide, carry NWell, pSD, ThickGateOx and the rails across a
gap and hold no device. An open gap of g between two cells leaves their ThickGateOx g - 0.33 apart,
under TGO.e (0.86) up to two sites, and their NWell g - 1.03 apart, under NW.b
(0.62) at three sites. Every gap of one to three sites is therefore filled
(DR12).

In the routed block, OpenROAD's tapcell places the taps with ``-distance 10``
(block/overlay.py). It puts a tap every twice the distance along an inner row
and starts every other row that much farther in, so that a row's first sites
lie nearly twice the distance from the row's first tap. With 10 the farthest
site of any row lies 19.465 from the NWell tie of the nearest tap in its own
row, and with 10.5 it would lie 20.425 away, over LU.a and LU.b. The NWell
tie is the narrower of the tap's two ties, so the substrate tie is nearer
still. block/rows.py measures this on the tapped floorplan, and
tests/test_block.py fails when any site of any row lies farther than 20 from
every tap of its row, with cases exactly at 20 and 0.005 past it (DR5). The
flow's filler_placement fills every gap with the four fills, the widest that
the gap holds first, and the same test fails when any stretch of a routed
row holds no instance, with cases of an open gap of one, two and three sites
(DR12). It fails too when abutted fills are more than the widest-first count
for their stretch, as two yq_hv_fill_1 where one yq_hv_fill_2 fits.

The rows of the routed block end open, with no endcap. Before tapcell, the tap
script fixes eight cells of block/yokeqa_block.v at row ends, so that the
routed block's DRC sees their side overhangs where no neighbour merges with
them (DR9). Each takes its row's orientation and the FIRM state, which
tapcell, placement and filling leave alone. The inverter and NAND3 each sit
at a left and a right end, one in an unflipped and one in a flipped row, and
the antenna cell sits at the left end of both kinds of row, where the oxide
beside its hole is narrowest. AOI21 sits at the right end of both kinds of
row, since its strips end 0.105 inside its right edge, the inset from which
the side overhangs of NWell, pSD and ThickGateOx are derived. NAND3's strips
start at that inset, so NAND3 at the left end of the flipped row reaches it
too, and the inverter's lie further in.

.. list-table:: row-end cells of the routed block
   :header-rows: 1
   :widths: 35 25 20 20

   * - instance
     - cell
     - row
     - end
   * - row_end_antenna
     - yq_hv_antenna_1
     - ROW_8, R0
     - left
   * - row_end_nand3
     - yq_hv_nand3_1
     - ROW_8, R0
     - right
   * - row_end_antenna_flipped
     - yq_hv_antenna_1
     - ROW_9, MX
     - left
   * - row_end_inverter_flipped
     - yq_hv_inv_1
     - ROW_9, MX
     - right
   * - row_end_inverter
     - yq_hv_inv_1
     - ROW_10, R0
     - left
   * - row_end_nand3_flipped
     - yq_hv_nand3_1
     - ROW_11, MX
     - left
   * - row_end_aoi21
     - yq_hv_aoi21_1
     - ROW_10, R0
     - right
   * - row_end_aoi21_flipped
     - yq_hv_aoi21_1
     - ROW_11, MX
     - right

tests/test_block.py reads the routed block and fails unless each of the eight
lies at its end of its row, in the row's orientation, and fixed. In a run of
the block's flow on the committed Liberty, as ``make block`` runs it after
its Liberty, and of ``signoff run signoff/yokeqa.toml --only routed`` on the
tree where the substrate tie keeps its pSD inside its cell, the routed check
passed with all eight, with 1,217 devices matched and no DRC violation, and
tests/test_block.py passed on that block.

Antenna diode cell
------------------

yq_hv_antenna_1 gives OpenROAD a diode to insert on a long wire (case R1 of
the design review). It is an N+ diode of the kit's dantenna device from A to
the substrate, its Activ covered by the recognition layer Recog.diode (99/31).
The kit's Magic rules recognise that diode only outside ThickGateOx, so it
sits in a hole of the oxide. The cell is LEF CLASS CORE ANTENNACELL, and its
pin A carries the diode's area as ANTENNADIFFAREA.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - part of yq_hv_antenna_1
     - reason
   * - oxide hole from x = 0.695 to 1.65 and from y = 0.695 to 1.75
     - TGO.e keeps the hole at least 0.86 across. The oxide left of and
       below the hole is 0.695 wide inside the cell, which with the cell's own
       0.165 overhang keeps TGO.f (0.86) at an open row end and at the core's
       edge. The oxide right of the hole is 0.75 wide and holds the
       substrate tie. Seen from outside, the cell's oxide covers its edges as
       every other cell's does, so neighbours in any row and any offset meet
       the same oxide as at any other cell.
   * - five sites, 2.40 wide
     - 0.695, 0.86 and 0.75 make 2.305, which five sites hold and four do
       not.
   * - diode 0.415 by 0.515 (0.214 um2), x = 0.965 to 1.38, y = 0.965 to 1.48
     - TGO.b keeps it 0.27 inside the hole, and NW.d keeps it 0.31 below the
       NWell at 1.79. The kit's tech LEF raises the cumulative antenna ratio
       from 200 to 3200 from 0.16 um2 of diode on, and more beyond that.
   * - a substrate tie in the oxide at the lower right, x = 1.915 to 2.215,
       its pSD from 1.745 to 2.245
     - It ties the diode's anode, the substrate, to VSS in the cell itself.
       Its Activ holds one contact (Cnt.c) 0.185 inside the right edge, as
       the tap's tie does. It ends 0.065 below the hole, and TGO.a keeps its
       corner 0.27 from the hole's corner along the diagonal. No neighbour's
       pSD merges with its pSD, which is 0.50 long to keep pSD.k (0.25 um2).
   * - A on the track at 1.47, over the Metal2 tracks at 0.72 and 1.20, and
       down over the diode's contact
     - Input pins use the two tracks of the Cnt.e window, and the pin reaches
       two Metal2 tracks and one Metal1 track.

The open row end that bounds the oxide beside the hole is the case of DR9,
which signoff's drc and abutment checks do not build. The routed block fixes
the cell at the left end of an unflipped and of a flipped row, and the probe
diode_oxide finds TGO.f at both when that oxide is one step narrower. A trial
draw three sites wide with no oxide of its own and no tie passed signoff's drc
check, but its abutment check reported TGO.e and TGO.f where diode cells met
each other and a fill cell across the shared rails of flipped rows, and its lvs
check found the diode's anode on an untied substrate net.

No net of the routed block's 100 um core can break the kit's antenna ratio,
so ``make antenna`` shows the diode's insertion in an OpenROAD run of its own
on the block's platform overlay. The run reads the antenna test's 1 mm Metal2
wire on yq_hv_inv_1's A, with room in its row for the diode, and calls
repair_antennas with no cell named, as the flow does. OpenROAD inserts
yq_hv_antenna_1, the overlay LEF's only CORE ANTENNACELL, beside the inverter.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Metal2 on A in ``make antenna``
     - before repair
     - after repair
   * - cumulative area ratio
     - 431.61
     - 432.41
   * - required ratio
     - 200
     - 4274
   * - net violations
     - 1
     - 0

repair_antennas removes the routes of the net that it repairs, and the router
draws again only what joins the net's pins, so the run puts the drawn wire
back beside the router's joint to the diode before it checks again. The ratio
after repair includes that joint.

Logic cells
-----------

Each logic cell is sized for the worst-case drive of yq_hv_inv_1. A device in
a series stack of k is k times the reference width of its type, and parallel
devices keep it. Both rows follow one gate order, and each gate is one poly
column across both rows. Where a parallel PMOS row needs a contact between two
gates, the series NMOS stack below keeps that gate pitch with an uncontacted
diffusion column of contact width, and the series PMOS stacks of NOR3 and
OAI21 do the same above their parallel NMOS.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 48

   * - cell
     - gate order
     - devices
     - wiring
   * - yq_hv_buf_1
     - A, then the inner net
     - two stages of 0.30 and 0.73
     - The output stage drives as the reference inverter does, as the _1
       promises. The stages share their supply contacts, the inner net runs
       from the first drains to the second gate's contact on 1.47, and X runs
       as the inverter's Y on 3.57.
   * - yq_hv_nand2_1
     - A B, Y at A's end of the stack
     - NMOS 2 x 0.60 in series, PMOS 2 x 0.73 in parallel
     - The two PMOS share one drain between their gates. Y runs down from it
       to a bar on the track at 1.05 over A's NMOS gate and the NMOS drain.
   * - yq_hv_nand3_1
     - A B C, Y at C's end of the stack
     - NMOS 3 x 0.90 in series, PMOS 3 x 0.73 in parallel
     - The PMOS columns are VDD, Y, VDD, Y. A bar between the upper input pin
       and the PMOS contacts joins the two Y drains, and the inner VDD
       column's two contacts sit above it. Y's pin reaches the last two Metal2
       tracks on the track at 2.31.
   * - yq_hv_aoi21_1
     - A1 A2 B1, on the trails VSS, A1, n1, A2, Y, B1, VSS and p1, A1, VDD,
       A2, p1, B1, Y
     - NMOS A1 and A2 2 x 0.60 in series beside B1 0.30, PMOS 3 x 1.46
     - Y has one NMOS drain, shared by A2 and B1, where the strip steps from
       0.60 to 0.30 Act.c past A2's gate. A bar under the PMOS contacts joins
       p1's two columns, with the VDD column's contacts raised above it.
   * - yq_hv_oai22_1
     - A1 A2 B2 B1, on the trails VDD, A1, p1, A2, Y, B2, p2, B1, VDD and n,
       A1, Y, A2, n, B2, VSS, B1, n
     - NMOS 4 x 0.60, PMOS 4 x 1.46, every device in a stack of two
     - VDD holds both ends of the PMOS strip, so Y has a single PMOS drain.
       Two bars join n's three columns, one under Y's NMOS contact and one
       over the VSS contact, which keeps M1.e from the rail.
   * - yq_hv_nor3_1
     - A B C, on the trails VSS, A, Y, B, VSS, C, Y and VDD, A, p1, B, p2,
       C, Y
     - NMOS 3 x 0.30 in parallel, PMOS 3 x 2.19 in series in one finger
     - Y has an NMOS drain between A and B and one at the C end, where the
       PMOS stack ends too. The inner drain rises between the pins of A and
       B on the track at 1.47 to a bar on the track at 2.31, which runs over
       the uncontacted PMOS columns to the end column. C's pin is on the
       track at 1.89.
   * - yq_hv_nand4_1
     - A B C D D C B A, on the trails VSS, A, n1, B, n2, C, n3, D, Y, D,
       n6, C, n5, B, n4, A, VSS and VDD, A, Y, B, VDD, C, Y, D, VDD, D, Y,
       C, VDD, B, Y, A, VDD
     - NMOS two chains of 4 x 0.60 in series, PMOS 8 x 0.365 in parallel,
       two for each input
     - Y's NMOS drain is the centre column, under a VDD column of the PMOS
       row, and rises to a bar under the PMOS contacts that joins Y's four
       PMOS drains, widening where the two meet to take the track at 1.89.
       Each VDD column rises to the rail on its own. Each input's gate contact
       and pin lie on the track at 1.47, A's, B's and C's on their left gates
       and D's on its right gate beyond Y's column, and each pin lies over its
       own gate alone. D's gates join in poly just above the PMOS strip, and
       C's, B's and A's in poly joins nested above it, from y = 3.155, 3.465
       and 3.995, which the VDD columns cross. Poly away from the devices and
       their end caps is 0.13 wide (Gat.a).
   * - yq_hv_oai21_1
     - A1 A2 B1, on the trails n1, A1, Y, A2, n1, B1, VSS and VDD, A1, p1,
       A2, Y, B1, VDD
     - NMOS A1 and A2 2 x 0.60 in parallel, in series with B1 0.60, PMOS A1
       and A2 2 x 1.46 in series beside B1 0.73
     - Y has one PMOS drain, shared by A2 and B1, where the strip steps from
       1.46 to 0.73 Act.c past A2's gate. Its NMOS drain lies between A1 and
       A2 with its contact at the top of the finger, and a bar under that
       contact joins n1's two columns. The NMOS drain rises to a bar on the
       track at 2.31, which crosses A2's gate to the PMOS drain, so only that
       column crosses the input tracks. A1's pin lies left of it on the track
       at 1.89, A2's right of it on the track at 1.47, and B1's on the track
       at 1.89 over the last two Metal2 tracks. VDD's first column takes its
       contacts along the whole 1.46 finger.
   * - yq_hv_aoi22_1
     - A1 A2 B2 B1, on the trails VSS, A1, n1, A2, Y, B2, n2, B1, VSS and
       p1, A1, VDD, A2, p1, B2, Y, B1, p1
     - NMOS two stacks of 2 x 0.60 in series, PMOS 4 x 1.46, every device
       in a stack of two
     - p1 holds both ends and the centre of the PMOS strip. A bar between
       the upper input pins and the PMOS contacts joins its first two
       columns under the VDD column's raised contacts, and a bar above the
       PMOS strip joins the last two over Y's column. Y runs from its NMOS
       drain in the centre column along the track at 1.47 and climbs to its
       PMOS drain on a riser 0.18 (M1.b) short of the end of B1's pin. B2's
       gate contact sits 0.07 (Cnt.d) inside the left edge of its gate, so
       that B2's pin keeps M1.b from the riser. A2's pin is on the track at
       1.47, the others on 1.89.

Each order is one that both networks follow as trails, found by the
Euler-path method of the reference "CMOS circuits and Euler-path layout"
(section "Euler Path Layout for y = AB + CDE"), and the generator states it
with its trails. No logic cell has a diffusion break.

Tie cells
---------

yq_hv_tiehi_1 holds its output L_HI at VDD and yq_hv_tielo_1 holds L_LO at
VSS. Each has two devices of the least width, 0.30, since a tie drives a
constant, and the gate of each device is held through the other device rather
than tied to a rail. In the tie-high, an NMOS from VSS with its gate on L_HI
holds the PMOS gate low, and the PMOS from VDD holds L_HI high. The tie-low is
the dual, a PMOS from VDD with its gate on L_LO that holds the NMOS gate high.
The inner net has a DC path through one device only, so it settles at that
device's rail and the output has one level.

Both cells draw the same devices and differ in their Metal1.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - part of the tie cells
     - reason
   * - three sites, both strips from the same x, the NMOS drain at the left
       and the PMOS drain at the right
     - A strip of one gate is 1.13 long, more than the 0.75 that two sites
       leave inside the Activ insets.
   * - NMOS gate contact on the track at 1.47, in a pad 0.30 wide flush with
       the right edge of the gate
     - The gates lie above each other, and with contacts on 1.47 and 1.89
       their poly would be 0.12 apart. The narrow pad moves the NMOS poly
       away from the PMOS pad.
   * - PMOS gate down to an arm at y = 1.80 and a pad on the track at 1.89
       over the NMOS drain
     - The arm keeps Gat.b above the NMOS pad, and the two pads are 0.19
       apart across.
   * - L_HI on the track at 1.47 over the Metal2 tracks at 0.72 and 1.20, and
       up the PMOS drain column
     - The bar ends M1.b short of the inner net, which runs straight up from
       the NMOS drain to the PMOS gate contact.
   * - L_LO on the track at 1.89 over the Metal2 tracks at 0.24 and 0.72, and
       down the NMOS drain column
     - The strips start 0.145 from the left edge, so that the PMOS drain
       column of the inner net keeps M1.b from the end of the bar.

Probes
------

``make probes`` (cells/probe.py) moves each number one step past its bound in
a copy of the project, rebuilds its cells and LEF, and runs signoff's drc and
abutment checks on the copy. No cell of release one fills either row, so the
probes of the outer bands draw the inverter four sites wide with a 0.90 NMOS
and a 2.20 PMOS finger in the copy (DR14). The last four probes move numbers
that only a cell at an open row end binds. They rebuild the routed block in
the copy with the block's flow on the committed Liberty, and run signoff's
routed check on it. The rows of the substrate tie and the antenna cell
come from a run of those probes (``python -m cells.probe wide_nmos_inset
tie_psd_bottom tie_psd_inset tie_inset antenna_tie_oxide antenna_tie_psd
diode_hole diode_nwell``) and the last four from a run of the routed probes
(``python -m cells.probe nwell_side psd_side oxide_side diode_oxide``), both
on the tree where the tie keeps its pSD inside its cell. The other rows come
from a whole run of ``make probes`` before that change, which moved none of
the numbers that they probe, but for the four NOR3 rows below.

NOR3's PMOS finger of 2.19 ends at y = 4.60, 0.01 under the PMOS row, so
the top band's probes run on NOR3 as drawn as well, each one step past
NOR3's own bound. The pSD probe moves NOR3's finger, since NOR3 does not
take its width from the row, and the NWell probe moves the NWell's top to
0.175 beyond the outline, where NW.c1 around NOR3's finger needs 0.18. At
0.18 the tap's NWell tie, which ends at 4.61, already reports NW.e1, so that
bound probe expects NW.e1 and no other rule. The four NOR3 rows come from a
run of the eight probes of the top band with NOR3 in the library
(``python -m cells.probe nwell_top nwell_top_bound pmos_top pmos_top_bound
nor3_nwell_top nor3_nwell_top_bound nor3_pmos_top nor3_pmos_top_bound``),
which gave the four tall-inverter rows of the top band again.

.. list-table:: ``make probes``
   :header-rows: 1
   :widths: 20 45 35

   * - probe
     - change
     - signoff reports
   * - tall_inverter
     - the inverter with a 0.90 NMOS and a 2.20 PMOS finger, four sites wide
     - nothing
   * - nwell_top
     - NWell top 0.185 beyond the outline, tall inverter
     - NW.c1 on the inverter and NW.e1 on the tap
   * - nwell_top_bound
     - NWell top 0.19 beyond the outline, tall inverter
     - nothing
   * - pmos_top
     - PMOS row to y = 4.645, tall inverter
     - pSD.i1
   * - pmos_top_bound
     - PMOS row to y = 4.64, tall inverter
     - nothing
   * - nor3_nwell_top
     - NWell top 0.175 beyond the outline, cells as drawn
     - NW.c1 on NOR3 and NW.e1 on the tap
   * - nor3_nwell_top_bound
     - NWell top 0.18 beyond the outline, cells as drawn
     - NW.e1 on the tap alone
   * - nor3_pmos_top
     - NOR3's PMOS finger 2.235 wide, to y = 4.645
     - pSD.i1 on NOR3's three gates
   * - nor3_pmos_top_bound
     - NOR3's PMOS finger 2.23 wide, to y = 4.64
     - nothing
   * - nmos_bottom
     - NMOS row from y = 0.265, tall inverter
     - Gat.b between flipped rows
   * - wide_nmos_inset
     - a wide NMOS 0.10 from the side, which moves NAND3's strips
     - Act.b between abutted cells, and no pSD.d beside the tap
   * - gate_contact
     - the inverter's gate contact and A at y = 2.195
     - Cnt.e, and M1.b in the inverter
   * - gate_contact_bound
     - the inverter's gate contact and A at y = 2.19
     - nothing
   * - tap_psd_hole
     - the tap's pSD hole 0.025 around the NWell tie
     - pSD.d1
   * - tap_tie_inset
     - the NWell tie 0.26 from the sides, the hole 0.03 around it
     - pSD.a at the row end
   * - tie_psd_bottom
     - a substrate tie's pSD from y = 0.15
     - pSD.b
   * - tie_psd_inset
     - a substrate tie's pSD 0.15 inside the sides, its Activ with it
     - pSD.b between abutted ties
   * - tie_inset
     - a substrate tie 0.18 from the sides, its pSD 0.155
     - pSD.c1
   * - antenna_tie_oxide
     - the oxide right of the antenna cell's hole 0.745 wide
     - nothing
   * - antenna_tie_psd
     - the antenna cell's tie pSD 0.495 long
     - pSD.k
   * - diode_hole
     - the antenna cell's oxide hole 0.265 above the diode
     - TGO.b
   * - diode_nwell
     - the diode 0.305 below the NWell
     - NW.d
   * - contact_to_gate
     - Cnt.f at 0.105 in the rule table
     - Cnt.f
   * - nwell_side
     - NWell 0.510 beyond the sides, routed block
     - NW.c1
   * - psd_side
     - pSD 0.070 beyond the sides, routed block
     - pSD.c
   * - oxide_side
     - ThickGateOx 0.160 beyond every edge, routed block
     - TGO.a, and lvs on the three antenna diodes
   * - diode_oxide
     - the oxide beside the antenna cell's hole 0.69 wide, routed block
     - TGO.f at the two row-end antenna cells, and lvs on the three antenna
       diodes

The NWell, pSD and ThickGateOx overhangs beyond the sides (0.515, 0.075 and
0.165) are bound by a logic cell whose strips start 0.105 inside an open row
end. The inverter's strips start 0.145 from its left edge and end 0.165 from
its right. Of the cells of release one, yq_hv_aoi21_1, whose strips end
0.105 from its right edge, and yq_hv_nand3_1 and yq_hv_tiehi_1, whose strips
start 0.105 from their left edges, reach the bound, so the block fixes AOI21
at the right end of an unflipped and of a flipped row and NAND3 at the left
end of a flipped row. The three overhang probes report their rules at the
two AOI21s and at that NAND3. A substrate tie keeps its pSD and its Activ
inside its cell, so no side overhang binds it. The four row-end probes took
about 8 minutes on 2 cores in the run that gave the table.

The antenna cell's tie ends 0.065 below the hole, and the oxide right of the
hole is 0.75 wide so that the tie's corner keeps TGO.a (0.27) from the
hole's corner along the diagonal (tests/test_template.py). The kit's deck
measures TGO.a by projection, where the tie and the hole's edges do not
face each other, so antenna_tie_oxide finds nothing at 0.745. The cell
keeps the diagonal all the same, so that the tie holds TGO.a in either
metric.

Both oxide probes move the diode too, since its edges keep TGO.b from the
oxide beside the hole, and signoff's lvs check finds its area off the
schematic's 0.47 by 0.515.

Cell sizes
----------

Sites are the prBoundary's width over the 0.48 site, and every yq_hv cell is
5.04 high. The areas and the wiring capacitance (the sum of the extracted
capacitors) are signoff's figures CELL.area_um2 and CELL.wiring_fF from a
whole run of ``make signoff``, which runs ``signoff run
signoff/yokeqa.toml``, on the tree that added release two. The kit's sizes are read from its
sg13g2_stdcell.lef, whose cells are 3.78 high on a 0.48 site and tie their
wells under the rails, so the kit has no tap cell. The kit's cells are 1.2 V
cells on thin oxide with 0.13 gates, so the comparison shows the cost of the
3.3 V devices and rules and not a like-for-like figure.

.. list-table:: site heights
   :header-rows: 1
   :widths: 40 20 40

   * - library
     - site
     - source
   * - yq_hv
     - 0.48 by 5.04
     - cells/template.py
   * - sg13g2_stdcell, the kit's 1.2 V cells
     - 0.48 by 3.78
     - the kit's sg13g2_stdcell.lef
   * - sg13g2_stdcell_hv, the nearest public thick-oxide SG13G2 library
     - 0.48 by 7.14
     - its site CoreSiteHV in the open pull request "libs.ref: add
       sg13g2_stdcell_hv — thick-oxide (3.3 V) standard cell library" to the
       IHP open PDK, which is not installed here

.. list-table:: the run of ``make signoff`` on the tree that added release two for yq_hv, sg13g2_stdcell.lef for the kit
   :header-rows: 1
   :widths: 18 8 12 12 32 18

   * - cell
     - sites
     - area (um2)
     - wiring (fF)
     - kit cell and its sites
     - kit area (um2)
   * - yq_hv_inv_1
     - 3
     - 7.2576
     - 0.99
     - sg13g2_inv_1, 3
     - 5.4432
   * - yq_hv_buf_1
     - 5
     - 12.096
     - 1.73
     - sg13g2_buf_1, 4
     - 7.2576
   * - yq_hv_nand2_1
     - 5
     - 12.096
     - 1.51
     - sg13g2_nand2_1, 4
     - 7.2576
   * - yq_hv_nand3_1
     - 7
     - 16.9344
     - 2.34
     - sg13g2_nand3_1, 5
     - 9.072
   * - yq_hv_aoi21_1
     - 7
     - 16.9344
     - 2.78
     - sg13g2_a21oi_1, 5
     - 9.072
   * - yq_hv_oai22_1
     - 9
     - 21.7728
     - 3.23
     - none
     -
   * - yq_hv_nor3_1
     - 7
     - 16.9344
     - 2.69
     - sg13g2_nor3_1, 5
     - 9.072
   * - yq_hv_nand4_1
     - 15
     - 36.288
     - 5.75
     - sg13g2_nand4_1, 6
     - 10.8864
   * - yq_hv_aoi22_1
     - 8
     - 19.3536
     - 3.59
     - sg13g2_a22oi_1, 6
     - 10.8864
   * - yq_hv_oai21_1
     - 7
     - 16.9344
     - 2.35
     - sg13g2_o21ai_1, 5
     - 9.072
   * - yq_hv_tiehi_1
     - 3
     - 7.2576
     - 0.91
     - sg13g2_tiehi, 4
     - 7.2576
   * - yq_hv_tielo_1
     - 3
     - 7.2576
     - 0.97
     - sg13g2_tielo, 4
     - 7.2576
   * - yq_hv_antenna_1
     - 5
     - 12.096
     - 0.38
     - sg13g2_antennanp (an N+ and a P+ diode), 3
     - 5.4432
   * - yq_hv_tap_1
     - 2
     - 4.8384
     - 0.12
     - none
     -
   * - yq_hv_fill_1
     - 1
     - 2.4192
     - 0.16
     - sg13g2_fill_1, 1
     - 1.8144
   * - yq_hv_fill_2
     - 2
     - 4.8384
     - 0.24
     - sg13g2_fill_2, 2
     - 3.6288
   * - yq_hv_fill_4
     - 4
     - 9.6768
     - 0.42
     - sg13g2_fill_4, 4
     - 7.2576
   * - yq_hv_fill_8
     - 8
     - 19.3536
     - 0.76
     - sg13g2_fill_8, 8
     - 14.5152

Every NMOS finger keeps the 0.105 inset, since the substrate tie keeps its
pSD inside its cell. NAND2's strip of 1.96 starts 0.145 from the left edge,
so that Y's column between the gates keeps M1.b from the end of A, and with
0.105 at the right it needs 2.21, which five sites hold. NAND3's strip of
2.79 needs 3.00 and takes seven sites, and AOI21's of 2.79 lies 0.105 from
its right edge and takes seven too. OAI22's strip of 3.62 starts 0.145 from
the left edge, as NAND2's does, and needs 3.87, which eight sites (3.84) do
not hold, so it takes nine. The buffer's two stages share their supply
contacts in a strip of 1.96, which with the 0.105 inset on both sides needs
2.17 and so five sites. Each tie cell is one gate wide in each row and takes
three sites.
AOI22's strip of 3.62 starts at the 0.105 inset, since neither diffusion
column beside A1 carries Metal1 across the input tracks, and needs 3.83,
which eight sites (3.84) hold. Its wiring keeps to that width because B2's
gate contact sits off the centre of its gate, and with a centred contact
Y's riser between the pins of B2 and B1 would be 0.155 wide, under M1.a
(0.16).
NOR3's 0.30 NMOS keeps the same inset, and its strip of 2.79 starts 0.145
from the left edge, so that Y's inner drain column keeps M1.b from the end of
A's pin, and needs 3.00, more than six sites (2.88) hold, so it takes seven.
NAND4's PMOS row needs a contact beside each of its eight fingers, nine
contacted columns in a strip of 6.94, and the NMOS chains below keep that
pitch. With the 0.105 inset on both sides it needs 7.15, which fifteen
sites (7.20) hold, and its wiring keeps to that width.
OAI21's strip of 2.79 starts 0.145 from the left edge, so that Y's NMOS drain
column keeps M1.b from the end of A1's pin, and with 0.105 at the right it
needs 3.04, more than six sites hold, so it takes seven as NOR3 does.

NAND4's inputs were first joined by Metal1 bars on the tracks at 3.57, 3.99
and 4.41 above a bar joining the VDD columns, with every gate rising to its
bar at the gate length, and its g on A's rise was 2.478 at tt and 2.628 at
ss against the 1.87 of le_g_nand4. The table gives the capacitors on each
input in the netlist that ``signoff extract signoff/yokeqa.toml`` wrote,
summed by the net on their other side (VDD with the NWell, VSS with the
substrate, up to 0.006 fF to the chains' inner nodes left out), and g on
each input's rise from ``signoff run signoff/yokeqa.toml --only spec``. The
first drawing was extracted and run at sixteen sites, before the tie moved
into its cell, and the drawing above at fifteen.

.. list-table:: NAND4's input capacitance (fF) and g on the input's rise
   :header-rows: 1
   :widths: 14 8 10 12 12 16 8 10 10

   * - drawing
     - input
     - total
     - VDD
     - VSS
     - other inputs
     - Y
     - g at tt
     - g at ss
   * - Metal1 bars
     - A
     - 2.99
     - 1.57
     - 0.38
     - 0.99
     - 0.04
     - 2.478
     - 2.628
   * - Metal1 bars
     - B
     - 2.63
     - 0.61
     - 0.25
     - 1.65
     - 0.12
     - 2.292
     - 2.435
   * - Metal1 bars
     - C
     - 1.83
     - 0.68
     - 0.25
     - 0.79
     - 0.12
     - 1.941
     - 2.055
   * - Metal1 bars
     - D
     - 1.05
     - 0.25
     - 0.30
     - 0.13
     - 0.36
     - 1.795
     - 1.870
   * - poly joins
     - A
     - 1.69
     - 0.89
     - 0.49
     - 0.28
     - 0.03
     - 1.992
     - 2.096
   * - poly joins
     - B
     - 1.55
     - 0.51
     - 0.28
     - 0.62
     - 0.13
     - 1.903
     - 2.007
   * - poly joins
     - C
     - 1.30
     - 0.34
     - 0.28
     - 0.52
     - 0.15
     - 1.763
     - 1.859
   * - poly joins
     - D
     - 0.90
     - 0.21
     - 0.29
     - 0.18
     - 0.21
     - 1.663
     - 1.735

The Metal1 bars lay 0.21 apart and A's lay 0.305 from the VDD rail, so most
of A's and B's capacitance was coupling between bars and to the rail. The
poly joins lie under nothing but the VDD columns, and what is left on A is
mostly its own poly and pin over the wells. Between the two runs A's g at ss
falls by 0.41 for each fF taken off A, counting its coupling to Y twice, so
1.87 needs A at about 1.16 fF. A's two gate columns, its pin and a Metal1
join on the track at 1.47, extracted by Magic as signoff runs it with no
other wiring drawn, come to 1.19 fF, and with the least poly join above the
PMOS strip instead to 1.27 fF. Neither can be drawn, since Y's column splits
the middle band and B's and C's joins must nest under A's, so no wiring
within the rules brings NAND4's g to 1.87, and le_g_nand4 stays unmet.

In the extracted netlist of the run above, the inverter's capacitors on A sum
to 0.49 fF and those on Y to 0.43 fF, each counting the 0.11 fF between A and
Y. The inverter drawn on the first landing's template, four sites by 5.04
with its devices against the rails, had 9.6768 um2 and 1.42 fF of wiring in
the same check, with 0.83 fF on A and 0.59 fF on Y. On the 4.62 row, before
the ratio study returned the row to 5.04, the three-site inverter with
r = 2.00 had 6.6528 um2 and 0.92 fF.

Adding a cell
-------------

A cell is named once, in the ``[library] cells`` list of
signoff/yokeqa.toml. The Makefile, cells/build.py and every script that
imports ``cells.build.CELLS`` (the LEF writer, the library file, the
characteriser, the Verilog writer and the block's platform overlay) read that
list, so the steps are these.

1. Write the generator cells/NAME.py with ``NAME``, ``SITES``, ``FUNCTION``,
   ``INPUTS`` and ``build()``, stating its gate order and trails as the
   other logic cells do.
2. Write the schematic cells/NAME.spice from the function and the sizing,
   never from the layout.
3. Add the name to ``[library] cells`` in signoff/yokeqa.toml, and to the
   logical-effort bench's cell list and its ``[[spec]]`` rows if it is a
   logic gate.
4. Instantiate it by hand in block/yokeqa_block.v, so that the routed check
   places it, and leave it off the overlay's ``DONT_USE_CELLS`` so that
   Yosys's mapping can reach it.
5. Run ``make lef verilog library`` and commit lef/NAME.lef, verilog/NAME.v,
   libraries/yq_hv.toml and the Liberty files, which signoff's rebuilt check
   compares with the views just built.
