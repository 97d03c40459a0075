// ============================================================================
// arbiter.sv   Pulse arbiter with a quantum level for each output
// ============================================================================

`timescale 1ns / 1ps

// ============================================================================
// Clock gate, latched enable
// ============================================================================
// The latch is open while clk is low, so the enable settles before the rising
// edge and gated cannot glitch while clk is high.
module arbiter_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_held;

  always_latch
    if (!clk)
      enable_held = enable;

  assign gated = clk && enable_held;

endmodule

// ============================================================================
// Clock gate, registered enable
// ============================================================================
// gated rises when clk falls with enable high, and stays high otherwise. The
// enable must come from registers alone, so it changes only while clk is low
// and needs no latch. A request must never reach it.
module arbiter_register_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  (* keep *) logic enable_kept;

  assign enable_kept = enable;
  assign gated       = !(clk && enable_kept);

endmodule

// ============================================================================
// Quantum level of one output
// ============================================================================
// A shortfall is a comparison that still requests after a pulse to the output
// has landed: the pulse came two edges back, and none since. Two shortfalls
// at most 7 edges apart raise the output from level 1 to level 2.
//
// Only shortfalls of pulses granted at the output's first request count. A
// pulse is granted at the first request when no earlier cycle, back to the
// output's last pulse or the start of its run of requests, was open to it
// under its landing rule and its priority and went to the other output. Only
// VDIG's forced grant can take such a cycle from VANA, and it follows a pulse
// to VANA, after which VANA's landing rule at level 1 closes the cycle. VDIG
// loses cycles only to VANA's priority. Every level-1 pulse is therefore
// granted at its first request, and no state is kept for it.
//
// Level 3 keeps the landing rule. Two cells granted in consecutive cycles
// rest the second grant on a comparison made while the first pulse was
// landing, which lifted VDIG above its band at tt.
module arbiter_level (
  input  logic clk,
  input  logic en,
  input  logic req,
  input  logic served,
  input  logic start_done,
  output logic held,
  output logic blocked,
  output logic both_cells
);

  // --------------------------------------------------------------- codes
  // HELD is level 1 while the start rule holds the output there.
  localparam logic [1:0] HELD  = 2'd0;
  localparam logic [1:0] ONE   = 2'd1;
  localparam logic [1:0] TWO   = 2'd2;
  localparam logic [1:0] THREE = 2'd3;

  // Above level 1 the count steps through a Gray sequence, so that most
  // edges clock one or two of its bits. At level 3 a run of any length and
  // the first edge after the rise behave alike and share RUN_ONE.
  localparam logic [2:0] QUIET_ONE   = 3'b001;
  localparam logic [2:0] QUIET_TWO   = 3'b011;
  localparam logic [2:0] QUIET_THREE = 3'b010;
  localparam logic [2:0] QUIET_FOUR  = 3'b110;
  localparam logic [2:0] RUN_ONE     = 3'b000;
  localparam logic [2:0] RUN_TWO     = 3'b100;
  localparam logic [2:0] RUN_THREE   = 3'b101;
  localparam logic [2:0] FRESH       = 3'b111;

  // --------------------------------------------------------------- state
  // count and pending mean different things at level 1 and above it.
  //
  //   level       count                          pending
  //   HELD, ONE   edges left for a 2nd shortfall pulse two edges back
  //   TWO, THREE  code of the quiet or run       no pulse yet at this level
  //               comparisons in a row
  logic [1:0] level;
  logic [2:0] count;
  logic       pending;

  // --------------------------------------------------------------- next state
  logic       lowest, upper, quiet;
  logic       shortfall, release_start, rise_one, rise_two, fall;
  logic [1:0] level_next;
  logic [2:0] count_next;
  logic       pending_next;

  always_comb begin
    lowest = level == HELD || level == ONE;
    upper  = !lowest;
    quiet  = count == QUIET_ONE || count == QUIET_TWO || count == QUIET_THREE
             || count == QUIET_FOUR;

    held       = level == HELD;
    blocked    = served && (lowest || pending || level == THREE);
    both_cells = level == THREE || (level == TWO && count == RUN_THREE);
    shortfall  = lowest && req && pending && !served;

    release_start = held && (!req || start_done);
    rise_one      = level == ONE && shortfall && count != 3'd0;
    rise_two      = level == TWO && req && count == RUN_THREE;
    fall          = upper && !req && count == QUIET_FOUR;

    level_next = level;
    if (release_start)
      level_next = ONE;
    else if (rise_one || rise_two)
      level_next = level + 2'd1;
    else if (fall)
      level_next = level - 2'd1;

    if (lowest) begin
      count_next   = shortfall ? FRESH : (count != 3'd0 ? count - 3'd1 : 3'd0);
      pending_next = served || rise_one;
    end else if (fall) begin
      count_next   = level == THREE ? FRESH : 3'd0;
      pending_next = level == THREE;
    end else if (rise_two) begin
      count_next   = RUN_ONE;
      pending_next = 1'b1;
    end else begin
      if (req)
        count_next = level == TWO && count == RUN_ONE ? RUN_TWO
                   : level == TWO && count == RUN_TWO ? RUN_THREE : RUN_ONE;
      else if (!quiet)
        count_next = QUIET_ONE;
      else
        count_next = count == QUIET_ONE ? QUIET_TWO
                   : count == QUIET_TWO ? QUIET_THREE : QUIET_FOUR;
      pending_next = pending && !served;
    end
  end

  // --------------------------------------------------------------- enables
  // A group is clocked when either value of req could change it. The enables
  // read registers only, as their gates require.

  // bits that the next step down changes
  function automatic logic [2:0] lower_enable(input logic [2:0] count);
    case (count)
      3'd0:    lower_enable = 3'b000;
      3'd1:    lower_enable = 3'b001;
      3'd2:    lower_enable = 3'b011;
      3'd3:    lower_enable = 3'b001;
      3'd4:    lower_enable = 3'b111;
      3'd5:    lower_enable = 3'b001;
      3'd6:    lower_enable = 3'b011;
      default: lower_enable = 3'b001;
    endcase
  endfunction

  // bits that differ from either successor, and FRESH after a fall at level 3
  function automatic logic [2:0] upper_enable(input logic [2:0] count, input logic two);
    case (count)
      RUN_ONE:     upper_enable = two ? 3'b101 : 3'b001;
      RUN_TWO:     upper_enable = 3'b101;
      RUN_THREE:   upper_enable = 3'b101;
      FRESH:       upper_enable = 3'b111;
      QUIET_ONE:   upper_enable = 3'b011;
      QUIET_TWO:   upper_enable = 3'b011;
      QUIET_THREE: upper_enable = 3'b110;
      default:     upper_enable = two ? 3'b110 : 3'b111;
    endcase
  endfunction

  logic       level_enable, pending_enable, reload;
  logic [2:0] count_enable;

  always_comb begin
    reload = pending && !served;
    if (lowest) begin
      level_enable   = held || (level == ONE && reload && count != 3'd0);
      count_enable   = reload ? 3'b111 : lower_enable(count);
      pending_enable = served != pending;
    end else begin
      level_enable   = count == QUIET_FOUR || (level == TWO && count == RUN_THREE);
      count_enable   = upper_enable(count, level == TWO);
      pending_enable = (pending && served) || level_enable;
    end
  end

  // --------------------------------------------------------------- registers
  logic       level_clk, pending_clk;
  logic [2:0] count_clk;

  arbiter_register_gate level_gate (
    .clk    (clk),
    .enable (level_enable),
    .gated  (level_clk)
  );

  arbiter_register_gate pending_gate (
    .clk    (clk),
    .enable (pending_enable),
    .gated  (pending_clk)
  );

  always_ff @(posedge level_clk or negedge en)
    if (!en)
      level <= HELD;
    else
      level <= level_next;

  always_ff @(posedge pending_clk or negedge en)
    if (!en)
      pending <= 1'b0;
    else
      pending <= pending_next;

  // Each count bit is a register of its own, because Verilator rejects one
  // vector written from blocks on different clocks.
  for (genvar i = 0; i < 3; i++) begin : count_bit
    logic value;

    arbiter_register_gate gate (
      .clk    (clk),
      .enable (count_enable[i]),
      .gated  (count_clk[i])
    );

    always_ff @(posedge count_clk[i] or negedge en)
      if (!en)
        value <= 1'b0;
      else
        value <= count_next[i];

    assign count[i] = value;
  end

endmodule

// ============================================================================
// Arbiter
// ============================================================================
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

  // --------------------------------------------------------------- clocks
  // Every register takes its rising edge at the falling edge of clk through
  // one gate. The gates also keep Yosys from folding an inverter into each
  // flip-flop's clock polarity. All of them load clk directly, so that no
  // gated clock lags another by more than one cell.
  logic clk_n;
  logic state_clk;
  logic start_clk;

  assign clk_n = !clk;

  // --------------------------------------------------------------- state
  logic       passed_dig;
  logic [5:0] start_count;

  // --------------------------------------------------------------- next state
  logic served_dig, served_ana;
  logic held_dig, held_ana;
  logic blocked_dig, blocked_ana;
  logic both_dig, both_ana;
  logic eligible_dig, eligible_ana;
  logic grant_dig, grant_ana;
  logic start_done;
  logic both, turn_b;
  logic go_a_next, go_b_next, passed_next;
  logic change;

  always_comb begin
    served_dig = (go_a || go_b) && sel_dig;
    served_ana = (go_a || go_b) && !sel_dig;
    start_done = &start_count;

    // Priority and landing. VANA comes first, but never takes two cycles in
    // a row from an eligible VDIG, which bounds VDIG's wait to two cycles.
    eligible_dig = req_dig && !blocked_dig;
    eligible_ana = req_ana && !blocked_ana;
    grant_dig    = eligible_dig && (passed_dig || !eligible_ana);
    grant_ana    = eligible_ana && !grant_dig;

    // Quantum, single cells taking turns. The pulse that raises an output
    // from level 2 to 3 uses one cell if it follows one to that output,
    // because its grant rests on a comparison made while that pulse landed.
    both        = grant_dig ? both_dig && !served_dig : both_ana && !served_ana;
    turn_b      = phase_a ^ phase_b;
    go_a_next   = (grant_dig || grant_ana) && (both || !turn_b);
    go_b_next   = (grant_dig || grant_ana) && (both || turn_b);
    passed_next = eligible_dig && !grant_dig;

    // something would change at this edge
    change = go_a_next || go_b_next || go_a || go_b || passed_next != passed_dig;
  end

  // --------------------------------------------------------------- levels
  arbiter_level dig (
    .clk        (clk),
    .en         (en),
    .req        (req_dig),
    .served     (served_dig),
    .start_done (start_done),
    .held       (held_dig),
    .blocked    (blocked_dig),
    .both_cells (both_dig)
  );

  arbiter_level ana (
    .clk        (clk),
    .en         (en),
    .req        (req_ana),
    .served     (served_ana),
    .start_done (start_done),
    .held       (held_ana),
    .blocked    (blocked_ana),
    .both_cells (both_ana)
  );

  // --------------------------------------------------------------- registers
  // The outputs rest while no pulse is granted, none is on and the pass-over
  // bit holds.
  arbiter_clock_gate state_gate (
    .clk    (clk_n),
    .enable (change),
    .gated  (state_clk)
  );

  always_ff @(posedge state_clk or negedge en)
    if (!en) begin
      phase_a    <= 1'b0;
      phase_b    <= 1'b0;
      go_a       <= 1'b0;
      go_b       <= 1'b0;
      sel_dig    <= 1'b0;
      passed_dig <= 1'b0;
    end else begin
      go_a       <= go_a_next;
      go_b       <= go_b_next;
      sel_dig    <= grant_dig;
      phase_a    <= phase_a ^ go_a_next;
      phase_b    <= phase_b ^ go_b_next;
      passed_dig <= passed_next;
    end

  // --------------------------------------------------------------- start
  // The start counter runs only while an output is held at level 1, so it
  // rests from the 64th edge on, or sooner once both have been satisfied.
  arbiter_register_gate start_gate (
    .clk    (clk),
    .enable (held_dig || held_ana),
    .gated  (start_clk)
  );

  always_ff @(posedge start_clk or negedge en)
    if (!en)
      start_count <= 6'd0;
    else
      start_count <= start_count + 6'd1;

endmodule
