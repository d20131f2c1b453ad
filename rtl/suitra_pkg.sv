// ------------------------------------------------------------------------
// suitra_pkg.sv  Register map and reset codes of the loop logic
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

package suitra_pkg;

  // Register addresses
  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_NREF   = 3'd1;
  localparam logic [2:0] ADDR_GAIN   = 3'd2;
  localparam logic [2:0] ADDR_CODE   = 3'd3;
  localparam logic [2:0] ADDR_FINE   = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;
  localparam logic [2:0] ADDR_MONCNT = 3'd6;
  localparam logic [2:0] ADDR_NCNT   = 3'd7;

  // Reset values
  localparam logic [4:0] RESET_N              = 5'd16;
  localparam logic [3:0] RESET_GEAR_LENGTH    = 4'd8;    // 8 x 16 = 128 cycles a gear
  localparam logic [1:0] RESET_FIRST_GEAR     = 2'd2;    // gear 3, K_P x8 and K_I x64
  localparam logic       RESET_SHIFT_ENABLE   = 1'b1;
  localparam logic [3:0] RESET_RESTART_LENGTH = 4'd15;   // 16 cycles
  localparam logic [3:0] RESET_RUN_LENGTH     = 4'd4;    // 4 x 4 = 16 cycles
  localparam logic [7:0] RESET_KP             = 8'd178;  // 0.060 LSB at coarse 2
  localparam logic [7:0] RESET_KI             = 8'd89;   // K_P / 128
  localparam logic [4:0] RESET_COARSE         = 5'd16;
  localparam logic [3:0] RESET_TRIM           = 4'b0011;
  localparam logic [8:0] RESET_FINE           = 9'd256;

  // Loop states
  localparam logic [1:0] STATE_OFF     = 2'd0;
  localparam logic [1:0] STATE_RESTART = 2'd1;
  localparam logic [1:0] STATE_ACQUIRE = 2'd2;
  localparam logic [1:0] STATE_TRACK   = 2'd3;

  // Gear g multiplies K_P by 2^g and K_I by 4^g, gear 0 tracks
  localparam logic [2:0] GEAR_TRACK = 3'd0;

  // The integrator is loaded with its mean over the last 2^BOXCAR_BITS
  // cycles of each gear, which must not exceed the shortest gear.
  localparam int BOXCAR_BITS  = 4;
  localparam int GEAR_UNIT    = 16;

  // Shortest restart hold, ref cycles
  localparam int RESTART_MIN = 2;

  // Fraction bits of the fine word that crosses into tap8
  localparam int FRACTION_BITS = 16;
  localparam int WORD_BITS     = 9 + FRACTION_BITS;
  localparam int ENTRY_BITS    = 5 + 4 + WORD_BITS;

endpackage
