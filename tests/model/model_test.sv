// ============================================================================
// model_test.sv   Known answers of the model and the profile meter
// ============================================================================

`timescale 1ns / 1ps

module model_test;

  localparam int  DIG    = 0;
  localparam int  ANA    = 1;
  localparam real VIN    = 2.4;
  localparam real CHARGE = 20e-12;
  localparam real E_VIN  = 10e-12;
  localparam real E_LOGIC = 1e-12;
  localparam real QUIET  = 50e-6;
  localparam real C_DIG  = 1e-9;
  localparam real C_ANA  = 2e-9;
  localparam real DELAY  = 1.81e-9;
  localparam real T_COND = 10e-9 - DELAY - 0.1e-9;

  logic clk = 1'b1;
  logic en  = 1'b1;
  logic go_a = 1'b0, go_b = 1'b0, sel_dig = 1'b0;
  logic req_dig, req_ana;

  scsido_model plant (
    .clk     (clk),
    .en      (en),
    .go_a    (go_a),
    .go_b    (go_b),
    .sel_dig (sel_dig),
    .req_dig (req_dig),
    .req_ana (req_ana)
  );

  profile_meter meter ();

  int checks   = 0;
  int failures = 0;

  task automatic near(input string name, input real got, input real want, input real tolerance);
    checks++;
    if (got - want > tolerance || want - got > tolerance) begin
      failures++;
      $display("FAIL %s: %g, expected %g within %g", name, got, want, tolerance);
    end
  endtask

  task automatic same(input string name, input int got, input int want);
    checks++;
    if (got != want) begin
      failures++;
      $display("FAIL %s: %0d, expected %0d", name, got, want);
    end
  endtask

  // One pulse: the phase edge falls, the grant is held past the drive
  // delay, and the clock stays low while the pulse lands.
  task automatic pulse(input bit cell_a, input bit cell_b, input bit to_dig);
    go_a    = cell_a;
    go_b    = cell_b;
    sel_dig = to_dig;
    #1 clk = 1'b0;
    #4 go_a = 1'b0;
    go_b = 1'b0;
  endtask

  task automatic rest(input real ns);
    #(ns);
    plant.advance(plant.now());
  endtask

  // expected landed share after t of conduction, written apart from the model
  function automatic real share(real t, real tau);
    return (1.0 - $exp(-t / tau)) / (1.0 - $exp(-T_COND / tau));
  endfunction

  real tau, start, landed_volts;
  string test_case;

  initial begin
    // ------------------------------------------------------------------ setup
    plant.set_corner("tt");
    plant.set_blocks(VIN, CHARGE, E_VIN, E_LOGIC, 0.0);
    tau = T_COND / (2.0 * $atanh(CHARGE / (105e-12 * (VIN - 2.0))));

    if ($value$plusargs("case=%s", test_case)) begin
      if (test_case == "charge_high")
        plant.set_blocks(VIN, 45e-12, E_VIN, E_LOGIC, 0.0);
      else if (test_case == "no_energy") begin
        plant.stats_clear();
        #10 plant.advance(plant.now());
        $display("efficiency %g", plant.efficiency());
      end else if (test_case == "coupling")
        plant.set_comparator(DIG, 0.0, 4e-3);
      $display("case %s ran to its end", test_case);
      $finish;
    end

    // ------------------------------------------------------------------ block fit
    near("conduction time, ns", plant.t_cond * 1e9, T_COND * 1e9, 1e-9);
    near("charge at 1.0 V, pC", plant.cell_charge(1.0) * 1e12, 20.0, 1e-6);
    near("charge at 0.9 V, pC", plant.cell_charge(0.9) * 1e12, 30.0, 1e-6);
    near("charge at 1.1 V, pC", plant.cell_charge(1.1) * 1e12, 10.0, 1e-6);
    near("tau, ns", plant.tau * 1e9, tau * 1e9, 1e-6);

    // ------------------------------------------------------------------ one cell into VDIG
    plant.preset(1.0, 1.0);
    plant.stats_clear();
    start = plant.now();
    pulse(1'b1, 1'b0, 1'b1);
    rest(15);
    near("VDIG after a cell pulse", plant.v[DIG], 1.020, 1e-9);
    near("VANA after VDIG's pulse", plant.v[ANA], 1.000, 1e-9);
    same("cell pulses", plant.cell_pulses, 1);
    near("output energy, pJ", plant.energy_out * 1e12, 20.2, 1e-6);
    near("ideal input energy, pJ", plant.energy_ideal * 1e12, 24.0, 1e-6);
    near("switching energy, pJ", plant.energy_switching * 1e12, 11.0, 1e-6);
    near("efficiency, no quiescent power", plant.efficiency(), 20.2 / 35.0, 1e-9);
    plant.quiescent_power = QUIET;
    near("efficiency, quiescent power", plant.efficiency(),
         20.2 / (35.0 + QUIET * (plant.now() - start) * 1e12), 1e-9);
    plant.quiescent_power = 0.0;

    // ------------------------------------------------------------------ two cells into VANA
    #5 clk = 1'b1;
    plant.preset(1.0, 1.0);
    plant.stats_clear();
    pulse(1'b1, 1'b1, 1'b0);
    rest(15);
    near("VANA after a two-cell pulse", plant.v[ANA], 1.020, 1e-9);
    near("VDIG after VANA's pulse", plant.v[DIG], 1.000, 1e-9);
    same("cell pulses, two cells", plant.cell_pulses, 2);

    // The charge follows the output voltage at the start of the pulse.
    #5 clk = 1'b1;
    pulse(1'b1, 1'b0, 1'b0);
    rest(15);
    near("VANA after a pulse from 1.02 V", plant.v[ANA], 1.020 + 18e-12 / C_ANA, 1e-9);

    // ------------------------------------------------------------------ landing
    #5 clk = 1'b1;
    plant.preset(1.0, 1.0);
    go_a    = 1'b1;
    sel_dig = 1'b1;
    #1 clk = 1'b0;
    #(DELAY * 1e9 + 0.5 * tau * 1e9);
    go_a = 1'b0;
    plant.advance(plant.now());
    landed_volts = 1.0 + CHARGE * share(0.5 * tau, tau) / C_DIG;
    near("VDIG half a tau into a pulse", plant.v[DIG], landed_volts, 1e-6);

    // EN low stops the pulse where it is.
    en = 1'b0;
    rest(15);
    near("VDIG after EN fell in mid-pulse", plant.v[DIG], landed_volts, 1e-6);
    en = 1'b1;

    // ------------------------------------------------------------------ load above 1.0 V
    #5 clk = 1'b1;
    plant.preset(1.2, 1.2);
    plant.set_load(DIG, 0.1e-3);
    plant.stats_clear();
    rest(1000);
    near("VDIG after 1 us at 0.1 mA", plant.v[DIG], 1.2 - 0.1e-3 * 999.5e-9 / C_DIG, 1e-6);
    near("VDIG mean over it", plant.mean(DIG), 1.2 - 0.1e-3 * 499.5e-9 / C_DIG, 2e-5);
    near("VDIG low", plant.low[DIG], 1.2 - 0.1e-3 * 999.5e-9 / C_DIG, 1e-6);
    near("VDIG high", plant.high[DIG], 1.2, 1e-9);
    near("VANA without load", plant.v[ANA], 1.2, 1e-9);
    near("VANA mean without load", plant.mean(ANA), 1.2, 1e-9);
    plant.set_load(DIG, 0.0);

    // ------------------------------------------------------------------ load below 1.0 V
    // Below 1.0 V the load is a resistor, so VANA decays with C/G = 10 us.
    rest(10);
    plant.preset(0.5, 0.5);
    plant.set_load(ANA, 0.2e-3);
    rest(1000);
    near("VANA after 1 us resistive", plant.v[ANA], 0.5 * $exp(-0.1), 1e-4);
    plant.set_load(ANA, 0.0);

    // ------------------------------------------------------------------ comparators
    rest(10);
    plant.preset(0.999, 1.001);
    #1 clk = 1'b0;
    #1 clk = 1'b1;
    #1;
    same("VDIG below VREF requests", req_dig, 1);
    same("VANA above VREF does not", req_ana, 0);
    plant.set_comparator(DIG, -2e-3, 0.0);
    plant.set_comparator(ANA, 0.0, 2e-3);
    #1 clk = 1'b0;
    #1 clk = 1'b1;
    #1;
    same("VDIG with a negative offset", req_dig, 0);
    same("VANA with a positive kick", req_ana, 1);

    // ------------------------------------------------------------------ meter extremes
    meter.clear();
    meter.sample(1.0, 1.00, 1.00, 0, 0, 0);
    meter.sample(2.0, 0.98, 1.01, 0, 0, 0);
    meter.sample(3.0, 1.03, 0.99, 0, 0, 0);
    meter.sample(4.0, 1.01, 1.00, 0, 0, 0);
    near("VDIG low", meter.dig_low, 0.98, 1e-12);
    near("VDIG low at", meter.t_dig_low, 2.0, 1e-12);
    near("VDIG high", meter.dig_high, 1.03, 1e-12);
    near("VDIG high at", meter.t_dig_high, 3.0, 1e-12);
    near("VANA low", meter.ana_low, 0.99, 1e-12);
    near("VANA high", meter.ana_high, 1.01, 1e-12);

    meter.clear();
    meter.sample(1.0, 1.00, 1.00, 0, 0, 0);
    meter.sample(2.0, 1.03, 0.99, 0, 0, 0);
    meter.sample(3.0, 0.98, 1.01, 0, 0, 0);
    near("VDIG low, reversed", meter.dig_low, 0.98, 1e-12);
    near("VDIG low at, reversed", meter.t_dig_low, 3.0, 1e-12);
    near("VDIG high at, reversed", meter.t_dig_high, 2.0, 1e-12);

    // ------------------------------------------------------------------ meter excursion
    // burst 1: band 1.000 to 1.004, then 2 mV above and 5 mV below
    // burst 2: band 1.020 to 1.022, then 10 mV below
    meter.clear();
    meter.sample(1.0, 1.0, 1.000, 1, 0, 0);
    meter.sample(2.0, 1.0, 1.004, 1, 0, 0);
    meter.sample(3.0, 1.0, 1.006, 0, 1, 1);
    meter.sample(4.0, 1.0, 0.995, 0, 1, 1);
    near("excursion, burst 1", meter.worst_excursion, 5e-3, 1e-12);
    meter.sample(5.0, 1.0, 0.900, 0, 0, 1);
    near("no excursion late in a burst", meter.worst_excursion, 5e-3, 1e-12);
    meter.sample(6.0, 1.0, 1.020, 1, 0, 0);
    meter.sample(7.0, 1.0, 1.022, 1, 0, 0);
    meter.sample(8.0, 1.0, 1.010, 0, 1, 1);
    near("excursion, burst 2 from its own band", meter.worst_excursion, 10e-3, 1e-12);

    meter.clear();
    meter.sample(1.0, 1.0, 1.020, 1, 0, 0);
    meter.sample(2.0, 1.0, 1.022, 1, 0, 0);
    meter.sample(3.0, 1.0, 1.010, 0, 1, 1);
    meter.sample(4.0, 1.0, 0.900, 0, 0, 1);
    meter.sample(5.0, 1.0, 1.000, 1, 0, 0);
    meter.sample(6.0, 1.0, 1.004, 1, 0, 0);
    meter.sample(7.0, 1.0, 0.995, 0, 1, 1);
    meter.sample(8.0, 1.0, 1.006, 0, 1, 1);
    near("excursion, bursts reversed", meter.worst_excursion, 10e-3, 1e-12);

    meter.clear();
    meter.sample(1.0, 1.0, 1.030, 0, 1, 1);
    near("no excursion without a band", meter.worst_excursion, 0.0, 1e-12);
    meter.sample(2.0, 1.0, 1.000, 1, 0, 0);
    meter.sample(3.0, 1.0, 1.000, 0, 1, 1);
    near("no excursion inside the band", meter.worst_excursion, 0.0, 1e-12);

    $display("model_test_checks = %0d", checks);
    $display("model_test_failures = %0d", failures);
    $finish;
  end

endmodule
