// ------------------------------------------------------------------------
// pi_gains.sv  Filter sign, gear gains and band normalisation
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module pi_gains;

  import suitra_pkg::*;

  `include "suitra_tb.svh"

  always #10 ref_clk = ~ref_clk;

  initial begin
    tap8_clk = 1'b0;
    forever #4.7 tap8_clk = ~tap8_clk;
  end

  // ----------------------------------------------------------------------
  // Expected gains from the capacitor values
  // ----------------------------------------------------------------------

  localparam real C_FIX  = 1.70e-12;
  localparam real C_UNIT = 0.60e-12;
  localparam real C_FINE = 2.5e-15;
  localparam real LSB    = 1.0 / 65536.0;

  integer failures = 0;

  // kp is 2^-10 fine LSB and ki 2^-16 fine LSB per 1024 c_f of C_sub at mid fine
  function automatic real gain_scale(input integer coarse_code);
    return (C_FIX + coarse_code * C_UNIT + 256 * C_FINE) / (1024.0 * C_FINE);
  endfunction

  task automatic expect_near(input string what, input real measured, input real expected,
                             input real tolerance);
    if (measured - expected > tolerance || expected - measured > tolerance) begin
      failures = failures + 1;
      $display("FAIL pi_gains: %s is %0.6f LSB, expected %0.6f LSB", what, measured, expected);
    end
  endtask

  // ----------------------------------------------------------------------
  // Recording
  // ----------------------------------------------------------------------

  // The word the FIFO takes on each falling ref edge, read just before it.
  // bb is held high for 200 cycles, then alternates.
  localparam int CYCLES = 400;

  real    words [CYCLES];
  integer gears [CYCLES];
  logic   running [CYCLES];
  real    first_write;
  real    restart_fall;

  always @(negedge restart) restart_fall = $realtime;

  task automatic record_words();
    first_write = -1.0;
    for (int i = 0; i < CYCLES; i++) begin
      @(posedge ref_clk);
      #3 bb = (i < 200) ? 1'b1 : i[0];
      #6;
      words[i]   = dut.loop_word * LSB;
      gears[i]   = dut.filter_gear;
      running[i] = dut.filter_run;
      if (running[i] && first_write < 0.0)
        first_write = $realtime + 1.0;
    end
  endtask

  real kp_track [2];
  real ki_track [2];

  task automatic check_band(input integer band, input integer coarse_code);
    real    kp_gain;
    real    ki_gain;
    integer start;
    integer track;

    kp_gain = 89.0 / 1024.0 * gain_scale(coarse_code);
    ki_gain = 45.0 / 65536.0 * gain_scale(coarse_code);

    // Presets under hold: gear 3 first, 32 cycles a gear, no search or trim
    bb = 1'b1;
    write_register(ADDR_CTRL, 16'h0120);
    write_register(ADDR_MONCNT, 16'd2);
    write_register(ADDR_NREF, {6'd24, 10'd0});
    write_register(ADDR_GAIN, {8'd89, 8'd45});
    write_register(ADDR_CODE, {4'd2, 3'd0, 4'b0011, 5'(coarse_code)});
    write_register(ADDR_FINE, {4'd2, 3'd3, 9'd256});
    write_register(ADDR_CTRL, 16'h0021);
    record_words();

    start = -1;
    track = -1;
    for (int i = 0; i < CYCLES; i++) begin
      if (start < 0 && running[i])
        start = i;
      if (track < 0 && running[i] && gears[i] == 0)
        track = i;
    end
    if (start < 0 || track < 0) begin
      failures = failures + 1;
      $display("FAIL pi_gains: coarse %0d, the filter did not run down to the tracking gear",
               coarse_code);
      return;
    end

    // The first word is written on the falling edge 1.5 cycles after
    // restart falls, taking the comparison of the first fb edge
    if (first_write - restart_fall != 30.0) begin
      failures = failures + 1;
      $display("FAIL pi_gains: first word %0.1f ns after restart falls, expected 30 ns",
               first_write - restart_fall);
    end

    // Gear 3: K_P x 8 at once, then K_I x 16 a cycle, downwards for bb high
    expect_near($sformatf("coarse %0d first step", coarse_code), words[start] - 256.0,
                -8.0 * kp_gain - 16.0 * ki_gain, 2.0 * LSB);
    expect_near($sformatf("coarse %0d gear 3 integral step", coarse_code),
                words[start + 50] - words[start + 49], -16.0 * ki_gain, 2.0 * LSB);

    // A run beyond the in-lock limit holds the gear
    if (gears[199] != 3) begin
      failures = failures + 1;
      $display("FAIL pi_gains: coarse %0d, gear %0d after 190 cycles of bb high, expected 3",
               coarse_code, gears[199]);
    end

    // bb low raises the word
    expect_near($sformatf("coarse %0d reversal", coarse_code), words[200] - words[199],
                16.0 * kp_gain + 16.0 * ki_gain, 2.0 * LSB);

    // Tracking gear, bb alternating: each step is 2 K_P + K_I
    expect_near($sformatf("coarse %0d tracking step", coarse_code),
                words[track + 11] > words[track + 10] ? words[track + 11] - words[track + 10]
                                                      : words[track + 10] - words[track + 11],
                2.0 * kp_gain + ki_gain, 2.0 * LSB);

    kp_track[band] = (words[200] - words[199] - 16.0 * ki_gain) / 16.0;
    ki_track[band] = (words[start + 49] - words[start + 50]) / 16.0;
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    check_band(0, 2);
    check_band(1, 10);

    // K_P near 0.12 LSB at the 800 MHz band, scaled by C_sub between bands
    expect_near("K_P at coarse 2", kp_track[0], 0.120, 0.001);
    expect_near("K_I ratio between coarse 10 and 2", ki_track[1] / ki_track[0],
                (C_FIX + 10 * C_UNIT + 256 * C_FINE) / (C_FIX + 2 * C_UNIT + 256 * C_FINE),
                0.002);

    if (failures == 0)
      $display("PASS pi_gains: sign, gear 3 and tracking gains, gear held on a long run, normalisation at coarse 2 and 10");
    $finish;
  end

endmodule
