// ------------------------------------------------------------------------
// boxcar_load.sv  Integrator loads at gear changes and K_I boost
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module boxcar_load;

  import suitra_pkg::*;

  logic                 clk = 1'b0;
  logic                 rst_n;
  logic                 bb = 1'b0;
  logic                 run = 1'b0;
  logic [2:0]           gear = 3'd3;
  logic                 average = 1'b0;
  logic                 window = 1'b0;
  logic                 load = 1'b0;
  logic                 freeze = 1'b0;
  logic                 fine_load = 1'b0;
  logic [2:0]           boost = 3'd0;
  logic [6:0]           run_limit = 7'd6;
  logic [4:0]           coarse = 5'd2;
  logic [8:0]           start_fine = 9'd256;
  logic [7:0]           kp = RESET_KP;
  logic [7:0]           ki = RESET_KI;
  logic                 hop_up = 1'b0;
  logic                 hop_down = 1'b0;
  logic [8:0]           hop_size = 9'd240;
  logic [WORD_BITS-1:0] word;
  logic [8:0]           fine_integer;
  logic [RUN_BITS-1:0]  run_length;

  suitra_loop_filter dut (.*);

  always #10 clk = ~clk;

  localparam int BOXCAR = 2 ** BOXCAR_BITS;

  integer failures = 0;
  integer seed = 9;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL boxcar_load: %s", message);
  endtask

  // ki counts 2^-16 fine LSB per 1024 c_f, four of the integrator's 2^-18
  function automatic logic signed [39:0] ki_step(input integer shift);
    return 40'(ki * (936 + 240 * coarse)) <<< (2 + shift);
  endfunction

  // ----------------------------------------------------------------------
  // Gear change
  // ----------------------------------------------------------------------

  // Random bb through a gear of the given length, with the boxcar window
  // over its last cycles, then one update with load in the next gear. The
  // integrator must equal the exact mean of the window's values plus one
  // step of the new gear, K_I x 2^floor(1.5 g). Inputs change after the rising edge and the
  // filter updates on the falling one.
  task automatic gear_change(input integer length, input integer from_gear);
    logic signed [39:0]  values [BOXCAR];
    integer              count;
    logic signed [47:0]  total;
    logic signed [39:0]  mean;
    logic signed [39:0]  expected;

    count = 0;
    gear  = 3'(from_gear);
    for (int i = 0; i < length; i++) begin
      @(posedge clk);
      bb      = $random(seed);
      average = i >= length - BOXCAR;
      window  = i == length - BOXCAR;
      load    = 1'b0;
      @(negedge clk) #1;
      if (average && count < BOXCAR) begin
        values[count] = dut.integral;
        count++;
      end
    end

    total = 0;
    for (int i = 0; i < BOXCAR; i++)
      total += values[i];
    mean = 40'(total >>> BOXCAR_BITS);

    @(posedge clk);
    bb       = 1'b1;
    gear     = 3'(from_gear - 1);
    average  = 1'b0;
    window   = 1'b0;
    load     = 1'b1;
    expected = mean - ki_step((from_gear - 1) + (from_gear - 1) / 2);
    @(negedge clk) #1;
    load = 1'b0;
    if (count != BOXCAR)
      fail($sformatf("window held %0d values", count));
    if (dut.integral != expected)
      fail($sformatf("gear %0d to %0d after %0d cycles: integral %0d, expected mean %0d less one step",
                     from_gear, from_gear - 1, length, dut.integral, mean));
  endtask

  // ----------------------------------------------------------------------
  // K_I boost
  // ----------------------------------------------------------------------

  // In the tracking gear a run of bb high steps the code by K_I until it
  // reaches twice the in-lock limit, and by K_I x 2^boost from there. The
  // integrator itself steps by K_I throughout, K_P stays the same, and the
  // reversal drops the raised part.
  task automatic boost_run(input integer run_cycles, input integer boost_shift);
    logic signed [39:0] integral_before;
    logic signed [39:0] ramp_before;
    logic signed [39:0] kp_term;
    logic signed [39:0] expected;
    integer             boosted_steps;
    integer             plain_steps;

    gear          = 3'd0;
    average       = 1'b0;
    boost         = 3'(boost_shift);
    boosted_steps = 0;
    plain_steps   = 0;
    kp_term       = 40'(kp * (936 + 240 * coarse)) <<< 8;

    // Alternate first so the run starts clean
    for (int i = 0; i < 4; i++) begin
      @(posedge clk) bb = i[0];
      @(negedge clk) #1;
    end
    @(posedge clk) bb = 1'b0;
    @(negedge clk) #1;
    for (int i = 1; i <= run_cycles; i++) begin
      @(posedge clk) bb = 1'b1;
      integral_before = dut.integral;
      ramp_before     = dut.integral + dut.boost_sum;
      #1;
      if ((40'(dut.integral_next) + 40'(dut.boost_next) - 40'(dut.total)) != kp_term
          && dut.total != 0)
        fail($sformatf("run of %0d, cycle %0d: K_P term changed", run_cycles, i));
      @(negedge clk) #1;
      if (integral_before - dut.integral != ki_step(0))
        fail($sformatf("run of %0d, cycle %0d: integrator step is not K_I", run_cycles, i));
      if (ramp_before - (dut.integral + dut.boost_sum) == ki_step(boost_shift))
        boosted_steps++;
      else if (ramp_before - (dut.integral + dut.boost_sum) == ki_step(0))
        plain_steps++;
    end

    @(posedge clk) bb = 1'b0;
    expected = dut.integral + ki_step(0);
    @(negedge clk) #1;
    if (boosted_steps != run_cycles - 2 * run_limit + 1 || plain_steps != 2 * run_limit - 1)
      fail($sformatf("run of %0d: %0d boosted and %0d plain steps, expected %0d and %0d",
                     run_cycles, boosted_steps, plain_steps, run_cycles - 2 * run_limit + 1,
                     2 * run_limit - 1));
    if (dut.integral != expected || dut.boost_sum != 0)
      fail($sformatf("run of %0d: integral %0d and ramp %0d after the reversal, expected %0d and 0",
                     run_cycles, dut.integral, dut.boost_sum, expected));
  endtask

  // A run of 16, which the earlier gain shift acted on, now changes nothing
  task automatic no_shift();
    integer plain_steps;
    logic signed [39:0] integral_before;

    gear        = 3'd0;
    boost       = 3'd4;
    run_limit   = 7'd24;
    plain_steps = 0;
    @(posedge clk) bb = 1'b0;
    @(negedge clk) #1;
    for (int i = 1; i <= 16; i++) begin
      @(posedge clk) bb = 1'b1;
      integral_before = dut.integral;
      @(negedge clk) #1;
      if (integral_before - dut.integral == ki_step(0))
        plain_steps++;
    end
    if (plain_steps != 16)
      fail($sformatf("tracking run of 16 with a limit of 24: %0d of 16 steps at K_I", plain_steps));
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #12 rst_n = 1'b1;
    @(posedge clk) run = 1'b1;

    gear_change(48, 3);
    gear_change(16, 2);
    gear_change(100, 4);
    gear_change(32, 1);
    gear_change(64, 7);
    if (failures == 0)
      $display("PASS boxcar_load: integrator starts every gear from the exact mean of the last %0d values",
               BOXCAR);

    boost_run(40, 4);
    boost_run(24, 2);
    run_limit = 7'd10;
    boost_run(60, 6);
    no_shift();
    if (failures == 0)
      $display("PASS boxcar_load: a run beyond twice the in-lock limit boosts K_I alone and the reversal drops the boost, a run of 16 in lock changes no gain");
    $finish;
  end

endmodule
