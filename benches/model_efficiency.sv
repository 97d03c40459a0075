// ============================================================================
// model_efficiency.sv   Efficiency of the model at 1.5 mA
// ============================================================================

`timescale 1ns / 1ps

module model_efficiency;

  localparam int  DIG      = 0;
  localparam int  ANA      = 1;
  localparam real V_START  = 1.012;
  localparam real SETTLE   = 150.0;
  localparam real WINDOW   = 20000.0;

  logic clk = 1'b1;
  logic en  = 1'b0;

  always #5 clk = !clk;

  scsido_converter converter (
    .clk (clk),
    .en  (en)
  );

  // --------------------------------------------------------------- run
  string corner;
  real   volts_in, charge_pc, cell_pj, logic_pj, quiescent_uw;

  initial begin
    if (!$value$plusargs("corner=%s", corner)
        || !$value$plusargs("vin=%f", volts_in)
        || !$value$plusargs("charge_pc=%f", charge_pc)
        || !$value$plusargs("cell_pj=%f", cell_pj)
        || !$value$plusargs("logic_pj=%f", logic_pj)
        || !$value$plusargs("quiescent_uw=%f", quiescent_uw))
      $fatal(1, "model_efficiency: corner, vin, charge_pc, cell_pj, logic_pj and quiescent_uw are needed");

    converter.plant.set_corner(corner);
    converter.plant.set_blocks(volts_in, charge_pc * 1e-12, cell_pj * 1e-12, logic_pj * 1e-12,
                               quiescent_uw * 1e-6);
    converter.plant.set_load(DIG, 1.0e-3);
    converter.plant.set_load(ANA, 0.5e-3);

    // EN rises 2.5 ns after a rising edge, as in the transistor testbench.
    @(negedge clk);
    #4.9;
    converter.plant.preset(V_START, V_START);
    #2.6;
    en = 1'b1;

    #(SETTLE);
    converter.plant.stats_clear();
    #(WINDOW);
    converter.plant.advance(converter.plant.now());

    $display("model_pct = %.4f", 100.0 * converter.plant.efficiency());
    $display("model_vdig_mean_v = %.5f", converter.plant.mean(DIG));
    $display("model_vana_mean_v = %.5f", converter.plant.mean(ANA));
    $display("model_cell_pulses = %0d", converter.plant.cell_pulses);
    $finish;
  end

endmodule
