// ------------------------------------------------------------------------
// suitra_lock_detect.sv  Lock and loss of lock from tap8 counts
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_lock_detect
  import suitra_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        enable,
  input  logic [4:0]  n,
  input  logic [5:0]  run_limit,
  input  logic [7:0]  run_length,
  input  logic [15:0] tap8_count,
  output logic        lock,
  output logic        loss
);

  logic [7:0]  cycles;
  logic [15:0] window_start;
  logic        run_over;
  logic        run_over_last;
  logic        run_seen;
  logic [15:0] window_count;
  logic [15:0] error;
  logic [15:0] error_size;
  logic        count_near;
  logic        count_off;

  // 256 reference cycles give 32 N tap8 edges when locked
  assign window_count = tap8_count - window_start;
  assign error        = window_count - {6'd0, n, 5'd0};
  assign error_size   = error[15] ? -error : error;
  assign count_near   = error_size <= 16'd1;
  assign count_off    = error_size > 16'd2;
  assign run_seen     = run_over || run_length > {2'b00, run_limit};

  // Windows start afresh each time the detector is enabled, and lock holds
  // its value while it is disabled, so a trim change cannot drop it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles        <= 8'd0;
      window_start  <= 16'd0;
      run_over      <= 1'b0;
      run_over_last <= 1'b0;
      lock          <= 1'b0;
      loss          <= 1'b0;
    end else if (clear || !enable) begin
      cycles        <= 8'd0;
      window_start  <= tap8_count;
      run_over      <= 1'b0;
      run_over_last <= 1'b0;
      loss          <= 1'b0;
      if (clear)
        lock <= 1'b0;
    end else if (cycles == 8'(LOCK_CYCLES - 1)) begin
      cycles        <= 8'd0;
      window_start  <= tap8_count;
      run_over      <= 1'b0;
      run_over_last <= run_seen;
      if (!lock) begin
        lock <= count_near && !run_seen;
        loss <= 1'b0;
      end else if (count_off || (run_seen && run_over_last)) begin
        lock <= 1'b0;
        loss <= 1'b1;
      end else begin
        loss <= 1'b0;
      end
    end else begin
      cycles   <= cycles + 8'd1;
      run_over <= run_seen;
      loss     <= 1'b0;
    end
  end

endmodule
