// ============================================================================
// scsido_converter.sv   Arbiter RTL driving the real-number converter model
// ============================================================================

`timescale 1ns / 1ps

module scsido_converter (
  input  logic clk,
  input  logic en
);

  logic req_dig, req_ana;
  logic phase_a, phase_b, go_a, go_b, sel_dig;

  arbiter core (
    .clk     (clk),
    .en      (en),
    .req_dig (req_dig),
    .req_ana (req_ana),
    .phase_a (phase_a),
    .phase_b (phase_b),
    .go_a    (go_a),
    .go_b    (go_b),
    .sel_dig (sel_dig)
  );

  scsido_model plant (
    .clk     (clk),
    .en      (en),
    .go_a    (go_a),
    .go_b    (go_b),
    .sel_dig (sel_dig),
    .req_dig (req_dig),
    .req_ana (req_ana)
  );

endmodule
