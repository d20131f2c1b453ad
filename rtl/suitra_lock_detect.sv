// ------------------------------------------------------------------------
// suitra_lock_detect.sv  Lock and loss of lock from tap8 counts
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_lock_detect
  import suitra_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                clear,
  input  logic                enable,
  input  logic [4:0]          n,
  input  logic [6:0]          run_limit,
  input  logic [RUN_BITS-1:0] run_length,
  input  logic [15:0]         tap8_count,
  output logic                lock,
  output logic                loss
);

  localparam logic [RUN_BITS-1:0] RUN_END = '1;

  logic [7:0]  cycles;
  logic [15:0] window_start;
  logic        run_over;
  logic        run_new;
  logic        run_new_last;
  logic        run_seen;
  logic        run_crossing;
  logic        run_stuck;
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

  // Lock needs a window free of long runs. Loss needs a new long run in
  // each of two windows, so a single run across a window boundary, as
  // after a supply step, counts once. A run that fills the counter means
  // the loop has stopped correcting.
  assign run_crossing = run_length == RUN_BITS'(run_limit) + 1'b1;
  assign run_seen     = run_over || run_length > RUN_BITS'(run_limit);
  assign run_stuck    = run_length == RUN_END;

  // Windows start afresh each time the detector is enabled, and lock holds
  // its value while it is disabled, so a trim change cannot drop it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles       <= 8'd0;
      window_start <= 16'd0;
      run_over     <= 1'b0;
      run_new      <= 1'b0;
      run_new_last <= 1'b0;
      lock         <= 1'b0;
      loss         <= 1'b0;
    end else if (clear || !enable) begin
      cycles       <= 8'd0;
      window_start <= tap8_count;
      run_over     <= 1'b0;
      run_new      <= 1'b0;
      run_new_last <= 1'b0;
      loss         <= 1'b0;
      if (clear)
        lock <= 1'b0;
    end else if (lock && run_stuck) begin
      cycles       <= 8'd0;
      window_start <= tap8_count;
      run_over     <= 1'b0;
      run_new      <= 1'b0;
      run_new_last <= 1'b0;
      lock         <= 1'b0;
      loss         <= 1'b1;
    end else if (cycles == 8'(LOCK_CYCLES - 1)) begin
      cycles       <= 8'd0;
      window_start <= tap8_count;
      run_over     <= 1'b0;
      run_new      <= 1'b0;
      run_new_last <= run_new || run_crossing;
      if (!lock) begin
        lock <= count_near && !run_seen;
        loss <= 1'b0;
      end else if (count_off || ((run_new || run_crossing) && run_new_last)) begin
        lock <= 1'b0;
        loss <= 1'b1;
      end else begin
        loss <= 1'b0;
      end
    end else begin
      cycles   <= cycles + 8'd1;
      run_over <= run_seen;
      run_new  <= run_new || run_crossing;
      loss     <= 1'b0;
    end
  end

endmodule
