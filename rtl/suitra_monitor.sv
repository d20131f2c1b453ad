// ------------------------------------------------------------------------
// suitra_monitor.sv  Frequency monitor over staggered tap8 windows
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_monitor
  import suitra_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [4:0]  n,
  input  logic [15:0] tap8_count,
  output logic [15:0] monitor_count,
  output logic        mon_valid,
  output logic        mon_fail
);

  localparam int HALF_CYCLES = MONITOR_CYCLES / 2;

  // Two windows of MONITOR_CYCLES overlap by half, so one ends every
  // HALF_CYCLES and compares the count taken two marks earlier.
  logic [10:0] cycles;
  logic        started;
  logic [15:0] mark_last;
  logic [15:0] mark_before;
  logic [15:0] window_count;
  logic [15:0] error;
  logic [15:0] error_size;
  logic [22:0] error_scaled;
  logic [22:0] limit_scaled;
  logic        window_fail;

  // An error above 0.30 % of 256 N counts is 125 |error| > 96 N
  assign window_count = tap8_count - mark_before;
  assign error        = window_count - {3'd0, n, 8'd0};
  assign error_size   = error[15] ? -error : error;
  assign error_scaled = 23'(error_size) * 23'd125;
  assign limit_scaled = 23'(n) * 23'd96;
  assign window_fail  = error_scaled > limit_scaled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles        <= 11'd0;
      started       <= 1'b0;
      mark_last     <= 16'd0;
      mark_before   <= 16'd0;
      monitor_count <= 16'd0;
      mon_valid     <= 1'b0;
      mon_fail      <= 1'b0;
    end else if (!enable) begin
      cycles      <= 11'd0;
      started     <= 1'b0;
      mark_last   <= tap8_count;
      mark_before <= tap8_count;
      mon_valid   <= 1'b0;
      mon_fail    <= 1'b0;
    end else if (cycles == 11'(HALF_CYCLES - 1)) begin
      cycles      <= 11'd0;
      mark_last   <= tap8_count;
      mark_before <= mark_last;
      started     <= 1'b1;
      if (started) begin
        monitor_count <= window_count;
        mon_valid     <= 1'b1;
        mon_fail      <= mon_fail || window_fail;
      end
    end else begin
      cycles <= cycles + 11'd1;
    end
  end

endmodule
