// ------------------------------------------------------------------------
// boxcar_load.sv  Integrator loads at gear changes and shift exits
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module boxcar_load;

  import suitra_pkg::*;

  logic                 clk = 1'b0;
  logic                 rst_n;
  logic                 bb = 1'b0;
  logic                 run = 1'b0;
  logic [2:0]           gear = 3'd3;
  logic [2:0]           first_gear = 3'd3;
  logic                 average = 1'b0;
  logic                 load = 1'b0;
  logic                 shift_enable = 1'b0;
  logic [5:0]           run_length = 6'd16;
  logic [4:0]           coarse = 5'd2;
  logic [8:0]           preset_fine = 9'd256;
  logic [7:0]           kp = 8'd178;
  logic [7:0]           ki = 8'd89;
  logic [WORD_BITS-1:0] word;

  suitra_loop_filter dut (.*);

  always #10 clk = ~clk;

  localparam int BOXCAR = 2 ** BOXCAR_BITS;

  integer failures = 0;
  integer seed = 9;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL boxcar_load: %s", message);
  endtask

  // ----------------------------------------------------------------------
  // Gear change
  // ----------------------------------------------------------------------

  // Random bb through a gear of the given length, with the boxcar window
  // over its last cycles, then one update with load in the next gear. The
  // integrator must equal the exact mean of the window's values plus one
  // step of the new gear.
  task automatic gear_change(input integer length, input integer from_gear);
    logic signed [39:0]  values [BOXCAR];
    integer              count;
    logic signed [47:0]  total;
    logic signed [39:0]  mean;
    logic signed [39:0]  ki_change;
    logic signed [39:0]  expected;

    count = 0;
    gear  = 3'(from_gear);
    for (int i = 0; i < length; i++) begin
      @(negedge clk);
      bb      = $random(seed);
      average = i >= length - BOXCAR;
      load    = 1'b0;
      @(posedge clk) #1;
      if (average && count < BOXCAR) begin
        values[count] = dut.integral;
        count++;
      end
    end

    total = 0;
    for (int i = 0; i < BOXCAR; i++)
      total += values[i];
    mean = 40'(total >>> BOXCAR_BITS);

    @(negedge clk);
    bb      = 1'b1;
    gear    = 3'(from_gear - 1);
    average = length == BOXCAR;
    load    = 1'b1;
    ki_change = 40'(ki * (936 + 240 * coarse)) <<< (2 * (from_gear - 1));
    expected = mean - ki_change;
    @(posedge clk) #1;
    load = 1'b0;
    if (count != BOXCAR)
      fail($sformatf("window held %0d values", count));
    if (dut.integral != expected)
      fail($sformatf("gear %0d to %0d after %0d cycles: integral %0d, expected mean %0d less one step",
                     from_gear, from_gear - 1, length, dut.integral, mean));
  endtask

  // ----------------------------------------------------------------------
  // Shift exit
  // ----------------------------------------------------------------------

  // A run of bb high longer than run_length switches to the first gear's
  // gains. On the first reversal the integrator is loaded with the mean of
  // its values at the start and at the end of the shift.
  task automatic shift_exit(input integer run_cycles);
    logic signed [39:0] at_start;
    logic signed [39:0] at_end;
    logic signed [39:0] integral_before;
    logic signed [39:0] expected;
    integer             shifted_steps;

    gear          = 3'd0;
    shift_enable  = 1'b1;
    average       = 1'b0;
    shifted_steps = 0;

    // Alternate first so the run_cycles starts clean
    for (int i = 0; i < 4; i++) begin
      @(negedge clk) bb = i[0];
      @(posedge clk) #1;
    end
    @(negedge clk) bb = 1'b0;
    @(posedge clk) #1;
    for (int i = 1; i <= run_cycles; i++) begin
      @(negedge clk) bb = 1'b1;
      integral_before = dut.integral;
      if (i == run_length)
        at_start = dut.integral;
      @(posedge clk) #1;
      if (integral_before - dut.integral == 40'(ki * (936 + 240 * coarse)) <<< (2 * first_gear))
        shifted_steps++;
    end
    at_end = dut.integral;

    @(negedge clk) bb = 1'b0;
    expected = 40'((41'(at_start) + 41'(at_end)) >>> 1) + 40'(ki * (936 + 240 * coarse));
    @(posedge clk) #1;
    if (shifted_steps != run_cycles - run_length + 1)
      fail($sformatf("run of %0d: %0d steps at the first gear's K_I, expected %0d", run_cycles,
                     shifted_steps, run_cycles - run_length + 1));
    if (dut.integral != expected)
      fail($sformatf("run of %0d: integral %0d after the reversal, expected %0d", run_cycles,
                     dut.integral, expected));
    shift_enable = 1'b0;
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #12 rst_n = 1'b1;
    @(negedge clk) run = 1'b1;

    gear_change(48, 3);
    gear_change(16, 2);
    gear_change(100, 4);
    gear_change(32, 1);
    if (failures == 0)
      $display("PASS boxcar_load: integrator starts every gear from the exact mean of the last %0d values",
               BOXCAR);

    shift_exit(20);
    shift_exit(16);
    shift_exit(40);
    if (failures == 0)
      $display("PASS boxcar_load: a run of bb switches to the first gear's K_I and its reversal loads the midpoint");
    $finish;
  end

endmodule
