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

.. list-table:: sg13g2_stdcell, each cell's status in each deck
   :header-rows: 1
   :widths: 40 20 20 20

   * - cell
     - Euler path
     - drive sizing
     - pin access
   * - sg13g2_a21o_1
     - pass
     - pass
     - finding
   * - sg13g2_a21o_2
     - finding
     - pass
     - finding
   * - sg13g2_a21oi_1
     - pass
     - finding
     - finding
   * - sg13g2_a21oi_2
     - pass
     - finding
     - finding
   * - sg13g2_a221oi_1
     - finding
     - finding
     - finding
   * - sg13g2_a22oi_1
     - finding
     - finding
     - finding
   * - sg13g2_and2_1
     - pass
     - pass
     - finding
   * - sg13g2_and2_2
     - pass
     - pass
     - finding
   * - sg13g2_and3_1
     - pass
     - pass
     - finding
   * - sg13g2_and3_2
     - pass
     - pass
     - finding
   * - sg13g2_and4_1
     - pass
     - pass
     - finding
   * - sg13g2_and4_2
     - pass
     - pass
     - finding
   * - sg13g2_antennanp
     - not applicable
     - not applicable
     - finding
   * - sg13g2_buf_1
     - pass
     - pass
     - finding
   * - sg13g2_buf_16
     - pass
     - pass
     - pass
   * - sg13g2_buf_2
     - pass
     - pass
     - finding
   * - sg13g2_buf_4
     - pass
     - pass
     - finding
   * - sg13g2_buf_8
     - pass
     - pass
     - finding
   * - sg13g2_decap_4
     - not applicable
     - not applicable
     - not applicable
   * - sg13g2_decap_8
     - not applicable
     - not applicable
     - not applicable
   * - sg13g2_dfrbp_1
     - finding
     - pass
     - finding
   * - sg13g2_dfrbp_2
     - finding
     - pass
     - finding
   * - sg13g2_dfrbpq_1
     - finding
     - pass
     - finding
   * - sg13g2_dfrbpq_2
     - finding
     - pass
     - finding
   * - sg13g2_dlhq_1
     - pass
     - pass
     - finding
   * - sg13g2_dlhr_1
     - pass
     - pass
     - finding
   * - sg13g2_dlhrq_1
     - pass
     - pass
     - finding
   * - sg13g2_dllr_1
     - pass
     - pass
     - finding
   * - sg13g2_dllrq_1
     - pass
     - pass
     - finding
   * - sg13g2_dlygate4sd1_1
     - pass
     - pass
     - finding
   * - sg13g2_dlygate4sd2_1
     - pass
     - pass
     - finding
   * - sg13g2_dlygate4sd3_1
     - pass
     - pass
     - finding
   * - sg13g2_ebufn_2
     - pass
     - finding
     - finding
   * - sg13g2_ebufn_4
     - pass
     - finding
     - finding
   * - sg13g2_ebufn_8
     - pass
     - finding
     - finding
   * - sg13g2_einvn_2
     - pass
     - finding
     - finding
   * - sg13g2_einvn_4
     - pass
     - finding
     - finding
   * - sg13g2_einvn_8
     - pass
     - finding
     - finding
   * - sg13g2_fill_1
     - not applicable
     - not applicable
     - not applicable
   * - sg13g2_fill_2
     - not applicable
     - not applicable
     - not applicable
   * - sg13g2_fill_4
     - not applicable
     - not applicable
     - not applicable
   * - sg13g2_fill_8
     - not applicable
     - not applicable
     - not applicable
   * - sg13g2_inv_1
     - pass
     - pass
     - finding
   * - sg13g2_inv_16
     - pass
     - pass
     - pass
   * - sg13g2_inv_2
     - pass
     - pass
     - finding
   * - sg13g2_inv_4
     - pass
     - pass
     - finding
   * - sg13g2_inv_8
     - pass
     - pass
     - pass
   * - sg13g2_lgcp_1
     - finding
     - pass
     - finding
   * - sg13g2_mux2_1
     - pass
     - pass
     - finding
   * - sg13g2_mux2_2
     - pass
     - pass
     - finding
   * - sg13g2_mux4_1
     - pass
     - pass
     - finding
   * - sg13g2_nand2_1
     - pass
     - finding
     - finding
   * - sg13g2_nand2_2
     - pass
     - finding
     - finding
   * - sg13g2_nand2b_1
     - pass
     - finding
     - finding
   * - sg13g2_nand2b_2
     - finding
     - finding
     - finding
   * - sg13g2_nand3_1
     - pass
     - finding
     - finding
   * - sg13g2_nand3b_1
     - pass
     - finding
     - finding
   * - sg13g2_nand4_1
     - pass
     - finding
     - finding
   * - sg13g2_nor2_1
     - pass
     - finding
     - finding
   * - sg13g2_nor2_2
     - pass
     - finding
     - finding
   * - sg13g2_nor2b_1
     - pass
     - finding
     - finding
   * - sg13g2_nor2b_2
     - pass
     - finding
     - finding
   * - sg13g2_nor3_1
     - pass
     - finding
     - finding
   * - sg13g2_nor3_2
     - finding
     - finding
     - finding
   * - sg13g2_nor4_1
     - pass
     - finding
     - finding
   * - sg13g2_nor4_2
     - finding
     - finding
     - finding
   * - sg13g2_o21ai_1
     - pass
     - finding
     - finding
   * - sg13g2_or2_1
     - pass
     - pass
     - finding
   * - sg13g2_or2_2
     - pass
     - pass
     - finding
   * - sg13g2_or3_1
     - pass
     - pass
     - finding
   * - sg13g2_or3_2
     - pass
     - pass
     - finding
   * - sg13g2_or4_1
     - pass
     - pass
     - finding
   * - sg13g2_or4_2
     - pass
     - pass
     - finding
   * - sg13g2_sdfbbp_1
     - finding
     - pass
     - finding
   * - sg13g2_sdfrbp_1
     - finding
     - pass
     - finding
   * - sg13g2_sdfrbp_2
     - finding
     - pass
     - finding
   * - sg13g2_sdfrbpq_1
     - finding
     - pass
     - finding
   * - sg13g2_sdfrbpq_2
     - finding
     - pass
     - finding
   * - sg13g2_sighold
     - pass
     - finding
     - finding
   * - sg13g2_slgcp_1
     - finding
     - pass
     - finding
   * - sg13g2_tiehi
     - not applicable
     - not applicable
     - finding
   * - sg13g2_tielo
     - not applicable
     - not applicable
     - finding
   * - sg13g2_xnor2_1
     - pass
     - finding
     - finding
   * - sg13g2_xor2_1
     - pass
     - finding
     - finding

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

