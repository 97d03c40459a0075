// ============================================================================
// arbiter_power_bench.sv   Switching activity of the mapped arbiter
// ============================================================================

`timescale 1ns / 1ps

module arbiter_power_bench;

  // --------------------------------------------------------------- run length
  parameter int ENABLE_CYCLES = 4;
  parameter int WARMUP_CYCLES = 100;
  parameter int CYCLES        = 1000;

  localparam int  LINES  = WARMUP_CYCLES + CYCLES;
  localparam real PERIOD = 10.0;

  // --------------------------------------------------------------- devices
  logic clk = 1'b1;
  logic en  = 1'b0;
  logic req_dig = 1'b0;
  logic req_ana = 1'b0;

  logic phase_a_rtl, phase_b_rtl, go_a_rtl, go_b_rtl, sel_dig_rtl;
  logic phase_a_cell, phase_b_cell, go_a_cell, go_b_cell, sel_dig_cell;

  arbiter rtl (
    .clk     (clk),
    .en      (en),
    .req_dig (req_dig),
    .req_ana (req_ana),
    .phase_a (phase_a_rtl),
    .phase_b (phase_b_rtl),
    .go_a    (go_a_rtl),
    .go_b    (go_b_rtl),
    .sel_dig (sel_dig_rtl)
  );

  arbiter_cells cells (
    .clk     (clk),
    .en      (en),
    .req_dig (req_dig),
    .req_ana (req_ana),
    .phase_a (phase_a_cell),
    .phase_b (phase_b_cell),
    .go_a    (go_a_cell),
    .go_b    (go_b_cell),
    .sel_dig (sel_dig_cell)
  );

  // --------------------------------------------------------------- clock
  // Rising edges come at whole periods, as in the mean testbench.
  always #(PERIOD / 2) clk = !clk;

  // --------------------------------------------------------------- stimulus
  logic [1:0] requests [0:LINES - 1];
  string      request_file, vcd_file;
  int         mismatches = 0;
  int         grants     = 0;

  initial begin
    if (!$value$plusargs("requests=%s", request_file)
        || !$value$plusargs("vcd=%s", vcd_file)) begin
      $display("bench_error = missing +requests or +vcd");
      $finish;
    end
    $readmemb(request_file, requests);

    // EN rises away from both edges. Each request changes 3 ns after a
    // rising edge, the comparator's latest decision, and holds to the next.
    #(ENABLE_CYCLES * PERIOD + 2.5) en = 1'b1;
    #0.5;
    for (int cycle = 0; cycle < LINES; cycle++) begin
      {req_dig, req_ana} = requests[cycle];
      if (cycle == WARMUP_CYCLES) begin
        $dumpfile(vcd_file);
        $dumpvars(0, cells);
      end
      #(PERIOD);
    end

    // A last full dump marks the window's end, so that the reader sees its
    // length exactly.
    $dumpall;
    $display("bench_grants = %0d", grants);
    $display("bench_mismatches = %0d", mismatches);
    $finish;
  end

  // --------------------------------------------------------------- check
  // The outputs settle after the falling edge and are compared before the
  // next one.
  always @(posedge clk) begin
    if (en) begin
      if ({phase_a_cell, phase_b_cell, go_a_cell, go_b_cell, sel_dig_cell}
          !== {phase_a_rtl, phase_b_rtl, go_a_rtl, go_b_rtl, sel_dig_rtl})
        mismatches++;
      if (go_a_rtl || go_b_rtl)
        grants++;
    end
  end

endmodule
