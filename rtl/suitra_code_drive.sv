// ------------------------------------------------------------------------
// suitra_code_drive.sv  Code register and delta-sigma bit in tap8
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_code_drive
  import suitra_pkg::*;
#(
  parameter logic [4:0] START_COARSE = RESET_COARSE,
  parameter logic [3:0] START_TRIM   = RESET_TRIM,
  parameter logic [8:0] START_FINE   = RESET_FINE
)
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [ENTRY_BITS-1:0] entry,
  output logic [4:0]            coarse,
  output logic [3:0]            trim,
  output logic [8:0]            fine,
  output logic                  dsm
);

  logic [FRACTION_BITS-1:0] fraction;
  logic [FRACTION_BITS-1:0] accumulator;
  logic [FRACTION_BITS:0]   sum;

  assign fraction = entry[FRACTION_BITS-1:0];
  assign sum      = {1'b0, accumulator} + {1'b0, fraction};

  // Every code bit changes on the falling tap8 edge, which starts phi2
  // in the core, so no capacitor switches while it charges.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse      <= START_COARSE;
      trim        <= START_TRIM;
      fine        <= START_FINE;
      dsm         <= 1'b0;
      accumulator <= '0;
    end else begin
      coarse      <= entry[ENTRY_BITS-1 -: 5];
      trim        <= entry[ENTRY_BITS-6 -: 4];
      fine        <= entry[WORD_BITS-1 -: 9];
      dsm         <= sum[FRACTION_BITS];
      accumulator <= sum[FRACTION_BITS-1:0];
    end
  end

endmodule
