// ------------------------------------------------------------------------
// suitra_control.sv  Register block and start-up sequencer
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_control
  import suitra_pkg::*;
#(
  parameter logic [4:0] START_COARSE = RESET_COARSE,
  parameter logic [3:0] START_TRIM   = RESET_TRIM,
  parameter logic [8:0] START_FINE   = RESET_FINE
)
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  output logic [4:0]  n,
  output logic [1:0]  rsel,
  output logic        restart,
  output logic        analog_en,
  output logic        out_en,

  output logic [4:0]  preset_coarse,
  output logic [3:0]  preset_trim,
  output logic [8:0]  preset_fine,
  output logic [7:0]  kp,
  output logic [7:0]  ki,
  output logic        shift_enable,
  output logic [5:0]  run_length,
  output logic [2:0]  first_gear,
  output logic        filter_run,
  output logic [2:0]  filter_gear,
  output logic        filter_average,
  output logic        filter_load
);

  // ----------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------

  logic       enable;
  logic       hold;
  logic       restart_request;
  logic       out_enable;
  logic [3:0] gear_length;
  logic [3:0] restart_length;
  logic       rsel_override;
  logic [1:0] rsel_value;
  logic [1:0] state;
  logic [2:0] gear;
  logic [1:0] first_gear_field;
  logic [3:0] run_field;

  assign first_gear = 3'(first_gear_field) + 3'd1;
  assign run_length = {run_field, 2'b00};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable           <= 1'b0;
      n                <= RESET_N;
      hold             <= 1'b0;
      restart_request  <= 1'b0;
      out_enable       <= 1'b0;
      shift_enable     <= RESET_SHIFT_ENABLE;
      gear_length      <= RESET_GEAR_LENGTH;
      first_gear_field <= RESET_FIRST_GEAR;
      run_field        <= RESET_RUN_LENGTH;
      kp               <= RESET_KP;
      ki               <= RESET_KI;
      preset_coarse    <= START_COARSE;
      preset_trim      <= START_TRIM;
      rsel_value       <= 2'd0;
      rsel_override    <= 1'b0;
      restart_length   <= RESET_RESTART_LENGTH;
      preset_fine      <= START_FINE;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_CTRL: begin
          enable          <= reg_wdata[0];
          n               <= reg_wdata[5:1];
          hold            <= reg_wdata[8];
          restart_request <= reg_wdata[9];
          out_enable      <= reg_wdata[10];
          shift_enable    <= reg_wdata[11];
          gear_length     <= reg_wdata[15:12];
        end
        ADDR_NREF: begin
          first_gear_field <= reg_wdata[15:14];
          run_field        <= reg_wdata[13:10];
        end
        ADDR_GAIN: begin
          kp <= reg_wdata[15:8];
          ki <= reg_wdata[7:0];
        end
        ADDR_CODE: begin
          // Presets move only while the codes are held or the loop is off
          if (hold || !enable) begin
            preset_coarse <= reg_wdata[4:0];
            preset_trim   <= reg_wdata[8:5];
            rsel_value    <= reg_wdata[10:9];
            rsel_override <= reg_wdata[11];
          end
          restart_length <= reg_wdata[15:12];
        end
        ADDR_FINE: begin
          if (hold || !enable)
            preset_fine <= reg_wdata[8:0];
        end
        default: ;
      endcase
    end
  end

  // Read mux, unbuilt fields read 0
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {gear_length, shift_enable, out_enable, restart_request,
                                hold, 2'b00, n, enable};
      ADDR_NREF:   reg_rdata = {first_gear_field, run_field, 10'd0};
      ADDR_GAIN:   reg_rdata = {kp, ki};
      ADDR_CODE:   reg_rdata = {restart_length, rsel_override, rsel_value, preset_trim,
                                preset_coarse};
      ADDR_FINE:   reg_rdata = {7'd0, preset_fine};
      ADDR_STATUS: reg_rdata = {3'd0, gear, state, 8'd0};
      default:     reg_rdata = 16'd0;
    endcase
  end

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------

  logic [7:0] cycle_count;
  logic [7:0] gear_cycles;
  logic [7:0] restart_last;
  logic [7:0] average_start;
  logic       gear_end;
  logic       gear_changed;

  assign gear_cycles   = {gear_length, 4'd0};
  assign average_start = gear_cycles - 8'(2 ** BOXCAR_BITS);
  assign gear_end      = state == STATE_ACQUIRE && cycle_count == gear_cycles - 8'd1;

  // A field below the shortest hold gives the shortest hold
  assign restart_last = (restart_length < 4'(RESTART_MIN - 1)) ? 8'(RESTART_MIN - 1)
                                                              : 8'(restart_length);

  // restart falls restart_length + 1 cycles after the edge that takes the
  // enable, so the cycle spent leaving STATE_OFF counts as the first one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= STATE_OFF;
      gear         <= GEAR_TRACK;
      cycle_count  <= 8'd0;
      gear_changed <= 1'b0;
    end else if (!enable || hold) begin
      state        <= STATE_OFF;
      gear         <= first_gear;
      cycle_count  <= 8'd0;
      gear_changed <= 1'b0;
    end else if (restart_request) begin
      state        <= STATE_RESTART;
      gear         <= first_gear;
      cycle_count  <= 8'd0;
      gear_changed <= 1'b0;
    end else begin
      gear_changed <= gear_end;
      case (state)
        STATE_OFF: begin
          state       <= STATE_RESTART;
          cycle_count <= 8'd1;
        end
        STATE_RESTART: begin
          if (cycle_count >= restart_last) begin
            state       <= (gear_cycles == 8'd0) ? STATE_TRACK : STATE_ACQUIRE;
            gear        <= (gear_cycles == 8'd0) ? GEAR_TRACK : first_gear;
            cycle_count <= 8'd0;
          end else begin
            cycle_count <= cycle_count + 8'd1;
          end
        end
        STATE_ACQUIRE: begin
          if (gear_end) begin
            state       <= (gear == 3'd1) ? STATE_TRACK : STATE_ACQUIRE;
            gear        <= gear - 3'd1;
            cycle_count <= 8'd0;
          end else begin
            cycle_count <= cycle_count + 8'd1;
          end
        end
        default: ;
      endcase
    end
  end

  // The filter starts one cycle after restart falls, when the first fb edge
  // has been compared and bb sampled. Its gear, boxcar window and load
  // follow the sequencer with the same delay.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      filter_run     <= 1'b0;
      filter_gear    <= GEAR_TRACK;
      filter_average <= 1'b0;
      filter_load    <= 1'b0;
    end else begin
      filter_run     <= state == STATE_ACQUIRE || state == STATE_TRACK;
      filter_gear    <= gear;
      filter_average <= state == STATE_ACQUIRE && cycle_count >= average_start;
      filter_load    <= gear_changed;
    end
  end

  // ----------------------------------------------------------------------
  // Analog controls
  // ----------------------------------------------------------------------

  assign restart   = (state == STATE_OFF) || (state == STATE_RESTART);
  assign analog_en = enable;
  assign out_en    = out_enable;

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

endmodule
