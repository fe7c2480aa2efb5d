Design review
=============

The plan was reviewed before any design work, and the findings DR1 to DR8
below were fixed in the plan. A second review of the plan brought the cases
R1 and R2. The review of the template change at the first landing brought
DR9 to DR12, and the review of the lower row brought DR13 and DR14. The
review of release one ran the decks on random layout faults and on
libraries that the project did not draw, and brought R3 to R6 and the
finger-order case, entered here as R7. The review of the plan for the
repairs, the findings report, release two and the packaging brought DR15
to DR20, of which DR15 to DR17 are recorded here with the repairs, DR20
with the findings report, DR19 with release two and DR18 with the
packaging. Each row
names the test or run that covers the finding. A covering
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
     - The routed block's run through OpenROAD-flow-scripts in ``make block``,
       whose platform overlay names these cells, and signoff's routed check
       in ``make``, which finds every row cell in the block.
   * - DR2
     - blocker
     - A drive deck with one 5 nm step of slack on the reference device lets
       a one-step narrowing of a two- or three-stack pass, because one step in
       a stack of k moves the equivalent L/W by about 1/k^2 of that slack.
     - No tolerance. The worst-case equivalent L/W of each network is
       compared with the reference's in exact arithmetic on the 5 nm grid.
     - tests/test_drive.py (a one-step narrowing of either end of a
       two-stack and of a three-stack, stacks at exactly k times the
       reference, and the worst state picked in both orders), the [[fault]]
       oai22_pmos_narrow, and the [[fault]] nor3_pmos_narrow.
   * - DR3
     - major
     - NAND4's NMOS is drawn as two chains of four 0.60 devices. A per-path
       rule flags a cell of equal drive, and a schematic with ng = 2 fails
       LVS against the chains.
     - The schematic writes the two chains as drawn, the drive deck reduces
       each network series-parallel, and r stays within 2.00 to 2.43.
     - tests/test_template.py (the r range fits NOR3's PMOS stack and
       NAND4's PMOS halves), tests/test_drive.py (two parallel chains of
       four 0.60 um devices equal the reference, and one finger a step
       narrower is a finding, as do PMOS pairs of 0.365 um and one finger of
       0.360 um), signoff's lvs on yq_hv_nand4_1 (16 devices and 7 ports
       match), and tests/test_check.py (the drive deck merges
       yq_hv_nand4_1's two chains to the reference's L/W).
   * - DR4
     - blocker
     - An Euler search bounded at 8 gate columns cannot judge 24 of the kit's
       84 cells, fails on tap and fill cells, and passed 29 kit cells that it
       could not decide.
     - Fingers merge into one edge with a count, the search runs over gate
       nets with a bound on states visited, stages outside complementary
       static CMOS are not applicable with a reason, and an undecided cell
       fails in both modes.
     - tests/test_euler.py (the state bound at the worked case's count and
       one under it, a no-transistor cell, a transmission-gate stage beside a
       judged one, fingers merged), tests/test_check.py (the kit's 84 cells run
       through ``yokeqa check`` with no undecided cell), and the kit findings
       report, doc/kit_findings.rst, which lists every cell that is not
       applicable with its reason.
   * - DR5
     - major
     - OpenROAD's tapcell doubles its -distance between taps of inner rows and
       starts a row one distance in, so a row's first cell can lie 35 um from
       every tie, against 20 um in LU.a and LU.b.
     - The tap script's argument keeps every cell, row ends included, within
       20 um of a tie of each well.
     - tests/test_block.py on the tapped floorplan (every site within 20 of
       a tap of its row, with cases at 20 and just past it), and the kit's
       DRC with its latch-up rules in signoff's routed check.
   * - DR6
     - major
     - Logical effort checked against input capacitance needs a tolerance
       wide enough to pass a swapped rise and fall.
     - The study's delay at h = 4 for each pin and edge is compared with the
       Liberty arc at the same ramp and load, within 5 %, and signoff
       re-simulates the arcs.
     - tests/test_logical_effort.py, which fails a Liberty with cell_rise
       and cell_fall swapped. With the gate-shaped edge 43 of 56 arcs meet
       5 %, and the other thirteen are listed misses on signoff/pending
       (study/dr6_waveform), all but AOI22 B1 rise with the table above the
       study.
   * - DR7
     - minor
     - The vertical budget summed to 5.01, not 5.04, and with NWell 0.31
       beyond the sides a three-gate cell needs 0.05 more than seven sites.
     - The budget names its spare above the PMOS row, and the side overhangs
       let Activ start 0.105 inside the edge, a wide NMOS too, since the
       substrate tie keeps its pSD inside its cell.
     - tests/test_template.py (the budget adds up to the height, and a
       three-gate strip with the 0.105 inset fits seven sites), and signoff's
       drc and abutment checks on every cell.
   * - DR8
     - minor
     - The pin-access deck judged the kit's cells on the template's Metal2
       offset, where sg13g2_inv_1's pins hold no Via1 on any track.
     - Each library is judged on its own tracks, the kit's from its tech LEF,
       and the report names them.
     - tests/test_pins.py, test_kit_inverter_on_the_kit_tracks, where the
       deck's hits on sg13g2_inv_1 on the tech LEF's tracks equal a count
       worked out from its pin coordinates, and the tracks that report.json
       records for each library.
   * - R1
     - major
     - A cell LEF without gate areas hides antennas. A 1 mm Metal2 wire on
       yq_hv_inv_1's input, about 490 times its gate area against the kit's
       200, gives no violation in OpenROAD's check_antennas, and with no diode
       cell OpenROAD cannot repair it.
     - The LEF writer gives each input pin the gate area and each output pin
       the drain area that its Metal1 reaches. yq_hv_antenna_1, a diode of
       0.214 um2 in a hole of the thick oxide, is LEF CLASS CORE ANTENNACELL
       with that area on A.
     - tests/test_antenna.py, where the same wire gives one violation with
       the written LEF, none without its gate area, none with the diode cell
       on the net and one again when the diode's LEF loses its area, and the
       [[fault]] lef_without_gate_area. tests/test_antenna_repair.py covers
       the platform overlay's diode: on the overlay, OpenROAD's
       repair_antennas, given no cell as in the flow, inserts
       yq_hv_antenna_1 on the same wire, and check_antennas then finds none
       with the wire in place.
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
     - tests/test_check.py, where a transmission gate beside an inverter of
       two fingers passes with no needless break and is a finding with one in
       either row (test_transmission_gate_beside_an_inverter_with_no_needless_break_passes
       and test_transmission_gate_beside_an_inverter_with_a_needless_break_is_a_finding),
       and a break beside a clocked inverter is a finding with the same
       supply on both sides and passes with different nets, the judged column
       on either side and the break in either row
       (test_break_beside_a_clocked_inverter_is_a_finding_only_on_one_net).
       test_clock_and_inverted_clock_in_one_column_pass covers the
       flip-flop's clocked stage. A needless break inside one run is
       covered under R5.
   * - DR9
     - major
     - The side overhangs are set by a logic cell at an open row end (NW.c1
       0.105 + 0.515, TGO.a 0.105 + 0.165, pSD.c 0.105 + 0.075). signoff's drc
       and abutment checks place every cell between taps, and one step short
       on each still passed both.
     - The routed block fixes an inverter, a NAND3, the antenna cell and
       AOI21 at the open ends of a row and of a flipped row, with no endcap,
       and the probes of these numbers run signoff's routed check. The plan
       named an inverter and a NAND3, whose strips lie 0.145 and more inside
       their edges and bind none of the three numbers; AOI21's strips end
       0.105 inside its right edge.
     - tests/test_block.py (the eight row-end cells fixed at their ends in
       both orientations), the routed block's DRC in signoff's routed check,
       and the four row-end probes of ``make probes``, which report NW.c1,
       pSD.c, TGO.a and TGO.f (doc/row_template.rst, Probes).
   * - DR10
     - minor
     - With r Wn on 5 nm but not on 10 nm, NAND4's PMOS fingers of r Wn / 2
       are off the grid, and rounding them up lets a one-step narrowing reach
       the target exactly.
     - r Wn is a whole multiple of 10 nm.
     - tests/test_template.py (the ratio rule refuses 0.595 and 0.605).
   * - DR11
     - minor
     - With the rows against the middle band, an input pin on the track at
       2.31 puts its gate contact 0.02 from the PMOS Activ.
     - Gate contacts and input pins use the tracks at 1.47 and 1.89, derived
       in the template from Cnt.e.
     - tests/test_template.py (the window holds those two tracks and the next
       ones out break Cnt.e), the gate_contact and gate_contact_bound probes
       of ``make probes``, and signoff's drc on every cell.
   * - DR12
     - minor
     - An open gap of three sites keeps ThickGateOx 1.11 apart but NWell only
       0.41 apart, under NW.b.
     - Every gap of one to three sites is filled, for NW.b and TGO.e.
     - tests/test_block.py on the routed block (no row holds a stretch
       without an instance, with cases of one-, two- and three-site gaps, and
       no stretch of abutted fills holds more of them than the widest-first
       count), and the kit's DRC in signoff's routed check.
   * - DR13
     - major
     - At r = 2.40 NOR3's three series PMOS need 2.16 on a 1.80 row, and
       split into two chains they cost NOR3 twelve sites instead of seven.
     - r is the ratio closest to the measured least-average ratio that the
       row allows, exactly 2.00 on the 4.62 row. A least-average ratio above
       2.00 returns the row to 5.04.
     - The ratio study (signoff's pn_ratio bench and its spec rows in
       ``make``) measured 2.81 at tt and 3.20 at ss, so the row is 5.04 with
       r = 2.43. tests/test_template.py checks that r Wn from 0.60 to 0.73
       fits and 0.59 and 0.74 are refused, and doc/studies.rst records the
       choice.
   * - DR14
     - minor
     - No cell of release one has a PMOS gate near the top of the 1.80 row,
       so a probe that raises the row finds nothing, and the NWell's top bound
       moves to 0.21 beyond the outline.
     - The top-band probes use a cell with a full 1.80 PMOS finger, and the
       NWell bound is derived again.
     - The nwell_top, nwell_top_bound, pmos_top and pmos_top_bound probes of
       ``make probes``, which draw the inverter with full fingers in their
       copy. On the 5.04 row the PMOS finger is 2.20 and the NWell's top
       bound 0.19.
   * - R3
     - major
     - An output cut off one of its networks passes every deck.
       yq_hv_aoi21_1 with Y's Metal1 trimmed 0.165 on the left no longer
       reaches its NMOS drain but keeps its Metal2 and Metal1 tracks, and
       the drive deck calls Y a tie.
     - The drive deck compares each output's networks in the layout with
       the netlist's stage of that port, and an output that reaches fewer
       networks than the netlist's stage is a finding that names the
       missing one. A tie with one network in the netlist too stays not
       applicable.
     - The [[fault]] aoi21_output_off_pull_down ("Y's pull-down is
       missing"), tests/test_drive.py on written devices
       (test_output_cut_off_one_network_is_a_finding with either network
       cut, test_tie_with_one_network_in_the_netlist_too_is_not_applicable)
       and on drawn cells (test_drawn_outputs_in_the_drive_deck, cells
       no_pull_down and no_pull_up).
   * - R4
     - minor
     - A tie cell drawn as an inverter with its gates on a rail is
       undecided, because no state turns one network on, so a report run
       fails and the cell needs a reference inverter.
     - An output whose network gates on a rail hold off, while the other is
       always on, is a constant and not applicable, with the network and
       the rail named, and needs no reference. If the other network depends
       on an input, the output floats and the cell is a finding.
     - tests/test_drive.py: test_inverter_with_its_gates_on_a_rail_is_a_constant,
       test_drawn_ties_pass_every_deck_in_either_mode (gate and report, no
       reference named for the ties), and the cases just past them,
       test_pull_down_on_an_input_beside_a_pull_up_on_a_rail_is_judged and
       test_pull_up_on_an_input_beside_a_pull_down_held_off_floats, also
       drawn.
   * - R5
     - major
     - Beside a stage left out, a needless break inside one run passes
       while the cell's count stays within the least of all judged stages
       together.
     - Each group of runs that share a layout stage is held to the least
       that the search finds over its own stages.
     - tests/test_check.py: test_needless_break_inside_a_run_is_a_finding,
       no longer a listed miss, and
       test_each_run_is_held_to_the_least_of_its_own_stages (two runs with
       leasts of one and none, each at its least and one past it, in both
       orders).
   * - R6
     - major
     - Bad input passes or misleads. Unknown keys are ignored, a wrong
       layer number passes where nothing is drawn on it, Activ on a wrong
       number makes 75 kit cells undecided with a reason that points at
       nothing, KLayout's messages are cut at their first " in ", and a
       missing cell or an unreadable netlist line is reported without its
       file.
     - Unknown keys and layers that differ from the kit's layer map stop
       the run with exit 2, a cell with transistors and no Activ or GatPoly
       stops it with the layer named, messages are passed on whole with the
       file, cell and place, and report.json lists the layers that hold no
       shape.
     - tests/test_library.py (test_unknown_key_fails_with_exit_2,
       test_layer_off_the_kit_layer_map_fails and its exit-2 case,
       test_missing_or_garbled_layer_map_fails) and tests/test_check.py
       (test_klayout_message_is_passed_on_whole,
       test_gate_in_pSD_alone_stops_the_run_with_the_whole_message,
       test_unreadable_gds_names_the_file_and_the_reason,
       test_cell_missing_from_the_gds_fails_with_the_file_named,
       test_netlist_that_cannot_be_read_names_the_file,
       test_layout_with_no_shape_on_a_device_layer_stops_the_run,
       test_report_lists_the_layers_with_no_shape_in_any_cell).
   * - R7
     - minor
     - On the kit's nor3_2 and nor4_2 the Euler deck names the order A B C
       as reaching the least, but with each device's two fingers side by
       side that order breaks the PMOS row. Merged fingers were searched as
       one column that leads from one net to the other.
     - Where both rows hold the same number of fingers of a gate net, each
       finger is a column of its own in the search, and the reason names
       the columns in order (A B C C B A on nor3_2).
     - tests/test_check.py,
       test_two_finger_cell_names_an_arrangement_of_fingers_that_reaches_the_least,
       where the named order, drawn, passes.
   * - DR15
     - blocker
     - Release one's characterisation took 633 s of the 12-minute budget on
       two cores, and release two's 24 more side states would take about 19
       minutes at that rate.
     - Each arc's side states are screened on the table's four corner points,
       and only the states slowest at one corner or more run over all 49
       points, each point taking the figures of the state slowest there.
     - tests/test_char.py (the slowest state with unequal delays in both
       orders, a state slowest at one corner kept beside the one slowest at
       three, one step short of it dropped, a tie, each point taking the
       slower of two states in both orders, and a screening that runs the
       whole table for those states only), signoff's arcs check, and
       ``taskset -c 0,1 make
       benchmark`` before and after in doc/studies.rst. With NOR3 and NAND4
       the run took 779 s, over the budget, and stands on signoff/pending as
       char/budget.
   * - DR16
     - major
     - A rule that energy grows with load fails the correct inverter, and the
       typical Liberty's rise energy of yq_hv_inv_1 at 0.02 ns read 7 % low
       at 2.5 fF against a second simulation.
     - No monotonic rule. The characteriser takes the final state's leakage
       from its DC figure instead of the supply current at the window's end,
       and every energy point of the inverter and NAND2 is held within 5 %
       or 1 fJ of a second simulation, each edge on its own.
     - tests/test_energy.py (every point of yq_hv_inv_1 A and yq_hv_nand2_1 A
       and B at tt against one pulse per point, the bound just past 5 % and
       just past 1 fJ, each edge on its own, and a garbled, missing or
       re-indexed table).
   * - DR17
     - major
     - No net of the 100 um core can break the kit's antenna ratio, so the
       routed block cannot show the diode's insertion.
     - A run of its own on the 1 mm Metal2 wire with the block's platform
       overlay: check_antennas finds the violation, repair_antennas inserts
       yq_hv_antenna_1, and check_antennas then finds none.
     - ``make antenna`` (block/antenna.tcl) and tests/test_antenna_repair.py,
       which fails when no diode or another cell is inserted, when a
       violation is left with the drawn wire put back on the net after
       routing, and when OpenROAD's output cannot be read. repair_antennas
       removes the routes of the net that it repairs, and the router does not
       draw again a wire that ends at no pin, so the script puts the drawn
       wire back before the second check.
   * - DR18
     - major
     - pyproject packaged only yokeqa, and the decks were found beside the
       package's folder, so an installed yokeqa stopped on the missing deck
       in another library's CI.
     - The decks are package data in yokeqa/decks, found through
       importlib.resources, and ``yokeqa check`` takes a library file by
       path, reading its relative paths from the file's own folder.
     - ``make package``, which ``make test`` runs: it builds the wheel,
       installs it into a fresh virtual environment outside the repository,
       runs ``yokeqa check`` on libraries/sg13g2_stdcell.toml by its path
       from another folder, and tests/test_package.py fails unless the wheel
       holds the decks, the run imports the installed package, and its
       report and JUnit counts equal those of ``make qa``.
   * - DR19
     - major
     - NAND4 in the order A B C D D C B A has Y's NMOS drain in the centre
       column, rising through the middle band, and A, B and C each join
       gates on both sides of it, so the two tracks of the Cnt.e window
       cannot join every input.
     - Each input's two gates join in poly above the 0.365 PMOS strip, D's
       lowest and A's highest, and every pin takes one gate contact on the
       track at 1.47. Joins on Metal1 tracks above the strip, which the plan
       allowed, put 2.99 fF of wiring on A and lifted NAND4's g to 2.63,
       and the poly joins bring A to 1.69 fF (doc/row_template.rst).
     - signoff's drc and lvs on yq_hv_nand4_1, the pin deck's verdict on its
       five pins in ``yokeqa check yq_hv``, and the spec row le_g_nand4,
       which is not met yet and stands on signoff/pending.
   * - DR20
     - minor
     - The drive findings' second source divided each kit cell's delay
       slope by sg13g2_inv_1's, where many findings are _2, _4 or _8 cells
       (13 of the 29 in this report's run) that the deck judges against
       sg13g2_inv_2, _4 and _8, and sg13g2_sighold has no timing arc.
     - Each slope is divided by the slope of the reference that the deck
       used, which report.json names for each cell, and a cell with no arc
       is listed as not compared, with the reason.
     - tests/test_report.py (every compared finding's slope ratio within
       0.7 to 0.9 of its L/W ratio on a pull-down and 0.9 to 1.1 on a
       pull-up, sg13g2_sighold not compared, and NAND2's other edge far
       outside), and the drive table of doc/kit_findings.rst.
   * - DR21
     - major
     - The antenna cell's Liberty gave zero leakage with A high, where its
       diode draws 0.46 nA at tt.
     - Leakage is the power of every DC source, inputs held high included.
     - tests/test_char_sources.py, antenna leakage at tt and ss.
