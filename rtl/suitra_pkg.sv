// ------------------------------------------------------------------------
// suitra_pkg.sv  Register map, reset values and counts of the loop logic
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

package suitra_pkg;

  // ----------------------------------------------------------------------
  // Register addresses
  // ----------------------------------------------------------------------

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_NREF   = 3'd1;
  localparam logic [2:0] ADDR_GAIN   = 3'd2;
  localparam logic [2:0] ADDR_CODE   = 3'd3;
  localparam logic [2:0] ADDR_FINE   = 3'd4;
  localparam logic [2:0] ADDR_STATUS = 3'd5;
  localparam logic [2:0] ADDR_MONCNT = 3'd6;
  localparam logic [2:0] ADDR_NCNT   = 3'd7;

  // ----------------------------------------------------------------------
  // Reset values
  // ----------------------------------------------------------------------

  localparam logic [4:0] RESET_N           = 5'd16;
  localparam logic       RESET_AUTO_TRIM   = 1'b1;
  localparam logic       RESET_MONITOR     = 1'b1;
  localparam logic       RESET_SEARCH      = 1'b1;
  localparam logic       RESET_POLARITY    = 1'b1;    // N_CNT above N_REF asks for more units
  localparam logic [2:0] RESET_BOOST       = 3'd4;    // K_I x16 on a run of 2 x run limit
  localparam logic [9:0] RESET_NREF        = 10'd320;
  localparam logic [5:0] RESET_RUN_LIMIT   = 6'd56;   // 112 cycles
  localparam logic [7:0] RESET_KP          = 8'd131;  // 0.177 LSB at coarse 2, the typical walk
  localparam logic [7:0] RESET_KI          = 8'd65;   // K_P / 128
  localparam logic [3:0] RESET_GEAR_LENGTH = 4'd1;    // 16 cycles a gear
  localparam logic [2:0] RESET_FIRST_GEAR  = 3'd7;    // K_P x128 and K_I x1024
  localparam logic [3:0] RESET_SETTLE      = 4'd8;     // 160 ns, 3 FLL lags at slow
  localparam logic [7:0] RESET_POWER_WAIT  = 8'd150;  // 3 us for bias and FLL
  localparam logic [8:0] RESET_HOP         = 9'd240;  // C_u / c_f by design
  localparam logic [4:0] RESET_COARSE      = 5'd16;
  localparam logic [3:0] RESET_TRIM        = 4'b0011;
  localparam logic [8:0] RESET_FINE        = 9'd256;

  // ----------------------------------------------------------------------
  // Sequencer counts, ref cycles
  // ----------------------------------------------------------------------

  localparam int COARSE_COUNT     = 32;
  localparam int FINE_COUNT_SHORT = 32;
  localparam int FINE_COUNT_LONG  = 32;
  localparam int FINE_LONG_BITS   = 3;     // fine bits 2 to 0 count long
  localparam int HOP_COUNT_SHORT  = 16;
  localparam int HOP_COUNT_LONG   = 32;
  localparam int HOP_LONG_BITS    = 2;
  localparam int HOP_WINDOW_BITS  = 7;     // hop sizes of nominal -64 to +63
  localparam int TRIM_GEAR        = 5;
  localparam int TRIM_FREEZE      = 8;     // FLL settling after a trim change
  localparam int TRIM_RESTART     = 0;     // counter runs through a trim change
  localparam int GEAR_REVERSALS   = 3;     // bb reversals a gear needs to end
  localparam int NCNT_CYCLES      = 512;
  localparam int LOCK_CYCLES      = 256;
  localparam int MONITOR_CYCLES   = 2048;
  localparam int TIMEOUT_CYCLES   = 3000;  // 60 us
  localparam int SEARCH_FINE      = 128;   // fine code of the coarse search
  localparam int HOP_LOW          = 64;
  localparam int HOP_HIGH         = 448;
  localparam int HOP_HOLD         = 512;
  localparam int BOOST_RUN_SHIFT  = 1;     // boost from 2 x run limit
  localparam int RUN_BITS         = 10;    // run counter, saturates at 1023
  localparam int SETTLE_MIN       = 2;

  // The integrator is loaded with its mean over the last 2^BOXCAR_BITS
  // cycles of each gear, which must not exceed the shortest gear.
  localparam int BOXCAR_BITS = 4;
  localparam int GEAR_UNIT   = 16;

  // ----------------------------------------------------------------------
  // Sequencer states
  // ----------------------------------------------------------------------

  localparam logic [3:0] SEQ_OFF        = 4'd0;
  localparam logic [3:0] SEQ_HOLD       = 4'd1;
  localparam logic [3:0] SEQ_POWER      = 4'd2;
  localparam logic [3:0] SEQ_COARSE     = 4'd3;
  localparam logic [3:0] SEQ_FINE       = 4'd4;
  localparam logic [3:0] SEQ_HOP        = 4'd5;
  localparam logic [3:0] SEQ_ACQUIRE    = 4'd6;
  localparam logic [3:0] SEQ_LOCK       = 4'd7;
  localparam logic [3:0] SEQ_TRIM       = 4'd8;
  localparam logic [3:0] SEQ_TRIM_COUNT = 4'd9;
  localparam logic [3:0] SEQ_READY      = 4'd10;
  localparam logic [3:0] SEQ_FAIL       = 4'd11;

  // ----------------------------------------------------------------------
  // Code word
  // ----------------------------------------------------------------------

  // Fraction bits of the fine word that crosses into tap8
  localparam int FRACTION_BITS = 16;
  localparam int WORD_BITS     = 9 + FRACTION_BITS;
  localparam int ENTRY_BITS    = 5 + 4 + WORD_BITS;

endpackage
