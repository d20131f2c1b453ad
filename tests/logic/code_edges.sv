// ------------------------------------------------------------------------
// code_edges.sv  Code bits change only on the falling tap8 edge
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module code_edges;

  import suitra_pkg::*;

  `include "suitra_tb.svh"

  // ----------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------

  real tap8_half = 4.55;

  always #10 ref_clk = ~ref_clk;

  initial begin
    tap8_clk = 1'b0;
    #3.3;
    forever begin
      #(tap8_half) tap8_clk = ~tap8_clk;
    end
  end

  // ----------------------------------------------------------------------
  // Edge monitor
  // ----------------------------------------------------------------------

  realtime last_fall = -1.0;
  integer  changes = 0;
  integer  violations = 0;
  integer  carries = 0;
  integer  coarse_changes = 0;
  integer  trim_changes = 0;
  logic [18:0] code_before = '0;

  always @(negedge tap8_clk) last_fall = $realtime;

  always @(coarse or fine or dsm or trim) begin
    if (rst_n && $realtime > 0.0) begin
      changes = changes + 1;
      if ($realtime != last_fall) begin
        violations = violations + 1;
        if (violations <= 5)
          $display("FAIL code_edges: code changed at %0.3f ns, last falling tap8 edge %0.3f ns",
                   $realtime, last_fall);
      end
      if ((code_before[13:5] == 9'd255 && fine == 9'd256) ||
          (code_before[13:5] == 9'd256 && fine == 9'd255))
        carries = carries + 1;
      if (code_before[18:14] != coarse)
        coarse_changes = coarse_changes + 1;
      if (code_before[4:1] != trim)
        trim_changes = trim_changes + 1;
    end
    code_before = {coarse, fine, trim, dsm};
  end

  // ----------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------

  // Presets under hold, then enable with n = 16, straight into tracking
  task automatic start_loop(input logic [4:0] coarse_preset, input logic [3:0] trim_preset,
                            input logic [8:0] fine_preset);
    write_register(ADDR_CTRL, 16'h0120);
    write_register(ADDR_MONCNT, 16'd2);
    write_register(ADDR_CODE, {7'd0, trim_preset, coarse_preset});
    write_register(ADDR_FINE, {7'd0, fine_preset});
    write_register(ADDR_CTRL, 16'h0021);
  endtask

  integer seed = 11;
  real    halves [4] = '{4.55, 9.85, 10.15, 6.685};

  initial begin
    rst_n = 1'b0;
    bb = 1'b0;
    #25 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    for (int run = 0; run < 4; run++) begin
      tap8_half = halves[run];
      start_loop(5'(2 + 9 * run), 4'(run + 1), 9'd255);
      repeat (1500) begin
        @(posedge ref_clk);
        #3 bb = $random(seed);
      end
    end

    if (violations == 0)
      $display("PASS code_edges: %0d code changes, all on a falling tap8 edge", changes);
    if (carries > 0)
      $display("PASS code_edges: %0d carries between fine 255 and 256 exercised", carries);
    else
      $display("FAIL code_edges: no carry between fine 255 and 256 was exercised");
    if (coarse_changes >= 3 && trim_changes >= 3)
      $display("PASS code_edges: %0d coarse and %0d trim changes crossed with the fine code",
               coarse_changes, trim_changes);
    else
      $display("FAIL code_edges: only %0d coarse and %0d trim changes were exercised",
               coarse_changes, trim_changes);
    $finish;
  end

endmodule
