// ------------------------------------------------------------------------
// pi_gains.sv  PI filter sign, gears and band normalisation
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module pi_gains;

  import suitra_pkg::*;

  logic        ref_clk = 1'b0;
  logic        tap8_clk = 1'b0;
  logic        rst_n;
  logic        bb = 1'b1;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  coarse;
  logic [8:0]  fine;
  logic        dsm;
  logic [3:0]  trim;
  logic [1:0]  rsel;
  logic [4:0]  n;
  logic        restart;
  logic        analog_en;
  logic        out_en;
  logic        lock;
  logic        cal_fail;
  logic        trim_done;
  logic        mon_valid;
  logic        mon_fail;

  suitra_logic dut (.*);

  always #10 ref_clk = ~ref_clk;
  always #4.7 tap8_clk = ~tap8_clk;

  // ----------------------------------------------------------------------
  // Expected gains from the capacitor values
  // ----------------------------------------------------------------------

  localparam real C_FIX  = 1.70e-12;
  localparam real C_UNIT = 0.60e-12;
  localparam real C_FINE = 2.5e-15;
  localparam real LSB    = 1.0 / 65536.0;

  integer failures = 0;

  // kp is 2^-12 fine LSB and ki 2^-18 fine LSB per 1024 c_f of C_sub at mid fine
  function automatic real gain_scale(input integer coarse_code);
    return (C_FIX + coarse_code * C_UNIT + 256 * C_FINE) / (1024.0 * C_FINE);
  endfunction

  function automatic real word_value(input logic [WORD_BITS-1:0] word);
    return word * LSB;
  endfunction

  task automatic expect_near(input string what, input real measured, input real expected,
                             input real tolerance);
    if (measured - expected > tolerance || expected - measured > tolerance) begin
      failures = failures + 1;
      $display("FAIL pi_gains: %s is %0.6f LSB, expected %0.6f LSB", what, measured, expected);
    end
  endtask

  // ----------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  // The word written into the FIFO on each rising ref edge, with bb low
  // from the 200th write on
  real words [0:203];
  real times [0:203];
  real restart_fall;

  always @(negedge restart) restart_fall = $realtime;

  task automatic record_words();
    for (int i = 0; i < 204; i++) begin
      @(posedge ref_clk);
      words[i] = word_value(dut.loop_word);
      times[i] = $realtime;
      if (i == 199)
        #3 bb = 1'b0;
    end
  endtask

  real kp_track [2];
  real ki_track [2];

  task automatic check_band(input integer band, input integer coarse_code);
    real kp_gain;
    real ki_gain;
    real acquisition_slope;
    integer start;

    kp_gain = 178.0 / 4096.0 * gain_scale(coarse_code);
    ki_gain = 89.0 / 262144.0 * gain_scale(coarse_code);

    bb = 1'b1;
    write_register(ADDR_CTRL, 16'h8120);
    write_register(ADDR_GAIN, {8'd178, 8'd89});
    write_register(ADDR_CODE, {7'd0, 4'b0011, 5'(coarse_code)});
    write_register(ADDR_FINE, 16'd256);
    write_register(ADDR_CTRL, 16'h8021);
    record_words();

    // First update of the filter
    start = -1;
    for (int i = 0; i < 200; i++)
      if (start < 0 && words[i] != 256.0)
        start = i;
    if (start < 0) begin
      failures = failures + 1;
      $display("FAIL pi_gains: coarse %0d, the filter never moved", coarse_code);
      return;
    end

    // The first update uses the comparison of the first fb edge, one cycle
    // after restart falls
    if (times[start] - restart_fall != 40.0) begin
      failures = failures + 1;
      $display("FAIL pi_gains: first update %0.1f ns after restart falls, expected 40 ns",
               times[start] - restart_fall);
    end

    // Acquisition: K_P x 8 at once, then K_I x 64 a cycle, downwards for bb high
    expect_near($sformatf("coarse %0d first step", coarse_code), words[start] - 256.0,
                -8.0 * kp_gain - 64.0 * ki_gain, 2.0 * LSB);
    expect_near($sformatf("coarse %0d acquisition integral step", coarse_code),
                words[start + 50] - words[start + 49], -64.0 * ki_gain, 2.0 * LSB);
    expect_near($sformatf("coarse %0d acquisition sum after 128 cycles", coarse_code),
                words[start + 127] - 256.0, -8.0 * kp_gain - 128.0 * 64.0 * ki_gain,
                4.0 * LSB);

    acquisition_slope = (words[start + 127] - words[start]) / 127.0;

    // Second gear from the 129th update. The integrator restarts from its
    // mean over the last 16 updates, 7.5 steps above its last value.
    expect_near($sformatf("coarse %0d step into the second gear", coarse_code),
                words[start + 128] - words[start + 127],
                4.0 * kp_gain + 7.5 * 64.0 * ki_gain - 16.0 * ki_gain, 2.0 * LSB);
    expect_near($sformatf("coarse %0d second gear integral step", coarse_code),
                words[start + 140] - words[start + 139], -16.0 * ki_gain, 2.0 * LSB);

    // bb low raises the word
    expect_near($sformatf("coarse %0d reversal", coarse_code), words[200] - words[199],
                8.0 * kp_gain + 16.0 * ki_gain, 2.0 * LSB);
    expect_near($sformatf("coarse %0d step for bb low", coarse_code), words[202] - words[201],
                16.0 * ki_gain, 2.0 * LSB);

    kp_track[band] = (words[200] - words[199] - 16.0 * ki_gain) / 8.0;
    ki_track[band] = acquisition_slope / 64.0;
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    check_band(0, 2);
    check_band(1, 10);

    // K_P near 0.06 LSB at the 800 MHz band, scaled by C_sub between bands
    expect_near("K_P at coarse 2", kp_track[0], 0.060, 0.001);
    expect_near("K_I ratio between coarse 10 and 2", ki_track[1] / ki_track[0],
                (C_FIX + 10 * C_UNIT + 256 * C_FINE) / (C_FIX + 2 * C_UNIT + 256 * C_FINE),
                0.002);

    if (failures == 0)
      $display("PASS pi_gains: sign, first two gears, boxcar start and normalisation at coarse 2 and 10");
    $finish;
  end

endmodule
