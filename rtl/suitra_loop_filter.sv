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
  input  logic                 average,
  input  logic                 window,
  input  logic                 load,
  input  logic                 freeze,
  input  logic                 fine_load,
  input  logic [2:0]           boost,
  input  logic [6:0]           run_limit,
  input  logic [4:0]           coarse,
  input  logic [8:0]           start_fine,
  input  logic [7:0]           kp,
  input  logic [7:0]           ki,
  input  logic                 hop_up,
  input  logic                 hop_down,
  input  logic [8:0]           hop_size,
  output logic [WORD_BITS-1:0] word,
  output logic [8:0]           fine_integer,
  output logic [RUN_BITS-1:0]  run_length
);

  // The integrator holds the fine code itself with 28 fraction bits.
  localparam int SCALE = 28;

  localparam logic signed [39:0] FINE_TOP = (40'sd512 <<< SCALE) - 40'sd1;

  // ----------------------------------------------------------------------
  // Gain normalisation
  // ----------------------------------------------------------------------

  // C_sub(coarse) at mid fine in units of c_f is 680 + 240 coarse + 256, and
  // kp, ki are given per 1024 c_f, so K_P and K_I scale with C_sub and
  // K_P beta is the same in every band. kp counts 2^-10 fine LSB and ki
  // 2^-16, four times the first field's units, so that the tracking step
  // can reach 4.9 times the first K_P for the DCO's measured random walk.
  localparam logic [3:0] GAIN_SHIFT = 4'd2;

  logic [13:0] csub;
  logic [21:0] kp_scaled;
  logic [21:0] ki_scaled;

  assign csub      = 14'd936 + 14'd240 * 14'(coarse);
  assign kp_scaled = kp * csub;
  assign ki_scaled = ki * csub;

  // ----------------------------------------------------------------------
  // Run length and K_I boost
  // ----------------------------------------------------------------------

  // A run far beyond the in-lock limit in tracking means a frequency step
  // (a supply step through the FLL's residue). K_I alone is raised until bb
  // reverses, because raising K_P as well starts a limit cycle. The raised
  // part ramps in its own register and is dropped at the reversal, since
  // leaving it in the integrator overshoots by more than the step.
  localparam logic [RUN_BITS-1:0] RUN_END = '1;

  logic                bb_last;
  logic [RUN_BITS-1:0] run_next;
  logic [RUN_BITS-1:0] boost_run;
  logic                boosted;

  assign run_next  = (bb != bb_last) ? RUN_BITS'(1) : (run_length == RUN_END) ? run_length
                                                                            : run_length + 1'b1;
  assign boost_run = RUN_BITS'(run_limit) << BOOST_RUN_SHIFT;
  assign boosted   = gear == 3'd0 && boost != 3'd0 && run_limit != 7'd0 && run_next >= boost_run;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bb_last    <= 1'b0;
      run_length <= '0;
    end else if (!run || freeze || fine_load) begin
      bb_last    <= 1'b0;
      run_length <= '0;
    end else begin
      bb_last    <= bb;
      run_length <= run_next;
    end
  end

  // ----------------------------------------------------------------------
  // Gears
  // ----------------------------------------------------------------------

  // kp_scaled is in units of 2^-20 LSB and ki_scaled of 2^-26 LSB. Gear g
  // multiplies K_P by 2^g and K_I by 2^floor(1.5 g). K_I x 4^g let the
  // higher gears swing for hundreds of cycles at a latency of 3 to 5.
  logic signed [39:0] kp_step;
  logic signed [39:0] ki_step;
  logic signed [39:0] boost_step;
  logic [3:0]         ki_shift;

  assign ki_shift   = {1'b0, gear} + {2'b00, gear[2:1]};
  assign kp_step    = 40'(kp_scaled) <<< (4'd6 + GAIN_SHIFT + {1'b0, gear});
  assign ki_step    = 40'(ki_scaled) <<< (GAIN_SHIFT + ki_shift);
  assign boost_step = boosted ? (40'(ki_scaled) <<< (GAIN_SHIFT + {1'b0, boost}))
                                - (40'(ki_scaled) <<< GAIN_SHIFT)
                              : 40'sd0;

  // ----------------------------------------------------------------------
  // Integrator
  // ----------------------------------------------------------------------

  // At a gear change the integrator starts from its mean over the last
  // cycles of the previous gear rather than from a point of its limit
  // cycle, so the next gear's K_P can hold the frequency error left over.
  logic signed [39+BOXCAR_BITS:0] boxcar_sum;
  logic signed [39:0]             boxcar_mean;
  logic signed [39:0]             integral;
  logic signed [39:0]             integral_base;
  logic signed [39:0]             hop_step;

  assign boxcar_mean = 40'(boxcar_sum >>> BOXCAR_BITS);
  assign hop_step    = 40'(hop_size) <<< SCALE;

  always_comb begin
    integral_base = load ? boxcar_mean : integral;
    if (hop_up)
      integral_base = integral_base - hop_step;
    else if (hop_down)
      integral_base = integral_base + hop_step;
  end

  // bb high means the DCO is late, so capacitance must go down
  logic signed [39:0] integral_sum;
  logic signed [39:0] integral_next;
  logic signed [39:0] boost_sum;
  logic signed [39:0] boost_next;
  logic signed [39:0] total_raw;

  // Only the word's bits of the clamped sum are used
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [39:0] total;
  /* verilator lint_on UNUSEDSIGNAL */

  assign integral_sum = bb ? integral_base - ki_step : integral_base + ki_step;

  always_comb begin
    if (integral_sum < 0)
      integral_next = 40'sd0;
    else if (integral_sum > FINE_TOP)
      integral_next = FINE_TOP;
    else
      integral_next = integral_sum;
  end

  assign boost_next = !boosted ? 40'sd0 : bb ? boost_sum - boost_step : boost_sum + boost_step;
  assign total_raw  = bb ? integral_next + boost_next - kp_step : integral_next + boost_next + kp_step;

  always_comb begin
    if (!run || fine_load)
      total = 40'(start_fine) <<< SCALE;
    else if (freeze)
      total = integral;
    else if (total_raw < 0)
      total = 40'sd0;
    else if (total_raw > FINE_TOP)
      total = FINE_TOP;
    else
      total = total_raw;
  end

  assign word         = total[SCALE+8 : SCALE-FRACTION_BITS];
  assign fine_integer = integral[SCALE+8 : SCALE];

  // bb is taken on the falling ref edge that samples it, half a cycle
  // after the detector settles, so the arithmetic has that half cycle.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral   <= 40'sd0;
      boost_sum  <= 40'sd0;
      boxcar_sum <= '0;
    end else if (!run || fine_load) begin
      integral   <= 40'(start_fine) <<< SCALE;
      boost_sum  <= 40'sd0;
      boxcar_sum <= '0;
    end else if (freeze) begin
      boost_sum  <= 40'sd0;
      boxcar_sum <= '0;
    end else begin
      integral  <= integral_next;
      boost_sum <= boost_next;
      if (!average)
        boxcar_sum <= '0;
      else if (window)
        boxcar_sum <= (BOXCAR_BITS+40)'(integral_next);
      else
        boxcar_sum <= boxcar_sum + (BOXCAR_BITS+40)'(integral_next);
    end
  end

endmodule
