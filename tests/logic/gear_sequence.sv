// ------------------------------------------------------------------------
// gear_sequence.sv  Restart hold, gear order, lengths and gains
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module gear_sequence;

  import suitra_pkg::*;

  logic        ref_clk = 1'b0;
  logic        tap8_clk = 1'b0;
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
  always #4.7 tap8_clk = ~tap8_clk;

  localparam real LSB = 1.0 / 65536.0;

  integer failures = 0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL gear_sequence: %s", message);
  endtask

  // Writes back to back, one a cycle
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
  endtask

  task automatic write_done();
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr  = ADDR_STATUS;
  endtask

  // ----------------------------------------------------------------------
  // One start
  // ----------------------------------------------------------------------

  // bb alternates, so every update reverses the proportional step and the
  // step between words gives 2 K_P + K_I of the gear. Words are read after
  // the falling edge, as the FIFO takes them on the next rising one.
  integer filter_gear_at [0:199];
  integer status_gear_at [0:199];
  real    words [0:199];
  logic   running [0:199];

  task automatic start(input integer first_gear, input integer gear_units,
                       input integer restart_cycles);
    real enable_edge;

    write_register(ADDR_CTRL, 16'h0020);
    write_register(ADDR_NREF, {2'(first_gear - 1), 4'd4, 10'd0});
    write_register(ADDR_CODE, {4'(restart_cycles - 1), 3'd0, 4'b0011, 5'd2});
    write_register(ADDR_CTRL, {4'(gear_units), 12'h021});
    @(posedge ref_clk) enable_edge = $realtime;
    write_done();

    @(negedge restart);
    if ($realtime - enable_edge != 20.0 * restart_cycles)
      fail($sformatf("restart fell %0.1f ns after the enable, expected %0d cycles",
                     $realtime - enable_edge, restart_cycles));

    for (int i = 0; i < 200; i++) begin
      @(posedge ref_clk);
      #3 bb = ~bb;
      #12;
      words[i]          = dut.loop_word * LSB;
      filter_gear_at[i] = dut.filter_gear;
      status_gear_at[i] = reg_rdata[12:10];
      running[i]        = dut.filter_run;
    end
  endtask

  task automatic check(input integer first_gear, input integer gear_units);
    real    kp_gain;
    real    ki_gain;
    real    step;
    real    expected;
    integer gear;
    integer counts [0:4];

    kp_gain = 178.0 / 4096.0 * (936.0 + 240.0 * 2) / 1024.0;
    ki_gain = 89.0 / 262144.0 * (936.0 + 240.0 * 2) / 1024.0;
    for (int g = 0; g <= 4; g++)
      counts[g] = 0;

    for (int i = 0; i < 200; i++) begin
      if (running[i])
        counts[filter_gear_at[i]]++;
      if (i > 0 && running[i] && status_gear_at[i - 1] != filter_gear_at[i]) begin
        fail($sformatf("first gear %0d, update %0d: filter in gear %0d a cycle after STATUS showed %0d",
                       first_gear, i, filter_gear_at[i], status_gear_at[i - 1]));
        return;
      end
      if (i > 0 && running[i - 1] && filter_gear_at[i] > filter_gear_at[i - 1]) begin
        fail($sformatf("first gear %0d: the gear rose at update %0d", first_gear, i));
        return;
      end

      // Skip the first word and the one that loads the boxcar mean
      if (i > 0 && running[i - 1] && filter_gear_at[i] == filter_gear_at[i - 1]) begin
        gear     = filter_gear_at[i];
        step     = words[i] > words[i - 1] ? words[i] - words[i - 1] : words[i - 1] - words[i];
        expected = 2.0 * kp_gain * 2.0 ** gear + ki_gain * 4.0 ** gear;
        if (step - expected > 2.0 * LSB || expected - step > 2.0 * LSB) begin
          fail($sformatf("first gear %0d, update %0d: step %0.5f LSB, expected %0.5f for gear %0d",
                         first_gear, i, step, expected, gear));
          return;
        end
      end
    end

    for (int g = 1; g <= 4; g++)
      if (counts[g] != (g <= first_gear ? 16 * gear_units : 0))
        fail($sformatf("first gear %0d: gear %0d lasted %0d updates, expected %0d",
                       first_gear, g, counts[g], g <= first_gear ? 16 * gear_units : 0));
    if (!running[0] || filter_gear_at[0] != first_gear)
      fail($sformatf("first gear %0d: the filter started in gear %0d", first_gear, filter_gear_at[0]));
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    start(3, 1, 2);
    check(3, 1);
    start(4, 2, 16);
    check(4, 2);
    start(1, 3, 5);
    check(1, 3);

    if (failures == 0)
      $display("PASS gear_sequence: restart of 2, 16 and 5 cycles, gears from 3, 4 and 1 down to tracking with their gains");
    $finish;
  end

endmodule
