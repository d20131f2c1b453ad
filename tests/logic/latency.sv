// ------------------------------------------------------------------------
// latency.sv  Delay from the bb sample to the code at the core
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module latency;

  import suitra_pkg::*;

  logic        ref_clk = 1'b0;
  logic        tap8_clk = 1'b0;
  logic        rst_n;
  logic        bb = 1'b1;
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

  localparam real T_REF = 20.0;

  real tap8_half = 10.0;

  always #(T_REF / 2.0) ref_clk = ~ref_clk;

  initial begin
    #1.3;
    forever #(tap8_half) tap8_clk = ~tap8_clk;
  end

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  // ----------------------------------------------------------------------
  // Measurement
  // ----------------------------------------------------------------------

  // With the largest K_P at coarse 31 (0.51 LSB) and no integral term, the
  // word steps between 255.49 and 256.51, so every reversal of bb moves
  // the integer fine code by one.
  integer  seed = 7;
  integer  failures = 0;
  real     worst;
  real     best;

  task automatic measure(input real half_period, input integer trials);
    real sample_time;
    real change_time;
    logic [8:0] fine_before;
    real cycles;

    tap8_half = half_period;
    worst = 0.0;
    best = 100.0;
    write_register(ADDR_CTRL, 16'h0120);
    write_register(ADDR_GAIN, {8'd255, 8'd0});
    write_register(ADDR_CODE, {7'd0, 4'b0011, 5'd31});
    write_register(ADDR_FINE, 16'd256);
    write_register(ADDR_CTRL, 16'h0021);
    repeat (40) @(posedge ref_clk);

    for (int trial = 0; trial < trials; trial++) begin
      repeat (6 + $unsigned($random(seed)) % 5) @(posedge ref_clk);
      #(1.0 + ($unsigned($random(seed)) % 7000) / 1000.0);
      fine_before = fine;
      bb = ~bb;
      @(negedge ref_clk) sample_time = $realtime;
      change_time = -1.0;
      fork
        begin : wait_change
          forever begin
            @(fine);
            if ((bb == 1'b0 && fine > fine_before) || (bb == 1'b1 && fine < fine_before)) begin
              change_time = $realtime;
              disable wait_change;
            end
          end
        end
        begin
          #(5.0 * T_REF);
          disable wait_change;
        end
      join
      if (change_time < 0.0) begin
        failures = failures + 1;
        $display("FAIL latency: no code change within 5 cycles of a bb reversal");
      end else begin
        cycles = (change_time - sample_time) / T_REF;
        if (cycles > worst) worst = cycles;
        if (cycles < best) best = cycles;
      end
    end
  endtask

  real best_by_n [2];
  real worst_by_n [2];

  initial begin
    #0.5 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // tap8 slightly below and above the reference rate (N = 8) and at N = 16
    measure(10.07, 200);
    best_by_n[0] = best;
    worst_by_n[0] = worst;
    measure(9.93, 200);
    if (best < best_by_n[0]) best_by_n[0] = best;
    if (worst > worst_by_n[0]) worst_by_n[0] = worst;
    measure(5.013, 200);
    best_by_n[1] = best;
    worst_by_n[1] = worst;

    if (failures == 0 && worst_by_n[0] <= 3.0 && worst_by_n[1] <= 3.0)
      $display("PASS latency: bb sample to core code %0.2f to %0.2f ref cycles at N = 8, %0.2f to %0.2f at N = 16",
               best_by_n[0], worst_by_n[0], best_by_n[1], worst_by_n[1]);
    else if (failures == 0)
      $display("FAIL latency: bb sample to core code %0.2f to %0.2f ref cycles at N = 8, %0.2f to %0.2f at N = 16, over 3",
               best_by_n[0], worst_by_n[0], best_by_n[1], worst_by_n[1]);
    $finish;
  end

endmodule
