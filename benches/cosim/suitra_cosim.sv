// ------------------------------------------------------------------------
// suitra_cosim.sv  Loop logic wrapper for ngspice d_cosim
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its first listed node to the most significant bit of each
// vector, so the node lists in the deck follow the order below.
module suitra_cosim (
  input  wire  [2:0]  din,    // ref tap8 bb
  output wire  [28:0] dout    // coarse[4:0] fine[8:0] dsm trim[3:0] rsel[1:0] n[4:0] restart analog_en out_en
);

  import suitra_pkg::*;

  wire ref_clk  = din[2];
  wire tap8_clk = din[1];
  wire bb       = din[0];

  logic        rst_n;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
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

  suitra_logic dut (
    .ref_clk   (ref_clk),
    .tap8_clk  (tap8_clk),
    .rst_n     (rst_n),
    .bb        (bb),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (reg_rdata),
    .coarse    (coarse),
    .fine      (fine),
    .dsm       (dsm),
    .trim      (trim),
    .rsel      (rsel),
    .n         (n),
    .restart   (restart),
    .analog_en (analog_en),
    .out_en    (out_en)
  );

  assign dout = {coarse, fine, dsm, trim, rsel, n, restart, analog_en, out_en};

  // ----------------------------------------------------------------------
  // Presets from plusargs
  // ----------------------------------------------------------------------

  integer preset_coarse = RESET_COARSE;
  integer preset_fine   = RESET_FINE;
  integer preset_trim   = RESET_TRIM;
  integer divide        = RESET_N;
  integer kp            = RESET_KP;
  integer ki            = RESET_KI;
  integer acq_cycles    = 16 * RESET_ACQ_LENGTH;
  integer reset_cycles  = 4;
  integer output_enable = 1;
  integer rsel_value    = -1;

  initial begin
    void'($value$plusargs("coarse=%d", preset_coarse));
    void'($value$plusargs("fine=%d", preset_fine));
    void'($value$plusargs("trim=%d", preset_trim));
    void'($value$plusargs("n=%d", divide));
    void'($value$plusargs("kp=%d", kp));
    void'($value$plusargs("ki=%d", ki));
    void'($value$plusargs("acq_cycles=%d", acq_cycles));
    void'($value$plusargs("reset_cycles=%d", reset_cycles));
    void'($value$plusargs("out_en=%d", output_enable));
    void'($value$plusargs("rsel=%d", rsel_value));
    if (acq_cycles % 16 != 0 || acq_cycles > 240)
      $display("suitra_cosim: acq_cycles %0d is not a multiple of 16 up to 240, using %0d",
               acq_cycles, 16 * ((acq_cycles / 16) % 16));
    $display("suitra_cosim: coarse %0d fine %0d trim %0d n %0d kp %0d ki %0d acq_cycles %0d",
             preset_coarse, preset_fine, preset_trim, divide, kp, ki, acq_cycles);
  end

  // ----------------------------------------------------------------------
  // Start-up
  // ----------------------------------------------------------------------

  // Register writes are set up on the falling ref edge and taken on the
  // rising one.
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  logic [15:0] ctrl_word;
  logic [15:0] code_word;

  initial begin
    rst_n     = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 16'd0;
    reg_write = 1'b0;

    repeat (reset_cycles) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    ctrl_word = {4'(acq_cycles / 16), 1'b0, 1'(output_enable), 1'b0, 1'b1, 2'b00, 5'(divide), 1'b0};
    code_word = {4'd0, 1'(rsel_value >= 0), 2'(rsel_value), 4'(preset_trim), 5'(preset_coarse)};

    // Presets under hold, then enable
    write_register(ADDR_CTRL, ctrl_word);
    write_register(ADDR_GAIN, {8'(kp), 8'(ki)});
    write_register(ADDR_CODE, code_word);
    write_register(ADDR_FINE, 16'(preset_fine));
    write_register(ADDR_CTRL, (ctrl_word & ~16'h0100) | 16'h0001);
  end

endmodule
