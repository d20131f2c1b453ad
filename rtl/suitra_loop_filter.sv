// ------------------------------------------------------------------------
// suitra_loop_filter.sv  Bang-bang PI filter with band-normalised gains
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_loop_filter
  import suitra_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 bb,
  input  logic                 run,
  input  logic [2:0]           gear,
  input  logic [2:0]           first_gear,
  input  logic                 average,
  input  logic                 load,
  input  logic                 shift_enable,
  input  logic [5:0]           run_length,
  input  logic [4:0]           coarse,
  input  logic [8:0]           preset_fine,
  input  logic [7:0]           kp,
  input  logic [7:0]           ki,
  output logic [WORD_BITS-1:0] word
);

  // The integrator and the sums carry 28 fraction bits of a fine LSB.
  localparam int SCALE = 28;

  // Gain normalisation
  // C_sub(coarse) at mid fine in units of c_f is 680 + 240 coarse + 256, and
  // kp, ki are given per 1024 c_f, so K_P and K_I scale with C_sub and
  // K_P beta is the same in every band.
  logic [13:0] csub;
  logic [21:0] kp_scaled;
  logic [21:0] ki_scaled;

  assign csub      = 14'd936 + 14'd240 * coarse;
  assign kp_scaled = kp * csub;
  assign ki_scaled = ki * csub;

  // ----------------------------------------------------------------------
  // Gain shift
  // ----------------------------------------------------------------------

  // A run of equal decisions longer than the limit cycle makes means a
  // frequency step, so the first gear's gains act until bb reverses. The
  // integrator then overshoots by about the step, and the mean of its
  // values at the start and the end of the run is loaded instead.
  logic       bb_last;
  logic [5:0] run_count;
  logic [5:0] run_next;
  logic       shifted;
  logic       shifted_last;
  logic [2:0] active_gear;

  assign run_next    = (bb != bb_last) ? 6'd1 : (run_count == 6'd63) ? run_count
                                                                    : run_count + 6'd1;
  assign shifted     = shift_enable && run_length != 6'd0 && run_next >= run_length;
  assign active_gear = (shifted && first_gear > gear) ? first_gear : gear;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bb_last      <= 1'b0;
      run_count    <= 6'd0;
      shifted_last <= 1'b0;
    end else if (!run) begin
      bb_last      <= 1'b0;
      run_count    <= 6'd0;
      shifted_last <= 1'b0;
    end else begin
      bb_last      <= bb;
      run_count    <= run_next;
      shifted_last <= shifted;
    end
  end

  // ----------------------------------------------------------------------
  // Gears
  // ----------------------------------------------------------------------

  // kp_scaled is in units of 2^-22 LSB and ki_scaled of 2^-28 LSB. Gear g
  // multiplies K_P by 2^g and K_I by 4^g, which keeps the damping.
  logic signed [39:0] kp_step;
  logic signed [39:0] ki_step;

  assign kp_step = 40'(kp_scaled) <<< (6 + active_gear);
  assign ki_step = 40'(ki_scaled) <<< (2 * active_gear);

  // ----------------------------------------------------------------------
  // Integrator
  // ----------------------------------------------------------------------

  // At a gear change the integrator starts from its mean over the last
  // cycles of the previous gear rather than from a point of its limit
  // cycle, so the next gear's K_P can hold the frequency error left over.
  logic signed [39:0]             integral;
  logic signed [39+BOXCAR_BITS:0] boxcar_sum;
  logic signed [39:0]             boxcar_mean;
  logic signed [40:0]             shift_sum;
  logic signed [39:0]             shift_start;
  logic signed [39:0]             integral_base;

  assign boxcar_mean = 40'(boxcar_sum >>> BOXCAR_BITS);
  assign shift_sum   = 41'(shift_start) + 41'(integral);

  always_comb begin
    if (load)
      integral_base = boxcar_mean;
    else if (shifted_last && !shifted)
      integral_base = 40'(shift_sum >>> 1);
    else
      integral_base = integral;
  end

  // bb high means the DCO is late, so capacitance must go down
  logic signed [39:0] integral_sum;
  logic signed [39:0] integral_low;
  logic signed [39:0] integral_high;
  logic signed [39:0] integral_next;
  logic signed [39:0] total;
  logic signed [39:0] total_high;

  assign integral_sum  = bb ? integral_base - ki_step : integral_base + ki_step;
  assign integral_low  = -(40'(preset_fine) <<< SCALE);
  assign integral_high = (40'(10'd512 - preset_fine) <<< SCALE) - 40'sd1;
  assign total_high    = (40'sd512 <<< SCALE) - 40'sd1;

  // Integrator held within the fine range
  always_comb begin
    if (integral_sum < integral_low)
      integral_next = integral_low;
    else if (integral_sum > integral_high)
      integral_next = integral_high;
    else
      integral_next = integral_sum;
  end

  // Output word
  logic signed [39:0] total_raw;

  assign total_raw = (40'(preset_fine) <<< SCALE) + integral_next
                   + (bb ? -kp_step : kp_step);

  always_comb begin
    if (!run)
      total = 40'(preset_fine) <<< SCALE;
    else if (total_raw < 0)
      total = 40'sd0;
    else if (total_raw > total_high)
      total = total_high;
    else
      total = total_raw;
  end

  assign word = total[SCALE+8 : SCALE-FRACTION_BITS];

  // Integrator and boxcar, cleared while the filter is stopped
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral    <= 40'sd0;
      boxcar_sum  <= '0;
      shift_start <= 40'sd0;
    end else if (!run) begin
      integral    <= 40'sd0;
      boxcar_sum  <= '0;
      shift_start <= 40'sd0;
    end else begin
      integral <= integral_next;
      if (shifted && !shifted_last)
        shift_start <= integral;
      if (!average)
        boxcar_sum <= '0;
      else if (load)
        boxcar_sum <= (BOXCAR_BITS+40)'(integral_next);
      else
        boxcar_sum <= boxcar_sum + (BOXCAR_BITS+40)'(integral_next);
    end
  end

endmodule
