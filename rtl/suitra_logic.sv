// ------------------------------------------------------------------------
// suitra_logic.sv  Loop logic of the Suitra clock generator
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_logic
  import suitra_pkg::*;
#(
  // Codes held from reset until the first register write, so an
  // integration can start the core near its operating point
  parameter logic [4:0] START_COARSE = RESET_COARSE,
  parameter logic [3:0] START_TRIM   = RESET_TRIM,
  parameter logic [8:0] START_FINE   = RESET_FINE
)
(
  input  logic        ref_clk,
  input  logic        tap8_clk,
  input  logic        rst_n,
  input  logic        bb,

  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  output logic [4:0]  coarse,
  output logic [8:0]  fine,
  output logic        dsm,
  output logic [3:0]  trim,
  output logic [1:0]  rsel,
  output logic [4:0]  n,
  output logic        restart,
  output logic        analog_en,
  output logic        out_en,

  output logic        lock,
  output logic        cal_fail,
  output logic        trim_done,
  output logic        mon_valid,
  output logic        mon_fail
);

  assign lock      = 1'b0;
  assign cal_fail  = 1'b0;
  assign trim_done = 1'b0;
  assign mon_valid = 1'b0;
  assign mon_fail  = 1'b0;

  // ----------------------------------------------------------------------
  // Resets
  // ----------------------------------------------------------------------

  logic ref_rst_n;
  logic tap8_rst_n;

  suitra_reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_n_sync (ref_rst_n)
  );

  suitra_reset_sync tap8_reset (
    .clk        (tap8_clk),
    .rst_n      (rst_n),
    .rst_n_sync (tap8_rst_n)
  );

  // ----------------------------------------------------------------------
  // Registers and sequencer
  // ----------------------------------------------------------------------

  logic [4:0] preset_coarse;
  logic [3:0] preset_trim;
  logic [8:0] preset_fine;
  logic [7:0] kp;
  logic [7:0] ki;
  logic       shift_enable;
  logic [5:0] run_length;
  logic [2:0] first_gear;
  logic       filter_run;
  logic [2:0] filter_gear;
  logic       filter_average;
  logic       filter_load;

  suitra_control #(
    .START_COARSE (START_COARSE),
    .START_TRIM   (START_TRIM),
    .START_FINE   (START_FINE)
  ) control (
    .clk            (ref_clk),
    .rst_n          (ref_rst_n),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_write      (reg_write),
    .reg_rdata      (reg_rdata),
    .n              (n),
    .rsel           (rsel),
    .restart        (restart),
    .analog_en      (analog_en),
    .out_en         (out_en),
    .preset_coarse  (preset_coarse),
    .preset_trim    (preset_trim),
    .preset_fine    (preset_fine),
    .kp             (kp),
    .ki             (ki),
    .shift_enable   (shift_enable),
    .run_length     (run_length),
    .first_gear     (first_gear),
    .filter_run     (filter_run),
    .filter_gear    (filter_gear),
    .filter_average (filter_average),
    .filter_load    (filter_load)
  );

  // ----------------------------------------------------------------------
  // Detector sampling
  // ----------------------------------------------------------------------

  // bb settles within 1 ns of the later input edge and is sampled on the
  // falling ref edge. The filter takes that sample on the next rising edge,
  // so the detector's arbiter and this flip-flop resolve metastability
  // ahead of the arithmetic with half a reference period to spare.
  logic bb_fall;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      bb_fall <= 1'b0;
    else
      bb_fall <= bb;
  end

  // ----------------------------------------------------------------------
  // PI filter
  // ----------------------------------------------------------------------

  logic [WORD_BITS-1:0] loop_word;

  suitra_loop_filter filter (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .bb           (bb_fall),
    .run          (filter_run),
    .gear         (filter_gear),
    .first_gear   (first_gear),
    .average      (filter_average),
    .load         (filter_load),
    .shift_enable (shift_enable),
    .run_length   (run_length),
    .coarse       (preset_coarse),
    .preset_fine  (preset_fine),
    .kp           (kp),
    .ki           (ki),
    .word         (loop_word)
  );

  // ----------------------------------------------------------------------
  // Crossing into tap8
  // ----------------------------------------------------------------------

  logic [ENTRY_BITS-1:0] tap8_entry;

  suitra_code_fifo #(
    .START_ENTRY ({START_COARSE, START_TRIM, START_FINE, {FRACTION_BITS{1'b0}}})
  ) fifo (
    .write_clk   (ref_clk),
    .write_rst_n (ref_rst_n),
    .write_data  ({preset_coarse, preset_trim, loop_word}),
    .read_clk    (tap8_clk),
    .read_rst_n  (tap8_rst_n),
    .read_data   (tap8_entry)
  );

  suitra_code_drive #(
    .START_COARSE (START_COARSE),
    .START_TRIM   (START_TRIM),
    .START_FINE   (START_FINE)
  ) drive (
    .clk    (tap8_clk),
    .rst_n  (tap8_rst_n),
    .entry  (tap8_entry),
    .coarse (coarse),
    .trim   (trim),
    .fine   (fine),
    .dsm    (dsm)
  );

endmodule
