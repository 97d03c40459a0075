// ============================================================================
// model_records.sv   Long load profiles and load curves on the model
// ============================================================================

`timescale 1ns / 1ps

module model_records;

  localparam int  DIG      = 0;
  localparam int  ANA      = 1;
  localparam real V_START  = 1.012;

  // curves
  localparam real CURVE_SETTLE = 2000.0;
  localparam real CURVE_WINDOW = 20000.0;
  localparam int  CURVE_POINTS = 20;

  // profile, in ns
  localparam real BURST_PERIOD = 100000.0;
  localparam real BURST_LENGTH = 20000.0;
  localparam real IDLE_START   = 800000.0;
  localparam real IDLE_STOP    = 1000000.0;
  localparam real VANA_RISE    = 600000.0;
  localparam real VANA_FALL    = 800000.0;
  localparam real PROFILE_END  = 1200000.0;
  localparam real PROFILE_SKIP = 2000.0;
  localparam real BAND_BEFORE  = 2000.0;
  localparam real BAND_AFTER   = 2000.0;

  logic clk = 1'b1;
  logic en  = 1'b0;

  always #5 clk = !clk;

  scsido_converter converter (
    .clk (clk),
    .en  (en)
  );

  profile_meter meter ();

  // ==========================================================================
  // Block figures
  // ==========================================================================
  // From the efficiency testbench's block runs at VIN 2.4 V on the extracted
  // core (CI run of commit 8176215): charge of a cell pulse into 1.0 V in pC,
  // its energy from VIN and VDD12 in pJ, and the quiescent power in uW.
  task automatic load_blocks(input string corner);
    real charge, pulse_vin, pulse_logic, quiescent;
    if (corner == "tt")
      begin charge = 33.336; pulse_vin = 11.546; pulse_logic = 0.662; quiescent = 46.065; end
    else if (corner == "ss_cold")
      begin charge = 30.328; pulse_vin = 11.213; pulse_logic = 0.524; quiescent = 36.700; end
    else if (corner == "ss_hot")
      begin charge = 24.844; pulse_vin = 11.531; pulse_logic = 0.527; quiescent = 36.335; end
    else if (corner == "ff_hot")
      begin charge = 34.732; pulse_vin = 12.123; pulse_logic = 0.836; quiescent = 58.276; end
    else
      $fatal(1, "model_records: no block figures for corner %s", corner);

    converter.plant.set_corner(corner);
    converter.plant.set_blocks(2.4, charge * 1e-12, pulse_vin * 1e-12, pulse_logic * 1e-12,
                               quiescent * 1e-6);
  endtask

  // EN rises 2.5 ns after a rising edge, as in the transistor testbenches.
  task automatic restart(input real amps_dig, input real amps_ana);
    @(posedge clk);
    #2.5;
    en = 1'b0;
    #20;
    converter.plant.set_load(DIG, amps_dig);
    converter.plant.set_load(ANA, amps_ana);
    @(negedge clk);
    #4.9;
    converter.plant.preset(V_START, V_START);
    #2.6;
    en = 1'b1;
  endtask

  // ==========================================================================
  // Curves
  // ==========================================================================
  // Total load from 0.1 to 2.0 mA, two thirds on VDIG as at the nominal
  // 1.0 and 0.5 mA.
  task automatic run_curve(input string corner, input int points);
    real total;
    for (int point = 1; point <= points; point++) begin
      total = 0.1e-3 * point;
      restart(total * 2.0 / 3.0, total / 3.0);
      #(CURVE_SETTLE);
      converter.plant.stats_clear();
      #(CURVE_WINDOW);
      converter.plant.advance(converter.plant.now());
      $display("curve %s %.2f %.3f %.5f %.5f %.5f %.5f", corner, 1e3 * total,
               100.0 * converter.plant.efficiency(),
               converter.plant.mean(DIG), converter.plant.mean(ANA),
               converter.plant.low[DIG], converter.plant.high[DIG]);
    end
  endtask

  // ==========================================================================
  // Profile
  // ==========================================================================
  // VDIG bursts to 1.2 mA for 20 us in every 100 us and rests at 0.1 mA,
  // with an idle span at no load from 800 to 1000 us. VANA draws 0.3 mA,
  // 0.8 mA from 600 to 800 us and 0.1 mA after it.
  function automatic real dig_load(real t);
    if (t >= IDLE_START && t < IDLE_STOP)
      return 0.0;
    if (t - BURST_PERIOD * $floor(t / BURST_PERIOD) < BURST_LENGTH)
      return 1.2e-3;
    return 0.1e-3;
  endfunction

  function automatic real ana_load(real t);
    if (t < VANA_RISE)
      return 0.3e-3;
    if (t < VANA_FALL)
      return 0.8e-3;
    return 0.1e-3;
  endfunction

  task automatic run_profile(input string corner);
    real t, t_start, load_dig, load_ana;
    bit  outside_idle;
    int  bursts;

    restart(dig_load(0.0), ana_load(0.0));
    t_start  = $realtime;
    bursts   = 0;
    load_dig = dig_load(0.0);
    load_ana = ana_load(0.0);
    #(PROFILE_SKIP);
    converter.plant.stats_clear();
    meter.clear();

    // one comparison a cycle
    while ($realtime - t_start < PROFILE_END) begin
      @(posedge clk);
      t = $realtime - t_start;
      converter.plant.advance(converter.plant.now());

      if (dig_load(t) != load_dig) begin
        if (dig_load(t) > load_dig)
          bursts++;
        load_dig = dig_load(t);
        converter.plant.set_load(DIG, load_dig);
      end
      if (ana_load(t) != load_ana) begin
        load_ana = ana_load(t);
        converter.plant.set_load(ANA, load_ana);
      end

      outside_idle = t < IDLE_START || t >= IDLE_STOP;
      meter.sample(t, converter.plant.v[DIG], converter.plant.v[ANA],
                   outside_idle && dig_load(t + BAND_BEFORE) > 1e-3 && dig_load(t) < 1e-3,
                   outside_idle && dig_load(t) > 1e-3 && dig_load(t - BAND_AFTER) < 1e-3,
                   outside_idle && dig_load(t) > 1e-3);
    end
    converter.plant.advance(converter.plant.now());

    $display("profile %s efficiency_pct = %.3f", corner, 100.0 * converter.plant.efficiency());
    $display("profile %s vdig_mean_v = %.5f", corner, converter.plant.mean(DIG));
    $display("profile %s vana_mean_v = %.5f", corner, converter.plant.mean(ANA));
    $display("profile %s vdig_range_v = %.4f %.4f", corner, meter.dig_low, meter.dig_high);
    $display("profile %s vdig_low_at_us = %.2f", corner, 1e-3 * meter.t_dig_low);
    $display("profile %s vdig_high_at_us = %.2f", corner, 1e-3 * meter.t_dig_high);
    $display("profile %s vana_range_v = %.4f %.4f", corner, meter.ana_low, meter.ana_high);
    $display("profile %s vana_burst_excursion_mv = %.3f", corner, 1e3 * meter.worst_excursion);
    $display("profile %s vdig_bursts = %0d", corner, bursts);
    $display("profile %s cell_pulses = %0d", corner, converter.plant.cell_pulses);
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================
  string corner, mode;
  int    points;

  // +points shortens the curve for the unit tests.
  initial begin
    if (!$value$plusargs("corner=%s", corner) || !$value$plusargs("mode=%s", mode))
      $fatal(1, "model_records: +corner and +mode (curve or profile) are needed");
    if (!$value$plusargs("points=%d", points))
      points = CURVE_POINTS;
    if (points < 1 || points > CURVE_POINTS)
      $fatal(1, "model_records: +points must lie from 1 to %0d", CURVE_POINTS);
    load_blocks(corner);
    if (mode == "curve")
      run_curve(corner, points);
    else if (mode == "profile")
      run_profile(corner);
    else
      $fatal(1, "model_records: unknown mode %s", mode);
    $finish;
  end

endmodule
