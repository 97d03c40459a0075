// ============================================================================
// scsido_model.sv   Cycle-level real-number model of the converter
// ============================================================================

`timescale 1ns / 1ps

module scsido_model (
  input  logic clk,
  input  logic en,
  input  logic go_a,
  input  logic go_b,
  input  logic sel_dig,
  output logic req_dig,
  output logic req_ana
);

  // --------------------------------------------------------------- constants
  localparam int  DIG          = 0;
  localparam int  ANA          = 1;

  localparam real PERIOD       = 10e-9;
  localparam real C_FLY        = 105e-12;
  localparam real C_DIG        = 1e-9;
  localparam real C_ANA        = 2e-9;
  localparam real V_REF        = 1.0;
  localparam real V_LOAD       = 1.0;
  localparam real LOAD_EDGE    = 1e-9;
  localparam real STEP         = 0.25e-9;
  localparam real COUPLING_MAX = 3e-3;
  localparam real SETTLE_BAND  = 0.05;
  localparam real EDGE_MARGIN  = 0.1e-9;

  // --------------------------------------------------------------- corner
  real   v_in;
  real   cap_scale;
  real   r_loop;
  real   drive_delay;
  real   measured_charge;
  real   t_cond;
  real   tau;
  real   c_out [2];

  // --------------------------------------------------------------- state
  real v         [2];
  real load_from [2];
  real load_to   [2];
  real load_edge [2];
  real offset    [2];
  real coupling  [2];
  real t_now;

  // pulse in flight
  int  pulse_output;
  real pulse_charge;
  real pulse_start;
  real pulse_stop;

  // energy terms, from block runs
  real cell_energy;
  real logic_energy;
  real quiescent_power;

  // statistics since stats_clear
  real t_stats;
  real area      [2];
  real low       [2];
  real high      [2];
  real t_outside [2];
  real energy_out;
  real energy_ideal;
  real energy_switching;
  int  cell_pulses;

  // --------------------------------------------------------------- equations
  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  function automatic real cell_charge(real v_out);
    return C_FLY * cap_scale * (v_in - 2.0 * v_out) * $tanh(t_cond / (2.0 * tau));
  endfunction

  // share of a pulse landed after t of conduction
  function automatic real landed(real t);
    if (t <= 0.0)
      return 0.0;
    if (t >= t_cond)
      return 1.0;
    return (1.0 - $exp(-t / tau)) / (1.0 - $exp(-t_cond / tau));
  endfunction

  function automatic real named_load(int out, real t);
    real ramp;
    ramp = (t - load_edge[out]) / LOAD_EDGE;
    ramp = ramp < 0.0 ? 0.0 : (ramp > 1.0 ? 1.0 : ramp);
    return load_from[out] + (load_to[out] - load_from[out]) * ramp;
  endfunction

  function automatic real load_current(int out, real volts, real t);
    if (volts >= V_LOAD)
      return named_load(out, t);
    return named_load(out, t) * (volts > 0.0 ? volts : 0.0) / V_LOAD;
  endfunction

  function automatic real pulse_landed(int out, real t);
    if (out != pulse_output)
      return 0.0;
    return pulse_charge * landed((t < pulse_stop ? t : pulse_stop) - pulse_start);
  endfunction

  // --------------------------------------------------------------- time step
  // The pulse charge is exact over each step, and the load is taken at the
  // step's midpoint with the voltage at its start.
  task automatic advance(input real t_to);
    int  steps;
    real dt, t, charge, v_next;

    if (t_to <= t_now)
      return;
    steps = $rtoi((t_to - t_now) / STEP) + 1;
    dt    = (t_to - t_now) / steps;

    for (int k = 0; k < steps; k++) begin
      t = t_now + k * dt;
      for (int out = DIG; out <= ANA; out++) begin
        charge = pulse_landed(out, t + dt) - pulse_landed(out, t)
               - load_current(out, v[out], t + 0.5 * dt) * dt;
        v_next = v[out] + charge / c_out[out];
        energy_out += (pulse_landed(out, t + dt) - pulse_landed(out, t)) * 0.5 * (v[out] + v_next);

        area[out] += 0.5 * (v[out] + v_next) * dt;
        if (v_next < low[out])  low[out]  = v_next;
        if (v_next > high[out]) high[out] = v_next;
        if (v_next < V_REF - SETTLE_BAND || v_next > V_REF + SETTLE_BAND)
          t_outside[out] = t + dt;
        v[out] = v_next;
      end
    end
    t_now = t_to;
  endtask

  // --------------------------------------------------------------- comparators
  always @(posedge clk) begin
    advance(now());
    req_dig <= v[DIG] < V_REF + offset[DIG] + coupling[DIG];
    req_ana <= v[ANA] < V_REF + offset[ANA] + coupling[ANA];
  end

  // --------------------------------------------------------------- pulses
  // Conduction starts one drive delay after the falling edge.
  always @(negedge clk) begin
    #(drive_delay * 1e9);
    advance(now());
    pulse_charge = 0.0;
    pulse_stop   = t_now;
    if (go_a || go_b) begin
      pulse_output = sel_dig ? DIG : ANA;
      pulse_charge = (int'(go_a) + int'(go_b)) * cell_charge(v[pulse_output]);
      pulse_start  = t_now;
      pulse_stop   = t_now + t_cond;

      // An ideal 2:1 cell draws half its output charge from VIN.
      cell_pulses      += int'(go_a) + int'(go_b);
      energy_ideal     += 0.5 * v_in * pulse_charge;
      energy_switching += (int'(go_a) + int'(go_b)) * (cell_energy + logic_energy);
    end
  end

  // EN low opens every switch at once, and the unlanded charge stays behind.
  always @(negedge en) begin
    advance(now());
    if (pulse_stop > t_now)
      pulse_stop = t_now;
  end

  // --------------------------------------------------------------- setup
  task automatic set_corner(input string name);
    // Charge of one cell into VDIG held at 1.0 V at one pulse a cycle, from
    // the cell_charge row of signoff/power_core.toml on the extracted core,
    // with the loop resistance and drive delay of the loop and gate_drive
    // block testbenches.
    if (name == "ss_cold")
      begin v_in = 2.3; cap_scale = 0.9; r_loop = 44.2; drive_delay = 2.35e-9; measured_charge = 19.92e-12; end
    else if (name == "ss_hot")
      begin v_in = 2.3; cap_scale = 0.9; r_loop = 58.6; drive_delay = 2.72e-9; measured_charge = 15.82e-12; end
    else if (name == "tt")
      begin v_in = 2.4; cap_scale = 1.0; r_loop = 36.2; drive_delay = 1.81e-9; measured_charge = 32.50e-12; end
    else if (name == "ff_hot")
      begin v_in = 2.5; cap_scale = 1.1; r_loop = 35.7; drive_delay = 1.59e-9; measured_charge = 44.59e-12; end
    else
      $fatal(1, "scsido_model: unknown corner %s", name);

    // The loop sets tau, and the conduction time is fitted to the charge.
    tau    = r_loop * C_FLY * cap_scale;
    t_cond = 2.0 * tau * $atanh(measured_charge / (C_FLY * cap_scale * (v_in - 2.0 * V_REF)));
    // The switches open after the next edge, so a pulse may conduct past
    // it, but not into the cell's next pulse.
    if (t_cond >= PERIOD)
      $fatal(1, "scsido_model: %s conducts into the next pulse", name);

    c_out[DIG] = C_DIG * cap_scale;
    c_out[ANA] = C_ANA * cap_scale;
  endtask

  // Block runs at the same corner give the charge of a cell pulse into
  // 1.0 V, its energy from VIN and VDD12 and the power that does not depend
  // on pulses. A pulse then conducts from the drive delay to the next edge,
  // and the loop's time constant is fitted to the charge.
  task automatic set_blocks(input real volts_in, input real charge, input real energy_vin,
                            input real energy_logic, input real quiescent);
    real most;

    v_in            = volts_in;
    measured_charge = charge;
    cell_energy     = energy_vin;
    logic_energy    = energy_logic;
    quiescent_power = quiescent;

    most = C_FLY * cap_scale * (v_in - 2.0 * V_REF);
    if (measured_charge <= 0.0 || measured_charge >= most)
      $fatal(1, "scsido_model: block charge %g C outside 0 to %g C", measured_charge, most);
    t_cond = PERIOD - drive_delay - EDGE_MARGIN;
    tau    = t_cond / (2.0 * $atanh(measured_charge / most));
  endtask

  task automatic preset(input real v_dig, input real v_ana);
    advance(now());
    v[DIG]       = v_dig;
    v[ANA]       = v_ana;
    pulse_charge = 0.0;
    pulse_stop   = t_now;
  endtask

  task automatic set_load(input int out, input real amps);
    advance(now());
    load_from[out] = named_load(out, t_now);
    load_to[out]   = amps;
    load_edge[out] = t_now;
  endtask

  task automatic set_comparator(input int out, input real volts, input real kick);
    if (kick > COUPLING_MAX || kick < -COUPLING_MAX)
      $fatal(1, "scsido_model: coupling %g V beyond %g V", kick, COUPLING_MAX);
    offset[out]   = volts;
    coupling[out] = kick;
  endtask

  // --------------------------------------------------------------- statistics
  task automatic stats_clear();
    advance(now());
    t_stats = t_now;
    for (int out = DIG; out <= ANA; out++) begin
      area[out]      = 0.0;
      low[out]       = v[out];
      high[out]      = v[out];
      t_outside[out] = v[out] < V_REF - SETTLE_BAND || v[out] > V_REF + SETTLE_BAND ? t_now : -1.0;
    end
    energy_out       = 0.0;
    energy_ideal     = 0.0;
    energy_switching = 0.0;
    cell_pulses      = 0;
  endtask

  function automatic real mean(int out);
    return area[out] / (t_now - t_stats);
  endfunction

  // Output energy over input energy since stats_clear. A pulse's input
  // energy is booked when it starts, so the window should hold many pulses.
  function automatic real efficiency();
    real spent;
    spent = energy_ideal + energy_switching + quiescent_power * (t_now - t_stats);
    if (spent <= 0.0)
      $fatal(1, "scsido_model: no input energy in the window");
    return energy_out / spent;
  endfunction

  // --------------------------------------------------------------- start
  initial begin
    t_now = 0.0;
    set_corner("tt");
    pulse_output = DIG;
    pulse_charge = 0.0;
    pulse_start  = 0.0;
    pulse_stop   = 0.0;
    req_dig      = 1'b0;
    req_ana      = 1'b0;
    cell_energy     = 0.0;
    logic_energy    = 0.0;
    quiescent_power = 0.0;
    for (int out = DIG; out <= ANA; out++) begin
      v[out]         = 0.0;
      load_from[out] = 0.0;
      load_to[out]   = 0.0;
      load_edge[out] = 0.0;
      offset[out]    = 0.0;
      coupling[out]  = 0.0;
    end
    stats_clear();
  end

endmodule
