// ------------------------------------------------------------------------
// suitra_sequencer.sv  Start-up, band search, noise trim and band hops
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_sequencer
  import suitra_pkg::*;
#(
  parameter logic [4:0] START_COARSE      = RESET_COARSE,
  parameter logic [3:0] START_TRIM        = RESET_TRIM,
  parameter logic [8:0] START_FINE        = RESET_FINE,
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
  input  logic       clk,
  input  logic       rst_n,

  // Register fields
  input  logic       enable,
  input  logic       hold,
  input  logic       restart_request,
  input  logic       search,
  input  logic       auto_trim,
  input  logic       polarity,
  input  logic       out_override,
  input  logic [9:0] nref,
  input  logic [4:0] preset_coarse,
  input  logic [3:0] preset_trim,
  input  logic [8:0] preset_fine,
  input  logic [8:0] preset_hop,
  input  logic [3:0] settle,
  input  logic [7:0] power_wait,
  input  logic [2:0] first_gear,
  input  logic [3:0] gear_length,

  // Loop
  input  logic [4:0] n,
  input  logic       bb_sample,
  input  logic [15:0] tap8_count,
  input  logic [RUN_BITS-1:0] run_length,
  input  logic [6:0] run_limit,
  input  logic [8:0] fine_integer,
  input  logic       lock,
  input  logic       loss,
  input  logic [9:0] noise_count,
  input  logic       noise_done,

  output logic [3:0] state,
  output logic [4:0] coarse,
  output logic [3:0] trim,
  output logic [8:0] start_fine,
  output logic       restart,
  output logic       out_en,
  output logic       cal_fail,
  output logic       trim_done,
  output logic [8:0] hop_size,
  output logic       hop_found,
  output logic       hop_up,
  output logic       hop_down,
  output logic       filter_run,
  output logic [2:0] filter_gear,
  output logic       filter_average,
  output logic       filter_window,
  output logic       filter_load,
  output logic       freeze,
  output logic       fine_load,
  output logic       lock_clear,
  output logic       lock_enable
);

  localparam logic [3:0] TRIM_ONE   = 4'b0001;
  localparam logic [3:0] TRIM_TWO   = 4'b0011;
  localparam logic [3:0] TRIM_THREE = 4'b0111;
  localparam logic [3:0] TRIM_FOUR  = 4'b1111;

  // ----------------------------------------------------------------------
  // Step lengths
  // ----------------------------------------------------------------------

  logic       tracking;
  logic [3:0] bit_index;
  logic [7:0] measure_cycles;
  logic [3:0] settle_cycles;

  always_comb begin
    case (state)
      SEQ_COARSE: measure_cycles = 8'(COARSE_CYCLES);
      SEQ_FINE:   measure_cycles = (bit_index < 4'(FINE_LONG_BITS)) ? 8'(FINE_LONG_CYCLES)
                                                                    : 8'(FINE_SHORT_CYCLES);
      default:    measure_cycles = (bit_index < 4'(HOP_LONG_BITS)) ? 8'(HOP_LONG_CYCLES)
                                                                   : 8'(HOP_SHORT_CYCLES);
    endcase
  end

  assign settle_cycles = (settle < 4'(SETTLE_MIN)) ? 4'(SETTLE_MIN) : settle;

  // ----------------------------------------------------------------------
  // Decisions
  // ----------------------------------------------------------------------

  // A slow DCO keeps the bit under test out. The tap8 count over the
  // window decides where it differs from 32 N by a count or more, and bb
  // decides only inside that count. The detector's ref flag stays up while
  // the counter is held, so after a restart a DCO that is slightly fast
  // can be compared with the ref edge before its own and read slow for
  // the whole window.
  logic [15:0] window_start;
  logic [15:0] window_count;
  logic [15:0] window_expected;
  logic        slow;

  assign window_count    = tap8_count - window_start;
  assign window_expected = (16'(measure_cycles) * 16'(n)) >> 3;
  assign slow            = (window_count < window_expected)
                        || (window_count == window_expected && bb_sample);

  logic [8:0] bit_mask;
  logic [8:0] bit_below;
  logic [4:0] coarse_kept;
  logic [8:0] fine_kept;
  logic [8:0] offset_kept;
  logic [8:0] hop_offset;
  logic [8:0] hop_base;
  logic [8:0] band_fine;
  logic [4:0] band_coarse;
  logic       band_up;
  logic       meets;
  logic       meets_base;

  assign bit_mask    = 9'd1 << bit_index;
  assign bit_below   = bit_mask >> 1;
  assign coarse_kept = slow ? coarse & ~bit_mask[4:0] : coarse;
  assign fine_kept   = slow ? start_fine & ~bit_mask : start_fine;
  assign offset_kept = slow ? hop_offset & ~bit_mask : hop_offset;
  assign meets       = polarity ? noise_count <= nref : noise_count >= nref;

  // Adjacent band of the hop search and its window
  logic        next_up;
  logic [10:0] expected;
  logic [10:0] window_low;
  logic [8:0]  next_base;
  logic [8:0]  window_code;
  logic [9:0]  hop_measured;

  localparam int WINDOW_HALF = 2 ** (HOP_WINDOW_BITS - 1);
  localparam int WINDOW_TOP  = 512 - 2 ** HOP_WINDOW_BITS;

  assign next_up    = coarse == 5'd0 || (coarse != 5'd31 && fine_kept >= 9'd256);
  assign expected   = next_up ? 11'(fine_kept) - 11'(hop_size) : 11'(fine_kept) + 11'(hop_size);
  assign window_low = expected - 11'(WINDOW_HALF);
  assign next_base  = window_low[10] ? 9'd0
                    : (window_low > 11'(WINDOW_TOP)) ? 9'(WINDOW_TOP) : window_low[8:0];
  assign window_code  = hop_base + offset_kept;
  assign hop_measured = band_up ? 10'(band_fine) - 10'(window_code)
                                : 10'(window_code) - 10'(band_fine);

  // A result at an end of the window only bounds the hop. The preset is
  // kept unless it lies beyond that bound, and the bound is taken then.
  logic window_bottom;
  logic window_top;
  logic bound_low;
  logic bound_high;
  logic hop_in_window;

  assign window_bottom = offset_kept == 9'd0;
  assign window_top    = offset_kept == 9'(2 ** HOP_WINDOW_BITS - 1);
  assign hop_in_window = !window_bottom && !window_top;
  assign bound_low     = band_up ? window_bottom : window_top;
  assign bound_high    = band_up ? window_top : window_bottom;

  // ----------------------------------------------------------------------
  // Band hops
  // ----------------------------------------------------------------------

  logic        hop_allowed;
  logic        hop_wanted_up;
  logic        hop_wanted_down;
  logic [9:0]  hop_hold;
  logic        hop_capture;
  logic        hop_learning;
  logic        hop_last_up;
  logic [8:0]  hop_after;
  logic [9:0]  hop_error;
  logic [9:0]  hop_learnt;

  assign hop_allowed     = tracking && hop_hold == 10'd0 && !hop_learning && !noise_done && !loss
                        && (state == SEQ_LOCK || state == SEQ_READY);
  assign hop_wanted_up   = hop_allowed && fine_integer > 9'(HOP_HIGH) && coarse != 5'd31;
  assign hop_wanted_down = hop_allowed && fine_integer < 9'(HOP_LOW) && coarse != 5'd0;

  // The fine code a hold time after a hop shows the true hop size
  assign hop_error  = 10'(fine_integer) - 10'(hop_after);
  assign hop_learnt = hop_last_up ? 10'(hop_size) - hop_error : 10'(hop_size) + hop_error;

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  logic        settling;
  logic        loop_run;
  logic [9:0]  step_count;
  logic [11:0] elapsed;
  logic        lock_reached;
  logic        trim_second;
  logic [4:0]  saved_coarse;
  logic [8:0]  saved_fine;
  logic        timeout;

  assign timeout = !lock_reached && !lock && state != SEQ_FAIL
                && elapsed == 12'(LOCK_TIMEOUT - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= SEQ_OFF;
      settling     <= 1'b0;
      loop_run     <= 1'b0;
      restart      <= 1'b1;
      step_count   <= 10'd0;
      bit_index    <= 4'd0;
      coarse       <= START_COARSE;
      trim         <= START_TRIM;
      start_fine   <= START_FINE;
      hop_size     <= RESET_HOP;
      hop_found    <= 1'b0;
      hop_offset   <= 9'd0;
      hop_base     <= 9'd0;
      band_fine    <= 9'd0;
      band_coarse  <= 5'd0;
      band_up      <= 1'b0;
      hop_up       <= 1'b0;
      hop_down     <= 1'b0;
      hop_hold     <= 10'd0;
      hop_capture  <= 1'b0;
      hop_learning <= 1'b0;
      hop_last_up  <= 1'b0;
      hop_after    <= 9'd0;
      elapsed      <= 12'd0;
      lock_reached <= 1'b0;
      cal_fail     <= 1'b0;
      trim_done    <= 1'b0;
      trim_second  <= 1'b0;
      meets_base   <= 1'b0;
      saved_coarse <= 5'd0;
      saved_fine   <= 9'd0;
      fine_load    <= 1'b0;
      window_start <= 16'd0;
    end else if (!enable || hold || restart_request || state == SEQ_OFF || state == SEQ_HOLD) begin
      // Off, held or starting again: codes from the registers
      state        <= (!enable) ? SEQ_OFF : hold ? SEQ_HOLD : SEQ_POWER;
      settling     <= 1'b0;
      loop_run     <= 1'b0;
      restart      <= 1'b1;
      step_count   <= 10'd0;
      coarse       <= preset_coarse;
      trim         <= auto_trim ? TRIM_TWO : preset_trim;
      start_fine   <= preset_fine;
      hop_size     <= preset_hop;
      hop_found    <= 1'b0;
      hop_up       <= 1'b0;
      hop_down     <= 1'b0;
      hop_hold     <= 10'd0;
      hop_capture  <= 1'b0;
      hop_learning <= 1'b0;
      elapsed      <= 12'd0;
      lock_reached <= 1'b0;
      cal_fail     <= 1'b0;
      trim_done    <= 1'b0;
      trim_second  <= 1'b0;
      fine_load    <= 1'b0;
    end else begin
      hop_up   <= 1'b0;
      hop_down <= 1'b0;

      // Timeout on lock
      if (lock)
        lock_reached <= 1'b1;
      if (!lock_reached && !lock && state != SEQ_FAIL)
        elapsed <= elapsed + 12'd1;

      // Band hops in tracking. The hop size is corrected once the hold has
      // passed and the loop is locked in the new band, which after a wrong
      // first hop includes the re-acquisition.
      if (hop_hold != 10'd0)
        hop_hold <= hop_hold - 10'd1;
      hop_capture <= hop_wanted_up || hop_wanted_down;
      if (hop_capture)
        hop_after <= fine_integer;
      if (hop_learning && hop_hold == 10'd0 && tracking && lock) begin
        hop_learning <= 1'b0;
        if (!hop_learnt[9] && hop_learnt != 10'd0)
          hop_size <= hop_learnt[8:0];
      end
      if (hop_wanted_up || hop_wanted_down) begin
        coarse       <= hop_wanted_up ? coarse + 5'd1 : coarse - 5'd1;
        hop_up       <= hop_wanted_up;
        hop_down     <= hop_wanted_down;
        hop_last_up  <= hop_wanted_up;
        hop_hold     <= 10'(HOLD_CYCLES);
        hop_learning <= 1'b1;
      end

      if (timeout) begin
        state    <= SEQ_FAIL;
        cal_fail <= 1'b1;
        settling <= 1'b0;
        loop_run <= 1'b0;
        restart  <= 1'b1;
      end else begin
        case (state)

          // Step 1: bias and FLL from power-on
          SEQ_POWER: begin
            step_count <= step_count + 10'd1;
            if (step_count >= 10'(power_wait)) begin
              step_count <= 10'd0;
              if (search) begin
                state      <= SEQ_COARSE;
                settling   <= 1'b1;
                coarse     <= 5'b10000;
                start_fine <= 9'(SEARCH_FINE);
                bit_index  <= 4'd4;
              end else begin
                state    <= SEQ_ACQUIRE;
                settling <= 1'b0;
                restart  <= 1'b0;
                loop_run <= 1'b1;
              end
            end
          end

          // Steps 2 and 3: successive approximation, each decision from the
          // tap8 count and bb after a settle with the counter held
          SEQ_COARSE, SEQ_FINE, SEQ_HOP: begin
            step_count <= step_count + 10'd1;
            if (settling) begin
              if (step_count == 10'(settle_cycles - 4'd1)) begin
                settling     <= 1'b0;
                restart      <= 1'b0;
                step_count   <= 10'd0;
                window_start <= tap8_count;
              end
            end else if (step_count == 10'(measure_cycles - 8'd1)) begin
              settling   <= 1'b1;
              restart    <= 1'b1;
              step_count <= 10'd0;
              bit_index  <= bit_index - 4'd1;

              case (state)
                SEQ_COARSE: begin
                  if (bit_index == 4'd0) begin
                    state      <= SEQ_FINE;
                    coarse     <= coarse_kept;
                    start_fine <= 9'd256;
                    bit_index  <= 4'd8;
                  end else begin
                    coarse <= coarse_kept | bit_below[4:0];
                  end
                end

                SEQ_FINE: begin
                  if (bit_index != 4'd0) begin
                    start_fine <= fine_kept | bit_below;
                  end else if (fine_kept == 9'd511 || fine_kept == 9'd0) begin
                    // End code: the next band is searched, and the last
                    // band has none.
                    if ((fine_kept == 9'd511 && coarse == 5'd31)
                        || (fine_kept == 9'd0 && coarse == 5'd0)) begin
                      state      <= SEQ_FAIL;
                      cal_fail   <= 1'b1;
                      settling   <= 1'b0;
                      start_fine <= fine_kept;
                    end else begin
                      coarse     <= (fine_kept == 9'd511) ? coarse + 5'd1 : coarse - 5'd1;
                      start_fine <= 9'd256;
                      bit_index  <= 4'd8;
                    end
                  end else begin
                    state       <= SEQ_HOP;
                    band_coarse <= coarse;
                    band_fine   <= fine_kept;
                    band_up     <= next_up;
                    coarse      <= next_up ? coarse + 5'd1 : coarse - 5'd1;
                    hop_base    <= next_base;
                    hop_offset  <= 9'(WINDOW_HALF);
                    start_fine  <= next_base + 9'(WINDOW_HALF);
                    bit_index   <= 4'(HOP_WINDOW_BITS - 1);
                  end
                end

                default: begin
                  if (bit_index != 4'd0) begin
                    hop_offset <= offset_kept | bit_below;
                    start_fine <= hop_base + (offset_kept | bit_below);
                  end else begin
                    state      <= SEQ_ACQUIRE;
                    coarse     <= band_coarse;
                    start_fine <= band_fine;
                    hop_found  <= hop_in_window;
                    if (!hop_measured[9] && hop_measured != 10'd0
                        && (hop_in_window
                            || (bound_low && hop_measured > 10'(hop_size))
                            || (bound_high && hop_measured < 10'(hop_size))))
                      hop_size <= hop_measured[8:0];
                  end
                end
              endcase
            end
          end

          // Step 4: acquisition gears
          SEQ_ACQUIRE: begin
            if (settling) begin
              step_count <= step_count + 10'd1;
              if (step_count == 10'(settle_cycles - 4'd1)) begin
                settling   <= 1'b0;
                restart    <= 1'b0;
                loop_run   <= 1'b1;
                step_count <= 10'd0;
              end
            end else if (tracking) begin
              state <= SEQ_LOCK;
            end
          end

          // Step 5: lock test and N_CNT at the preset trim
          SEQ_LOCK: begin
            if (noise_done && lock) begin
              if (auto_trim) begin
                meets_base   <= meets;
                saved_coarse <= coarse;
                saved_fine   <= fine_integer;
                trim         <= meets ? TRIM_ONE : TRIM_THREE;
                start_fine   <= fine_integer;
                restart      <= RESTART_AT_TRIM != 0;
                loop_run     <= RESTART_AT_TRIM == 0;
                state        <= SEQ_TRIM;
                settling     <= 1'b1;
                step_count   <= 10'd0;
              end else begin
                state <= SEQ_READY;
              end
            end
          end

          // Step 6: a trim change freezes the codes while the FLL settles,
          // then re-acquires from TRIM_GEAR. The counter keeps running by
          // default, because a restart costs a phase offset of up to two
          // output periods and a stale detector flag. The second change
          // goes to a setting that the first count has already chosen, so
          // clk_out is enabled once it has re-acquired and its N_CNT is
          // counted in SEQ_READY.
          SEQ_TRIM: begin
            fine_load <= 1'b0;
            if (settling) begin
              step_count <= step_count + 10'd1;
              if (step_count == 10'(FREEZE_CYCLES - 1)) begin
                settling   <= 1'b0;
                restart    <= 1'b0;
                loop_run   <= 1'b1;
                step_count <= 10'd0;
              end
            end else if (tracking && trim_second) begin
              trim_done <= 1'b1;
              state     <= SEQ_READY;
            end else if (tracking) begin
              state <= SEQ_TRIM_COUNT;
            end
          end

          SEQ_TRIM_COUNT: begin
            if (noise_done && lock) begin
              if (meets) begin
                trim_done <= 1'b1;
                state     <= SEQ_READY;
              end else begin
                trim_second <= 1'b1;
                trim        <= meets_base ? TRIM_TWO : TRIM_FOUR;
                coarse      <= meets_base ? saved_coarse : coarse;
                start_fine  <= meets_base ? saved_fine : fine_integer;
                fine_load   <= meets_base;
                restart     <= RESTART_AT_TRIM != 0;
                loop_run    <= RESTART_AT_TRIM == 0;
                state       <= SEQ_TRIM;
                settling    <= 1'b1;
                step_count  <= 10'd0;
              end
            end
          end

          SEQ_FAIL: begin
            loop_run <= 1'b0;
            restart  <= 1'b1;
          end

          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------
  // Gears
  // ----------------------------------------------------------------------

  // The filter starts one cycle after restart falls, when the first fb
  // edge has been compared. Gear g multiplies K_P by 2^g and K_I by 4^g.
  // A gear is repeated while it holds a bb run beyond the in-lock limit
  // or too few reversals. The loop is then still slewing, the boxcar mean
  // would be taken on a swing, and the next gear could not pull in the
  // rest, because a swing settles in a time that grows as 8^-g.
  logic       run_delayed;
  logic [2:0] start_gear;
  logic [7:0] gear_cycles;
  logic [7:0] gear_count;
  logic       gear_run_over;
  logic [2:0] gear_reversals;

  assign gear_cycles = 8'(gear_length) * 8'(GEAR_UNIT);
  assign start_gear  = (gear_length == 4'd0) ? 3'd0
                     : (state == SEQ_TRIM && first_gear > 3'(TRIM_GEAR_START)) ? 3'(TRIM_GEAR_START)
                     : first_gear;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_delayed    <= 1'b0;
      filter_gear    <= 3'd0;
      filter_load    <= 1'b0;
      gear_count     <= 8'd0;
      gear_run_over  <= 1'b0;
      gear_reversals <= 3'd0;
    end else begin
      run_delayed <= loop_run;
      if (!filter_run || loss || gear_count == 8'd0)
        gear_run_over <= 1'b0;
      else if (run_length > RUN_BITS'(run_limit))
        gear_run_over <= 1'b1;
      if (!filter_run || loss || filter_load)
        gear_reversals <= 3'd0;
      else if (run_length == RUN_BITS'(1) && gear_reversals != 3'd7)
        gear_reversals <= gear_reversals + 3'd1;

      if (!filter_run || freeze) begin
        filter_gear    <= start_gear;
        filter_load    <= 1'b0;
        gear_count     <= 8'd0;
      end else if (loss) begin
        // Loss of lock returns the filter to the acquisition gains
        filter_gear    <= (gear_length == 4'd0) ? 3'd0 : first_gear;
        filter_load    <= 1'b0;
        gear_count     <= 8'd0;
      end else if (filter_gear != 3'd0 && gear_count == gear_cycles - 8'd1) begin
        if (!gear_run_over && run_length <= RUN_BITS'(run_limit)
            && gear_reversals >= 3'(REVERSALS)) begin
          filter_gear <= filter_gear - 3'd1;
          filter_load <= 1'b1;
        end
        gear_count <= 8'd0;
      end else begin
        filter_load <= 1'b0;
        if (filter_gear != 3'd0)
          gear_count <= gear_count + 8'd1;
      end
    end
  end

  // The filter stops on the edge that stops the loop, so a trim change
  // and the frozen codes share one FIFO entry
  assign filter_run = run_delayed && loop_run;
  assign freeze     = state == SEQ_TRIM && settling;
  assign tracking   = filter_run && !freeze && filter_gear == 3'd0;

  // Boxcar window over the last cycles of every attempt at a gear
  assign filter_average = filter_run && !freeze && filter_gear != 3'd0
                       && gear_count >= gear_cycles - 8'(2 ** BOXCAR_BITS);
  assign filter_window  = filter_average && gear_count == gear_cycles - 8'(2 ** BOXCAR_BITS);

  // ----------------------------------------------------------------------
  // Detector windows and clk_out
  // ----------------------------------------------------------------------

  assign lock_clear  = !(state == SEQ_ACQUIRE || state == SEQ_LOCK || state == SEQ_TRIM
                      || state == SEQ_TRIM_COUNT || state == SEQ_READY);
  assign lock_enable = tracking && (state == SEQ_LOCK || state == SEQ_TRIM_COUNT
                                 || state == SEQ_READY);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      out_en <= 1'b0;
    else
      out_en <= out_override || (state == SEQ_READY && enable && !hold);
  end

endmodule
