.. written by yokeqa report from build/qa/sg13g2_stdcell/report.json; do not edit

The decks judged 84 cells of sg13g2_stdcell on the tracks metal1 horizontal at 0 + 0.42 k um, metal2 vertical at 0 + 0.48 k um.

.. list-table:: sg13g2_stdcell, cells of each status
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - deck
     - pass
     - finding
     - not applicable
     - undecided
   * - Euler path
     - 58
     - 17
     - 9
     - 0
   * - drive sizing
     - 46
     - 29
     - 9
     - 0
   * - pin access
     - 3
     - 75
     - 6
     - 0

.. list-table:: sg13g2_stdcell, every verdict that is not a pass
   :header-rows: 1
   :widths: 14 8 8 14 8 48

   * - cell
     - deck
     - status
     - figure
     - limit
     - reason
   * - sg13g2_a21o_1
     - pin access
     - finding
     - 0 and 0 on X
     - 2 and 1
     - X has 0 Metal2 hits and 0 Metal1 hits; A1 has 1 Metal2 hit and 1 Metal1 hit; A2 has 1 Metal2 hit and 1 Metal1 hit; B1 has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_a21o_2
     - Euler path
     - finding
     - 1 and 1 breaks
     - 0 and 1
     - 1 NMOS and 1 PMOS diffusion breaks, where the netlist allows 0 and 1 (gate columns in the order A1 A2 net1 net1 B1)
   * - sg13g2_a21o_2
     - pin access
     - finding
     - 0 and 0 on B1
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A1 has 1 Metal2 hit and 1 Metal1 hit; A2 has 1 Metal2 hit and 1 Metal1 hit; B1 has 0 Metal2 hits and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_a21oi_1
     - drive sizing
     - finding
     - L/W 0.3514, Y's pull-down
     - 0.1757
     - Y's pull-down has L/W 0.3514 in its worst state (A1=1 A2=1 B1=0), over the reference's 0.1757
   * - sg13g2_a21oi_1
     - pin access
     - finding
     - 1 and 0 on A1
     - 2 and 1
     - Y has 1 Metal2 hit and 2 Metal1 hits; A1 has 1 Metal2 hit and 0 Metal1 hits; A2 has 1 Metal2 hit and 1 Metal1 hit; B1 has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_a21oi_2
     - drive sizing
     - finding
     - L/W 0.1757, Y's pull-down
     - 0.0878
     - Y's pull-down has L/W 0.1757 in its worst state (A1=1 A2=1 B1=0), over the reference's 0.0878
   * - sg13g2_a21oi_2
     - pin access
     - finding
     - 1 and 0 on Y
     - 2 and 1
     - Y has 1 Metal2 hit and 0 Metal1 hits; A1 has 1 Metal2 hit and 1 Metal1 hit; A2 has 1 Metal2 hit and 2 Metal1 hits; B1 has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_a221oi_1
     - Euler path
     - finding
     - 1 and 1 breaks
     - 0 and 1
     - 1 NMOS and 1 PMOS diffusion breaks, where the netlist allows 0 and 1 (gate columns in the order A1 A2 B2 B1 C1)
   * - sg13g2_a221oi_1
     - drive sizing
     - finding
     - L/W 0.3482, Y's pull-up
     - 0.1161
     - Y's pull-up has L/W 0.3482 in its worst state (A1=1 A2=0 B1=1 B2=0 C1=0), over the reference's 0.1161
   * - sg13g2_a221oi_1
     - pin access
     - finding
     - 0 and 1 on A2
     - 2 and 1
     - Y has 1 Metal2 hit and 1 Metal1 hit; A1 has 1 Metal2 hit and 0 Metal1 hits; A2 has 0 Metal2 hits and 1 Metal1 hit; B1 has 1 Metal2 hit and 1 Metal1 hit; B2 has 1 Metal2 hit and 1 Metal1 hit; C1 has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_a22oi_1
     - Euler path
     - finding
     - two orders
     - one order
     - the rows' gate orders differ, NMOS B1 B2 A1 A2 and PMOS A1 B1 B2 A2
   * - sg13g2_a22oi_1
     - drive sizing
     - finding
     - L/W 0.3514, Y's pull-down
     - 0.1757
     - Y's pull-down has L/W 0.3514 in its worst state (A1=1 A2=1 B1=0 B2=0), over the reference's 0.1757
   * - sg13g2_a22oi_1
     - pin access
     - finding
     - 1 and 1 on A1
     - 2 and 1
     - Y has 1 Metal2 hit and 1 Metal1 hit; A1 has 1 Metal2 hit and 1 Metal1 hit; A2 has 1 Metal2 hit and 1 Metal1 hit; B1 has 1 Metal2 hit and 1 Metal1 hit; B2 has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_and2_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_and2_2
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_and3_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit; C has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_and3_2
     - pin access
     - finding
     - 1 and 0 on X
     - 2 and 1
     - X has 1 Metal2 hit and 0 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit; C has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_and4_1
     - pin access
     - finding
     - 0 and 1 on D
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 0 Metal1 hits; C has 1 Metal2 hit and 0 Metal1 hits; D has 0 Metal2 hits and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_and4_2
     - pin access
     - finding
     - 1 and 0 on B
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 0 Metal1 hits; C has 1 Metal2 hit and 0 Metal1 hits; D has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_antennanp
     - Euler path
     - not applicable
     - ..
     - ..
     - no transistor
   * - sg13g2_antennanp
     - drive sizing
     - not applicable
     - ..
     - ..
     - no transistor
   * - sg13g2_antennanp
     - pin access
     - finding
     - 0 and 0 on A
     - 2 and 1
     - A has 0 Metal2 hits and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_buf_1
     - pin access
     - finding
     - 1 and 0 on X
     - 2 and 1
     - X has 1 Metal2 hit and 0 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_buf_2
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_buf_4
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_buf_8
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_decap_4
     - Euler path
     - not applicable
     - ..
     - ..
     - no stage is a complementary static CMOS gate
   * - sg13g2_decap_4
     - drive sizing
     - not applicable
     - ..
     - ..
     - no output is on a diffusion
   * - sg13g2_decap_4
     - pin access
     - not applicable
     - ..
     - ..
     - no signal pin
   * - sg13g2_decap_8
     - Euler path
     - not applicable
     - ..
     - ..
     - no stage is a complementary static CMOS gate
   * - sg13g2_decap_8
     - drive sizing
     - not applicable
     - ..
     - ..
     - no output is on a diffusion
   * - sg13g2_decap_8
     - pin access
     - not applicable
     - ..
     - ..
     - no signal pin
   * - sg13g2_dfrbp_1
     - Euler path
     - finding
     - 2 and 1 breaks
     - 1 and 1
     - 2 NMOS and 1 PMOS diffusion breaks among the judged columns between x = 9.945 and 13.02, where their own stages allow 1 and 1 (gate columns in the order $17 RESET_B $17 $17 $9), with the stages of MN11 MN10 MN8 MN9 MP11 MP8 MP9 MP10 and of MN0 MN1 MN4 MN5 MN6 MN7 MP4 MP0 MP1 MP5 MP6 MP7 left out
   * - sg13g2_dfrbp_1
     - pin access
     - finding
     - 1 and 1 on CLK
     - 2 and 1
     - Q has 1 Metal2 hit and 2 Metal1 hits; Q_N has 1 Metal2 hit and 1 Metal1 hit; CLK has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 2 Metal1 hits; RESET_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dfrbp_2
     - Euler path
     - finding
     - 2 and 1 breaks
     - 1 and 1
     - 2 NMOS and 1 PMOS diffusion breaks, where the netlist allows 1 and 1 (gate columns in the order CLK clkneg net5 RESET_B net1 net1 net5 net5 net5), with the stages of MN11 MN10 MN8 MN9 MP11 MP8 MP9 MP10 and of MN0 MN1 MN4 MN5 MN6 MN7 MP4 MP0 MP1 MP5 MP6 MP7 left out
   * - sg13g2_dfrbp_2
     - pin access
     - finding
     - 1 and 1 on CLK
     - 2 and 1
     - Q has 1 Metal2 hit and 1 Metal1 hit; Q_N has 1 Metal2 hit and 1 Metal1 hit; CLK has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 1 Metal1 hit; RESET_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dfrbpq_1
     - Euler path
     - finding
     - 1 and 1 breaks
     - 1 and 0
     - 1 NMOS and 1 PMOS diffusion breaks among the judged columns between x = 9.945 and 12.17, where their own stages allow 1 and 0 (gate columns in the order $17 RESET_B $17 $9), with the stages of MN11 MN10 MN8 MN9 MP11 MP8 MP9 MP10 and of MN0 MN1 MN4 MN5 MN6 MN7 MP4 MP0 MP1 MP5 MP6 MP7 left out
   * - sg13g2_dfrbpq_1
     - pin access
     - finding
     - 1 and 1 on CLK
     - 2 and 1
     - Q has 1 Metal2 hit and 2 Metal1 hits; CLK has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 2 Metal1 hits; RESET_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dfrbpq_2
     - Euler path
     - finding
     - 2 and 1 breaks
     - 1 and 1
     - 2 NMOS and 1 PMOS diffusion breaks, where the netlist allows 1 and 1 (gate columns in the order CLK clkneg net5 RESET_B net1 net1 net5), with the stages of MN11 MN10 MN8 MN9 MP11 MP8 MP9 MP10 and of MN0 MN1 MN4 MN5 MN6 MN7 MP4 MP0 MP1 MP5 MP6 MP7 left out
   * - sg13g2_dfrbpq_2
     - pin access
     - finding
     - 1 and 1 on CLK
     - 2 and 1
     - Q has 1 Metal2 hit and 1 Metal1 hit; CLK has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 1 Metal1 hit; RESET_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dlhq_1
     - pin access
     - finding
     - 1 and 1 on D
     - 2 and 1
     - Q has 1 Metal2 hit and 2 Metal1 hits; D has 1 Metal2 hit and 1 Metal1 hit; GATE has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dlhr_1
     - pin access
     - finding
     - 1 and 1 on D
     - 2 and 1
     - Q has 1 Metal2 hit and 2 Metal1 hits; Q_N has 1 Metal2 hit and 3 Metal1 hits; D has 1 Metal2 hit and 1 Metal1 hit; GATE has 1 Metal2 hit and 1 Metal1 hit; RESET_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dlhrq_1
     - pin access
     - finding
     - 0 and 1 on GATE
     - 2 and 1
     - Q has 1 Metal2 hit and 2 Metal1 hits; D has 1 Metal2 hit and 1 Metal1 hit; GATE has 0 Metal2 hits and 1 Metal1 hit; RESET_B has 0 Metal2 hits and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dllr_1
     - pin access
     - finding
     - 0 and 2 on Q_N
     - 2 and 1
     - Q has 1 Metal2 hit and 3 Metal1 hits; Q_N has 0 Metal2 hits and 2 Metal1 hits; D has 1 Metal2 hit and 1 Metal1 hit; GATE_N has 1 Metal2 hit and 1 Metal1 hit; RESET_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dllrq_1
     - pin access
     - finding
     - 1 and 1 on D
     - 2 and 1
     - Q has 1 Metal2 hit and 2 Metal1 hits; D has 1 Metal2 hit and 1 Metal1 hit; GATE_N has 1 Metal2 hit and 1 Metal1 hit; RESET_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dlygate4sd1_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dlygate4sd2_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_dlygate4sd3_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_ebufn_2
     - drive sizing
     - finding
     - L/W 0.1757, Z's pull-down
     - 0.0878
     - Z's pull-down has L/W 0.1757 in its worst state ($3=1 $9=1), over the reference's 0.0878
   * - sg13g2_ebufn_2
     - pin access
     - finding
     - 1 and 0 on Z
     - 2 and 1
     - Z has 1 Metal2 hit and 0 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; TE_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_ebufn_4
     - drive sizing
     - finding
     - L/W 0.0878, Z's pull-down
     - 0.0439
     - Z's pull-down has L/W 0.0878 in its worst state ($2=1 $3=1), over the reference's 0.0439
   * - sg13g2_ebufn_4
     - pin access
     - finding
     - 1 and 0 on TE_B
     - 2 and 1
     - A has 1 Metal2 hit and 1 Metal1 hit; TE_B has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_ebufn_8
     - drive sizing
     - finding
     - L/W 0.0439, Z's pull-down
     - 0.0220
     - Z's pull-down has L/W 0.0439 in its worst state ($2=1 $4=1), over the reference's 0.0220
   * - sg13g2_ebufn_8
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - Z has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; TE_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_einvn_2
     - drive sizing
     - finding
     - L/W 0.1757, Z's pull-down
     - 0.0878
     - Z's pull-down has L/W 0.1757 in its worst state ($4=1 A=1), over the reference's 0.0878
   * - sg13g2_einvn_2
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - Z has 1 Metal2 hit and 4 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; TE_B has 1 Metal2 hit and 2 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_einvn_4
     - drive sizing
     - finding
     - L/W 0.0878, Z's pull-down
     - 0.0439
     - Z's pull-down has L/W 0.0878 in its worst state ($3=1 A=1), over the reference's 0.0439
   * - sg13g2_einvn_4
     - pin access
     - finding
     - 1 and 0 on Z
     - 2 and 1
     - Z has 1 Metal2 hit and 0 Metal1 hits; TE_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_einvn_8
     - drive sizing
     - finding
     - L/W 0.0439, Z's pull-down
     - 0.0220
     - Z's pull-down has L/W 0.0439 in its worst state ($2=1 A=1), over the reference's 0.0220
   * - sg13g2_einvn_8
     - pin access
     - finding
     - 1 and 1 on TE_B
     - 2 and 1
     - Z has 1 Metal2 hit and 1 Metal1 hit; TE_B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_fill_1
     - Euler path
     - not applicable
     - ..
     - ..
     - no transistor
   * - sg13g2_fill_1
     - drive sizing
     - not applicable
     - ..
     - ..
     - no transistor
   * - sg13g2_fill_1
     - pin access
     - not applicable
     - ..
     - ..
     - no signal pin
   * - sg13g2_fill_2
     - Euler path
     - not applicable
     - ..
     - ..
     - no transistor
   * - sg13g2_fill_2
     - drive sizing
     - not applicable
     - ..
     - ..
     - no transistor
   * - sg13g2_fill_2
     - pin access
     - not applicable
     - ..
     - ..
     - no signal pin
   * - sg13g2_fill_4
     - Euler path
     - not applicable
     - ..
     - ..
     - no transistor
   * - sg13g2_fill_4
     - drive sizing
     - not applicable
     - ..
     - ..
     - no transistor
   * - sg13g2_fill_4
     - pin access
     - not applicable
     - ..
     - ..
     - no signal pin
   * - sg13g2_fill_8
     - Euler path
     - not applicable
     - ..
     - ..
     - no transistor
   * - sg13g2_fill_8
     - drive sizing
     - not applicable
     - ..
     - ..
     - no transistor
   * - sg13g2_fill_8
     - pin access
     - not applicable
     - ..
     - ..
     - no signal pin
   * - sg13g2_inv_1
     - pin access
     - finding
     - 1 and 0 on Y
     - 2 and 1
     - Y has 1 Metal2 hit and 0 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_inv_2
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - Y has 1 Metal2 hit and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_inv_4
     - pin access
     - finding
     - 1 and 3 on Y
     - 2 and 1
     - Y has 1 Metal2 hit and 3 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_lgcp_1
     - Euler path
     - finding
     - 2 and 1 breaks
     - 1 and 1
     - 2 NMOS and 1 PMOS diffusion breaks among the judged columns between x = 3.53 and 6.475, where their own stages allow 1 and 1 (gate columns in the order $2 CLK $3 $8 CLK), with the stage of MP3 MP2 MP6 MP5 MN6 MN3 MN5 MN2 left out
   * - sg13g2_lgcp_1
     - pin access
     - finding
     - 1 and 0 on CLK
     - 2 and 1
     - GCLK has 1 Metal2 hit and 3 Metal1 hits; CLK has 1 Metal2 hit and 0 Metal1 hits; GATE has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_mux2_1
     - pin access
     - finding
     - 1 and 1 on A0
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A0 has 1 Metal2 hit and 1 Metal1 hit; A1 has 1 Metal2 hit and 2 Metal1 hits; S has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_mux2_2
     - pin access
     - finding
     - 1 and 1 on A0
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A0 has 1 Metal2 hit and 1 Metal1 hit; A1 has 1 Metal2 hit and 2 Metal1 hits; S has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_mux4_1
     - pin access
     - finding
     - 1 and 1 on A0
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A0 has 1 Metal2 hit and 1 Metal1 hit; A1 has 1 Metal2 hit and 2 Metal1 hits; A2 has 1 Metal2 hit and 2 Metal1 hits; A3 has 1 Metal2 hit and 1 Metal1 hit; S0 has 1 Metal2 hit and 1 Metal1 hit; S1 has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nand2_1
     - drive sizing
     - finding
     - L/W 0.3514, Y's pull-down
     - 0.1757
     - Y's pull-down has L/W 0.3514 in its worst state (A=1 B=1), over the reference's 0.1757
   * - sg13g2_nand2_1
     - pin access
     - finding
     - 1 and 0 on Y
     - 2 and 1
     - Y has 1 Metal2 hit and 0 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nand2_2
     - drive sizing
     - finding
     - L/W 0.1806, Y's pull-down
     - 0.0878
     - Y's pull-down has L/W 0.1806 in its worst state (A=1 B=1), over the reference's 0.0878
   * - sg13g2_nand2_2
     - pin access
     - finding
     - 1 and 0 on A
     - 2 and 1
     - Y has 1 Metal2 hit and 0 Metal1 hits; A has 1 Metal2 hit and 0 Metal1 hits; B has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nand2b_1
     - drive sizing
     - finding
     - L/W 0.3514, Y's pull-down
     - 0.1757
     - Y's pull-down has L/W 0.3514 in its worst state ($6=1 B=1), over the reference's 0.1757
   * - sg13g2_nand2b_1
     - pin access
     - finding
     - 1 and 1 on A_N
     - 2 and 1
     - Y has 1 Metal2 hit and 1 Metal1 hit; A_N has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nand2b_2
     - Euler path
     - finding
     - 1 and 1 breaks
     - 0 and 0
     - 1 NMOS and 1 PMOS diffusion breaks, where the netlist allows 0 and 0 (gate columns in the order A B B A A_N)
   * - sg13g2_nand2b_2
     - drive sizing
     - finding
     - L/W 0.1806, Y's pull-down
     - 0.0878
     - Y's pull-down has L/W 0.1806 in its worst state ($1=1 B=1), over the reference's 0.0878
   * - sg13g2_nand2b_2
     - pin access
     - finding
     - 1 and 1 on A_N
     - 2 and 1
     - Y has 1 Metal2 hit and 2 Metal1 hits; A_N has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nand3_1
     - drive sizing
     - finding
     - L/W 0.5270, Y's pull-down
     - 0.1757
     - Y's pull-down has L/W 0.5270 in its worst state (A=1 B=1 C=1), over the reference's 0.1757
   * - sg13g2_nand3_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - Y has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit; C has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nand3b_1
     - drive sizing
     - finding
     - L/W 0.5270, Y's pull-down
     - 0.1757
     - Y's pull-down has L/W 0.5270 in its worst state ($1=1 B=1 C=1), over the reference's 0.1757
   * - sg13g2_nand3b_1
     - pin access
     - finding
     - 1 and 1 on A_N
     - 2 and 1
     - Y has 1 Metal2 hit and 2 Metal1 hits; A_N has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit; C has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nand4_1
     - drive sizing
     - finding
     - L/W 0.7027, Y's pull-down
     - 0.1757
     - Y's pull-down has L/W 0.7027 in its worst state (A=1 B=1 C=1 D=1), over the reference's 0.1757
   * - sg13g2_nand4_1
     - pin access
     - finding
     - 0 and 0 on A
     - 2 and 1
     - Y has 1 Metal2 hit and 0 Metal1 hits; A has 0 Metal2 hits and 0 Metal1 hits; B has 0 Metal2 hits and 0 Metal1 hits; C has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nor2_1
     - drive sizing
     - finding
     - L/W 0.2321, Y's pull-up
     - 0.1161
     - Y's pull-up has L/W 0.2321 in its worst state (A=0 B=0), over the reference's 0.1161
   * - sg13g2_nor2_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - Y has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nor2_2
     - drive sizing
     - finding
     - L/W 0.1161, Y's pull-up
     - 0.0580
     - Y's pull-up has L/W 0.1161 in its worst state (A=0 B=0), over the reference's 0.0580
   * - sg13g2_nor2_2
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - Y has 1 Metal2 hit and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nor2b_1
     - drive sizing
     - finding
     - L/W 0.2321, Y's pull-up
     - 0.1161
     - Y's pull-up has L/W 0.2321 in its worst state ($2=0 A=0), over the reference's 0.1161
   * - sg13g2_nor2b_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - Y has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B_N has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nor2b_2
     - drive sizing
     - finding
     - L/W 0.1161, Y's pull-up
     - 0.0580
     - Y's pull-up has L/W 0.1161 in its worst state ($5=0 A=0), over the reference's 0.0580
   * - sg13g2_nor2b_2
     - pin access
     - finding
     - 1 and 0 on Y
     - 2 and 1
     - Y has 1 Metal2 hit and 0 Metal1 hits; B_N has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nor3_1
     - drive sizing
     - finding
     - L/W 0.3482, Y's pull-up
     - 0.1161
     - Y's pull-up has L/W 0.3482 in its worst state (A=0 B=0 C=0), over the reference's 0.1161
   * - sg13g2_nor3_1
     - pin access
     - finding
     - 1 and 0 on A
     - 2 and 1
     - A has 1 Metal2 hit and 0 Metal1 hits; B has 1 Metal2 hit and 0 Metal1 hits; C has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nor3_2
     - Euler path
     - finding
     - 0 and 1 breaks
     - 0 and 0
     - 0 NMOS and 1 PMOS diffusion breaks, where the netlist allows 0 and 0 (gate columns in the order A B C C B A)
   * - sg13g2_nor3_2
     - drive sizing
     - finding
     - L/W 0.1741, Y's pull-up
     - 0.0580
     - Y's pull-up has L/W 0.1741 in its worst state (A=0 B=0 C=0), over the reference's 0.0580
   * - sg13g2_nor3_2
     - pin access
     - finding
     - 0 and 1 on Y
     - 2 and 1
     - Y has 0 Metal2 hits and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit; C has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nor4_1
     - drive sizing
     - finding
     - L/W 0.4643, Y's pull-up
     - 0.1161
     - Y's pull-up has L/W 0.4643 in its worst state (A=0 B=0 C=0 D=0), over the reference's 0.1161
   * - sg13g2_nor4_1
     - pin access
     - finding
     - 1 and 0 on B
     - 2 and 1
     - Y has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 0 Metal1 hits; C has 1 Metal2 hit and 0 Metal1 hits; D has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_nor4_2
     - Euler path
     - finding
     - 0 and 2 breaks
     - 0 and 0
     - 0 NMOS and 2 PMOS diffusion breaks, where the netlist allows 0 and 0 (gate columns in the order A B C D D C B A)
   * - sg13g2_nor4_2
     - drive sizing
     - finding
     - L/W 0.2321, Y's pull-up
     - 0.0580
     - Y's pull-up has L/W 0.2321 in its worst state (A=0 B=0 C=0 D=0), over the reference's 0.0580
   * - sg13g2_nor4_2
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - Y has 1 Metal2 hit and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit; C has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_o21ai_1
     - drive sizing
     - finding
     - L/W 0.4054, Y's pull-down
     - 0.1757
     - Y's pull-down has L/W 0.4054 in its worst state (A1=1 A2=0 B1=1), over the reference's 0.1757
   * - sg13g2_o21ai_1
     - pin access
     - finding
     - 1 and 0 on A2
     - 2 and 1
     - Y has 1 Metal2 hit and 1 Metal1 hit; A1 has 1 Metal2 hit and 1 Metal1 hit; A2 has 1 Metal2 hit and 0 Metal1 hits; B1 has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_or2_1
     - pin access
     - finding
     - 1 and 0 on A
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 0 Metal1 hits; B has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_or2_2
     - pin access
     - finding
     - 1 and 0 on A
     - 2 and 1
     - X has 1 Metal2 hit and 0 Metal1 hits; A has 1 Metal2 hit and 0 Metal1 hits; B has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_or3_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit; C has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_or3_2
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 1 Metal1 hit; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit; C has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_or4_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit; C has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_or4_2
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - X has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit; C has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_sdfbbp_1
     - Euler path
     - finding
     - 2 and 2 breaks
     - 2 and 1
     - 2 NMOS and 2 PMOS diffusion breaks among the judged columns between x = 11.72 and 16.08, where their own stages allow 2 and 1 (gate columns in the order $26 $26 $8 SET_B $18 $17 RESET_B), with the stages of MP7 MP13 MP12 MP6 MP4 MP8 MP5 MN4 MN5 MN8 MN7 MN13 MN12 MN6 and of MP14 MP16 MP17 MP15 MN17 MN16 MN15 MN14 left out
   * - sg13g2_sdfbbp_1
     - pin access
     - finding
     - 0 and 0 on D (Metal2 label)
     - 2 and 1
     - Q has 1 Metal2 hit and 6 Metal1 hits; Q_N has 0 Metal2 hits and 3 Metal1 hits; CLK has 0 Metal2 hits and 2 Metal1 hits; D is labelled on Metal2 alone; RESET_B has 1 Metal2 hit and 1 Metal1 hit; SCD has 0 Metal2 hits and 2 Metal1 hits; SCE has 0 Metal2 hits and 1 Metal1 hit; SET_B has 0 Metal2 hits and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_sdfrbp_1
     - Euler path
     - finding
     - 2 and 2 breaks
     - 1 and 1
     - 2 NMOS and 2 PMOS diffusion breaks among the judged columns between x = 14.585 and 17.685, where their own stages allow 1 and 1 (gate columns in the order $11 RESET_B $11 $11 $13), with the stages of MN3 MN1 MN4 MN2 MP1 MP3 MP4 MP2 and of MN17 MN16 MN14 MN15 MP17 MP14 MP15 MP16 and of MN6 MN7 MN10 MN11 MN12 MN13 MP10 MP6 MP7 MP11 MP12 MP13 left out
   * - sg13g2_sdfrbp_1
     - pin access
     - finding
     - 1 and 1 on CLK
     - 2 and 1
     - Q has 1 Metal2 hit and 1 Metal1 hit; Q_N has 1 Metal2 hit and 1 Metal1 hit; CLK has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 1 Metal1 hit; RESET_B has 1 Metal2 hit and 1 Metal1 hit; SCD has 1 Metal2 hit and 2 Metal1 hits; SCE has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_sdfrbp_2
     - Euler path
     - finding
     - 2 and 1 breaks
     - 0 and 0
     - 2 NMOS and 1 PMOS diffusion breaks among the judged columns between x = 14.585 and 18.625, where their own stages allow 0 and 0 (gate columns in the order $11 RESET_B $11 $11 $13 $13 $11), with the stages of MN3 MN1 MN4 MN2 MP1 MP3 MP4 MP2 and of MN17 MN16 MN14 MN15 MP17 MP14 MP15 MP16 and of MN6 MN7 MN10 MN11 MN12 MN13 MP10 MP6 MP7 MP11 MP12 MP13 left out
   * - sg13g2_sdfrbp_2
     - pin access
     - finding
     - 1 and 1 on CLK
     - 2 and 1
     - Q has 1 Metal2 hit and 1 Metal1 hit; Q_N has 1 Metal2 hit and 1 Metal1 hit; CLK has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 1 Metal1 hit; RESET_B has 1 Metal2 hit and 1 Metal1 hit; SCD has 1 Metal2 hit and 2 Metal1 hits; SCE has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_sdfrbpq_1
     - Euler path
     - finding
     - 1 and 1 breaks
     - 0 and 0
     - 1 NMOS and 1 PMOS diffusion breaks among the judged columns between x = 14.585 and 16.155, where their own stages allow 0 and 0 (gate columns in the order $12 RESET_B $13), with the stages of MN3 MN1 MN4 MN2 MP1 MP3 MP4 MP2 and of MN17 MN16 MN14 MN15 MP17 MP14 MP15 MP16 and of MN6 MN7 MN10 MN11 MN12 MN13 MP10 MP6 MP7 MP11 MP12 MP13 left out
   * - sg13g2_sdfrbpq_1
     - pin access
     - finding
     - 1 and 1 on CLK
     - 2 and 1
     - Q has 1 Metal2 hit and 1 Metal1 hit; CLK has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 1 Metal1 hit; RESET_B has 1 Metal2 hit and 1 Metal1 hit; SCD has 1 Metal2 hit and 2 Metal1 hits; SCE has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_sdfrbpq_2
     - Euler path
     - finding
     - 1 and 0 breaks
     - 0 and 0
     - 1 NMOS and 0 PMOS diffusion breaks among the judged columns between x = 14.585 and 16.585, where their own stages allow 0 and 0 (gate columns in the order $11 RESET_B $12 $12), with the stages of MN3 MN1 MN4 MN2 MP1 MP3 MP4 MP2 and of MN17 MN16 MN14 MN15 MP17 MP14 MP15 MP16 and of MN6 MN7 MN10 MN11 MN12 MN13 MP10 MP6 MP7 MP11 MP12 MP13 left out
   * - sg13g2_sdfrbpq_2
     - pin access
     - finding
     - 1 and 1 on CLK
     - 2 and 1
     - Q has 1 Metal2 hit and 1 Metal1 hit; CLK has 1 Metal2 hit and 1 Metal1 hit; D has 1 Metal2 hit and 1 Metal1 hit; RESET_B has 1 Metal2 hit and 1 Metal1 hit; SCD has 1 Metal2 hit and 2 Metal1 hits; SCE has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_sighold
     - drive sizing
     - finding
     - L/W 2.3333, SH's pull-up
     - 0.1161
     - SH's pull-up has L/W 2.3333 in its worst state ($1=0), over the reference's 0.1161
   * - sg13g2_sighold
     - pin access
     - finding
     - 1 and 0 on SH
     - 2 and 1
     - SH has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_slgcp_1
     - Euler path
     - finding
     - 2 and 1 breaks
     - 1 and 1
     - 2 NMOS and 1 PMOS diffusion breaks among the judged columns between x = 4.505 and 7.455, where their own stages allow 1 and 1 (gate columns in the order $4 $6 $5 CLK CLK), with the stage of MP4 MP2 MP7 MP6 MP3 MN2 MN4 MN7 MN3 MN6 left out
   * - sg13g2_slgcp_1
     - pin access
     - finding
     - 0 and 1 on GATE
     - 2 and 1
     - GCLK has 1 Metal2 hit and 2 Metal1 hits; CLK has 1 Metal2 hit and 1 Metal1 hit; GATE has 0 Metal2 hits and 1 Metal1 hit; SCE has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_tiehi
     - Euler path
     - not applicable
     - ..
     - ..
     - no stage is a complementary static CMOS gate
   * - sg13g2_tiehi
     - drive sizing
     - not applicable
     - ..
     - ..
     - L_HI has only a pull-up (a tie or a pass stage)
   * - sg13g2_tiehi
     - pin access
     - finding
     - 1 and 0 on L_HI
     - 2 and 1
     - L_HI has 1 Metal2 hit and 0 Metal1 hits, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_tielo
     - Euler path
     - not applicable
     - ..
     - ..
     - no stage is a complementary static CMOS gate
   * - sg13g2_tielo
     - drive sizing
     - not applicable
     - ..
     - ..
     - L_LO has only a pull-down (a tie or a pass stage)
   * - sg13g2_tielo
     - pin access
     - finding
     - 1 and 1 on L_LO
     - 2 and 1
     - L_LO has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_xnor2_1
     - drive sizing
     - finding
     - L/W 0.3514, Y's pull-down
     - 0.1757
     - Y's pull-down has L/W 0.3514 in its worst state ($7=1 A=1 B=0), over the reference's 0.1757
   * - sg13g2_xnor2_1
     - pin access
     - finding
     - 1 and 1 on A
     - 2 and 1
     - Y has 1 Metal2 hit and 2 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit; B has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1
   * - sg13g2_xor2_1
     - drive sizing
     - finding
     - L/W 0.3514, X's pull-down
     - 0.1757
     - X's pull-down has L/W 0.3514 in its worst state ($3=0 A=1 B=1), over the reference's 0.1757
   * - sg13g2_xor2_1
     - pin access
     - finding
     - 0 and 0 on X
     - 2 and 1
     - X has 0 Metal2 hits and 0 Metal1 hits; A has 1 Metal2 hit and 1 Metal1 hit, under the least of 2 on Metal2 and 1 on Metal1

