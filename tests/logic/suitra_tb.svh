// ------------------------------------------------------------------------
// suitra_tb.svh  DUT and register access shared by the logic tests
// ------------------------------------------------------------------------

  logic        ref_clk = 1'b0;
  logic        tap8_clk;
  logic        rst_n;
  logic        bb;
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

  // ----------------------------------------------------------------------
  // Register access
  // ----------------------------------------------------------------------

  // Set up on the falling ref edge, taken on the rising one
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  // CTRL with the monitor on, hold, restart and override off
  function automatic logic [15:0] ctrl_word(input logic enable, input logic [4:0] divide,
                                            input logic auto_trim, input logic search,
                                            input logic polarity, input logic [2:0] boost);
    return {boost, polarity, search, 1'b0, 1'b0, 1'b0, 1'b1, auto_trim, divide, enable};
  endfunction
