// ------------------------------------------------------------------------
// behav_loop.svh  Behavioural DCO, divider and detector for logic tests
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

// The period follows C_sub = C_FIX + hop coarse + fine + dsm in units of
// c_f, scaled by drift and by the mismatch of the enabled trim units, and
// relaxes towards it with the FLL's lag. The detector is a tri-state PFD
// whose arbiter reports which edge of a pair came first.
module behav_loop #(
  parameter real C_FIX    = 680.0,
  parameter real PS_PER_C = 0.3698,   // 800 MHz near coarse 10, fine 300
  parameter real LAG_NS   = 40.0
) (
  input  logic       ref_clk,
  input  logic       analog_en,
  input  logic       restart,
  input  logic [4:0] coarse,
  input  logic [8:0] fine,
  input  logic       dsm,
  input  logic [3:0] trim,
  input  logic [4:0] n,
  output logic       tap8_clk,
  output logic       bb
);

  real    hop = 240.0;
  real    drift = 1.0;
  real    trim_error [4] = '{0.0, 0.0, 0.0, 0.0};
  integer flip_permille [4] = '{0, 0, 0, 0};

  // With stale_flag set the detector keeps a ref edge seen during restart,
  // as the bbpfd does, so the first fb edge after a restart is compared
  // with it
  logic   stale_flag = 1'b0;
  integer seed = 11;

  real    period_ps;
  real    target_ps;
  integer osc_count = 0;
  integer divide_count = 0;
  integer pfd_state = 0;
  real    ref_edge_ns = 0.0;
  real    phase_ps = 0.0;

  function automatic integer units(input logic [3:0] code);
    integer count;
    count = 0;
    for (int i = 0; i < 4; i++)
      if (code[i] === 1'b1)
        count = count + 1;
    return count;
  endfunction

  always @* begin
    target_ps = PS_PER_C * (C_FIX + hop * coarse + fine + dsm) * drift
              * (1.0 + trim_error[units(trim) == 0 ? 0 : units(trim) - 1]);
  end

  // Oscillator, tap8 and divider. Edges are scheduled from the exact
  // phase, because a delay of its own each period would be rounded to the
  // 1 ps precision and quantise the frequency.
  real edge_ns;

  initial begin
    tap8_clk  = 1'b0;
    period_ps = 1250.0;
    wait (analog_en === 1'b1);
    edge_ns = $realtime;
    forever begin
      edge_ns = edge_ns + period_ps / 1000.0;
      #(edge_ns - $realtime);
      period_ps = period_ps + (target_ps - period_ps) * (period_ps / 1000.0 / LAG_NS);
      osc_count = osc_count + 1;
      if (osc_count % 4 == 0)
        tap8_clk = ~tap8_clk;
      if (restart === 1'b1) begin
        divide_count = 0;
        if (!stale_flag)
          pfd_state = 0;
      end else begin
        divide_count = divide_count + 1;
        if (divide_count >= n) begin
          divide_count = 0;
          pfd_state    = (pfd_state > 0) ? 0 : -1;
          phase_ps     = ($realtime - ref_edge_ns) * 1000.0;
        end
      end
    end
  end

  // Detector
  initial bb = 1'b0;

  always @(posedge ref_clk) begin
    ref_edge_ns = $realtime;
    if (restart !== 1'b1) begin
      if (pfd_state < 0) begin
        pfd_state = 0;
        #0.5 bb = 1'b0;
      end else begin
        pfd_state = 1;
        #0.5 bb = 1'b1;
      end
      if (flip_permille[units(trim) == 0 ? 0 : units(trim) - 1] > 0
          && $unsigned($random(seed)) % 1000 < flip_permille[units(trim) == 0 ? 0 : units(trim) - 1])
        bb = ~bb;
    end else if (stale_flag) begin
      pfd_state = (pfd_state < 0) ? 0 : 1;
    end
  end

endmodule
