// ------------------------------------------------------------------------
// noise_count.sv  N_CNT over 512 cycles of known bb patterns
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module noise_count;

  import suitra_pkg::*;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       enable = 1'b0;
  logic       bb_now = 1'b0;
  logic       bb_before = 1'b0;
  logic [9:0] noise_count;
  logic       done;

  suitra_noise_count dut (.*);

  always #10 clk = ~clk;

  integer failures = 0;
  integer seed = 21;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL noise_count: %s", message);
  endtask

  // bb comes from the falling-edge sample, so it changes between edges
  // and the previous sample shifts in behind it
  task automatic frame(input string name, input integer kind);
    integer expected;
    integer cycles;
    logic   next;

    expected = 0;
    @(posedge clk) #2 enable = 1'b1;
    for (int i = 0; i < NCNT_CYCLES; i++) begin
      case (kind)
        0:       next = 1'b1;
        1:       next = ~bb_now;
        2:       next = (i % 3) != 2;
        default: next = $random(seed);
      endcase
      #5 bb_before = bb_now;
      bb_now = next;
      if (bb_now == bb_before)
        expected++;
      @(posedge clk) #2;
    end

    cycles = 0;
    while (!done && cycles < 4) begin
      @(posedge clk) #2;
      cycles++;
    end
    if (!done || cycles != 0)
      fail($sformatf("%s: done after %0d more cycles", name, cycles));
    else if (noise_count != 10'(expected))
      fail($sformatf("%s: N_CNT %0d, expected %0d", name, noise_count, expected));
    enable = 1'b0;
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #12 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    frame("constant bb", 0);
    frame("alternating bb", 1);
    frame("runs of two", 2);
    for (int i = 0; i < 4; i++)
      frame("random bb", 3);

    // A frame stopped half way starts again from zero
    @(posedge clk) #2 enable = 1'b1;
    repeat (300) @(posedge clk);
    #2 enable = 1'b0;
    frame("constant bb after a stopped frame", 0);

    if (failures == 0)
      $display("PASS noise_count: N_CNT of constant, alternating, run-of-two and random bb over 512 cycles");
    $finish;
  end

endmodule
