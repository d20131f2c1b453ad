// ------------------------------------------------------------------------
// suitra_cosim.sv  Loop logic wrapper for ngspice d_cosim
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its first listed node to the most significant bit of each
// vector, so the node lists in the deck follow the order below.
// The start codes are set at compile time (iverilog -P), so the core
// runs at the preset codes from the first instant of a transient.
module suitra_cosim #(
  parameter int START_COARSE = 16,
  parameter int START_TRIM   = 3,
  parameter int START_FINE   = 256
) (
  input  wire  [3:0]  din,    // ref tap8 bb fb
  output wire  [29:0] dout    // coarse[4:0] fine[8:0] dsm trim[3:0] rsel[1:0] n[4:0] restart analog_en out_en ref_out
);

  import suitra_pkg::*;

  wire ref_clk  = din[3];
  wire tap8_clk = din[2];
  wire bb       = din[1];
  wire fb       = din[0];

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
  logic        lock;
  logic        cal_fail;
  logic        trim_done;
  logic        mon_valid;
  logic        mon_fail;

  suitra_logic #(
    .START_COARSE (5'(START_COARSE)),
    .START_TRIM   (4'(START_TRIM)),
    .START_FINE   (9'(START_FINE))
  ) dut (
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
    .out_en    (out_en),
    .lock      (lock),
    .cal_fail  (cal_fail),
    .trim_done (trim_done),
    .mon_valid (mon_valid),
    .mon_fail  (mon_fail)
  );

  logic ref_out;

  assign dout = {coarse, fine, dsm, trim, rsel, n, restart, analog_en, out_en, ref_out};

  // ----------------------------------------------------------------------
  // Presets from plusargs
  // ----------------------------------------------------------------------

  // Without +search=1 the loop starts from the preset codes, with restart
  // held for restart_cycles after the enable and no noise trim.
  integer preset_coarse  = START_COARSE;
  integer preset_fine    = START_FINE;
  integer preset_trim    = START_TRIM;
  integer divide         = RESET_N;
  integer kp             = RESET_KP;
  integer ki             = RESET_KI;
  integer gear_cycles    = GEAR_UNIT * RESET_GEAR_LENGTH;
  integer first_gear     = RESET_FIRST_GEAR;
  integer run_limit      = RESET_RUN_LIMIT;
  integer boost          = RESET_BOOST;
  integer nref           = RESET_NREF;
  integer hop            = RESET_HOP;
  integer settle         = RESET_SETTLE;
  integer reset_cycles   = 4;
  integer restart_cycles = 2;
  integer search         = 0;
  integer auto_trim      = 0;
  integer output_enable  = 1;
  integer rsel_value     = -1;

  initial begin
    void'($value$plusargs("coarse=%d", preset_coarse));
    void'($value$plusargs("fine=%d", preset_fine));
    void'($value$plusargs("trim=%d", preset_trim));
    void'($value$plusargs("n=%d", divide));
    void'($value$plusargs("kp=%d", kp));
    void'($value$plusargs("ki=%d", ki));
    void'($value$plusargs("gear_cycles=%d", gear_cycles));
    void'($value$plusargs("first_gear=%d", first_gear));
    void'($value$plusargs("run_limit=%d", run_limit));
    void'($value$plusargs("boost=%d", boost));
    void'($value$plusargs("nref=%d", nref));
    void'($value$plusargs("hop=%d", hop));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("reset_cycles=%d", reset_cycles));
    void'($value$plusargs("restart_cycles=%d", restart_cycles));
    void'($value$plusargs("search=%d", search));
    void'($value$plusargs("auto_trim=%d", auto_trim));
    void'($value$plusargs("out_en=%d", output_enable));
    void'($value$plusargs("rsel=%d", rsel_value));
    if ($test$plusargs("shift") || $test$plusargs("run_length"))
      $display("suitra_cosim: +shift and +run_length are ignored, the gain shift was removed");
    if (gear_cycles % GEAR_UNIT != 0 || gear_cycles > 15 * GEAR_UNIT)
      $display("suitra_cosim: gear_cycles %0d is not a multiple of %0d up to %0d, using %0d",
               gear_cycles, GEAR_UNIT, 15 * GEAR_UNIT, GEAR_UNIT * ((gear_cycles / GEAR_UNIT) % 16));
    if (first_gear < 0 || first_gear > 7)
      $display("suitra_cosim: first_gear %0d is outside 0 to 7, using %0d", first_gear,
               first_gear % 8);
    if (restart_cycles < 2 || restart_cycles > 257) begin
      $display("suitra_cosim: restart_cycles %0d is outside 2 to 257, using 2", restart_cycles);
      restart_cycles = 2;
    end
    if (reset_cycles < 1)
      reset_cycles = 1;
    $display("suitra_cosim: coarse %0d fine %0d trim %0d n %0d kp %0d ki %0d gear_cycles %0d",
             preset_coarse, preset_fine, preset_trim, divide, kp, ki, gear_cycles);
    $display("suitra_cosim: first_gear %0d run_limit %0d boost %0d reset_cycles %0d restart_cycles %0d search %0d auto_trim %0d",
             first_gear, run_limit, boost, reset_cycles, restart_cycles, search, auto_trim);
  end

  // ----------------------------------------------------------------------
  // Start-up
  // ----------------------------------------------------------------------

  // Writes are set up on the falling ref edge and taken on the rising one,
  // one a cycle. The first is taken on the third rising edge after rst_n
  // rises, once the reset synchroniser has released the registers.
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
  endtask

  logic [15:0] ctrl_word;
  logic [15:0] nref_word;
  logic [15:0] gain_word;
  logic [15:0] code_word;
  logic [15:0] fine_word;
  logic [15:0] hop_word;
  logic [15:0] wait_word;

  initial begin
    rst_n     = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 16'd0;
    reg_write = 1'b0;

    ctrl_word = {3'(boost), 1'b1, 1'(search), 1'(output_enable), 2'b00, 1'b1,
                 1'(auto_trim), 5'(divide), 1'b1};
    nref_word = {6'(run_limit), 10'(nref)};
    gain_word = {8'(kp), 8'(ki)};
    code_word = {4'(gear_cycles / GEAR_UNIT), 1'(rsel_value >= 0), 2'(rsel_value),
                 4'(preset_trim), 5'(preset_coarse)};
    fine_word = {4'(settle), 3'(first_gear), 9'(preset_fine)};
    hop_word  = {9'(hop), 7'd0};
    wait_word = 16'(restart_cycles - 2);

    repeat (reset_cycles) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);

    // Registers left at their reset values are not written. The presets
    // go in while the loop is off, so analog_en rises with the last write
    // and the FLL never runs from the reset codes. The restart hold is the
    // power-on wait plus the two cycles the sequencer takes to leave it.
    if (code_word != {RESET_GEAR_LENGTH, 3'b000, 4'(START_TRIM), 5'(START_COARSE)})
      write_register(ADDR_CODE, code_word);
    if (fine_word != {RESET_SETTLE, RESET_FIRST_GEAR, 9'(START_FINE)})
      write_register(ADDR_FINE, fine_word);
    if (gain_word != {RESET_KP, RESET_KI})
      write_register(ADDR_GAIN, gain_word);
    if (nref_word != {RESET_RUN_LIMIT, RESET_NREF})
      write_register(ADDR_NREF, nref_word);
    if (hop_word != {RESET_HOP, 7'd0})
      write_register(ADDR_STATUS, hop_word);
    if (wait_word != 16'(RESET_POWER_WAIT))
      write_register(ADDR_MONCNT, wait_word);
    write_register(ADDR_CTRL, ctrl_word);
    @(negedge ref_clk);
    reg_write = 1'b0;
  end

  // ----------------------------------------------------------------------
  // Reference with one phase step
  // ----------------------------------------------------------------------

  // A free-running 50 MHz clock for the deck's ref source. With
  // +align_ps=P it makes one phase step after restart falls: it holds low
  // through the first fb rising edge and rises one period after that edge
  // less P ps, so it leads the second fb edge by about P. Every run then
  // starts from the same phase error whatever the divider's restart
  // latency. Pairing the step with the second fb edge keeps the detector
  // from matching a stale ref edge against the wrong fb edge.
  integer align_ps    = -1;
  integer half_period = 10000;
  integer first_ps    = 5000;
  logic   aligned;
  logic   restart_seen = 1'b0;

  always @(negedge restart)
    if (rst_n)
      restart_seen = 1'b1;

  initial begin
    void'($value$plusargs("align_ps=%d", align_ps));
    void'($value$plusargs("ref_first_ps=%d", first_ps));
    ref_out = 1'b0;
    aligned = align_ps < 0;
    #(first_ps * 1ps);
    forever begin
      ref_out = 1'b1;
      #(half_period * 1ps);
      ref_out = 1'b0;
      if (!aligned && restart_seen) begin
        aligned = 1'b1;
        @(posedge fb);
        #((2 * half_period - align_ps) * 1ps);
      end else begin
        #(half_period * 1ps);
      end
    end
  end

endmodule
