// ------------------------------------------------------------------------
// suitra_control.sv  Register block and start-up sequencer
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_control
  import suitra_pkg::*;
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
  output logic        filter_run,
  output logic        filter_track
);

  // ----------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------

  logic       enable;
  logic       hold;
  logic       restart_request;
  logic       out_enable;
  logic [3:0] acq_length;
  logic       rsel_override;
  logic [1:0] rsel_value;
  logic [1:0] state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b0;
      n               <= RESET_N;
      hold            <= 1'b0;
      restart_request <= 1'b0;
      out_enable      <= 1'b0;
      acq_length      <= RESET_ACQ_LENGTH;
      kp              <= RESET_KP;
      ki              <= RESET_KI;
      preset_coarse   <= RESET_COARSE;
      preset_trim     <= RESET_TRIM;
      rsel_value      <= 2'd0;
      rsel_override   <= 1'b0;
      preset_fine     <= RESET_FINE;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_CTRL: begin
          enable          <= reg_wdata[0];
          n               <= reg_wdata[5:1];
          hold            <= reg_wdata[8];
          restart_request <= reg_wdata[9];
          out_enable      <= reg_wdata[10];
          acq_length      <= reg_wdata[15:12];
        end
        ADDR_GAIN: begin
          kp <= reg_wdata[15:8];
          ki <= reg_wdata[7:0];
        end
        ADDR_CODE: begin
          // Presets move only while the codes are held
          if (hold) begin
            preset_coarse <= reg_wdata[4:0];
            preset_trim   <= reg_wdata[8:5];
            rsel_value    <= reg_wdata[10:9];
            rsel_override <= reg_wdata[11];
          end
        end
        ADDR_FINE: begin
          if (hold)
            preset_fine <= reg_wdata[8:0];
        end
        default: ;
      endcase
    end
  end

  // Read mux, unbuilt fields read 0
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {acq_length, 1'b0, out_enable, restart_request, hold,
                                2'b00, n, enable};
      ADDR_GAIN:   reg_rdata = {kp, ki};
      ADDR_CODE:   reg_rdata = {4'd0, rsel_override, rsel_value, preset_trim, preset_coarse};
      ADDR_FINE:   reg_rdata = {7'd0, preset_fine};
      ADDR_STATUS: reg_rdata = {6'd0, state, 8'd0};
      default:     reg_rdata = 16'd0;
    endcase
  end

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------

  logic [7:0] cycle_count;
  logic [7:0] acq_cycles;

  assign acq_cycles = {acq_length, 4'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= STATE_OFF;
      cycle_count <= 8'd0;
    end else if (!enable || hold) begin
      state       <= STATE_OFF;
      cycle_count <= 8'd0;
    end else if (restart_request) begin
      state       <= STATE_RESTART;
      cycle_count <= 8'd0;
    end else begin
      case (state)
        STATE_OFF: begin
          state       <= STATE_RESTART;
          cycle_count <= 8'd0;
        end
        STATE_RESTART: begin
          if (cycle_count == 8'(RESTART_CYCLES - 1)) begin
            state       <= (acq_cycles == 8'd0) ? STATE_TRACK : STATE_ACQUIRE;
            cycle_count <= 8'd0;
          end else begin
            cycle_count <= cycle_count + 8'd1;
          end
        end
        STATE_ACQUIRE: begin
          if (cycle_count == acq_cycles - 8'd1) begin
            state       <= STATE_TRACK;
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
  // has been compared and bb sampled.
  logic run_delay;
  logic track_delay;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_delay   <= 1'b0;
      track_delay <= 1'b0;
    end else begin
      run_delay   <= state == STATE_ACQUIRE || state == STATE_TRACK;
      track_delay <= state == STATE_TRACK;
    end
  end

  assign filter_run   = run_delay;
  assign filter_track = track_delay;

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