OpenROAD's pin_access, in tests/fixtures/sg13g2_stdcell_pin_access.txt, gives as many access points as the pin deck gives Metal2 hits on 1 of the 283 signal pins of sg13g2_stdcell. On 232 of the 282 pins that the deck judges, OpenROAD's points on the Metal2 tracks lie on the deck's hits and on no other track, and on the other 50 they do not.

.. list-table:: sg13g2_stdcell, each kind of disagreement between the pin deck and OpenROAD
   :header-rows: 1
   :widths: 24 64 12

   * - kind
     - cause
     - pins
   * - points along a hit track
     - OpenROAD takes each place on a Metal2 track where a via fits as a point of its own (a Metal1 track or half track, the centre of a pin rectangle, the via's enclosure flush with a pin edge), and the deck counts the track once
     - 250
   * - points off the Metal2 tracks
     - where the Metal2 tracks give fewer than three separate points, OpenROAD goes on to half tracks, centres and enclosure edges across them, which the deck does not count
     - 92
   * - a track outside the layout's pin
     - a via fits inside the LEF pin, which holds Metal1 of the net that the layout does not mark as pin, and the deck reads the layout's pin shapes alone
     - 14
   * - a via over the pin's edge
     - every via on the track overhangs the LEF pin, which OpenROAD's DRC accepts as Metal1 of the same net, and the deck needs the Via1 with its enclosures inside the pin
     - 44
   * - a hit track that OpenROAD leaves
     - at each Metal1 track on the deck's track every via overhangs the pin and OpenROAD keeps none, and with three separate points where Metal1 and Metal2 tracks cross it tries no other place
     - 1
   * - a pin on Metal2 alone
     - the deck does not judge a pin labelled on Metal2 alone, and OpenROAD reaches it on Metal2
     - 1

.. list-table:: sg13g2_stdcell, pins whose Metal2 hits and OpenROAD access points differ in number
   :header-rows: 1
   :widths: 18 8 10 10 54

   * - cell
     - pin
     - Metal2 hits
     - access points
     - reason
   * - sg13g2_a21o_1
     - A1
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_a21o_1
     - A2
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_a21o_1
     - B1
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_a21o_1
     - X
     - 0
     - 7
     - 7 points on tracks 0.48 and 0.96, where every via overhangs the LEF pin
   * - sg13g2_a21o_2
     - A1
     - 1
     - 6
     - 3 points on the deck's 1 Metal2 track, at 1 centre and 2 enclosure edges; 3 points off the Metal2 tracks, at 3 centres, as the tracks give 1 separate point
   * - sg13g2_a21o_2
     - A2
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 1 centre
   * - sg13g2_a21o_2
     - B1
     - 0
     - 3
     - 3 points on track 2.4, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes
   * - sg13g2_a21o_2
     - X
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_a21oi_1
     - A1
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 2 centres
   * - sg13g2_a21oi_1
     - A2
     - 1
     - 32
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 26 points off the Metal2 tracks, at 6 centres and 20 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_a21oi_1
     - B1
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_a21oi_1
     - Y
     - 1
     - 4
     - 2 points on the deck's 1 Metal2 track, at 2 Metal1 tracks; 2 points on track 0.96, where every via overhangs the LEF pin
   * - sg13g2_a21oi_2
     - A1
     - 1
     - 8
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 1 separate point
   * - sg13g2_a21oi_2
     - A2
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 1 Metal1 half track
   * - sg13g2_a21oi_2
     - B1
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 1 Metal1 half track
   * - sg13g2_a21oi_2
     - Y
     - 1
     - 6
     - 5 points on the deck's 1 Metal2 track, at 5 Metal1 tracks; 1 point on track 1.44, where every via overhangs the LEF pin
   * - sg13g2_a221oi_1
     - A1
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 2 centres
   * - sg13g2_a221oi_1
     - A2
     - 0
     - 15
     - 15 points off the Metal2 tracks, at 5 Metal2 half tracks, 7 centres and 3 enclosure edges, as the tracks give no separate point
   * - sg13g2_a221oi_1
     - B1
     - 1
     - 8
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 4 points off the Metal2 tracks, at 3 Metal2 half tracks and 1 centre, as the tracks give 1 separate point
   * - sg13g2_a221oi_1
     - B2
     - 1
     - 11
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 7 points off the Metal2 tracks, at 6 Metal2 half tracks and 1 centre, as the tracks give 1 separate point
   * - sg13g2_a221oi_1
     - C1
     - 1
     - 30
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 3 enclosure edges; 25 points off the Metal2 tracks, at 6 centres and 19 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_a221oi_1
     - Y
     - 1
     - 6
     - 4 points on tracks 1.44, 1.92, 2.4 and 2.88, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes; 2 points on track 0.48, where every via overhangs the LEF pin; no point on track 3.36, where every via overhangs the LEF pin at each Metal1 track, and OpenROAD stops at 6 separate points where Metal1 and Metal2 tracks cross
   * - sg13g2_a22oi_1
     - A1
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_a22oi_1
     - A2
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_a22oi_1
     - B1
     - 1
     - 22
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 2 centres and 3 enclosure edges; 15 points off the Metal2 tracks, at 9 centres and 6 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_a22oi_1
     - B2
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_a22oi_1
     - Y
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track and 3 Metal1 half tracks
   * - sg13g2_and2_1
     - A
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_and2_1
     - B
     - 1
     - 8
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 centre, as the tracks give 1 separate point
   * - sg13g2_and2_1
     - X
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_and2_2
     - A
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_and2_2
     - B
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_and2_2
     - X
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_and3_1
     - A
     - 1
     - 5
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks; 2 points on tracks 0.48 and 0.96, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes
   * - sg13g2_and3_1
     - B
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_and3_1
     - C
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_and3_1
     - X
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_and3_2
     - A
     - 1
     - 5
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks; 2 points on tracks 0.48 and 0.96, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes
   * - sg13g2_and3_2
     - B
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_and3_2
     - C
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_and3_2
     - X
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_and4_1
     - A
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_and4_1
     - B
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_and4_1
     - C
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_and4_1
     - D
     - 0
     - 4
     - 1 point off the Metal2 tracks, at 1 centre, as the tracks give 2 separate points; 3 points on track 2.4, where every via overhangs the LEF pin
   * - sg13g2_and4_1
     - X
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_and4_2
     - A
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_and4_2
     - B
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_and4_2
     - C
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_and4_2
     - D
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_and4_2
     - X
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_antennanp
     - A
     - 0
     - 8
     - 8 points on tracks 0.48 and 0.96, where every via overhangs the LEF pin
   * - sg13g2_buf_1
     - A
     - 1
     - 27
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 21 points off the Metal2 tracks, at 21 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_buf_1
     - X
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_buf_16
     - A
     - 2
     - 15
     - 12 points on the deck's 2 Metal2 tracks, at 2 Metal1 tracks, 2 centres and 8 enclosure edges; 3 points off the Metal2 tracks, at 3 Metal2 half tracks, as the tracks give 2 separate points
   * - sg13g2_buf_16
     - X
     - 3
     - 18
     - 11 points on the deck's 3 Metal2 tracks, at 11 Metal1 tracks; 7 points on tracks 0.96 and 3.84, where every via overhangs the LEF pin
   * - sg13g2_buf_2
     - A
     - 1
     - 14
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track and 4 enclosure edges; 9 points off the Metal2 tracks, at 5 centres and 4 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_buf_2
     - X
     - 1
     - 8
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 1 separate point
   * - sg13g2_buf_4
     - A
     - 1
     - 14
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track and 4 enclosure edges; 9 points off the Metal2 tracks, at 5 centres and 4 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_buf_4
     - X
     - 1
     - 11
     - 4 points on track 1.92, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes; 6 points on tracks 0.96 and 1.44, where every via overhangs the LEF pin
   * - sg13g2_buf_8
     - A
     - 1
     - 8
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track and 4 enclosure edges; 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 2 separate points; 1 point on track 1.44, where every via overhangs the LEF pin
   * - sg13g2_buf_8
     - X
     - 1
     - 11
     - 3 points on track 3.36, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes; 7 points on tracks 2.4, 4.32 and 5.28, where every via overhangs the LEF pin
   * - sg13g2_dfrbp_1
     - CLK
     - 1
     - 10
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track and 4 enclosure edges; 5 points off the Metal2 tracks, at 1 Metal2 half track and 4 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_dfrbp_1
     - D
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 2 Metal1 half tracks
   * - sg13g2_dfrbp_1
     - Q
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_dfrbp_1
     - Q_N
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 6 Metal1 tracks
   * - sg13g2_dfrbp_1
     - RESET_B
     - 1
     - 8
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 2 separate points
   * - sg13g2_dfrbp_2
     - CLK
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_dfrbp_2
     - D
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_dfrbp_2
     - Q
     - 1
     - 3
     - 2 points on track 13.44, where every via overhangs the LEF pin
   * - sg13g2_dfrbp_2
     - Q_N
     - 1
     - 6
     - 2 points on the deck's 1 Metal2 track, at 2 Metal1 tracks; 4 points on track 11.04, where every via overhangs the LEF pin
   * - sg13g2_dfrbp_2
     - RESET_B
     - 1
     - 7
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 2 separate points
   * - sg13g2_dfrbpq_1
     - CLK
     - 1
     - 10
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track and 4 enclosure edges; 5 points off the Metal2 tracks, at 1 Metal2 half track and 4 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_dfrbpq_1
     - D
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 2 Metal1 half tracks
   * - sg13g2_dfrbpq_1
     - Q
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_dfrbpq_1
     - RESET_B
     - 1
     - 8
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 2 separate points
   * - sg13g2_dfrbpq_2
     - CLK
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_dfrbpq_2
     - D
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_dfrbpq_2
     - Q
     - 1
     - 5
     - 4 points on track 12.48, where every via overhangs the LEF pin
   * - sg13g2_dfrbpq_2
     - RESET_B
     - 1
     - 7
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 2 separate points
   * - sg13g2_dlhq_1
     - D
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_dlhq_1
     - GATE
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 1 centre
   * - sg13g2_dlhq_1
     - Q
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_dlhr_1
     - D
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 4 enclosure edges
   * - sg13g2_dlhr_1
     - GATE
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track and 4 enclosure edges
   * - sg13g2_dlhr_1
     - Q
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 3 Metal1 half tracks
   * - sg13g2_dlhr_1
     - Q_N
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_dlhr_1
     - RESET_B
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 1 enclosure edge
   * - sg13g2_dlhrq_1
     - D
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 3 enclosure edges
   * - sg13g2_dlhrq_1
     - GATE
     - 0
     - 7
     - 7 points off the Metal2 tracks, at 7 centres, as the tracks give no separate point
   * - sg13g2_dlhrq_1
     - Q
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_dlhrq_1
     - RESET_B
     - 0
     - 3
     - 3 points off the Metal2 tracks, at 3 centres, as the tracks give no separate point
   * - sg13g2_dllr_1
     - D
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 1 centre
   * - sg13g2_dllr_1
     - GATE_N
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 1 centre
   * - sg13g2_dllr_1
     - Q
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_dllr_1
     - Q_N
     - 0
     - 3
     - 3 points on track 8.64, where every via overhangs the LEF pin
   * - sg13g2_dllr_1
     - RESET_B
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_dllrq_1
     - D
     - 1
     - 30
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 24 points off the Metal2 tracks, at 6 centres and 18 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_dllrq_1
     - GATE_N
     - 1
     - 28
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 24 points off the Metal2 tracks, at 6 centres and 18 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_dllrq_1
     - Q
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_dllrq_1
     - RESET_B
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_dlygate4sd1_1
     - A
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_dlygate4sd1_1
     - X
     - 1
     - 11
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 7 points off the Metal2 tracks, at 7 Metal2 half tracks, as the tracks give 1 separate point
   * - sg13g2_dlygate4sd2_1
     - A
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_dlygate4sd2_1
     - X
     - 1
     - 11
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 7 points off the Metal2 tracks, at 7 Metal2 half tracks, as the tracks give 1 separate point
   * - sg13g2_dlygate4sd3_1
     - A
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_dlygate4sd3_1
     - X
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 6 Metal1 tracks
   * - sg13g2_ebufn_2
     - A
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_ebufn_2
     - TE_B
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_ebufn_2
     - Z
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track and 3 Metal1 half tracks
   * - sg13g2_ebufn_4
     - A
     - 1
     - 6
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 enclosure edges; 3 points off the Metal2 tracks, at 3 centres, as the tracks give 1 separate point
   * - sg13g2_ebufn_4
     - TE_B
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 2 centres
   * - sg13g2_ebufn_4
     - Z
     - 3
     - 4
     - 4 points on the deck's 3 Metal2 tracks, at 4 Metal1 tracks
   * - sg13g2_ebufn_8
     - A
     - 1
     - 18
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 12 points off the Metal2 tracks, at 2 Metal2 half tracks, 6 centres and 4 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_ebufn_8
     - TE_B
     - 1
     - 8
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 1 separate point
   * - sg13g2_ebufn_8
     - Z
     - 1
     - 7
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks; 2 points on track 3.84, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes; 2 points on tracks 1.92 and 2.88, where every via overhangs the LEF pin
   * - sg13g2_einvn_2
     - A
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 1 Metal1 half track
   * - sg13g2_einvn_2
     - TE_B
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 2 Metal1 half tracks
   * - sg13g2_einvn_2
     - Z
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_einvn_4
     - A
     - 2
     - 12
     - 12 points on the deck's 2 Metal2 tracks, at 2 Metal1 tracks, 2 centres and 8 enclosure edges
   * - sg13g2_einvn_4
     - TE_B
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_einvn_4
     - Z
     - 1
     - 4
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks; 1 point on track 5.28, where every via overhangs the LEF pin
   * - sg13g2_einvn_8
     - TE_B
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 1 centre
   * - sg13g2_einvn_8
     - Z
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_inv_1
     - A
     - 1
     - 28
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 22 points off the Metal2 tracks, at 6 centres and 16 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_inv_1
     - Y
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 6 Metal1 tracks
   * - sg13g2_inv_16
     - A
     - 2
     - 8
     - 8 points on the deck's 2 Metal2 tracks, at 2 Metal1 tracks and 6 enclosure edges
   * - sg13g2_inv_16
     - Y
     - 4
     - 27
     - 7 points on the deck's 4 Metal2 tracks, at 7 Metal1 tracks; 14 points on tracks 0.96, 3.36, 3.84, 4.32, 4.8, 5.28, 5.76, 6.24 and 6.72, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes; 6 points on tracks 7.2 and 8.16, where every via overhangs the LEF pin
   * - sg13g2_inv_2
     - A
     - 1
     - 34
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 28 points off the Metal2 tracks, at 6 centres and 22 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_inv_2
     - Y
     - 1
     - 5
     - 4 points on track 0.96, where every via overhangs the LEF pin
   * - sg13g2_inv_4
     - A
     - 2
     - 4
     - 2 points on tracks 0.48 and 1.92, where every via overhangs the LEF pin
   * - sg13g2_inv_4
     - Y
     - 1
     - 7
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks; 3 points on track 1.92, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes; 1 point on track 0.96, where every via overhangs the LEF pin
   * - sg13g2_inv_8
     - A
     - 3
     - 4
     - 1 point on track 2.4, where every via overhangs the LEF pin
   * - sg13g2_inv_8
     - Y
     - 3
     - 13
     - 11 points on the deck's 3 Metal2 tracks, at 11 Metal1 tracks; 2 points on track 1.92, where every via overhangs the LEF pin
   * - sg13g2_lgcp_1
     - CLK
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_lgcp_1
     - GATE
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_lgcp_1
     - GCLK
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 6 Metal1 tracks
   * - sg13g2_mux2_1
     - A0
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_mux2_1
     - A1
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 2 Metal1 half tracks
   * - sg13g2_mux2_1
     - S
     - 1
     - 15
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 9 points off the Metal2 tracks, at 6 centres and 3 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_mux2_1
     - X
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 4 Metal1 half tracks
   * - sg13g2_mux2_2
     - A0
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges
   * - sg13g2_mux2_2
     - A1
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 1 Metal1 half track
   * - sg13g2_mux2_2
     - S
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_mux2_2
     - X
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 4 Metal1 half tracks
   * - sg13g2_mux4_1
     - A0
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges
   * - sg13g2_mux4_1
     - A1
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 1 Metal1 half track
   * - sg13g2_mux4_1
     - A2
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 1 Metal1 half track
   * - sg13g2_mux4_1
     - A3
     - 1
     - 34
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges; 27 points off the Metal2 tracks, at 7 centres and 20 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_mux4_1
     - S0
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges
   * - sg13g2_mux4_1
     - S1
     - 1
     - 5
     - 3 points on the deck's 1 Metal2 track, at 1 centre and 2 enclosure edges; 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 1 separate point
   * - sg13g2_mux4_1
     - X
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 2 Metal1 half tracks
   * - sg13g2_nand2_1
     - A
     - 1
     - 33
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 27 points off the Metal2 tracks, at 6 centres and 21 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nand2_1
     - B
     - 1
     - 18
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 14 points off the Metal2 tracks, at 6 centres and 8 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nand2_1
     - Y
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 5 Metal1 tracks
   * - sg13g2_nand2_2
     - A
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 2 centres and 2 enclosure edges
   * - sg13g2_nand2_2
     - B
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_nand2_2
     - Y
     - 1
     - 6
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks; 2 points on track 0.96, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes; 1 point on track 1.92, where every via overhangs the LEF pin
   * - sg13g2_nand2b_1
     - A_N
     - 1
     - 6
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track and 3 enclosure edges; 2 points off the Metal2 tracks, at 1 Metal2 half track and 1 centre, as the tracks give 1 separate point
   * - sg13g2_nand2b_1
     - B
     - 1
     - 24
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 enclosure edges; 21 points off the Metal2 tracks, at 5 centres and 16 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nand2b_1
     - Y
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_nand2b_2
     - A_N
     - 1
     - 6
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 3 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 1 separate point
   * - sg13g2_nand2b_2
     - B
     - 1
     - 16
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 3 enclosure edges; 11 points off the Metal2 tracks, at 2 Metal2 half tracks, 5 centres and 4 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nand2b_2
     - Y
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 5 Metal1 tracks
   * - sg13g2_nand3_1
     - A
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_nand3_1
     - B
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_nand3_1
     - C
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_nand3_1
     - Y
     - 1
     - 5
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks; 2 points on track 0.96, where every via overhangs the LEF pin
   * - sg13g2_nand3b_1
     - A_N
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_nand3b_1
     - B
     - 1
     - 11
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 7 points off the Metal2 tracks, at 7 centres, as the tracks give 1 separate point
   * - sg13g2_nand3b_1
     - C
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_nand3b_1
     - Y
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_nand4_1
     - A
     - 0
     - 5
     - 4 points off the Metal2 tracks, at 2 Metal2 half tracks and 2 centres, as the tracks give 1 separate point; 1 point on track 1.92, where every via overhangs the LEF pin
   * - sg13g2_nand4_1
     - B
     - 0
     - 6
     - 5 points off the Metal2 tracks, at 5 centres, as the tracks give 1 separate point; 1 point on track 1.44, where every via overhangs the LEF pin
   * - sg13g2_nand4_1
     - C
     - 1
     - 28
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 24 points off the Metal2 tracks, at 6 centres and 18 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nand4_1
     - D
     - 1
     - 33
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 27 points off the Metal2 tracks, at 6 centres and 21 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nand4_1
     - Y
     - 1
     - 5
     - 2 points on the deck's 1 Metal2 track, at 2 Metal1 tracks; 3 points on tracks 0.96 and 2.4, where every via overhangs the LEF pin
   * - sg13g2_nor2_1
     - A
     - 1
     - 34
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 28 points off the Metal2 tracks, at 6 centres and 22 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nor2_1
     - B
     - 1
     - 34
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 28 points off the Metal2 tracks, at 6 centres and 22 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nor2_1
     - Y
     - 1
     - 5
     - 2 points on the deck's 1 Metal2 track, at 2 Metal1 tracks; 3 points on track 0.96, where every via overhangs the LEF pin
   * - sg13g2_nor2_2
     - A
     - 1
     - 32
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 26 points off the Metal2 tracks, at 6 centres and 20 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nor2_2
     - B
     - 1
     - 32
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 26 points off the Metal2 tracks, at 6 centres and 20 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nor2_2
     - Y
     - 1
     - 7
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track and 3 Metal1 half tracks; 3 points on track 0.96, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes
   * - sg13g2_nor2b_1
     - A
     - 1
     - 32
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 3 enclosure edges; 27 points off the Metal2 tracks, at 6 centres and 21 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nor2b_1
     - B_N
     - 1
     - 30
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 26 points off the Metal2 tracks, at 6 centres and 20 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nor2b_1
     - Y
     - 1
     - 6
     - 2 points on the deck's 1 Metal2 track, at 2 Metal1 tracks; 4 points on track 1.44, where every via overhangs the LEF pin
   * - sg13g2_nor2b_2
     - A
     - 2
     - 4
     - 4 points on the deck's 2 Metal2 tracks, at 2 Metal1 tracks and 2 Metal1 half tracks
   * - sg13g2_nor2b_2
     - B_N
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_nor2b_2
     - Y
     - 1
     - 5
     - 3 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 1 Metal1 half track; 2 points on tracks 1.92 and 2.4, where every via overhangs the LEF pin
   * - sg13g2_nor3_1
     - A
     - 1
     - 9
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 enclosure edges; 6 points off the Metal2 tracks, at 6 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nor3_1
     - B
     - 1
     - 9
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 enclosure edges; 6 points off the Metal2 tracks, at 6 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nor3_1
     - C
     - 1
     - 9
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 enclosure edges; 6 points off the Metal2 tracks, at 6 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_nor3_1
     - Y
     - 2
     - 7
     - 5 points on track 0.96, where every via overhangs the LEF pin
   * - sg13g2_nor3_2
     - A
     - 1
     - 6
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 1 separate point
   * - sg13g2_nor3_2
     - B
     - 1
     - 9
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 3 points off the Metal2 tracks, at 1 Metal2 half track and 2 centres, as the tracks give 1 separate point
   * - sg13g2_nor3_2
     - C
     - 1
     - 9
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 5 points off the Metal2 tracks, at 3 Metal2 half tracks and 2 centres, as the tracks give 1 separate point
   * - sg13g2_nor3_2
     - Y
     - 0
     - 7
     - 3 points on track 2.4, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes; 4 points on tracks 0.96, 2.88 and 3.36, where every via overhangs the LEF pin
   * - sg13g2_nor4_1
     - A
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 4 enclosure edges
   * - sg13g2_nor4_1
     - B
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 1 centre
   * - sg13g2_nor4_1
     - C
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_nor4_1
     - D
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_nor4_1
     - Y
     - 1
     - 3
     - 2 points on the deck's 1 Metal2 track, at 2 Metal1 tracks; 1 point on track 0.96, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes
   * - sg13g2_nor4_2
     - A
     - 1
     - 11
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 5 points off the Metal2 tracks, at 4 Metal2 half tracks and 1 centre, as the tracks give 1 separate point
   * - sg13g2_nor4_2
     - B
     - 1
     - 8
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 1 separate point
   * - sg13g2_nor4_2
     - C
     - 1
     - 11
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 5 points off the Metal2 tracks, at 4 Metal2 half tracks and 1 centre, as the tracks give 1 separate point
   * - sg13g2_nor4_2
     - D
     - 1
     - 9
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 3 points off the Metal2 tracks, at 2 Metal2 half tracks and 1 centre, as the tracks give 1 separate point
   * - sg13g2_nor4_2
     - Y
     - 1
     - 6
     - 5 points on tracks 0.96, 2.4, 3.36 and 4.8, where every via overhangs the LEF pin
   * - sg13g2_o21ai_1
     - A1
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 3 enclosure edges
   * - sg13g2_o21ai_1
     - A2
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_o21ai_1
     - B1
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 2 centres and 3 enclosure edges
   * - sg13g2_o21ai_1
     - Y
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_or2_1
     - A
     - 1
     - 7
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 2 centres and 3 enclosure edges; 1 point off the Metal2 tracks, at 1 centre, as the tracks give 1 separate point
   * - sg13g2_or2_1
     - B
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 2 centres
   * - sg13g2_or2_1
     - X
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_or2_2
     - A
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 2 centres
   * - sg13g2_or2_2
     - B
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_or2_2
     - X
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_or3_1
     - A
     - 1
     - 32
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 26 points off the Metal2 tracks, at 6 centres and 20 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_or3_1
     - B
     - 1
     - 5
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 1 separate point
   * - sg13g2_or3_1
     - C
     - 1
     - 7
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 1 separate point
   * - sg13g2_or3_1
     - X
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_or3_2
     - A
     - 1
     - 32
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 26 points off the Metal2 tracks, at 6 centres and 20 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_or3_2
     - B
     - 1
     - 5
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 1 separate point
   * - sg13g2_or3_2
     - C
     - 1
     - 7
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 1 separate point
   * - sg13g2_or3_2
     - X
     - 1
     - 4
     - 3 points on track 2.88, where a via fits inside the LEF pin and the deck finds no room in the layout's pin shapes
   * - sg13g2_or4_1
     - A
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_or4_1
     - B
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_or4_1
     - C
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_or4_1
     - D
     - 1
     - 8
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 1 separate point
   * - sg13g2_or4_1
     - X
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_or4_2
     - A
     - 1
     - 30
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges; 25 points off the Metal2 tracks, at 7 centres and 18 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_or4_2
     - B
     - 1
     - 24
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges; 19 points off the Metal2 tracks, at 7 centres and 12 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_or4_2
     - C
     - 1
     - 4
     - 3 points on the deck's 1 Metal2 track, at 1 centre and 2 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 1 separate point
   * - sg13g2_or4_2
     - D
     - 1
     - 8
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 1 separate point
   * - sg13g2_or4_2
     - X
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_sdfbbp_1
     - CLK
     - 0
     - 3
     - 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 1 separate point; 1 point on track 4.32, where every via overhangs the LEF pin
   * - sg13g2_sdfbbp_1
     - D
     - not judged
     - 3
     - labelled on Metal2 alone, which the deck does not judge, with 3 points on Metal2
   * - sg13g2_sdfbbp_1
     - Q
     - 1
     - 6
     - 6 points on the deck's 1 Metal2 track, at 6 Metal1 tracks
   * - sg13g2_sdfbbp_1
     - Q_N
     - 0
     - 6
     - 6 points on track 14.88, where every via overhangs the LEF pin
   * - sg13g2_sdfbbp_1
     - RESET_B
     - 1
     - 7
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 half track, 1 centre and 2 enclosure edges; 3 points off the Metal2 tracks, at 3 centres, as the tracks give 1 separate point
   * - sg13g2_sdfbbp_1
     - SCD
     - 0
     - 4
     - 4 points off the Metal2 tracks, at 4 Metal2 half tracks, as the tracks give no separate point
   * - sg13g2_sdfbbp_1
     - SCE
     - 0
     - 7
     - 7 points off the Metal2 tracks, at 7 Metal2 half tracks, as the tracks give no separate point
   * - sg13g2_sdfbbp_1
     - SET_B
     - 0
     - 5
     - 5 points on tracks 7.68, 9.6, 10.08 and 10.56, where every via overhangs the LEF pin
   * - sg13g2_sdfrbp_1
     - CLK
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_sdfrbp_1
     - D
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_sdfrbp_1
     - Q
     - 1
     - 11
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track and 4 enclosure edges; 6 points off the Metal2 tracks, at 6 Metal2 half tracks, as the tracks give 1 separate point
   * - sg13g2_sdfrbp_1
     - Q_N
     - 1
     - 7
     - 6 points on track 15.84, where every via overhangs the LEF pin
   * - sg13g2_sdfrbp_1
     - RESET_B
     - 1
     - 7
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 2 separate points
   * - sg13g2_sdfrbp_1
     - SCD
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 2 Metal1 half tracks
   * - sg13g2_sdfrbp_1
     - SCE
     - 1
     - 15
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 9 points off the Metal2 tracks, at 6 centres and 3 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_sdfrbp_2
     - CLK
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_sdfrbp_2
     - D
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_sdfrbp_2
     - Q
     - 1
     - 3
     - 2 points on track 18.24, where every via overhangs the LEF pin
   * - sg13g2_sdfrbp_2
     - Q_N
     - 1
     - 6
     - 2 points on the deck's 1 Metal2 track, at 2 Metal1 tracks; 4 points on track 15.84, where every via overhangs the LEF pin
   * - sg13g2_sdfrbp_2
     - RESET_B
     - 1
     - 7
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 2 separate points
   * - sg13g2_sdfrbp_2
     - SCD
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 2 Metal1 half tracks
   * - sg13g2_sdfrbp_2
     - SCE
     - 1
     - 15
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 9 points off the Metal2 tracks, at 6 centres and 3 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_sdfrbpq_1
     - CLK
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_sdfrbpq_1
     - D
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_sdfrbpq_1
     - Q
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 4 Metal1 tracks
   * - sg13g2_sdfrbpq_1
     - RESET_B
     - 1
     - 7
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 2 separate points
   * - sg13g2_sdfrbpq_1
     - SCD
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 2 Metal1 half tracks
   * - sg13g2_sdfrbpq_1
     - SCE
     - 1
     - 15
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 9 points off the Metal2 tracks, at 6 centres and 3 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_sdfrbpq_2
     - CLK
     - 1
     - 7
     - 7 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 4 enclosure edges
   * - sg13g2_sdfrbpq_2
     - D
     - 1
     - 5
     - 5 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track, 1 centre and 2 enclosure edges
   * - sg13g2_sdfrbpq_2
     - Q
     - 1
     - 5
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks; 2 points on track 15.84, where every via overhangs the LEF pin
   * - sg13g2_sdfrbpq_2
     - RESET_B
     - 1
     - 7
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 1 point off the Metal2 tracks, at 1 Metal2 half track, as the tracks give 2 separate points
   * - sg13g2_sdfrbpq_2
     - SCD
     - 1
     - 4
     - 4 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 2 Metal1 half tracks
   * - sg13g2_sdfrbpq_2
     - SCE
     - 1
     - 15
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 9 points off the Metal2 tracks, at 6 centres and 3 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_sighold
     - SH
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_slgcp_1
     - CLK
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 Metal1 half track and 1 centre
   * - sg13g2_slgcp_1
     - GATE
     - 0
     - 17
     - 16 points off the Metal2 tracks, at 6 Metal2 half tracks, 7 centres and 3 enclosure edges, as the tracks give 1 separate point; 1 point on track 0.96, where every via overhangs the LEF pin
   * - sg13g2_slgcp_1
     - GCLK
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 3 Metal1 tracks
   * - sg13g2_slgcp_1
     - SCE
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 2 Metal1 tracks and 1 Metal1 half track
   * - sg13g2_tiehi
     - L_HI
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_tielo
     - L_LO
     - 1
     - 3
     - 3 points on the deck's 1 Metal2 track, at 1 Metal1 track and 2 Metal1 half tracks
   * - sg13g2_xnor2_1
     - A
     - 1
     - 32
     - 6 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 4 enclosure edges; 26 points off the Metal2 tracks, at 6 centres and 20 enclosure edges, as the tracks give 1 separate point
   * - sg13g2_xnor2_1
     - B
     - 1
     - 3
     - 2 points on the deck's 1 Metal2 track, at 1 Metal1 track and 1 Metal1 half track; 1 point on track 2.4, where every via overhangs the LEF pin
   * - sg13g2_xnor2_1
     - Y
     - 1
     - 4
     - 2 points on the deck's 1 Metal2 track, at 2 Metal1 tracks; 2 points on track 3.36, where every via overhangs the LEF pin
   * - sg13g2_xor2_1
     - A
     - 1
     - 6
     - 4 points on the deck's 1 Metal2 track, at 1 Metal1 track, 1 centre and 2 enclosure edges; 2 points off the Metal2 tracks, at 2 Metal2 half tracks, as the tracks give 1 separate point
   * - sg13g2_xor2_1
     - B
     - 2
     - 11
     - 8 points on the deck's 2 Metal2 tracks, at 2 Metal1 tracks, 2 centres and 4 enclosure edges; 3 points off the Metal2 tracks, at 3 Metal2 half tracks, as the tracks give 2 separate points
   * - sg13g2_xor2_1
     - X
     - 0
     - 3
     - 3 points on track 2.88, where every via overhangs the LEF pin
