// ============================================================================
// reset_test.sv   Unknown arbiter outputs after reset
// ============================================================================

`timescale 1ns / 1ps

// ARBITER names the arbiter's RTL or its netlist of kit cells.
`ifndef ARBITER
`define ARBITER arbiter
`endif

module reset_test;

  // ==========================================================================
  // Constants
  // ==========================================================================
  localparam int OUTPUTS    = 5;
  localparam int EPISODES   = 3;
  localparam int RUN_CYCLES = 300;
  localparam int SEED       = 31;

  string OUTPUT_NAMES [OUTPUTS] = '{"phase_a", "phase_b", "go_a", "go_b", "sel_dig"};

  // en low, in cycles, for each episode
  int HOLD_CYCLES [EPISODES] = '{10, 12, 27};

  // request densities in percent after en rises, VDIG and VANA
  int DENSITY_DIG [EPISODES] = '{90, 60, 100};
  int DENSITY_ANA [EPISODES] = '{70, 95, 40};

  // ==========================================================================
  // Arbiter
  // ==========================================================================
  // Nothing is initialised, so every register of the arbiter and en itself
  // start unknown.
  logic clk;
  logic en;
  logic req_dig, req_ana;
  logic phase_a, phase_b, go_a, go_b, sel_dig;

  `ARBITER dut (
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

  // 100 MHz, rising at 10n ns
  always begin
    clk = 1'b1;
    #5;
    clk = 1'b0;
    #5;
  end

  // ==========================================================================
  // Unknown outputs
  // ==========================================================================
  // Each edge is sampled 100 ps late, so that the state written at a falling
  // edge is seen at that edge.
  bit asserted = 1'b0;
  int edges    = 0;
  int unknowns = 0;
  int unknown_bits [OUTPUTS];

  always @(clk)
    if (asserted) begin
      logic [OUTPUTS-1:0] bits;
      #0.1;
      bits = {phase_a, phase_b, go_a, go_b, sel_dig};
      edges++;
      for (int k = 0; k < OUTPUTS; k++)
        if (bits[OUTPUTS - 1 - k] !== 1'b0 && bits[OUTPUTS - 1 - k] !== 1'b1) begin
          unknown_bits[k]++;
          unknowns++;
        end
    end

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  // Requests change 1 ns after the rising edge, as the comparator latches do,
  // and en moves 2.5 ns after it, clear of both edges.
  logic request_values [3] = '{1'b0, 1'b1, 1'bx};

  initial begin
    int seed;
    seed = SEED;
    req_dig = 1'bx;
    req_ana = 1'bx;

    // reset from the unknown state
    #2;
    en = 1'b0;
    asserted = 1'b1;

    for (int episode = 0; episode < EPISODES; episode++) begin
      // requests through 0, 1 and X in every pairing while en is low
      for (int k = 0; k < HOLD_CYCLES[episode]; k++) begin
        @(posedge clk);
        #1;
        req_dig = request_values[k % 3];
        req_ana = request_values[(k / 3 + episode) % 3];
      end

      // known requests for one cycle before en rises
      @(posedge clk);
      #1;
      req_dig = 1'b1;
      req_ana = 1'b1;
      @(posedge clk);
      #2.5;
      en = 1'b1;

      for (int k = 0; k < RUN_CYCLES; k++) begin
        @(posedge clk);
        #1;
        req_dig = ($random(seed) & 127) * 100 < DENSITY_DIG[episode] * 128;
        req_ana = ($random(seed) & 127) * 100 < DENSITY_ANA[episode] * 128;
      end

      @(posedge clk);
      #2.5;
      en = 1'b0;
    end

    @(posedge clk);
    #1;
    report();
  end

  // ==========================================================================
  // Report
  // ==========================================================================
  // A count above zero ends in $stop, which vvp -N turns into exit code 1.
  task automatic report();
    $display("Unknown outputs at %0d sampled edges after reset", edges);
    foreach (OUTPUT_NAMES[k])
      $display("%-8s %6d", OUTPUT_NAMES[k], unknown_bits[k]);
    $display("");
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0)
      $stop(0);
    $finish(0);
  endtask

endmodule
