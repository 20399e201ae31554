// gyrotrack: BEHAVIOURAL MODEL of the macro (cells/gyrotrack.spice), for the digital side's
// simulations. NOT SYNTHESISABLE (real arithmetic, delays); no timing or power view.
// Icarus 13: iverilog -g2012 -I rtl rtl/gyrotrack_beh.sv ... (it includes gyrotrack_beh_table.svh).
//
// Models:
//  - OSC, the canary, at the period T_OSC_NS (a current sets it in the part: IREF cannot be read
//    in a digital simulation), 50% duty: it runs while WAKE is high, starting with a low half, and
//    when WAKE falls it ends its high half and rests low;
//  - CLK at the ratio of the project's model (model/gyrotrack_model.py) for the TRIM code and the
//    canary's rate: the balance
//        fOSC C_UP (VDD - V_CTRL) + I_UP = f_VCO(V_CTRL) C_DN V_CTRL,   ratio = f_VCO(V_CTRL) / fOSC
//    solved by bisection, with f_VCO exponential in V_CTRL (subthreshold) and C_UP/C_DN of each
//    code and I_UP/C_DN fitted by tools/beh_table.py to the model bench's figures in the
//    datasheet (run 165242e), at the corner chosen by CORNER;
//  - the start: after WAKE rises CLK's frequency rises EXPONENTIALLY from zero toward its final
//    value, within 10% of it after the wake bench's settle time (8.31 canary cycles at 1 MHz and
//    9.08 at 100 kHz at tt, run 165242e, linear in log fOSC between them); WAKE low for less than 2 us
//    restarts from the frequency CLK had when it stopped; a TRIM change while awake moves toward
//    the new code's value with the same time constant;
//  - CLK's duty (clock_duty: 48.6% at tt); CLK low asleep; when WAKE falls CLK ends the phase it
//    is in and rests low (a high phase runs to its full width; WAKE low at any time in a low
//    phase stops it there), so no runt; a WAKE pulse inside a high phase that ends before the
//    high phase does stops nothing;
//  - OSCT = OSC AND TEST;
//  - CLK and OSC unknown while WAKE is unknown, CLK unknown while running with a TRIM pin unknown.
// Does not model: VDD, VSS, IREF and IUPREF (inout pins, not read: no supply, reference or
// connection check); the supply and temperature inside a corner; V_CTRL; the boost ripple
// (fVCO moves by some +-15..20% within each canary cycle in the part: here CLK's period is even);
// jitter and mismatch; the part's first CLK edges, which come only after the start preset has
// lifted V_CTRL (2.5..4 canary cycles, doc/plots/start_tt.png: here the first edge comes within
// about one canary cycle); the canary's pause for a WAKE glitch in its low half; power-up; the
// settle of a canary that changes rate while awake (T_OSC_NS is fixed for a simulation); sleep
// current; the test mode (rtl/gt_testmode.sv is its own RTL).
//
// Parameters, each overridden for every instance by a plusarg:
//   T_OSC_NS  canary period in ns, 1000 (1 MHz) .. 10000 (100 kHz), the specification's range;
//             +gyrotrack_t_osc_ns=2500. Outside it the model stops the simulation ($fatal).
//   CORNER    "tt", "ss_cold" or "ff_hot"; +gyrotrack_corner=ss_cold. The trim bench's 1 MHz
//             codes are 5 at tt, 13 at ss_cold and 2 at ff_hot (the model's own choice is 12 and
//             1 there: the two codes lie either side of 7.5; datasheet, results and model).
`timescale 1ns/1ps

module gyrotrack #(
  parameter real   T_OSC_NS = 1000.0,
  parameter string CORNER   = "tt"
) (
  inout  wire VDD,      // not used by the model
  inout  wire VSS,      // not used
  input  wire WAKE,
  inout  wire IREF,     // not used: T_OSC_NS stands for the canary's reference current
  inout  wire IUPREF,   // not used
  input  wire TRIM0,
  input  wire TRIM1,
  input  wire TRIM2,
  input  wire TRIM3,
  output wire CLK,
  input  wire TEST,
  output wire OSCT
);

  localparam real T_OSC_MIN_NS = 1000.0;    // 1 MHz   } the specification's canary range
  localparam real T_OSC_MAX_NS = 10000.0;   // 100 kHz }
  localparam real T_COLD_NS = 2000.0;       // WAKE low this long is a sleep: V_CTRL reset (datasheet)
  localparam real LN10 = 2.302585092994046;

  // ---- figures of the corner (tools/beh_table.py) ----
  real vdd;              // V
  real v_ref, f_ref;     // f_VCO = f_ref at V_CTRL = v_ref (V, Hz)
  real v_slope;          // V per e-fold of f_VCO
  real a_up;             // I_UP / C_DN, V/s
  real k_up [0:15];      // C_UP / C_DN of each code
  real duty;             // CLK high share of its period
  real settle_fast_cyc;  // canary cycles from a cold wake to within 10% of final, 1 MHz
  real settle_slow_cyc;  // the same at 100 kHz
`include "gyrotrack_beh_table.svh"

  string corner;
  real   t_osc_ns, f_osc, tau_ns, step_ns;

  // ---- the balance (model/gyrotrack_model.py), per C_DN ----
  function automatic real f_vco(input real v);
    return f_ref * $exp((v - v_ref) / v_slope);
  endfunction

  // net charge rate into C_CTRL over C_DN (V/s): boost and I_UP in, discharge out
  function automatic real balance(input real v, input int code, input real fosc);
    return fosc * k_up[code] * (vdd - v) + a_up - f_vco(v) * v;
  endfunction

  // V_CTRL where the balance holds, by bisection between 10 mV and VDD - 10 mV
  function automatic real v_ctrl(input int code, input real fosc);
    real lo, hi, mid;
    lo = 0.01;
    hi = vdd - 0.01;
    repeat (60) begin
      mid = 0.5 * (lo + hi);
      if (balance(mid, code, fosc) > 0.0) lo = mid;
      else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  // fVCO / fOSC = (C_UP/C_DN)(VDD - V_CTRL)/V_CTRL + I_UP/(fOSC C_DN V_CTRL)
  function automatic real ratio(input int code, input real fosc);
    return f_vco(v_ctrl(code, fosc)) / fosc;
  endfunction

  // canary cycles to within 10% of final: the wake bench's figures, linear in log fOSC
  function automatic real settle_cycles(input real fosc);
    return settle_slow_cyc + (settle_fast_cyc - settle_slow_cyc) * $log10(fosc / 1e5);
  endfunction

  // ---- the start: f(t) = f_fin - (f_fin - f_from) exp(-(t - t_from) / tau), tau = settle / ln 10
  real f_fin, f_from, t_from;
  logic [3:0] code_used;
  wire  [3:0] code = {TRIM3, TRIM2, TRIM1, TRIM0};

  function automatic real f_clk(input real t_ns);
    return f_fin - (f_fin - f_from) * $exp(-(t_ns - t_from) / tau_ns);
  endfunction

  task automatic approach(input real f0, input logic [3:0] c);
    f_from = f0;
    t_from = $realtime;
    code_used = c;
    f_fin = $isunknown(c) ? f0 : ratio(c, f_osc) * f_osc;
  endtask

  // ---- OSC: the canary ----
  logic osc = 1'b0;

  task automatic run_canary();
    forever begin
      wait (WAKE === 1'b1);
      #(t_osc_ns / 2.0);
      if (WAKE === 1'b1) begin
        osc = 1'b1;
        #(t_osc_ns / 2.0);     // a high half runs to its end
        osc = 1'b0;
      end
    end
  endtask

  // ---- CLK: phase 0..duty high, duty..1 low ----
  logic clk = 1'b0;
  logic running = 1'b0;
  logic stop = 1'b0;       // WAKE fell in a low phase, or was low at a falling edge
  real  t_sleep = 0.0;     // when WAKE last fell
  real  f_stop = 0.0;      // CLK's frequency when it last stopped

  always @(negedge WAKE) begin
    t_sleep = $realtime;
    if (clk === 1'b0) stop = 1'b1;
  end

  task automatic run_clock();
    real phase, next, f, t0;
    forever begin
      clk = 1'b0;
      running = 1'b0;
      wait (WAKE === 1'b1);
      stop = 1'b0;
      running = 1'b1;
      approach(($realtime - t_sleep < T_COLD_NS) ? f_stop : 0.0, code);
      phase = duty;                               // a wake starts a low phase
      while (!(clk === 1'b0 && stop)) begin
        if (code !== code_used) approach(f_clk($realtime), code);
        f = f_clk($realtime) * 1e-9;              // cycles per ns
        next = clk ? duty : 1.0;                  // CLK falls at phase duty, rises at 1 (= 0)
        if (next - phase <= f * step_ns) begin    // the next edge within this step
          #((next - phase) / f);
          if (clk === 1'b0 && stop) break;        // WAKE fell in this low phase: rest low
          clk = ~clk;
          phase = clk ? 0.0 : duty;
          if (clk === 1'b0 && WAKE !== 1'b1) stop = 1'b1;
        end else begin
          t0 = $realtime;
          #(step_ns);
          phase = phase + f * ($realtime - t0);
        end
      end
      f_stop = f_clk($realtime);
    end
  endtask

  // ---- outputs ----
  wire wake_known = (WAKE === 1'b0) || (WAKE === 1'b1);
  wire OSC = wake_known ? osc : 1'bx;
  assign CLK = (!wake_known || (running && $isunknown(code))) ? 1'bx : clk;
  assign OSCT = OSC & TEST;

  initial begin : configure
    bit found;
    corner = CORNER;
    t_osc_ns = T_OSC_NS;
    if ($value$plusargs("gyrotrack_corner=%s", corner)) ;
    if ($value$plusargs("gyrotrack_t_osc_ns=%f", t_osc_ns)) ;
    load_corner(corner, found);
    if (!found) $fatal(1, "%m: corner '%s' unknown: tt, ss_cold or ff_hot", corner);
    if (!(t_osc_ns >= T_OSC_MIN_NS && t_osc_ns <= T_OSC_MAX_NS))
      $fatal(1, "%m: canary period %0.3f ns outside the specification's %0.0f .. %0.0f ns (1 MHz .. 100 kHz)",
             t_osc_ns, T_OSC_MIN_NS, T_OSC_MAX_NS);
    f_osc = 1e9 / t_osc_ns;
    tau_ns = settle_cycles(f_osc) * t_osc_ns / LN10;
    step_ns = tau_ns / 100.0;
    f_fin = 0.0;
    f_from = 0.0;
    t_from = 0.0;
    $display("%m: gyrotrack behavioural model, corner %s, canary period %0.3f ns, settle %0.2f canary cycles",
             corner, t_osc_ns, settle_cycles(f_osc));
    fork
      run_canary();
      run_clock();
    join_none
  end

endmodule
