// ------------------------------------------------------------------------
// suitra_noise_count.sv  Run-length count N_CNT of the detector
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_noise_count
  import suitra_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       bb_now,
  input  logic       bb_before,
  output logic [9:0] noise_count,
  output logic       done
);

  logic [9:0] cycles;
  logic [9:0] repeats;
  logic [9:0] repeats_next;

  assign repeats_next = repeats + 10'(bb_now == bb_before);

  // The frame restarts whenever counting stops, so a count always covers
  // NCNT_CYCLES consecutive cycles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles      <= 10'd0;
      repeats     <= 10'd0;
      noise_count <= 10'd0;
      done        <= 1'b0;
    end else if (!enable) begin
      cycles  <= 10'd0;
      repeats <= 10'd0;
      done    <= 1'b0;
    end else if (cycles == 10'(NCNT_CYCLES - 1)) begin
      cycles      <= 10'd0;
      repeats     <= 10'd0;
      noise_count <= repeats_next;
      done        <= 1'b1;
    end else begin
      cycles  <= cycles + 10'd1;
      repeats <= repeats_next;
      done    <= 1'b0;
    end
  end

endmodule