.. list-table:: sg13g2_stdcell, Euler findings against the Activ islands of each row that carry a gate, counted from the GDS with gdstk
   :header-rows: 1
   :widths: 25 25 25 25

   * - cell
     - deck's breaks, NMOS and PMOS
     - islands, NMOS and PMOS
     - breaks counted
   * - sg13g2_a21o_2
     - 1 and 1
     - 2 and 2
     - whole rows
   * - sg13g2_a221oi_1
     - 1 and 1
     - 2 and 2
     - whole rows
   * - sg13g2_a22oi_1
     - two orders
     - 1 and 1
     - whole rows
   * - sg13g2_dfrbp_1
     - 2 and 1
     - 8 and 4
     - between judged columns, beside a stage left out
   * - sg13g2_dfrbp_2
     - 2 and 1
     - 8 and 4
     - between judged columns, beside a stage left out
   * - sg13g2_dfrbpq_1
     - 1 and 1
     - 7 and 4
     - between judged columns, beside a stage left out
   * - sg13g2_dfrbpq_2
     - 2 and 1
     - 8 and 4
     - between judged columns, beside a stage left out
   * - sg13g2_lgcp_1
     - 2 and 1
     - 3 and 2
     - between judged columns, beside a stage left out
   * - sg13g2_nand2b_2
     - 1 and 1
     - 2 and 2
     - whole rows
   * - sg13g2_nor3_2
     - 0 and 1
     - 1 and 2
     - whole rows
   * - sg13g2_nor4_2
     - 0 and 2
     - 1 and 3
     - whole rows
   * - sg13g2_sdfbbp_1
     - 2 and 2
     - 6 and 6
     - between judged columns, beside a stage left out
   * - sg13g2_sdfrbp_1
     - 2 and 2
     - 9 and 6
     - between judged columns, beside a stage left out
   * - sg13g2_sdfrbp_2
     - 2 and 1
     - 9 and 5
     - between judged columns, beside a stage left out
   * - sg13g2_sdfrbpq_1
     - 1 and 1
     - 8 and 5
     - between judged columns, beside a stage left out
   * - sg13g2_sdfrbpq_2
     - 1 and 0
     - 8 and 4
     - between judged columns, beside a stage left out
   * - sg13g2_slgcp_1
     - 2 and 1
     - 4 and 4
     - between judged columns, beside a stage left out

