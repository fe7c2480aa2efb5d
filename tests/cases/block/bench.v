`timescale 1ns/1ps
module bench;
  reg [34:0] vectors [0:1023];
  reg [1023:0] path;
  integer count;
  integer index;
  reg [15:0] a;
  reg [15:0] b;
  reg [2:0] hand;
  wire greater, equal, less, parity_a, parity_b, parity_xor, hand_out, hand_compound, hand_wide, hand_mixed, tie_high, tie_low;
  wire [5:0] row_end;

  yokeqa_block block (
    .a(a), .b(b), .hand(hand),
    .greater(greater), .equal(equal), .less(less),
    .parity_a(parity_a), .parity_b(parity_b), .parity_xor(parity_xor),
    .hand_out(hand_out), .hand_compound(hand_compound), .hand_wide(hand_wide), .hand_mixed(hand_mixed),
    .tie_high(tie_high), .tie_low(tie_low),
    .row_end(row_end)
  );

  initial begin
    if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("count=%d", count)) begin
      $display("missing +vectors or +count");
      $finish;
    end
    $readmemh(path, vectors, 0, count - 1);
    for (index = 0; index < count; index = index + 1) begin
      {hand, a, b} = vectors[index];
      #1;
      $display("%h %h %h %b %b %b %b %b %b %b %b %b %b %b %b %b", a, b, hand,
               greater, equal, less, parity_a, parity_b, parity_xor, hand_out, hand_compound, hand_wide, hand_mixed,
               tie_high, tie_low, row_end);
    end
    $display("end of vectors");
    $finish;
  end
endmodule
