// ============================================================================
// arbiter.sv   Pulse arbiter between VDIG and VANA requests
// ============================================================================

`timescale 1ns / 1ps

module arbiter (
  input  logic clk,
  input  logic en,
  input  logic req_dig,
  input  logic req_ana,
  output logic phase,
  output logic sel_dig,
  output logic sel_ana
);

  // --------------------------------------------------------------- state
  localparam logic [1:0] WAIT_LIMIT = 2'd2;

  logic [1:0] wait_count;
  logic       grant_dig;
  logic       grant_ana;

  // --------------------------------------------------------------- grant
  // VANA wins unless VDIG has already been passed over WAIT_LIMIT times.
  always_comb begin
    grant_dig = req_dig && (!req_ana || wait_count >= WAIT_LIMIT);
    grant_ana = req_ana && !grant_dig;
  end

  // --------------------------------------------------------------- registers
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      phase      <= 1'b0;
      sel_dig    <= 1'b0;
      sel_ana    <= 1'b0;
      wait_count <= 2'd0;
    end else begin
      sel_dig <= grant_dig;
      sel_ana <= grant_ana;

      if (grant_dig || grant_ana)
        phase <= !phase;

      if (req_dig && !grant_dig)
        wait_count <= wait_count + 2'd1;
      else
        wait_count <= 2'd0;
    end
  end

endmodule
