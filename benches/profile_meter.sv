// ============================================================================
// profile_meter.sv   Output extremes and VANA's excursion over a profile
// ============================================================================

`timescale 1ns / 1ps

module profile_meter;

  localparam real EMPTY = 10.0;

  real dig_low, dig_high, t_dig_low, t_dig_high;
  real ana_low, ana_high;
  real band_low, band_high;
  real worst_excursion;

  task automatic clear();
    dig_low         = EMPTY;
    dig_high        = -EMPTY;
    t_dig_low       = -1.0;
    t_dig_high      = -1.0;
    ana_low         = EMPTY;
    ana_high        = -EMPTY;
    band_low        = EMPTY;
    band_high       = -EMPTY;
    worst_excursion = 0.0;
  endtask

  // distance outside [low, high], zero inside
  function automatic real beyond(real volts, real low, real high);
    if (volts > high)
      return volts - high;
    if (volts < low)
      return low - volts;
    return 0.0;
  endfunction

  // One sample a cycle. VANA's band is taken in the span before a VDIG
  // burst, its excursion beyond that band in the span after the burst
  // starts, and the band is dropped for the rest of the burst.
  task automatic sample(input real t, input real v_dig, input real v_ana,
                        input bit before_burst, input bit burst_start, input bit in_burst);
    if (v_dig < dig_low)  begin dig_low  = v_dig; t_dig_low  = t; end
    if (v_dig > dig_high) begin dig_high = v_dig; t_dig_high = t; end
    if (v_ana < ana_low)  ana_low  = v_ana;
    if (v_ana > ana_high) ana_high = v_ana;

    if (before_burst) begin
      if (v_ana < band_low)  band_low  = v_ana;
      if (v_ana > band_high) band_high = v_ana;
    end else if (burst_start) begin
      if (band_high >= band_low && beyond(v_ana, band_low, band_high) > worst_excursion)
        worst_excursion = beyond(v_ana, band_low, band_high);
    end else if (in_burst) begin
      band_low  = EMPTY;
      band_high = -EMPTY;
    end
  endtask

  initial clear();

endmodule
