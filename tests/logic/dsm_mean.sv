// ------------------------------------------------------------------------
// dsm_mean.sv  Delta-sigma bit averages the fraction
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module dsm_mean;

  import suitra_pkg::*;

  logic                  clk = 1'b0;
  logic                  rst_n;
  logic [ENTRY_BITS-1:0] entry;
  logic [4:0]            coarse;
  logic [3:0]            trim;
  logic [8:0]            fine;
  logic                  dsm;

  suitra_code_drive dut (.*);

  always #5 clk = ~clk;

  integer failures = 0;
  integer seed = 3;

  // Ones over 256 tap8 cycles, from a given accumulator start
  task automatic check_fraction(input logic [15:0] fraction, input logic from_reset);
    integer ones;
    real    expected;

    if (from_reset) begin
      @(posedge clk) rst_n = 1'b0;
      @(posedge clk) rst_n = 1'b1;
    end
    entry = {5'd7, 4'b0011, 9'd300, fraction};
    @(negedge clk);
    ones = 0;
    repeat (256) begin
      @(negedge clk);
      #1 ones = ones + dsm;
    end

    // A first-order modulator is within one count of 256 times the fraction
    expected = fraction / 256.0;
    if (ones - expected >= 1.0 || expected - ones >= 1.0) begin
      failures = failures + 1;
      $display("FAIL dsm_mean: fraction %0d/65536 gave %0d ones in 256 cycles, expected %0.2f",
               fraction, ones, expected);
    end
    if (fine != 9'd300 || coarse != 5'd7 || trim != 4'b0011) begin
      failures = failures + 1;
      $display("FAIL dsm_mean: integer code not passed through");
    end
  endtask

  logic [15:0] fractions [8] = '{16'h0000, 16'h0001, 16'h0100, 16'h4000,
                                 16'h8000, 16'hc000, 16'hffff, 16'h1234};

  initial begin
    entry = '0;
    #0.5 rst_n = 1'b0;
    #12 rst_n = 1'b1;

    for (int i = 0; i < 8; i++)
      check_fraction(fractions[i], 1'b1);

    // Without reset, so the accumulator starts anywhere
    repeat (16)
      check_fraction(16'($random(seed)), 1'b0);

    if (failures == 0)
      $display("PASS dsm_mean: 24 fractions average to within one count in 256 cycles");
    $finish;
  end

endmodule
