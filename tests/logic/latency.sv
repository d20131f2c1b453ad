// ------------------------------------------------------------------------
// latency.sv  Delay from the reference edge to the code at the core
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module latency;

  import suitra_pkg::*;

  `include "suitra_tb.svh"

  localparam real T_REF = 20.0;

  real tap8_half = 10.0;

  always #(T_REF / 2.0) ref_clk = ~ref_clk;

  initial begin
    tap8_clk = 1'b0;
    #1.3;
    forever #(tap8_half) tap8_clk = ~tap8_clk;
  end

  // ----------------------------------------------------------------------
  // Measurement
  // ----------------------------------------------------------------------

  // With the largest K_P at coarse 31 (0.51 LSB) and no integral term, the
  // word steps between 255.49 and 256.51, so every reversal of bb moves
  // the integer fine code by one. bb changes 0.5 ns after the ref edge, as
  // the detector's output does when fb is the earlier edge.
  integer  seed = 7;
  integer  failures = 0;
  real     worst;
  real     best;

  task automatic measure(input real half_period, input integer trials);
    real        edge_time;
    real        change_time;
    logic [8:0] fine_before;
    real        cycles;

    tap8_half = half_period;
    worst = 0.0;
    best = 100.0;
    write_register(ADDR_CTRL, 16'h0120);
    write_register(ADDR_MONCNT, 16'd2);
    write_register(ADDR_GAIN, {8'd255, 8'd0});
    write_register(ADDR_CODE, {4'd0, 3'd0, 4'b0011, 5'd31});
    write_register(ADDR_FINE, {4'd2, 3'd0, 9'd256});
    write_register(ADDR_CTRL, 16'h0021);
    repeat (40) @(posedge ref_clk);

    for (int trial = 0; trial < trials; trial++) begin
      repeat (6 + $unsigned($random(seed)) % 5) @(posedge ref_clk);
      edge_time = $realtime;
      fine_before = fine;
      #0.5 bb = ~bb;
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
        cycles = (change_time - edge_time) / T_REF;
        if (cycles > worst) worst = cycles;
        if (cycles < best) best = cycles;
      end
    end
    write_register(ADDR_CTRL, 16'h0000);
  endtask

  // The filter writes on the falling ref edge and the FIFO's pointer takes
  // one to two tap8 periods to reach the code register.
  real best_by_n [2];
  real worst_by_n [2];
  real limit_by_n [2];

  initial begin
    #0.5 rst_n = 1'b0;
    bb = 1'b1;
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
    limit_by_n[0] = 0.5 + 4.0 * 10.07 / T_REF + 0.01;
    limit_by_n[1] = 0.5 + 4.0 * 5.013 / T_REF + 0.01;

    if (failures == 0 && worst_by_n[0] <= limit_by_n[0] && worst_by_n[1] <= limit_by_n[1])
      $display("PASS latency: ref edge to core code %0.2f to %0.2f ref cycles at N = 8, %0.2f to %0.2f at N = 16",
               best_by_n[0], worst_by_n[0], best_by_n[1], worst_by_n[1]);
    else if (failures == 0)
      $display("FAIL latency: ref edge to core code %0.2f to %0.2f ref cycles at N = 8, %0.2f to %0.2f at N = 16, over %0.2f and %0.2f",
               best_by_n[0], worst_by_n[0], best_by_n[1], worst_by_n[1], limit_by_n[0], limit_by_n[1]);
    $finish;
  end

endmodule
