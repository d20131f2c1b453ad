// ------------------------------------------------------------------------
// suitra_code_fifo.sv  Four-entry dual-clock FIFO for the code word
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_code_fifo
  import suitra_pkg::*;
#(
  parameter logic [ENTRY_BITS-1:0] START_ENTRY =
    {RESET_COARSE, RESET_TRIM, RESET_FINE, {FRACTION_BITS{1'b0}}}
)
(
  // Write side, falling ref edge
  input  logic                  write_clk,
  input  logic                  write_rst_n,
  input  logic [ENTRY_BITS-1:0] write_data,

  // Read side, tap8
  input  logic                  read_clk,
  input  logic                  read_rst_n,
  output logic [ENTRY_BITS-1:0] read_data
);

  // ----------------------------------------------------------------------
  // Write side
  // ----------------------------------------------------------------------

  logic [ENTRY_BITS-1:0] entries [4];
  logic [1:0]            write_index;
  logic [1:0]            write_gray;

  // Written on the falling ref edge, where the filter takes bb
  always_ff @(negedge write_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      for (int i = 0; i < 4; i++)
        entries[i] <= START_ENTRY;
      write_index <= 2'd0;
      write_gray  <= 2'd0;
    end else begin
      entries[write_index] <= write_data;
      write_index          <= write_index + 2'd1;
      write_gray           <= (write_index + 2'd1) ^ ((write_index + 2'd1) >> 1);
    end
  end

  // ----------------------------------------------------------------------
  // Read side
  // ----------------------------------------------------------------------

  // The pointer is synchronised on the falling then the rising tap8 edge,
  // so the code register on the next falling edge sees it 1 to 2 tap8
  // periods after the write. Half a tap8 period (4.5 ns at 110 MHz) is
  // ample to resolve metastability and keeps the loop latency low.
  logic [1:0] gray_fall;
  logic [1:0] gray_rise;
  logic [1:0] read_index;

  always_ff @(negedge read_clk or negedge read_rst_n) begin
    if (!read_rst_n)
      gray_fall <= 2'd0;
    else
      gray_fall <= write_gray;
  end

  always_ff @(posedge read_clk or negedge read_rst_n) begin
    if (!read_rst_n)
      gray_rise <= 2'd0;
    else
      gray_rise <= gray_fall;
  end

  // The newest complete entry is read on every tap8 cycle and older ones
  // are dropped. The writer therefore never stalls, and tap8 below the
  // reference rate (N = 8 with a slow DCO) cannot overflow the FIFO. An
  // entry is rewritten only four ref cycles after it was written.
  assign read_index = {gray_rise[1], gray_rise[1] ^ gray_rise[0]} - 2'd1;
  assign read_data  = entries[read_index];

endmodule
