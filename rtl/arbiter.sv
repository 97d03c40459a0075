// ============================================================================
// arbiter.sv   Pulse arbiter with a gear for each output
// ============================================================================

`timescale 1ns / 1ps

module arbiter (
  input  logic clk,
  input  logic en,
  input  logic req_dig,
  input  logic req_ana,
  output logic phase_a,
  output logic phase_b,
  output logic go_a,
  output logic go_b,
  output logic sel_dig
);

  // --------------------------------------------------------------- limits
  localparam logic [1:0] WAIT_LIMIT   = 2'd2;
  localparam logic [2:0] RISE_WINDOW  = 3'd7;
  localparam logic [2:0] FALL_QUIET   = 3'd5;
  localparam logic [6:0] START_CYCLES = 7'd64;

  // --------------------------------------------------------------- state
  // gear_* is 1 for gear 2. fresh_* marks a gear that has changed and not
  // yet carried a pulse. served_*_before marks a grant two edges back, and
  // shortfall_* counts down the cycles in which a second shortfall raises
  // the gear.
  logic       gear_dig,            gear_ana;
  logic       landing_dig,         landing_ana;
  logic       fresh_dig,           fresh_ana;
  logic       served_dig_before,   served_ana_before;
  logic       satisfied_dig,       satisfied_ana;
  logic [2:0] shortfall_dig,       shortfall_ana;
  logic [2:0] quiet_dig,           quiet_ana;
  logic [1:0] wait_dig;
  logic [6:0] start_count;
  logic       turn_b;

  // --------------------------------------------------------------- next state
  logic       served_dig, served_ana;
  logic       start_done;
  logic       event_dig, event_ana;
  logic       rise_dig, rise_ana;
  logic [2:0] quiet_dig_next, quiet_ana_next;
  logic       fall_dig, fall_ana;
  logic       gear_dig_next, gear_ana_next;
  logic       force_dig;
  logic       grant_dig, grant_ana;
  logic       double;
  logic       go_a_next, go_b_next;

  always_comb begin
    served_dig = (go_a || go_b) && sel_dig;
    served_ana = (go_a || go_b) && !sel_dig;
    start_done = start_count == START_CYCLES;

    // landed shortfall, a pulse two edges back and none since
    event_dig = req_dig && served_dig_before && !served_dig;
    event_ana = req_ana && served_ana_before && !served_ana;

    rise_dig = !gear_dig && event_dig && shortfall_dig != 3'd0
               && (satisfied_dig || start_done);
    rise_ana = !gear_ana && event_ana && shortfall_ana != 3'd0
               && (satisfied_ana || start_done);

    quiet_dig_next = req_dig ? 3'd0 : (quiet_dig == FALL_QUIET ? quiet_dig : quiet_dig + 3'd1);
    quiet_ana_next = req_ana ? 3'd0 : (quiet_ana == FALL_QUIET ? quiet_ana : quiet_ana + 3'd1);
    fall_dig = gear_dig && quiet_dig_next == FALL_QUIET;
    fall_ana = gear_ana && quiet_ana_next == FALL_QUIET;

    gear_dig_next = (gear_dig || rise_dig) && !fall_dig;
    gear_ana_next = (gear_ana || rise_ana) && !fall_ana;

    // priority, wait bound and landing
    force_dig = req_dig && wait_dig >= WAIT_LIMIT;
    grant_dig = req_dig && !landing_dig && (force_dig || !req_ana || landing_ana);
    grant_ana = req_ana && !landing_ana && !grant_dig;

    // quantum
    double    = grant_dig ? gear_dig_next : gear_ana_next;
    go_a_next = (grant_dig || grant_ana) && (double || !turn_b);
    go_b_next = (grant_dig || grant_ana) && (double ||  turn_b);
  end

  // --------------------------------------------------------------- registers
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      phase_a           <= 1'b0;
      phase_b           <= 1'b0;
      go_a              <= 1'b0;
      go_b              <= 1'b0;
      sel_dig           <= 1'b0;
      gear_dig          <= 1'b0;
      gear_ana          <= 1'b0;
      landing_dig       <= 1'b0;
      landing_ana       <= 1'b0;
      fresh_dig         <= 1'b0;
      fresh_ana         <= 1'b0;
      served_dig_before <= 1'b0;
      served_ana_before <= 1'b0;
      satisfied_dig     <= 1'b0;
      satisfied_ana     <= 1'b0;
      shortfall_dig     <= 3'd0;
      shortfall_ana     <= 3'd0;
      quiet_dig         <= 3'd0;
      quiet_ana         <= 3'd0;
      wait_dig          <= 2'd0;
      start_count       <= 7'd0;
      turn_b            <= 1'b0;
    end else begin
      // outputs
      go_a    <= go_a_next;
      go_b    <= go_b_next;
      sel_dig <= grant_dig;
      phase_a <= phase_a ^ go_a_next;
      phase_b <= phase_b ^ go_b_next;
      if ((grant_dig || grant_ana) && !double)
        turn_b <= !turn_b;

      // gears
      gear_dig  <= gear_dig_next;
      gear_ana  <= gear_ana_next;
      quiet_dig <= quiet_dig_next;
      quiet_ana <= quiet_ana_next;

      // The landing rule also holds after the first pulse of a new gear,
      // even when the other output took the cycle of the change, so that
      // pulse lands before its output is judged again.
      fresh_dig   <= !grant_dig && (fresh_dig || gear_dig_next != gear_dig);
      fresh_ana   <= !grant_ana && (fresh_ana || gear_ana_next != gear_ana);
      landing_dig <= grant_dig && (!gear_dig_next || gear_dig_next != gear_dig || fresh_dig);
      landing_ana <= grant_ana && (!gear_ana_next || gear_ana_next != gear_ana || fresh_ana);

      // rise history
      served_dig_before <= served_dig;
      served_ana_before <= served_ana;
      shortfall_dig <= event_dig ? RISE_WINDOW
                     : (shortfall_dig != 3'd0 ? shortfall_dig - 3'd1 : 3'd0);
      shortfall_ana <= event_ana ? RISE_WINDOW
                     : (shortfall_ana != 3'd0 ? shortfall_ana - 3'd1 : 3'd0);

      // start rule
      if (!req_dig)
        satisfied_dig <= 1'b1;
      if (!req_ana)
        satisfied_ana <= 1'b1;
      if (!start_done)
        start_count <= start_count + 7'd1;

      // VDIG wait bound
      wait_dig <= (req_dig && !grant_dig) ? wait_dig + 2'd1 : 2'd0;
    end
  end

endmodule
