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
     - A cell is a whole number of Metal2 tracks wide, and the height holds
       twelve Metal1 tracks.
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

A contact on a drain stays between y = 0.40 and 4.64. The rails are 0.44 wide,
so their edges lie 0.22 from the outline, and M1.b keeps 0.18 between a rail
and the Metal1 over a drain contact. A narrow NMOS finger therefore starts at
0.33 rather than 0.27, as in yq_hv_inv_1, while a finger of 0.36 or more can
still start at 0.27.

Rails, wells and implants
-------------------------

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
     - y = 1.79 to 5.35, and 0.36 beyond each side
     - NW.c1 and NW.e1 need 0.62 of well around P+ Activ and the N+ well tie.
       The 0.36 overhang lets P+ Activ start 0.26 inside a side edge, so that
       a three-gate cell fits seven sites (DR7).
   * - pSD (14/0)
     - y = 1.79 to 5.04, and 0.03 beyond each side
     - Abutted cells must share one pSD shape, since pSD.b forbids a notch
       under 0.31 between them.
   * - ThickGateOx (44/0)
     - 0.12 beyond every edge of the cell
     - Abutted cells and flipped rows overlap into one shape. TGO.a and TGO.c
       hold at gate ends too.
   * - DigiBnd
     - not drawn
     - The relaxed digital NWell rules are not relied on.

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
     - The rails sit between tracks. With this offset ten of the twelve tracks
       keep M1.b from both rails, against nine with the offset at 0.
   * - Metal2
     - vertical, pitch 0.48, offset 0.24
     - One track runs over the middle of each site.

Pins are Metal1 (8/0) with the same shapes on the pin layer (8/2) and a label
on 8/25, all in the top cell. Signal Metal1 keeps 0.095 from a side edge, half
of M1.b and one grid step, so that abutted cells keep M1.b between them. The
straps from the rails to the source contacts and ties belong to the supply
pins.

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
   * - substrate tie, 0.15 from each side
     - TGO.a needs 0.27 of ThickGateOx beyond Activ, and the oxide overhangs
       the side by 0.12.
   * - its pSD, from y = 0.155, across both sides
     - pSD.b keeps 0.31 to the same tap mirrored in the flipped row below,
       and across the sides abutted taps share one pSD.
   * - NWell tie, 0.26 from each side, no pSD over it
     - NW.e1 needs 0.62 of NWell around the N+ tie, and pSD.d1 keeps the
       neighbours' pSD 0.03 from it.

yq_hv_fill_1, one site wide, carries NWell, pSD and ThickGateOx across a gap.
A gap under 0.86 between two cells would otherwise break TGO.e.

Changes from the plan
---------------------

The plan's numbers passed signoff's drc, abutment, lvs, pex, lef and original
checks on yq_hv_inv_1, yq_hv_tap_1 and yq_hv_fill_1 in ``make`` (``signoff
run signoff/yokeqa.toml``). Each number was then moved one step past its
bound in a copy of the project by ``make probes`` (cells/probe.py), which runs
signoff's drc and abutment checks on the copy. The plan changed in these
places.

* Drain contacts keep 0.40 from the outline, so the inverter's 0.30 NMOS
  starts at 0.33. The plan drew the NMOS row from 0.27 without this bound.
* The NWell's top edge needs only 0.19 beyond the outline, where NW.c1 and
  NW.e1 meet the top of the PMOS row. The plan gave 0.31 for NW.e1. The 0.31
  overhang is kept, and its reason is corrected.
* pSD.c holds with pSD inside the side edge, so it is not what makes pSD cross
  the edge, as the plan said. pSD.b is, because a pSD that stops 0.08 inside
  the edge leaves a notch between abutted cells.
* The plan gave no Metal1 track offset. The offset is 0.21, for the reason in
  the table above.
* The plan did not draw the tap cell. Its numbers are those of the table
  above.

.. list-table:: ``make probes``
   :header-rows: 1
   :widths: 20 45 35

   * - probe
     - change
     - signoff reports
   * - nwell_side
     - NWell 0.355 beyond the sides, P+ Activ still 0.26 inside
     - NW.e1 on the tap at the row's end
   * - nwell_top
     - NWell top 0.185 beyond the outline
     - NW.c1 and NW.e1
   * - nwell_top_bound
     - NWell top 0.19 beyond the outline
     - nothing
   * - psd_inside
     - pSD stops 0.08 inside the side edges
     - pSD.b
   * - psd_edge
     - pSD stops at the side edges
     - nothing
   * - contact_low
     - drain contacts from y = 0.395
     - M1.b
   * - pmos_top
     - PMOS row to y = 4.645
     - pSD.i1
   * - tap_psd_bottom
     - the tap's pSD from y = 0.15
     - pSD.b
   * - tap_inset
     - the substrate tie 0.145 from the sides
     - TGO.a
   * - contact_to_gate
     - Cnt.f at 0.105 in the rule table
     - Cnt.f

In the nwell_side probe NW.c1 is not reported on the inverter itself, because
signoff's drc check places a cell between taps, whose wells merge with the
cell's. The tap at the row's end meets the well edge and reports NW.e1. The
NMOS row's 0.27 from the outline is not probed, because no cell drawn so far
starts its NMOS finger there.

Cell sizes
----------

Widths and heights are those of the prBoundary, and the areas are signoff's
figures CELL.area_um2 from ``make``. The kit's sizes are read from its
sg13g2_stdcell.lef, whose cells stand on a 0.48 by 3.78 site and tie their
wells under the rails, so the kit has no tap cell.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 14 20 22

   * - cell
     - width
     - height
     - area (um2)
     - kit cell
     - kit area (um2)
   * - yq_hv_inv_1
     - 1.92
     - 5.04
     - 9.6768
     - sg13g2_inv_1, 1.44 by 3.78
     - 5.4432
   * - yq_hv_tap_1
     - 0.96
     - 5.04
     - 4.8384
     - none
     -
   * - yq_hv_fill_1
     - 0.48
     - 5.04
     - 2.4192
     - sg13g2_fill_1, 0.48 by 3.78
     - 1.8144
