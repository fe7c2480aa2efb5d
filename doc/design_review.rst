Design review
=============

The plan was reviewed before any design work, and the findings DR1 to DR8
below were fixed in the plan. A second review of the plan brought the cases
R1 and R2. Each row names the test or run that covers the finding. A covering
test that is not built yet is marked pending, and its part stands on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - blocker
     - With no buffer, no two-input gate and no tie cell, Yosys's ABC fails,
       OpenROAD's repair_design stops with RSZ-0022, and the flow looks up
       tie cells that the library lacks.
     - yq_hv_buf_1, yq_hv_nand2_1, yq_hv_tiehi_1 and yq_hv_tielo_1 are in
       release one, and the platform overlay names them in the flow's cell
       variables.
     - The routed block's run through OpenROAD-flow-scripts and signoff's
       routed check (pending).
   * - DR2
     - blocker
     - A drive deck with one 5 nm step of slack on the reference device lets
       a one-step narrowing of a two- or three-stack pass, because one step in
       a stack of k moves the equivalent L/W by about 1/k^2 of that slack.
     - No tolerance. The worst-case equivalent L/W of each network is
       compared with the reference's in exact arithmetic on the 5 nm grid.
     - Drive-deck tests of a one-step narrowing in a two-stack and a
       three-stack, in both orders of the worst pick, and the [[fault]]
       entries for OAI22 and NOR3 (pending).
   * - DR3
     - major
     - NAND4's NMOS is drawn as two chains of four 0.60 devices. A per-path
       rule flags a cell of equal drive, and a schematic with ng = 2 fails
       LVS against the chains.
     - The schematic writes the two chains as drawn, the drive deck reduces
       each network series-parallel, and r stays within 2.00 to 2.43.
     - tests/test_template.py (the r range fits NOR3's PMOS stack and
       NAND4's PMOS halves), and the drive-deck split-stack test and NAND4's
       LVS and drive results (pending).
   * - DR4
     - blocker
     - An Euler search bounded at 8 gate columns cannot judge 24 of the kit's
       84 cells, fails on tap and fill cells, and passed 29 kit cells that it
       could not decide.
     - Fingers merge into one edge with a count, the search runs over gate
       nets with a bound on states visited, stages outside complementary
       static CMOS are not applicable with a reason, and an undecided cell
       fails in both modes.
     - Euler-deck tests at the state bound and one past it, with a
       no-transistor cell and a transmission-gate stage, and the kit findings
       report (pending).
   * - DR5
     - major
     - OpenROAD's tapcell doubles its -distance between taps of inner rows and
       starts a row one distance in, so a row's first cell can lie 35 um from
       every tie, against 20 um in LU.a and LU.b.
     - The tap script's argument keeps every cell, row ends included, within
       20 um of a tie of each well.
     - A test on the tapped floorplan and the kit's DRC of the routed block
       (pending).
   * - DR6
     - major
     - Logical effort checked against input capacitance needs a tolerance
       wide enough to pass a swapped rise and fall.
     - The study's delay at h = 4 for each pin and edge is compared with the
       Liberty arc at the same ramp and load, within 5 %, and signoff
       re-simulates the arcs.
     - The logical-effort study's comparison test (pending).
   * - DR7
     - minor
     - The vertical budget summed to 5.01, not 5.04, and with NWell 0.31
       beyond the sides a three-gate cell needs 0.05 more than seven sites.
     - The budget names 0.03 to spare above the PMOS row, and NWell overhangs
       the sides by 0.36.
     - tests/test_template.py (the budget adds up to the height, and a
       three-gate strip fits seven sites), signoff's drc and abutment checks
       on every cell, and the nwell_side probe of ``make probes``.
   * - DR8
     - minor
     - The pin-access deck judged the kit's cells on the template's Metal2
       offset, where sg13g2_inv_1's pins hold no Via1 on any track.
     - Each library is judged on its own tracks, the kit's from its tech LEF,
       and the report names them.
     - A pin-deck test on sg13g2_inv_1 against a count worked out from its
       coordinates (pending).
   * - R1
     - major
     - A cell LEF without gate areas hides antennas. A 1 mm Metal2 wire on
       yq_hv_inv_1's input, about 490 times its gate area against the kit's
       200, gives no violation in OpenROAD's check_antennas, and with no diode
       cell OpenROAD cannot repair it.
     - The LEF writer gives each input pin the gate area and each output pin
       the drain area that its Metal1 reaches. An antenna diode cell is not
       drawn yet.
     - tests/test_antenna.py, where the same wire gives one violation with
       the written LEF and none without its gate area, and the [[fault]]
       lef_without_gate_area. The diode cell is pending.
   * - R2
     - major
     - The Euler deck's findings are defined on whole rows. A correct
       flip-flop, whose clocked stage puts the clock on its NMOS gate and the
       inverted clock on its PMOS gate, shows rows whose orders differ and
       breaks that its judged stages do not need, so it fails. Dropping those
       columns and their breaks instead would pass a needless break beside
       the clocked stage.
     - The deck compares orders and counts breaks only over runs of adjacent
       columns of judged stages, with the least count searched over the same
       stages. Beside a stage that is not applicable, a break is a finding
       only where both sides carry the same net.
     - An Euler-deck test with a transmission-gate stage beside an inverter,
       once with a needless break and once without (pending, with the Euler
       deck).
