// ------------------------------------------------------------------------
// suitra_registers.sv  Register block of the loop logic
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module suitra_registers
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

  // Control fields
  output logic        enable,
  output logic [4:0]  n,
  output logic        auto_trim,
  output logic        monitor_enable,
  output logic        hold,
  output logic        restart_request,
  output logic        out_override,
  output logic        search,
  output logic        polarity,
  output logic [2:0]  boost,
  output logic [9:0]  nref,
  output logic [6:0]  run_limit,
  output logic [7:0]  kp,
  output logic [7:0]  ki,
  output logic [4:0]  preset_coarse,
  output logic [3:0]  preset_trim,
  output logic [1:0]  rsel_value,
  output logic        rsel_override,
  output logic [3:0]  gear_length,
  output logic [8:0]  preset_fine,
  output logic [2:0]  first_gear,
  output logic [3:0]  settle,
  output logic [8:0]  preset_hop,
  output logic [7:0]  power_wait,

  // Status
  input  logic        lock,
  input  logic        loss_event,
  input  logic        cal_fail,
  input  logic        trim_done,
  input  logic        mon_valid,
  input  logic        mon_fail,
  input  logic        hop_found,
  input  logic [8:0]  hop_size,
  input  logic [4:0]  live_coarse,
  input  logic [3:0]  live_trim,
  input  logic [8:0]  live_fine,
  input  logic [1:0]  live_rsel,
  input  logic [15:0] monitor_count,
  input  logic [9:0]  noise_count,
  input  logic [3:0]  state
);

  logic       loss_of_lock;
  logic       codes_open;
  logic [5:0] run_field;

  // The in-lock run limit is written in units of two cycles
  assign run_limit = {run_field, 1'b0};

  // Codes and the hop size move only while the loop is held or off
  assign codes_open = hold || !enable;

  // ----------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b0;
      n               <= RESET_N;
      auto_trim       <= RESET_AUTO_TRIM;
      monitor_enable  <= RESET_MONITOR;
      hold            <= 1'b0;
      restart_request <= 1'b0;
      out_override    <= 1'b0;
      search          <= RESET_SEARCH;
      polarity        <= RESET_POLARITY;
      boost           <= RESET_BOOST;
      nref            <= RESET_NREF;
      run_field       <= RESET_RUN_LIMIT;
      kp              <= RESET_KP;
      ki              <= RESET_KI;
      preset_coarse   <= START_COARSE;
      preset_trim     <= START_TRIM;
      rsel_value      <= 2'd0;
      rsel_override   <= 1'b0;
      gear_length     <= RESET_GEAR_LENGTH;
      preset_fine     <= START_FINE;
      first_gear      <= RESET_FIRST_GEAR;
      settle          <= RESET_SETTLE;
      preset_hop      <= RESET_HOP;
      power_wait      <= RESET_POWER_WAIT;
      loss_of_lock    <= 1'b0;
    end else begin
      restart_request <= 1'b0;
      if (loss_event)
        loss_of_lock <= 1'b1;

      if (reg_write) begin
        case (reg_addr)
          ADDR_CTRL: begin
            enable          <= reg_wdata[0];
            n               <= reg_wdata[5:1];
            auto_trim       <= reg_wdata[6];
            monitor_enable  <= reg_wdata[7];
            hold            <= reg_wdata[8];
            restart_request <= reg_wdata[9];
            out_override    <= reg_wdata[10];
            search          <= reg_wdata[11];
            polarity        <= reg_wdata[12];
            boost           <= reg_wdata[15:13];
          end
          ADDR_NREF: begin
            nref      <= reg_wdata[9:0];
            run_field <= reg_wdata[15:10];
          end
          ADDR_GAIN: begin
            kp <= reg_wdata[15:8];
            ki <= reg_wdata[7:0];
          end
          ADDR_CODE: begin
            if (codes_open) begin
              preset_coarse <= reg_wdata[4:0];
              preset_trim   <= reg_wdata[8:5];
              rsel_value    <= reg_wdata[10:9];
              rsel_override <= reg_wdata[11];
            end
            gear_length <= reg_wdata[15:12];
          end
          ADDR_FINE: begin
            if (codes_open)
              preset_fine <= reg_wdata[8:0];
            first_gear <= reg_wdata[11:9];
            settle     <= reg_wdata[15:12];
          end
          ADDR_STATUS: begin
            if (reg_wdata[1])
              loss_of_lock <= 1'b0;
            if (codes_open)
              preset_hop <= reg_wdata[15:7];
          end
          ADDR_MONCNT: power_wait <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {boost, polarity, search, out_override, 1'b0, hold,
                                monitor_enable, auto_trim, n, enable};
      ADDR_NREF:   reg_rdata = {run_field, nref};
      ADDR_GAIN:   reg_rdata = {kp, ki};
      ADDR_CODE:   reg_rdata = {gear_length, rsel_override, live_rsel, live_trim, live_coarse};
      ADDR_FINE:   reg_rdata = {settle, first_gear, live_fine};
      ADDR_STATUS: reg_rdata = {hop_size, hop_found, mon_fail, mon_valid, trim_done, cal_fail,
                                loss_of_lock, lock};
      ADDR_MONCNT: reg_rdata = monitor_count;
      ADDR_NCNT:   reg_rdata = {state, 2'b00, noise_count};
      default:     reg_rdata = 16'd0;
    endcase
  end

endmodule
