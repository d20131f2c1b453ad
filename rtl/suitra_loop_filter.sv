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
  input  logic                 track,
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

  // Gears
  // kp_scaled is in units of 2^-22 LSB and ki_scaled of 2^-28 LSB.
  // Acquisition multiplies K_P by 8 and K_I by 64.
  logic signed [39:0] kp_step;
  logic signed [39:0] ki_step;

  assign kp_step = track ? 40'(kp_scaled) <<< 6 : 40'(kp_scaled) <<< 9;
  assign ki_step = track ? 40'(ki_scaled)       : 40'(ki_scaled) <<< 6;

  // bb high means the DCO is late, so capacitance must go down
  logic signed [39:0] integral;
  logic signed [39:0] integral_sum;
  logic signed [39:0] integral_low;
  logic signed [39:0] integral_high;
  logic signed [39:0] integral_next;
  logic signed [39:0] total;
  logic signed [39:0] total_high;

  assign integral_sum  = bb ? integral - ki_step : integral + ki_step;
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

  // Integrator, cleared while the filter is stopped
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integral <= 40'sd0;
    else if (!run)
      integral <= 40'sd0;
    else
      integral <= integral_next;
  end

endmodule
