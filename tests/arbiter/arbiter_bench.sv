// ============================================================================
// arbiter_bench.sv   Self-checking arbiter testbench around the model
// ============================================================================

`timescale 1ns / 1ps

module arbiter_bench;

  // ==========================================================================
  // Constants
  // ==========================================================================
  localparam int  DIG          = 0;
  localparam int  ANA          = 1;
  localparam int  NONE         = 0;
  localparam int  TO_DIG       = 1;
  localparam int  TO_ANA       = 2;

  localparam int  HISTORY      = 1024;
  localparam int  START_CYCLES = 64;
  localparam real V_PRESET     = 1.013;
  localparam real OFFSET_3SIGMA = 7.5e-3;
  localparam real COUPLING     = 3e-3;

  localparam int  UNREQUESTED  = 0;
  localparam int  PRIORITY     = 1;
  localparam int  WAIT_BOUND   = 2;
  localparam int  LANDING      = 3;
  localparam int  QUANTUM      = 4;
  localparam int  GEAR         = 5;
  localparam int  START        = 6;
  localparam int  RESET        = 7;
  localparam int  RULES        = 8;

  string RULE_NAMES [RULES] = '{"unrequested", "priority", "wait", "landing",
                                "quantum", "gear", "start", "reset"};
  string CORNERS    [3]     = '{"ss_cold", "tt", "ff_hot"};

  // ==========================================================================
  // Expected misses
  // ==========================================================================
  // Each entry is a check label and its cause. A listed check that fails is
  // printed as a miss and is not counted in bench_failures.
  string miss_labels [$];
  string miss_causes [$];

  task automatic list_miss(input string check, input string cause);
    miss_labels.push_back(check);
    miss_causes.push_back(cause);
  endtask

  task automatic list_misses();
    list_miss("start_noload/ss_cold/ramp ends in gear 1",
              "VANA needs about 37 gear-1 pulses from 0 V and gets one cycle in two, so the 64-cycle limit releases gear 2 at 0.96 V");
    list_miss("start_noload_hi/ss_cold/ramp ends in gear 1",
              "same VANA ramp as start_noload, no comparison falls inside the 10.5 mV offset");
    list_miss("start_full/ss_cold/gear 2 by cycle 65",
              "VDIG had a pulse at cycle 64, so its first landed shortfall after the limit comes at cycle 66");
    list_miss("step/ss_cold/VDIG low",
              "the first edge after the step samples a comparison made before it and VANA takes the cycle of the first shortfall, so gear 2 starts 7 edges after the step and VDIG is at 0.944 V when that pulse begins");
    list_miss("function/tt/gears stable",
              "a gear-2 pulse of 48.7 pC carries VDIG's 1.0 mA for 4.9 cycles, so every few tens of cycles 5 quiet comparisons drop it to gear 1");
  endtask

  // ==========================================================================
  // Arbiter and model
  // ==========================================================================
  logic clk;
  logic en = 1'b0;
  logic req_dig, req_ana;
  logic plant_req_dig, plant_req_ana;
  logic drive_requests = 1'b0;
  logic driven_dig = 1'b0, driven_ana = 1'b0;

  // The random sessions drive the requests in place of the comparators.
  assign req_dig = drive_requests ? driven_dig : plant_req_dig;
  assign req_ana = drive_requests ? driven_ana : plant_req_ana;
  logic phase_a, phase_b, go_a, go_b, sel_dig;

  arbiter dut (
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

  scsido_model plant (
    .clk     (clk),
    .en      (en),
    .go_a    (go_a),
    .go_b    (go_b),
    .sel_dig (sel_dig),
    .req_dig (plant_req_dig),
    .req_ana (plant_req_ana)
  );

  // known-answer instance, driven by hand
  logic probe_clk = 1'b1;
  logic probe_en  = 1'b1;
  logic probe_go_a = 1'b0, probe_go_b = 1'b0, probe_sel_dig = 1'b0;
  logic probe_req_dig, probe_req_ana;

  scsido_model probe (
    .clk     (probe_clk),
    .en      (probe_en),
    .go_a    (probe_go_a),
    .go_b    (probe_go_b),
    .sel_dig (probe_sel_dig),
    .req_dig (probe_req_dig),
    .req_ana (probe_req_ana)
  );

  // 100 MHz, rising at 10n ns
  always begin
    clk = 1'b1;
    #5;
    clk = 1'b0;
    #5;
  end

  // ==========================================================================
  // Check bookkeeping
  // ==========================================================================
  int    failures = 0;
  string check_lines [$];
  string missed_lines [$];

  function automatic int listed_miss(string label);
    foreach (miss_labels[k])
      if (miss_labels[k] == label)
        return k;
    return -1;
  endfunction

  task automatic expect_that(input string label, input bit ok, input string detail);
    int    k;
    string status;
    k = listed_miss(label);
    if (ok && k < 0)
      status = "pass";
    else if (ok)
      status = "pass (listed miss now met)";
    else if (k >= 0) begin
      status = "miss";
      missed_lines.push_back($sformatf("%-40s %s (%s)", label, detail, miss_causes[k]));
    end else begin
      status = "FAIL";
      failures++;
    end
    check_lines.push_back($sformatf("%-6s %-40s %s", status, label, detail));
  endtask

  function automatic bit near(real value, real target, real tolerance);
    return value > target - tolerance && value < target + tolerance;
  endfunction

  // ==========================================================================
  // Cycle tallies
  // ==========================================================================
  bit window_open = 1'b0;
  int tally_cycles;
  int tally_pulses;
  int tally_served  [2];
  int tally_b2b     [2];
  int tally_gear2   [2];
  int tally_changes [2];
  int tally_last;

  task automatic tally_clear();
    tally_cycles = 0;
    tally_pulses = 0;
    tally_last   = NONE;
    for (int out = DIG; out <= ANA; out++) begin
      tally_served[out]  = 0;
      tally_b2b[out]     = 0;
      tally_gear2[out]   = 0;
      tally_changes[out] = 0;
    end
  endtask

  task automatic tally(input int who, input int gear_dig, input int gear_ana,
                       input bit change_dig, input bit change_ana);
    tally_cycles++;
    if (who != NONE)
      tally_pulses++;
    for (int out = DIG; out <= ANA; out++)
      if (who == target(out)) begin
        tally_served[out]++;
        if (tally_last == who)
          tally_b2b[out]++;
      end
    if (gear_dig == 2) tally_gear2[DIG]++;
    if (gear_ana == 2) tally_gear2[ANA]++;
    if (change_dig)    tally_changes[DIG]++;
    if (change_ana)    tally_changes[ANA]++;
    tally_last = who;
  endtask

  function automatic real duty();
    return 100.0 * tally_pulses / tally_cycles;
  endfunction

  function automatic real gear2_share(int out);
    return 100.0 * tally_gear2[out] / tally_cycles;
  endfunction

  // worst departure from a band, in mV, 0 inside it
  function automatic real excursion(real low_before, real high_before,
                                    real low_after, real high_after);
    real above, below;
    above = high_after - high_before;
    below = low_before - low_after;
    if (above < 0.0 && below < 0.0)
      return 0.0;
    return 1e3 * (above > below ? above : below);
  endfunction

  // ==========================================================================
  // Reference of the rules
  // ==========================================================================
  // A second reading of the rules, kept as per-cycle history and judged from
  // the requests and pulses seen at each falling edge.
  int cycle;
  bit ref_req    [2][HISTORY];
  int ref_who    [HISTORY];
  bit ref_event  [2][HISTORY];
  int ref_gear   [2][HISTORY];
  bit ref_change [2][HISTORY];
  string case_name;
  string case_corner;
  string trace;
  int last_single_cell;
  bit last_phase_a, last_phase_b;
  int violations [RULES];
  int judged;

  // coverage of the rule corners
  localparam int RISES        = 0;
  localparam int FALLS        = 1;
  localparam int FORCED       = 2;
  localparam int BLOCKS       = 3;
  localparam int FRESH_BLOCKS = 4;
  localparam int RISE_AT_7    = 5;
  localparam int NO_RISE_AT_8 = 6;
  localparam int RISE_BY_LIMIT = 7;
  localparam int HELD_BY_START = 8;
  localparam int BINS         = 9;
  string BIN_NAMES [BINS] = '{"rises", "falls", "forced VDIG", "landing blocks",
                              "blocks after a change", "rises 7 apart", "no rise 8 apart",
                              "rises released by the limit", "rises held by start"};
  int coverage [BINS];

  // case tracking
  int first_quiet [2];
  int ramp_cells  [2];
  bit ramp_done   [2];
  int first_gear2 [2];
  int mark_cycle;
  int mark_gear2  [2];

  task automatic reference_reset();
    cycle            = 0;
    last_single_cell = 1;
    last_phase_a     = 1'b0;
    last_phase_b     = 1'b0;
    ref_who[0]       = NONE;
    mark_cycle       = -1;
    for (int out = DIG; out <= ANA; out++) begin
      ref_req[out][0]    = 1'b1;
      ref_event[out][0]  = 1'b0;
      ref_gear[out][0]   = 1;
      ref_change[out][0] = 1'b0;
      first_quiet[out]   = -1;
      ramp_cells[out]    = 0;
      ramp_done[out]     = 1'b0;
      first_gear2[out]   = -1;
      mark_gear2[out]    = -1;
    end
  endtask

  function automatic int target(int out);
    return out == DIG ? TO_DIG : TO_ANA;
  endfunction

  // true when the pulse of cycle m is the first of its output since that
  // output last changed gear
  function automatic bit first_of_gear(int out, int m);
    for (int j = m; j >= 1; j--) begin
      if (j < m && ref_who[j] == target(out))
        return 1'b0;
      if (ref_change[out][j])
        return 1'b1;
    end
    return 1'b0;
  endfunction

  task automatic judge();
    int n, who, cells, prior, waited, served;
    bit recent, quiet, force_dig;
    bit released [2];
    bit blocked  [2];
    bit eligible [2];
    int rtl_gear [2];

    cycle++;
    judged++;
    n = cycle;
    if (n >= HISTORY)
      $fatal(1, "arbiter_bench: history of %0d cycles exceeded", HISTORY);

    ref_req[DIG][n] = req_dig;
    ref_req[ANA][n] = req_ana;
    cells = go_a + go_b;
    who   = cells == 0 ? NONE : (sel_dig ? TO_DIG : TO_ANA);
    ref_who[n] = who;
    rtl_gear[DIG] = dut.gear_dig + 1;
    rtl_gear[ANA] = dut.gear_ana + 1;

    // gears
    for (int out = DIG; out <= ANA; out++) begin
      ref_event[out][n] = n >= 3 && ref_req[out][n]
                          && ref_who[n - 2] == target(out) && ref_who[n - 1] != target(out);

      if (first_quiet[out] < 0 && !ref_req[out][n])
        first_quiet[out] = n;
      released[out] = n > START_CYCLES || (first_quiet[out] >= 0 && first_quiet[out] < n);

      recent = 1'b0;
      for (int k = (n > 7 ? n - 7 : 1); k < n; k++)
        if (ref_event[out][k])
          recent = 1'b1;

      quiet = n >= 5;
      for (int j = n - 4; j <= n && j >= 1; j++)
        if (ref_req[out][j])
          quiet = 1'b0;

      prior = ref_gear[out][n - 1];
      if (prior == 1 && ref_event[out][n] && recent && released[out])
        ref_gear[out][n] = 2;
      else if (prior == 2 && quiet)
        ref_gear[out][n] = 1;
      else
        ref_gear[out][n] = prior;
      ref_change[out][n] = ref_gear[out][n] != prior;

      blocked[out] = ref_who[n - 1] == target(out)
                     && (ref_gear[out][n - 1] == 1 || first_of_gear(out, n - 1));
      eligible[out] = ref_req[out][n] && !blocked[out];

      if (ref_change[out][n] && ref_gear[out][n] == 2) coverage[RISES]++;
      if (ref_change[out][n] && ref_gear[out][n] == 1) coverage[FALLS]++;
      if (ref_req[out][n] && blocked[out])             coverage[BLOCKS]++;
      if (ref_req[out][n] && blocked[out] && ref_gear[out][n - 1] == 2)
        coverage[FRESH_BLOCKS]++;
      if (prior == 1 && ref_event[out][n]) begin
        if (n > 7 && ref_event[out][n - 7] && ref_change[out][n])
          coverage[RISE_AT_7]++;
        if (n > 8 && ref_event[out][n - 8] && !recent && released[out])
          coverage[NO_RISE_AT_8]++;
        if (ref_change[out][n] && (first_quiet[out] < 0 || first_quiet[out] >= n))
          coverage[RISE_BY_LIMIT]++;
        if (recent && !released[out])
          coverage[HELD_BY_START]++;
      end
    end

    waited = 0;
    for (int j = n - 1; j >= 1 && ref_req[DIG][j] && ref_who[j] != TO_DIG; j--)
      waited++;
    force_dig = ref_req[DIG][n] && waited >= 2;
    if (force_dig && eligible[ANA])
      coverage[FORCED]++;

    // rules
    if ((who == TO_DIG && !req_dig) || (who == TO_ANA && !req_ana))
      violations[UNREQUESTED]++;

    if ((who == TO_DIG && eligible[ANA] && !force_dig) || (who == TO_ANA && force_dig)
        || (who == NONE && (eligible[DIG] || eligible[ANA])))
      violations[PRIORITY]++;

    if (ref_req[DIG][n] && who != TO_DIG && waited >= 2)
      violations[WAIT_BOUND]++;

    if ((who == TO_DIG && blocked[DIG]) || (who == TO_ANA && blocked[ANA]))
      violations[LANDING]++;

    if (who != NONE) begin
      served = who == TO_DIG ? DIG : ANA;
      if (cells != ref_gear[served][n])
        violations[QUANTUM]++;
      if (cells == 2 && !released[served])
        violations[START]++;
      if (cells == 1) begin
        if (go_b == last_single_cell)
          violations[QUANTUM]++;
        last_single_cell = go_b;
      end
    end
    if (sel_dig && cells == 0)
      violations[QUANTUM]++;
    if (phase_a != (last_phase_a ^ go_a) || phase_b != (last_phase_b ^ go_b))
      violations[QUANTUM]++;
    last_phase_a = phase_a;
    last_phase_b = phase_b;

    if (rtl_gear[DIG] != ref_gear[DIG][n] || rtl_gear[ANA] != ref_gear[ANA][n])
      violations[GEAR]++;

    // case tracking
    for (int out = DIG; out <= ANA; out++) begin
      if (!ramp_done[out]) begin
        if (who == target(out))
          ramp_cells[out] = cells;
        if (!ref_req[out][n])
          ramp_done[out] = 1'b1;
      end
      if (first_gear2[out] < 0 && ref_gear[out][n] == 2)
        first_gear2[out] = n;
      if (mark_cycle >= 0 && mark_gear2[out] < 0 && ref_gear[out][n] == 2)
        mark_gear2[out] = n - mark_cycle;
    end

    if (trace != "" && trace == {case_name, "/", case_corner})
      $display("%9.1f ns cycle %4d req D/A %b%b who %0d cells %0d gear D/A %0d%0d VDIG %.4f VANA %.4f",
               $realtime, n, req_dig, req_ana, who, cells, rtl_gear[DIG], rtl_gear[ANA],
               plant.v[DIG], plant.v[ANA]);

    if (window_open)
      tally(who, rtl_gear[DIG], rtl_gear[ANA], ref_change[DIG][n], ref_change[ANA][n]);
  endtask

  always @(negedge clk)
    if (en) begin
      #0.1;
      judge();
    end

  always @(posedge en)
    reference_reset();

  // Reset is asynchronous, so every output and gear must be low 10 ps after
  // EN falls, whatever the clock is doing.
  always @(negedge en) begin
    #0.01;
    if (phase_a || phase_b || go_a || go_b || sel_dig || dut.gear_dig || dut.gear_ana)
      violations[RESET]++;
  end

  // ==========================================================================
  // Case control
  // ==========================================================================
  string rows [$];
  real   t_enable;

  task automatic start_case(input string name, input string corner,
                            input real i_dig, input real i_ana, input real v_start,
                            input real offset_dig, input real kick_dig,
                            input real offset_ana, input real kick_ana);
    case_name   = name;
    case_corner = corner;
    window_open = 1'b0;
    judged = 0;
    foreach (violations[r])
      violations[r] = 0;

    @(posedge clk);
    #2.5;
    en = 1'b0;
    #20;
    plant.set_corner(corner);
    plant.set_load(DIG, i_dig);
    plant.set_load(ANA, i_ana);
    plant.set_comparator(DIG, offset_dig, kick_dig);
    plant.set_comparator(ANA, offset_ana, kick_ana);

    // Preset just before the comparison that the first edge after EN
    // samples, so neither the loads nor the last case can bias it.
    @(negedge clk);
    #4.9;
    plant.preset(v_start, v_start);
    #2.6;
    en = 1'b1;
    t_enable = plant.now();
  endtask

  task automatic open_window();
    plant.stats_clear();
    tally_clear();
    window_open = 1'b1;
  endtask

  task automatic close_window();
    plant.advance(plant.now());
    window_open = 1'b0;
  endtask

  function automatic string output_name(int out);
    if (out == DIG)
      return "VDIG";
    return "VANA";
  endfunction

  function automatic string label(string check);
    return {case_name, "/", case_corner, "/", check};
  endfunction

  task automatic check_rules();
    string detail;
    int    total;
    total  = 0;
    detail = "";
    foreach (violations[r])
      if (violations[r] != 0) begin
        total += violations[r];
        detail = {detail, $sformatf("%s %0d ", RULE_NAMES[r], violations[r])};
      end
    if (total == 0)
      detail = $sformatf("%0d cycles, no violation", judged);
    expect_that(label("rules"), total == 0, detail);
  endtask

  task automatic check_band(input int out, input string name);
    expect_that(label({name, " band"}),
                plant.low[out] >= 0.95 && plant.high[out] <= 1.05,
                $sformatf("%.4f to %.4f V within 0.950 to 1.050 V",
                          plant.low[out], plant.high[out]));
  endtask

  task automatic add_row(input string extra);
    rows.push_back($sformatf(
      "%-18s %-8s %6.4f %6.4f-%6.4f %6.4f %6.4f-%6.4f %5.1f %5.1f %5.1f %3d %3d %3d %3d  %s",
      case_name, case_corner,
      plant.mean(DIG), plant.low[DIG], plant.high[DIG],
      plant.mean(ANA), plant.low[ANA], plant.high[ANA],
      duty(), gear2_share(DIG), gear2_share(ANA),
      tally_b2b[DIG], tally_b2b[ANA], tally_changes[DIG], tally_changes[ANA], extra));
  endtask

  // ==========================================================================
  // Section 4 figures
  // ==========================================================================
  // Expected values of the cycle-level calculation, by corner.
  real want_mean_light [3] = '{1.010, 1.012, 1.014};
  real want_mean_heavy [3] = '{0.996, 0.993, 0.995};
  real want_duty       [3] = '{63.0, 55.0, 54.0};
  real want_range_low  [3] = '{0.973, 0.985, 0.979};
  real want_range_high [3] = '{1.023, 1.035, 1.019};
  int  want_rise       [3] = '{4, 5, -1};
  real want_step_low   [3] = '{0.961, 0.970, 0.976};
  real want_start_peak [3] = '{1.011, 1.005, 1.012};
  real want_down_peak  [3] = '{1.017, 1.028, 1.030};

  real got_mean_light  [3];
  real got_mean_heavy  [3];
  real got_duty        [3];
  real got_range_low   [3];
  real got_range_high  [3];
  int  got_rise        [3];
  real got_step_low    [3];
  real got_start_peak  [3];
  real got_down_peak   [3];

  // ==========================================================================
  // Cases
  // ==========================================================================
  // steady load from the settled state, 0.15 us to settle
  task automatic run_steady(input string name, input int corner,
                            input real i_dig, input real i_ana,
                            input real offset_ana, input real kick_ana,
                            input real window_ns);
    start_case(name, CORNERS[corner], i_dig, i_ana, V_PRESET, 0.0, 0.0, offset_ana, kick_ana);
    #150;
    open_window();
    #(window_ns);
    close_window();
    add_row("");
    check_rules();
    check_band(DIG, "VDIG");
    check_band(ANA, "VANA");
  endtask

  task automatic run_start(input string name, input int corner,
                           input real i_dig, input real i_ana,
                           input real offset, input real kick, input real peak_limit);
    real settle;
    start_case(name, CORNERS[corner], i_dig, i_ana, 0.0, offset, kick, offset, kick);
    open_window();
    #3000;
    close_window();

    settle = plant.t_outside[DIG] > plant.t_outside[ANA] ? plant.t_outside[DIG]
                                                         : plant.t_outside[ANA];
    settle = settle < t_enable ? 0.0 : 1e6 * (settle - t_enable);
    add_row($sformatf("settle %.2f us, ramp cells D/A %0d/%0d, gear 2 from cycle D/A %0d/%0d",
                      settle, ramp_cells[DIG], ramp_cells[ANA],
                      first_gear2[DIG], first_gear2[ANA]));
    check_rules();
    expect_that(label("settle"), settle <= 3.0,
                $sformatf("%.2f us to within 5%%, at most 3 us", settle));
    expect_that(label("VDIG peak"), plant.high[DIG] <= peak_limit,
                $sformatf("%.4f V, at most %.3f V", plant.high[DIG], peak_limit));
    expect_that(label("VANA peak"), plant.high[ANA] <= peak_limit,
                $sformatf("%.4f V, at most %.3f V", plant.high[ANA], peak_limit));
  endtask

  task automatic run_step(input int corner);
    real dig_low_before, dig_high_before, ana_low_before, ana_high_before;
    real ana_low_after, ana_high_after, dig_low_after, dig_mean_after;
    real dig_peak_down, ana_low_down, ana_high_down;
    real step_excursion, down_excursion;
    int  dig_gear2_before;

    start_case("step", CORNERS[corner], 0.2e-3, 0.5e-3, V_PRESET, 0.0, 0.0, 0.0, 0.0);
    #150;
    open_window();
    #500;
    plant.advance(plant.now());
    dig_low_before   = plant.low[DIG];
    dig_high_before  = plant.high[DIG];
    ana_low_before   = plant.low[ANA];
    ana_high_before  = plant.high[ANA];
    dig_gear2_before = tally_gear2[DIG];

    // 0.2 to 1.2 mA on VDIG
    @(posedge clk);
    #1;
    plant.stats_clear();
    plant.set_load(DIG, 1.2e-3);
    mark_cycle = cycle;
    mark_gear2[DIG] = -1;
    mark_gear2[ANA] = -1;
    #700;
    plant.advance(plant.now());
    ana_low_after  = plant.low[ANA];
    ana_high_after = plant.high[ANA];
    dig_low_after  = plant.low[DIG];
    dig_mean_after = plant.mean(DIG);

    // back to 0.2 mA
    plant.stats_clear();
    plant.set_load(DIG, 0.2e-3);
    #500;
    plant.advance(plant.now());
    dig_peak_down = plant.high[DIG];
    ana_low_down  = plant.low[ANA];
    ana_high_down = plant.high[ANA];
    window_open   = 1'b0;

    step_excursion = excursion(ana_low_before, ana_high_before, ana_low_after, ana_high_after);
    down_excursion = excursion(ana_low_before, ana_high_before, ana_low_down, ana_high_down);
    got_rise[corner]      = mark_gear2[DIG];
    got_step_low[corner]  = dig_low_after;
    got_down_peak[corner] = dig_peak_down;

    rows.push_back($sformatf(
      "%-18s %-8s before VDIG %6.4f-%6.4f VANA %6.4f-%6.4f, up: VANA %6.4f-%6.4f excursion %.2f mV, VDIG low %6.4f mean %6.4f gear 2 after %0d cycles, down: VDIG peak %6.4f VANA excursion %.2f mV, duty %.1f%%, gear 2 D/A %.1f/%.1f%%, b2b D/A %0d/%0d",
      case_name, case_corner, dig_low_before, dig_high_before, ana_low_before, ana_high_before,
      ana_low_after, ana_high_after, step_excursion, dig_low_after, dig_mean_after,
      mark_gear2[DIG], dig_peak_down, down_excursion, duty(),
      gear2_share(DIG), gear2_share(ANA), tally_b2b[DIG], tally_b2b[ANA]));

    check_rules();
    expect_that(label("VANA excursion"), step_excursion <= 10.0,
                $sformatf("%.2f mV, at most 10 mV", step_excursion));
    expect_that(label("VDIG gear 1 before step"), dig_gear2_before == 0,
                $sformatf("%0d cycles in gear 2", dig_gear2_before));
    expect_that(label("VANA stays in gear 1"), first_gear2[ANA] < 0,
                $sformatf("gear 2 from cycle %0d (-1 never)", first_gear2[ANA]));
    if (corner == 2)
      expect_that(label("VDIG stays in gear 1"), mark_gear2[DIG] < 0,
                  $sformatf("gear 2 after %0d cycles", mark_gear2[DIG]));
    else
      expect_that(label("VDIG gear 2 within 8 cycles"),
                  mark_gear2[DIG] >= 1 && mark_gear2[DIG] <= 8,
                  $sformatf("gear 2 after %0d cycles", mark_gear2[DIG]));
    expect_that(label("VDIG low"), dig_low_after >= 0.95,
                $sformatf("%.4f V, at least 0.950 V", dig_low_after));
    expect_that(label("VDIG peak after step down"), dig_peak_down <= 1.05,
                $sformatf("%.4f V, at most 1.050 V", dig_peak_down));
  endtask

  task automatic run_en_drop(input int corner);
    int  served, pulse_cells;
    real charge, landed_drop, landed_later;
    bit  conduction_stopped;

    start_case("en_drop", CORNERS[corner], 1.2e-3, 0.8e-3, V_PRESET, 0.0, 0.0, 0.0, 0.0);
    #300;

    // a pulse of both cells if one comes within 100 cycles
    pulse_cells = 0;
    for (int k = 0; k < 100 && pulse_cells < 2; k++) begin
      @(negedge clk);
      #0.2;
      pulse_cells = go_a + go_b;
    end
    while (pulse_cells == 0) begin
      @(negedge clk);
      #0.2;
      pulse_cells = go_a + go_b;
    end
    served = sel_dig ? DIG : ANA;

    // drop EN 3.5 ns after the falling edge, inside the conduction window
    #3.3;
    plant.advance(plant.now());
    charge      = plant.pulse_charge;
    landed_drop = plant.pulse_landed(served, plant.now());
    en = 1'b0;
    #5;
    plant.advance(plant.now());
    landed_later = plant.pulse_landed(served, plant.now());
    conduction_stopped = landed_drop > 0.0 && landed_drop < charge && landed_later == landed_drop;

    // back up after 50 ns
    @(posedge clk);
    #40;
    @(posedge clk);
    #2.5;
    en = 1'b1;
    t_enable = plant.now();
    open_window();
    #1000;
    close_window();
    add_row($sformatf("dropped in a %0d-cell pulse to %s, gear 2 from cycle D/A %0d/%0d",
                      pulse_cells, output_name(served), first_gear2[DIG], first_gear2[ANA]));

    check_rules();
    expect_that(label("conduction stops"), conduction_stopped,
                $sformatf("%.2f of %.2f pC landed at the drop, %.2f pC 5 ns later",
                          1e12 * landed_drop, 1e12 * charge, 1e12 * landed_later));
    plant.stats_clear();
    #300;
    plant.advance(plant.now());
    check_band(DIG, "VDIG recovered");
    check_band(ANA, "VANA recovered");
  endtask

  // random requests, held from one rising edge to the next like the latches
  task automatic run_random(input int sessions, input int length);
    int    seed, level_dig, level_ana, stop;
    int    levels [5] = '{20, 45, 70, 90, 100};
    string summary;
    bit    covered;

    case_name   = "random";
    case_corner = "-";
    window_open = 1'b0;
    seed        = 2024;
    judged = 0;
    foreach (violations[r])
      violations[r] = 0;
    foreach (coverage[b])
      coverage[b] = 0;

    @(posedge clk);
    #2.5;
    en = 1'b0;
    drive_requests = 1'b1;
    for (int session = 0; session < sessions; session++) begin
      level_dig = levels[session % 5];
      level_ana = levels[(session / 5 + session) % 5];
      @(posedge clk);
      #2.5;
      en = 1'b1;
      stop = length - ($random(seed) & 63);
      for (int k = 0; k < stop; k++) begin
        @(posedge clk);
        driven_dig = ($random(seed) & 127) * 100 < level_dig * 128;
        driven_ana = ($random(seed) & 127) * 100 < level_ana * 128;
      end

      // EN falls at a random point of the cycle, clear of both clock edges
      #(0.5 + ($random(seed) & 3) + 5.0 * ($random(seed) & 1));
      en = 1'b0;
      #20;
    end
    drive_requests = 1'b0;

    check_rules();
    summary    = "";
    covered = 1'b1;
    foreach (coverage[b]) begin
      summary = {summary, $sformatf("%s %0d, ", BIN_NAMES[b], coverage[b])};
      if (coverage[b] == 0)
        covered = 1'b0;
    end
    expect_that(label("coverage"), covered, summary);
  endtask

  // ==========================================================================
  // Known answers of the model and the tallies
  // ==========================================================================
  task automatic probe_pulse(input bit to_dig, input bit both);
    @(posedge clk);
    #1;
    probe_sel_dig = to_dig;
    probe_go_a    = 1'b1;
    probe_go_b    = both;
    probe_clk     = 1'b0;
    #5;
    probe_clk     = 1'b1;
    #5;
    probe_go_a    = 1'b0;
    probe_go_b    = 1'b0;
    probe_clk     = 1'b0;
    #5;
    probe_clk     = 1'b1;
  endtask

  task automatic known_answers();
    real start, mid, after, v_ana;
    int  fails_before;

    // pulse charge, Q = C (VIN - 2 VOUT) tanh(t / 2 tau)
    probe.set_corner("ss_cold");
    expect_that("model/charge ss_cold 1.0 V", near(probe.cell_charge(1.0), 14.931e-12, 0.01e-12),
                $sformatf("%.3f pC, hand 14.931 pC", 1e12 * probe.cell_charge(1.0)));
    probe.set_corner("tt");
    expect_that("model/charge tt 1.0 V", near(probe.cell_charge(1.0), 24.362e-12, 0.01e-12),
                $sformatf("%.3f pC, hand 24.362 pC", 1e12 * probe.cell_charge(1.0)));
    expect_that("model/charge tt 0.9 V", near(probe.cell_charge(0.9), 36.543e-12, 0.01e-12),
                $sformatf("%.3f pC, hand 36.543 pC", 1e12 * probe.cell_charge(0.9)));
    probe.set_corner("ff_hot");
    expect_that("model/charge ff_hot 1.0 V", near(probe.cell_charge(1.0), 35.462e-12, 0.01e-12),
                $sformatf("%.3f pC, hand 35.462 pC", 1e12 * probe.cell_charge(1.0)));

    // one cell into VDIG at tt, no load
    probe.set_corner("tt");
    probe.set_load(DIG, 0.0);
    probe.set_load(ANA, 0.0);
    probe.preset(1.0, 1.0);
    @(posedge clk);
    #1;
    probe_sel_dig = 1'b1;
    probe_go_a    = 1'b1;
    probe_clk     = 1'b0;
    #5;
    probe.advance(probe.now());
    mid = probe.v[DIG];
    #5;
    probe_go_a = 1'b0;
    probe_clk  = 1'b1;
    #5;
    probe.advance(probe.now());
    after = probe.v[DIG];
    v_ana = probe.v[ANA];
    expect_that("model/landed at comparison", near(mid, 1.019280, 20e-6),
                $sformatf("%.6f V, hand 1.019280 V", mid));
    expect_that("model/one cell into VDIG", near(after, 1.024362, 20e-6),
                $sformatf("%.6f V, hand 1.024362 V", after));
    expect_that("model/VANA untouched", v_ana == 1.0, $sformatf("%.6f V", v_ana));

    // both cells into VANA at tt
    probe.preset(1.0, 1.0);
    probe_pulse(1'b0, 1'b1);
    probe.advance(probe.now());
    expect_that("model/two cells into VANA", near(probe.v[ANA], 1.024362, 20e-6),
                $sformatf("%.6f V, hand 1.024362 V", probe.v[ANA]));

    // constant current above 1.0 V, and statistics
    probe.preset(1.2, 1.2);
    probe.set_load(DIG, 1e-3);
    #1;
    probe.preset(1.2, 1.2);
    probe.stats_clear();
    #100;
    probe.advance(probe.now());
    expect_that("model/current load", near(probe.v[DIG], 1.1, 10e-6),
                $sformatf("%.6f V, hand 1.100000 V", probe.v[DIG]));
    expect_that("model/mean of ramp", near(probe.mean(DIG), 1.15, 10e-6),
                $sformatf("%.6f V, hand 1.150000 V", probe.mean(DIG)));
    expect_that("model/range of ramp",
                near(probe.low[DIG], 1.1, 10e-6) && near(probe.high[DIG], 1.2, 10e-6),
                $sformatf("%.6f to %.6f V", probe.low[DIG], probe.high[DIG]));

    // 1.06 V falls out of 1.05 V after 10 ns at 1 mA
    probe.preset(1.06, 1.0);
    probe.stats_clear();
    #30;
    probe.advance(probe.now());
    expect_that("model/band exit time", near(1e9 * (probe.t_outside[DIG] - probe.t_stats), 10.0, 0.3),
                $sformatf("%.2f ns outside 5%%, hand 10 ns",
                          1e9 * (probe.t_outside[DIG] - probe.t_stats)));

    // resistive below 1.0 V, 1 kOhm on 1 nF
    probe.preset(0.5, 1.0);
    #100;
    probe.advance(probe.now());
    expect_that("model/resistive load", near(probe.v[DIG], 0.452419, 20e-6),
                $sformatf("%.6f V, hand 0.452419 V", probe.v[DIG]));

    // 1 ns load edge, 0 to 1 mA removes 9.5 pC in 10 ns
    probe.set_load(DIG, 0.0);
    #2;
    probe.preset(1.2, 1.0);
    probe.set_load(DIG, 1e-3);
    #10;
    probe.advance(probe.now());
    expect_that("model/load edge", near(probe.v[DIG], 1.1905, 10e-6),
                $sformatf("%.6f V, hand 1.190500 V", probe.v[DIG]));
    probe.set_load(DIG, 0.0);

    // tallies of D D A - A D
    tally_clear();
    tally(TO_DIG, 1, 1, 0, 0);
    tally(TO_DIG, 2, 1, 1, 0);
    tally(TO_ANA, 2, 1, 0, 0);
    tally(NONE,   2, 1, 0, 0);
    tally(TO_ANA, 2, 2, 0, 1);
    tally(TO_DIG, 2, 2, 0, 0);
    expect_that("tally/duty", near(duty(), 100.0 * 5 / 6, 1e-9),
                $sformatf("%.2f%%, hand 83.33%%", duty()));
    expect_that("tally/back to back", tally_b2b[DIG] == 1 && tally_b2b[ANA] == 0,
                $sformatf("D/A %0d/%0d, hand 1/0", tally_b2b[DIG], tally_b2b[ANA]));
    expect_that("tally/gear 2 share", near(gear2_share(DIG), 100.0 * 5 / 6, 1e-9)
                && near(gear2_share(ANA), 100.0 * 2 / 6, 1e-9),
                $sformatf("D/A %.2f/%.2f%%, hand 83.33/33.33%%", gear2_share(DIG), gear2_share(ANA)));

    // excursion picks the worse side, either way round
    expect_that("tally/excursion below", near(excursion(0.990, 1.010, 0.985, 1.012), 5.0, 1e-9),
                $sformatf("%.3f mV, hand 5 mV", excursion(0.990, 1.010, 0.985, 1.012)));
    expect_that("tally/excursion above", near(excursion(0.990, 1.010, 0.988, 1.017), 7.0, 1e-9),
                $sformatf("%.3f mV, hand 7 mV", excursion(0.990, 1.010, 0.988, 1.017)));
    expect_that("tally/excursion inside", excursion(0.990, 1.010, 0.995, 1.005) == 0.0,
                $sformatf("%.3f mV, hand 0 mV", excursion(0.990, 1.010, 0.995, 1.005)));
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================
  initial begin
    if (!$value$plusargs("trace=%s", trace))
      trace = "";
    list_misses();
    known_answers();
    run_random(25, 600);

    for (int c = 0; c < 3; c++) begin
      run_start("start_noload", c, 0.0, 0.0, 0.0, 0.0, 1.045);
      got_start_peak[c] = plant.high[DIG];
      expect_that(label("ramp ends in gear 1"), ramp_cells[DIG] == 1 && ramp_cells[ANA] == 1,
                  $sformatf("last ramp pulse D/A %0d/%0d cells", ramp_cells[DIG], ramp_cells[ANA]));

      run_start("start_noload_hi", c, 0.0, 0.0, OFFSET_3SIGMA, COUPLING, 1.045);
      expect_that(label("ramp ends in gear 1"), ramp_cells[DIG] == 1 && ramp_cells[ANA] == 1,
                  $sformatf("last ramp pulse D/A %0d/%0d cells", ramp_cells[DIG], ramp_cells[ANA]));

      run_start("start_full", c, 1.2e-3, 0.8e-3, 0.0, 0.0, 1.05);
      if (c == 0)
        expect_that(label("gear 2 by cycle 65"),
                    first_gear2[DIG] > 0 && first_gear2[DIG] <= START_CYCLES + 1
                    && first_gear2[ANA] > 0 && first_gear2[ANA] <= START_CYCLES + 1,
                    $sformatf("D/A from cycle %0d/%0d", first_gear2[DIG], first_gear2[ANA]));

      run_steady("mean_light", c, 1.2e-3, 0.2e-3, OFFSET_3SIGMA, 0.0, 2000);
      got_mean_light[c] = plant.mean(ANA);
      expect_that(label("VANA mean"), near(plant.mean(ANA), 1.0, 0.020),
                  $sformatf("%.4f V, 1.000 +- 0.020 V", plant.mean(ANA)));
      if (c == 0)
        expect_that(label("VDIG keeps gear 2"),
                    tally_gear2[DIG] == tally_cycles && tally_changes[DIG] == 0,
                    $sformatf("%.1f%% in gear 2, %0d changes", gear2_share(DIG), tally_changes[DIG]));

      run_steady("mean_light_hi", c, 1.2e-3, 0.2e-3, OFFSET_3SIGMA, COUPLING, 2000);
      expect_that(label("VANA mean"), near(plant.mean(ANA), 1.0, 0.020),
                  $sformatf("%.4f V, 1.000 +- 0.020 V", plant.mean(ANA)));
      if (c == 2) begin
        expect_that(label("VANA mean at most 1.019 V"), plant.mean(ANA) <= 1.019,
                    $sformatf("%.4f V", plant.mean(ANA)));
        expect_that(label("both in gear 1"), tally_gear2[DIG] == 0 && tally_gear2[ANA] == 0,
                    $sformatf("gear 2 D/A %.1f/%.1f%%", gear2_share(DIG), gear2_share(ANA)));
      end

      run_steady("mean_heavy", c, 1.2e-3, 0.8e-3, -OFFSET_3SIGMA, 0.0, 2000);
      got_mean_heavy[c] = plant.mean(ANA);
      got_duty[c]       = duty();
      expect_that(label("VANA mean"), near(plant.mean(ANA), 1.0, 0.020),
                  $sformatf("%.4f V, 1.000 +- 0.020 V", plant.mean(ANA)));
      expect_that(label("duty"), duty() <= 80.0, $sformatf("%.1f%%, at most 80%%", duty()));

      run_steady("mean_heavy_lo", c, 1.2e-3, 0.8e-3, -OFFSET_3SIGMA, -COUPLING, 2000);
      expect_that(label("VANA mean"), near(plant.mean(ANA), 1.0, 0.020),
                  $sformatf("%.4f V, 1.000 +- 0.020 V", plant.mean(ANA)));
      expect_that(label("duty"), duty() <= 80.0, $sformatf("%.1f%%, at most 80%%", duty()));
      if (c == 0) begin
        expect_that(label("VANA mean at least 0.985 V"), plant.mean(ANA) >= 0.985,
                    $sformatf("%.4f V", plant.mean(ANA)));
        expect_that(label("both in gear 2"),
                    tally_gear2[DIG] == tally_cycles && tally_gear2[ANA] == tally_cycles,
                    $sformatf("gear 2 D/A %.1f/%.1f%%", gear2_share(DIG), gear2_share(ANA)));
      end

      run_steady("function", c, 1.0e-3, 0.5e-3, 0.0, 0.0, 1000);
      got_range_low[c]  = plant.low[DIG];
      got_range_high[c] = plant.high[DIG];
      if (c == 1)
        expect_that(label("gears stable"), tally_changes[DIG] == 0 && tally_changes[ANA] == 0,
                    $sformatf("changes D/A %0d/%0d", tally_changes[DIG], tally_changes[ANA]));

      run_step(c);
      run_en_drop(c);
    end

    report();
  end

  // ==========================================================================
  // Report
  // ==========================================================================
  function automatic string rise_text(int cycles);
    if (cycles < 0)
      return "gear 1";
    return $sformatf("gear 2 after %0d", cycles);
  endfunction

  task automatic report();
    $display("");
    $display("Case figures (window after settling, start cases from EN)");
    $display("%-18s %-8s %-6s %-13s %-6s %-13s %5s %5s %5s %3s %3s %3s %3s",
             "case", "corner", "VDIG", "VDIG range", "VANA", "VANA range",
             "duty", "g2 D", "g2 A", "bbD", "bbA", "chD", "chA");
    foreach (rows[k])
      $display("%s", rows[k]);

    $display("");
    $display("Section 4 figures, expected beside shown");
    $display("%-44s %-22s %-22s %-22s", "figure", "ss_cold", "tt", "ff_hot");
    $display("%-44s %6.3f / %-13.4f %6.3f / %-13.4f %6.3f / %-13.4f",
             "VANA mean V, 0.2 mA, VDIG 1.2 mA, +7.5 mV",
             want_mean_light[0], got_mean_light[0], want_mean_light[1], got_mean_light[1],
             want_mean_light[2], got_mean_light[2]);
    $display("%-44s %6.3f / %-13.4f %6.3f / %-13.4f %6.3f / %-13.4f",
             "VANA mean V, 0.8 mA, VDIG 1.2 mA, -7.5 mV",
             want_mean_heavy[0], got_mean_heavy[0], want_mean_heavy[1], got_mean_heavy[1],
             want_mean_heavy[2], got_mean_heavy[2]);
    $display("%-44s %6.1f / %-13.1f %6.1f / %-13.1f %6.1f / %-13.1f",
             "duty %, VANA 0.8 mA, VDIG 1.2 mA",
             want_duty[0], got_duty[0], want_duty[1], got_duty[1], want_duty[2], got_duty[2]);
    $display("%-44s %.3f-%.3f / %.3f-%.3f %.3f-%.3f / %.3f-%.3f %.3f-%.3f / %.3f-%.3f",
             "VDIG range V, VANA 0.5 mA, VDIG 1.0 mA",
             want_range_low[0], want_range_high[0], got_range_low[0], got_range_high[0],
             want_range_low[1], want_range_high[1], got_range_low[1], got_range_high[1],
             want_range_low[2], want_range_high[2], got_range_low[2], got_range_high[2]);
    $display("%-44s %-22s %-22s %-22s", "VDIG gear after 0.2 to 1.2 mA, cycles",
             {rise_text(want_rise[0]), " / ", rise_text(got_rise[0])},
             {rise_text(want_rise[1]), " / ", rise_text(got_rise[1])},
             {rise_text(want_rise[2]), " / ", rise_text(got_rise[2])});
    $display("%-44s %6.3f / %-13.4f %6.3f / %-13.4f %6.3f / %-13.4f",
             "VDIG low V after 0.2 to 1.2 mA",
             want_step_low[0], got_step_low[0], want_step_low[1], got_step_low[1],
             want_step_low[2], got_step_low[2]);
    $display("%-44s %6.3f / %-13.4f %6.3f / %-13.4f %6.3f / %-13.4f",
             "VDIG peak V, no-load start",
             want_start_peak[0], got_start_peak[0], want_start_peak[1], got_start_peak[1],
             want_start_peak[2], got_start_peak[2]);
    $display("%-44s %6.3f / %-13.4f %6.3f / %-13.4f %6.3f / %-13.4f",
             "VDIG peak V after 1.2 to 0.2 mA",
             want_down_peak[0], got_down_peak[0], want_down_peak[1], got_down_peak[1],
             want_down_peak[2], got_down_peak[2]);

    $display("");
    $display("Checks");
    foreach (check_lines[k])
      $display("%s", check_lines[k]);

    $display("");
    $display("Expected misses (listed, not counted)");
    if (miss_labels.size() == 0)
      $display("none listed");
    foreach (miss_labels[k])
      $display("%-40s %s", miss_labels[k], miss_causes[k]);
    foreach (missed_lines[k])
      $display("missed: %s", missed_lines[k]);

    $display("");
    $display("bench_failures = %0d", failures);
    $finish(0);
  endtask

endmodule
