module yokeqa_block (
  input  [15:0] a,
  input  [15:0] b,
  input  [2:0]  hand,
  output        greater,
  output        equal,
  output        less,
  output        parity_a,
  output        parity_b,
  output        parity_xor,
  output        hand_out,
  output        hand_compound,
  output        hand_wide,
  output        hand_mixed,
  output        tie_high,
  output        tie_low,
  output [5:0]  row_end
);

  // comparator
  assign greater = a > b;
  assign equal = a == b;
  assign less = a < b;

  // parity
  assign parity_a = ^a;
  assign parity_b = ^b;
  assign parity_xor = ^(a ^ b);

  // hand-instantiated cells
  wire inverted;
  wire buffered;
  wire nand2_out;

  (* keep *) yq_hv_tiehi_1 hand_tie_high (.L_HI(tie_high));
  (* keep *) yq_hv_tielo_1 hand_tie_low (.L_LO(tie_low));
  (* keep *) yq_hv_antenna_1 hand_antenna (.A(hand[0]));
  (* keep *) yq_hv_inv_1 hand_inverter (.A(hand[0]), .Y(inverted));
  (* keep *) yq_hv_buf_1 hand_buffer (.A(hand[1]), .X(buffered));
  (* keep *) yq_hv_nand2_1 hand_nand2 (.A(inverted), .B(buffered), .Y(nand2_out));
  (* keep *) yq_hv_nand3_1 hand_nand3 (.A(nand2_out), .B(hand[2]), .C(tie_high), .Y(hand_out));

  wire aoi21_out;
  (* keep *) yq_hv_aoi21_1 hand_aoi21 (.A1(hand[0]), .A2(hand[1]), .B1(hand[2]), .Y(aoi21_out));
  (* keep *) yq_hv_oai22_1 hand_oai22 (.A1(hand[0]), .A2(hand[2]), .B1(hand[1]), .B2(aoi21_out), .Y(hand_compound));

  wire nor3_out;
  (* keep *) yq_hv_nor3_1 hand_nor3 (.A(hand[0]), .B(hand[1]), .C(hand_compound), .Y(nor3_out));
  (* keep *) yq_hv_nand4_1 hand_nand4 (.A(nor3_out), .B(hand[2]), .C(nand2_out), .D(aoi21_out), .Y(hand_wide));

  wire aoi22_out;
  (* keep *) yq_hv_aoi22_1 hand_aoi22 (.A1(hand[0]), .A2(hand[1]), .B1(hand[2]), .B2(nor3_out), .Y(aoi22_out));
  (* keep *) yq_hv_oai21_1 hand_oai21 (.A1(aoi22_out), .A2(hand[0]), .B1(hand[1]), .Y(hand_mixed));

  // row-end cells, which the tap script fixes at the open ends of rows
  (* keep *) yq_hv_inv_1 row_end_inverter (.A(hand[1]), .Y(row_end[0]));
  (* keep *) yq_hv_inv_1 row_end_inverter_flipped (.A(hand[2]), .Y(row_end[1]));
  (* keep *) yq_hv_nand3_1 row_end_nand3 (.A(hand[0]), .B(hand[1]), .C(hand[2]), .Y(row_end[2]));
  (* keep *) yq_hv_nand3_1 row_end_nand3_flipped (.A(row_end[0]), .B(row_end[1]), .C(hand[0]), .Y(row_end[3]));
  (* keep *) yq_hv_aoi21_1 row_end_aoi21 (.A1(hand[0]), .A2(hand[1]), .B1(hand[2]), .Y(row_end[4]));
  (* keep *) yq_hv_aoi21_1 row_end_aoi21_flipped (.A1(row_end[0]), .A2(hand[0]), .B1(row_end[2]), .Y(row_end[5]));
  (* keep *) yq_hv_antenna_1 row_end_antenna (.A(hand[1]));
  (* keep *) yq_hv_antenna_1 row_end_antenna_flipped (.A(hand[2]));

endmodule
