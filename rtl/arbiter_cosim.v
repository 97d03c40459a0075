// ============================================================================
// arbiter_cosim.v   Vector wrapper of the arbiter for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// ---------------------------------------------------------------- wrapper
// One input and one output vector only, because Verilator reorders scalar
// ports. d_cosim connects the first node of an XSPICE vector to the MSB, so
// the deck lists req_ana first and sel_dig first.
module arbiter_cosim (
  input  wire [3:0] inputs,
  output wire [4:0] outputs
);

  arbiter core (
    .clk     (inputs[0]),
    .en      (inputs[1]),
    .req_dig (inputs[2]),
    .req_ana (inputs[3]),
    .phase_a (outputs[0]),
    .phase_b (outputs[1]),
    .go_a    (outputs[2]),
    .go_b    (outputs[3]),
    .sel_dig (outputs[4])
  );

endmodule