Of 28 compared drive findings, on 19 pull-downs the slope ratio is 0.73 to 0.85 of the L/W ratio and on 9 pull-ups the slope ratio is 0.96 to 1.01 of the L/W ratio. Of the 117 pairs of one edge with different L/W ratios, 113 order the same way by slope.

.. list-table:: sg13g2_stdcell, drive findings against the typical Liberty's slope of delay with load, each over the reference inverter's for the same output edge
   :header-rows: 1
   :widths: 16 16 14 12 12 30

   * - cell
     - network
     - reference
     - L/W over the reference's
     - slope over the reference's
     - slope ratio over L/W ratio, and the slowest input
   * - sg13g2_a21oi_1
     - Y's pull-down
     - sg13g2_inv_1
     - 2.00
     - 1.67
     - 0.83, from A1
   * - sg13g2_a21oi_2
     - Y's pull-down
     - sg13g2_inv_2
     - 2.00
     - 1.66
     - 0.83, from A1
   * - sg13g2_a221oi_1
     - Y's pull-up
     - sg13g2_inv_1
     - 3.00
     - 2.90
     - 0.97, from B1
   * - sg13g2_a22oi_1
     - Y's pull-down
     - sg13g2_inv_1
     - 2.00
     - 1.68
     - 0.84, from B2
   * - sg13g2_ebufn_2
     - Z's pull-down
     - sg13g2_inv_2
     - 2.00
     - 1.61
     - 0.80, from A
   * - sg13g2_ebufn_4
     - Z's pull-down
     - sg13g2_inv_4
     - 2.00
     - 1.60
     - 0.80, from A
   * - sg13g2_ebufn_8
     - Z's pull-down
     - sg13g2_inv_8
     - 2.00
     - 1.60
     - 0.80, from A
   * - sg13g2_einvn_2
     - Z's pull-down
     - sg13g2_inv_2
     - 2.00
     - 1.70
     - 0.85, from A
   * - sg13g2_einvn_4
     - Z's pull-down
     - sg13g2_inv_4
     - 2.00
     - 1.68
     - 0.84, from A
   * - sg13g2_einvn_8
     - Z's pull-down
     - sg13g2_inv_8
     - 2.00
     - 1.69
     - 0.85, from A
   * - sg13g2_nand2_1
     - Y's pull-down
     - sg13g2_inv_1
     - 2.00
     - 1.68
     - 0.84, from A
   * - sg13g2_nand2_2
     - Y's pull-down
     - sg13g2_inv_2
     - 2.06
     - 1.74
     - 0.85, from A
   * - sg13g2_nand2b_1
     - Y's pull-down
     - sg13g2_inv_1
     - 2.00
     - 1.67
     - 0.83, from B
   * - sg13g2_nand2b_2
     - Y's pull-down
     - sg13g2_inv_2
     - 2.06
     - 1.74
     - 0.85, from B
   * - sg13g2_nand3_1
     - Y's pull-down
     - sg13g2_inv_1
     - 3.00
     - 2.38
     - 0.79, from A
   * - sg13g2_nand3b_1
     - Y's pull-down
     - sg13g2_inv_1
     - 3.00
     - 2.38
     - 0.79, from B
   * - sg13g2_nand4_1
     - Y's pull-down
     - sg13g2_inv_1
     - 4.00
     - 3.10
     - 0.77, from A
   * - sg13g2_nor2_1
     - Y's pull-up
     - sg13g2_inv_1
     - 2.00
     - 1.93
     - 0.97, from B
   * - sg13g2_nor2_2
     - Y's pull-up
     - sg13g2_inv_2
     - 2.00
     - 2.03
     - 1.01, from B
   * - sg13g2_nor2b_1
     - Y's pull-up
     - sg13g2_inv_1
     - 2.00
     - 1.94
     - 0.97, from A
   * - sg13g2_nor2b_2
     - Y's pull-up
     - sg13g2_inv_2
     - 2.00
     - 1.93
     - 0.97, from A
   * - sg13g2_nor3_1
     - Y's pull-up
     - sg13g2_inv_1
     - 3.00
     - 2.89
     - 0.96, from C
   * - sg13g2_nor3_2
     - Y's pull-up
     - sg13g2_inv_2
     - 3.00
     - 2.90
     - 0.97, from C
   * - sg13g2_nor4_1
     - Y's pull-up
     - sg13g2_inv_1
     - 4.00
     - 3.86
     - 0.97, from D
   * - sg13g2_nor4_2
     - Y's pull-up
     - sg13g2_inv_2
     - 4.00
     - 3.87
     - 0.97, from D
   * - sg13g2_o21ai_1
     - Y's pull-down
     - sg13g2_inv_1
     - 2.31
     - 1.69
     - 0.73, from B1
   * - sg13g2_sighold
     - SH's pull-up
     - sg13g2_inv_1
     - 20.10
     - ..
     - not compared, sg13g2_sighold has no rise arc to SH in the Liberty
   * - sg13g2_xnor2_1
     - Y's pull-down
     - sg13g2_inv_1
     - 2.00
     - 1.67
     - 0.83, from A
   * - sg13g2_xor2_1
     - X's pull-down
     - sg13g2_inv_1
     - 2.00
     - 1.67
     - 0.83, from B
