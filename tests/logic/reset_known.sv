// ------------------------------------------------------------------------
// reset_known.sv  No unknown output from reset onwards
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_known;

  import suitra_pkg::*;

  logic        ref_clk = 1'b0;
  logic        tap8_clk = 1'b0;
  logic        tap8_run = 1'b0;
  logic        rst_n;
  logic        bb = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  coarse;
  logic [8:0]  fine;
  logic        dsm;
  logic [3:0]  trim;
  logic [1:0]  rsel;
  logic [4:0]  n;
  logic        restart;
  logic        analog_en;
  logic        out_en;
  logic        lock;
  logic        cal_fail;
  logic        trim_done;
  logic        mon_valid;
  logic        mon_fail;

  suitra_logic dut (.*);

  always #10 ref_clk = ~ref_clk;

  // tap8 stays dead until the analog part would start
  initial begin
    #2.1;
    forever begin
      #4.85 tap8_clk = tap8_run ? ~tap8_clk : 1'b0;
    end
  end

  // ----------------------------------------------------------------------
  // Unknown-value monitor
  // ----------------------------------------------------------------------

  logic   checking = 1'b0;
  integer unknowns = 0;
  integer samples = 0;
  logic [47:0] outputs;

  assign outputs = {reg_rdata, coarse, fine, dsm, trim, rsel, n, restart, analog_en, out_en};

  always @(outputs or checking) begin
    if (checking) begin
      samples = samples + 1;
      if ($isunknown(outputs)) begin
        unknowns = unknowns + 1;
        if (unknowns <= 5)
          $display("FAIL reset_known: unknown output %b at %0.3f ns", outputs, $realtime);
      end
    end
  end

  // ----------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  integer seed = 5;

  initial begin
    // Outputs must be known as soon as reset is asserted. Reset is driven
    // from unknown to low because an initialiser makes no edge for the
    // asynchronous reset.
    #0.5 rst_n = 1'b0;
    #0.001 checking = 1'b1;
    #30 rst_n = 1'b1;
    repeat (10) @(posedge ref_clk);
    tap8_run = 1'b1;

    // Read every address
    for (int address = 0; address < 8; address++) begin
      @(negedge ref_clk) reg_addr = 3'(address);
    end

    write_register(ADDR_CTRL, 16'h8120);
    write_register(ADDR_FINE, 16'd300);
    write_register(ADDR_CTRL, 16'h8421);
    repeat (400) begin
      @(posedge ref_clk);
      #3 bb = $random(seed);
    end

    // Reset again in mid-run, released while tap8 runs
    #7.3 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1.7 rst_n = 1'b1;
    write_register(ADDR_CTRL, 16'h8021);
    repeat (400) begin
      @(posedge ref_clk);
      #3 bb = $random(seed);
    end

    if (unknowns == 0 && samples > 100)
      $display("PASS reset_known: no unknown output in %0d output changes from reset on", samples);
    else if (unknowns == 0)
      $display("FAIL reset_known: only %0d output changes were seen", samples);
    $finish;
  end

endmodule
