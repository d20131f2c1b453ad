// ------------------------------------------------------------------------
// suitra_tap8_count.sv  tap8 Gray counter read in the ref domain
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_tap8_count (
  input  logic        tap8_clk,
  input  logic        tap8_rst_n,
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  output logic [15:0] count
);

  // ----------------------------------------------------------------------
  // tap8 side
  // ----------------------------------------------------------------------

  logic [15:0] binary;
  logic [15:0] binary_next;
  logic [15:0] gray;

  assign binary_next = binary + 16'd1;

  // Only the registered Gray word crosses, so one bit changes per edge
  always_ff @(posedge tap8_clk or negedge tap8_rst_n) begin
    if (!tap8_rst_n) begin
      binary <= 16'd0;
      gray   <= 16'd0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // ----------------------------------------------------------------------
  // ref side
  // ----------------------------------------------------------------------

  logic [15:0] gray_first;
  logic [15:0] gray_second;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_first  <= 16'd0;
      gray_second <= 16'd0;
    end else begin
      gray_first  <= gray;
      gray_second <= gray_first;
    end
  end

  always_comb begin
    for (int i = 0; i < 16; i++)
      count[i] = ^(gray_second >> i);
  end

endmodule
