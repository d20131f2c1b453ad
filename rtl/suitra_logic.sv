// ------------------------------------------------------------------------
// suitra_logic.sv  Loop logic of the Suitra clock generator
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_logic
  import suitra_pkg::*;
#(
  // Codes held from reset until the first register write, so an
  // integration can start the core near its operating point
  parameter logic [4:0] START_COARSE      = RESET_COARSE,
  parameter logic [3:0] START_TRIM        = RESET_TRIM,
  parameter logic [8:0] START_FINE        = RESET_FINE,

  // Search counts and sequencer lengths, ref cycles
  parameter int         COARSE_CYCLES     = COARSE_COUNT,
  parameter int         FINE_SHORT_CYCLES = FINE_COUNT_SHORT,
  parameter int         FINE_LONG_CYCLES  = FINE_COUNT_LONG,
  parameter int         HOP_SHORT_CYCLES  = HOP_COUNT_SHORT,
  parameter int         HOP_LONG_CYCLES   = HOP_COUNT_LONG,
  parameter int         TRIM_GEAR_START   = TRIM_GEAR,
  parameter int         FREEZE_CYCLES     = TRIM_FREEZE,
  parameter int         RESTART_AT_TRIM   = TRIM_RESTART,
  parameter int         REVERSALS         = GEAR_REVERSALS,
  parameter int         HOLD_CYCLES       = HOP_HOLD,
  parameter int         LOCK_TIMEOUT      = TIMEOUT_CYCLES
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
  // Registers
  // ----------------------------------------------------------------------

  logic        enable;
  logic        auto_trim;
  logic        monitor_enable;
  logic        hold;
  logic        restart_request;
  logic        out_override;
  logic        search;
  logic        polarity;
  logic [2:0]  boost;
  logic [9:0]  nref;
  logic [6:0]  run_limit;
  logic [7:0]  kp;
  logic [7:0]  ki;
  logic [4:0]  preset_coarse;
  logic [3:0]  preset_trim;
  logic [1:0]  rsel_value;
  logic        rsel_override;
  logic [3:0]  gear_length;
  logic [8:0]  preset_fine;
  logic [2:0]  first_gear;
  logic [3:0]  settle;
  logic [8:0]  preset_hop;
  logic [7:0]  power_wait;

  logic        loss;
  logic        hop_found;
  logic [8:0]  hop_size;
  logic [4:0]  loop_coarse;
  logic [3:0]  loop_trim;
  logic [8:0]  fine_integer;
  logic [15:0] monitor_count;
  logic [9:0]  noise_count;
  logic [3:0]  state;

  suitra_registers #(
    .START_COARSE (START_COARSE),
    .START_TRIM   (START_TRIM),
    .START_FINE   (START_FINE)
  ) registers (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_write       (reg_write),
    .reg_rdata       (reg_rdata),
    .enable          (enable),
    .n               (n),
    .auto_trim       (auto_trim),
    .monitor_enable  (monitor_enable),
    .hold            (hold),
    .restart_request (restart_request),
    .out_override    (out_override),
    .search          (search),
    .polarity        (polarity),
    .boost           (boost),
    .nref            (nref),
    .run_limit       (run_limit),
    .kp              (kp),
    .ki              (ki),
    .preset_coarse   (preset_coarse),
    .preset_trim     (preset_trim),
    .rsel_value      (rsel_value),
    .rsel_override   (rsel_override),
    .gear_length     (gear_length),
    .preset_fine     (preset_fine),
    .first_gear      (first_gear),
    .settle          (settle),
    .preset_hop      (preset_hop),
    .power_wait      (power_wait),
    .lock            (lock),
    .loss_event      (loss),
    .cal_fail        (cal_fail),
    .trim_done       (trim_done),
    .mon_valid       (mon_valid),
    .mon_fail        (mon_fail),
    .hop_found       (hop_found),
    .hop_size        (hop_size),
    .live_coarse     (loop_coarse),
    .live_trim       (loop_trim),
    .live_fine       (fine_integer),
    .live_rsel       (rsel),
    .monitor_count   (monitor_count),
    .noise_count     (noise_count),
    .state           (state)
  );

  // ----------------------------------------------------------------------
  // Detector samples
  // ----------------------------------------------------------------------

  // bb settles within 1 ns of the later input edge. The filter takes it
  // on the falling ref edge directly, and these flip-flops keep that
  // sample and the one before for the searches and N_CNT.
  logic bb_fall;
  logic bb_before;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      bb_fall   <= 1'b0;
      bb_before <= 1'b0;
    end else begin
      bb_fall   <= bb;
      bb_before <= bb_fall;
    end
  end

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------

  logic [8:0]          start_fine;
  logic [15:0]         tap8_count;
  logic [RUN_BITS-1:0] run_length;
  logic                hop_up;
  logic                hop_down;
  logic                filter_run;
  logic [2:0]          filter_gear;
  logic                filter_average;
  logic                filter_window;
  logic                filter_load;
  logic                freeze;
  logic                fine_load;
  logic                lock_clear;
  logic                lock_enable;
  logic                noise_done;

  suitra_sequencer #(
    .START_COARSE      (START_COARSE),
    .START_TRIM        (START_TRIM),
    .START_FINE        (START_FINE),
    .COARSE_CYCLES     (COARSE_CYCLES),
    .FINE_SHORT_CYCLES (FINE_SHORT_CYCLES),
    .FINE_LONG_CYCLES  (FINE_LONG_CYCLES),
    .HOP_SHORT_CYCLES  (HOP_SHORT_CYCLES),
    .HOP_LONG_CYCLES   (HOP_LONG_CYCLES),
    .TRIM_GEAR_START   (TRIM_GEAR_START),
    .FREEZE_CYCLES     (FREEZE_CYCLES),
    .RESTART_AT_TRIM   (RESTART_AT_TRIM),
    .REVERSALS         (REVERSALS),
    .HOLD_CYCLES       (HOLD_CYCLES),
    .LOCK_TIMEOUT      (LOCK_TIMEOUT)
  ) sequencer (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .enable          (enable),
    .hold            (hold),
    .restart_request (restart_request),
    .search          (search),
    .auto_trim       (auto_trim),
    .polarity        (polarity),
    .out_override    (out_override),
    .nref            (nref),
    .preset_coarse   (preset_coarse),
    .preset_trim     (preset_trim),
    .preset_fine     (preset_fine),
    .preset_hop      (preset_hop),
    .settle          (settle),
    .power_wait      (power_wait),
    .first_gear      (first_gear),
    .gear_length     (gear_length),
    .n               (n),
    .bb_sample       (bb_fall),
    .tap8_count      (tap8_count),
    .run_length      (run_length),
    .run_limit       (run_limit),
    .fine_integer    (fine_integer),
    .lock            (lock),
    .loss            (loss),
    .noise_count     (noise_count),
    .noise_done      (noise_done),
    .state           (state),
    .coarse          (loop_coarse),
    .trim            (loop_trim),
    .start_fine      (start_fine),
    .restart         (restart),
    .out_en          (out_en),
    .cal_fail        (cal_fail),
    .trim_done       (trim_done),
    .hop_size        (hop_size),
    .hop_found       (hop_found),
    .hop_up          (hop_up),
    .hop_down        (hop_down),
    .filter_run      (filter_run),
    .filter_gear     (filter_gear),
    .filter_average  (filter_average),
    .filter_window   (filter_window),
    .filter_load     (filter_load),
    .freeze          (freeze),
    .fine_load       (fine_load),
    .lock_clear      (lock_clear),
    .lock_enable     (lock_enable)
  );

  assign analog_en = enable;

  always_comb begin
    if (rsel_override)
      rsel = rsel_value;
    else if (n <= 5'd9)
      rsel = 2'd0;
    else if (n <= 5'd11)
      rsel = 2'd1;
    else if (n <= 5'd13)
      rsel = 2'd2;
    else
      rsel = 2'd3;
  end

  // ----------------------------------------------------------------------
  // PI filter
  // ----------------------------------------------------------------------

  logic [WORD_BITS-1:0] loop_word;

  suitra_loop_filter filter (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .bb           (bb),
    .run          (filter_run),
    .gear         (filter_gear),
    .average      (filter_average),
    .window       (filter_window),
    .load         (filter_load),
    .freeze       (freeze),
    .fine_load    (fine_load),
    .boost        (boost),
    .run_limit    (run_limit),
    .coarse       (loop_coarse),
    .start_fine   (start_fine),
    .kp           (kp),
    .ki           (ki),
    .hop_up       (hop_up),
    .hop_down     (hop_down),
    .hop_size     (hop_size),
    .word         (loop_word),
    .fine_integer (fine_integer),
    .run_length   (run_length)
  );

  // ----------------------------------------------------------------------
  // Lock, monitor and N_CNT
  // ----------------------------------------------------------------------

  suitra_tap8_count tap8_counter (
    .tap8_clk   (tap8_clk),
    .tap8_rst_n (tap8_rst_n),
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .count      (tap8_count)
  );

  suitra_lock_detect lock_detect (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .clear      (lock_clear),
    .enable     (lock_enable),
    .n          (n),
    .run_limit  (run_limit),
    .run_length (run_length),
    .tap8_count (tap8_count),
    .lock       (lock),
    .loss       (loss)
  );

  // The override enables clk_out through the searches too, when the
  // output is off frequency by design. The monitor runs only with the
  // sequencer ready or the codes held, so a start-up never sets mon_fail.
  logic monitor_run;

  assign monitor_run = monitor_enable && out_en && (state == SEQ_READY || state == SEQ_HOLD);

  suitra_monitor monitor (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .enable        (monitor_run),
    .n             (n),
    .tap8_count    (tap8_count),
    .monitor_count (monitor_count),
    .mon_valid     (mon_valid),
    .mon_fail      (mon_fail)
  );

  suitra_noise_count noise (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .enable      (lock_enable),
    .bb_now      (bb_fall),
    .bb_before   (bb_before),
    .noise_count (noise_count),
    .done        (noise_done)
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
    .write_data  ({loop_coarse, loop_trim, loop_word}),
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
