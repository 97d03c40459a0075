// ============================================================================
// arbiter_cosim.v   Vector wrapper of the arbiter for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// ---------------------------------------------------------------- wrapper
// One input and one output vector only, because Verilator reorders scalar
// ports. d_cosim connects element 0 of an XSPICE vector to the MSB here.
module arbiter_cosim (
  input  wire [3:0] inputs,
  output wire [2:0] outputs
);

  arbiter core (
    .clk     (inputs[0]),
    .en      (inputs[1]),
    .req_dig (inputs[2]),
    .req_ana (inputs[3]),
    .phase   (outputs[0]),
    .sel_dig (outputs[1]),
    .sel_ana (outputs[2])
  );

endmodule
