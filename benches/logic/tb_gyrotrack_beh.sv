`timescale 1ns/1ps

// Self-checking bench of the behavioural view (rtl/gyrotrack_beh.sv) against the figures of the
// transistor runs. The canary's rate is an instance parameter, so each rate and corner has its own
// instance: tt at 1 MHz (the sequence of wakes, sleeps, test output and a WAKE glitch), tt at
// 100 kHz, ss_cold and ff_hot at 1 MHz at their own codes.

// logs one output's changes after time 0 with the new level; the checks read them by time
module edge_log (input wire sig);
  localparam int N = 20000;
  real t [0:N-1];
  bit  v [0:N-1];
  int  n = 0;
  int  unknown = 0;        // changes to x or z
  int  overflow = 0;

  always @(sig)
    if ($realtime > 0.0) begin
      if (sig !== 1'b0 && sig !== 1'b1) unknown = unknown + 1;
      else if (n < N) begin
        t[n] = $realtime;
        v[n] = sig;
        n = n + 1;
      end else overflow = overflow + 1;
    end

  // changes in (t0, t1]
  function automatic int changes(input real t0, input real t1);
    changes = 0;
    for (int i = 0; i < n; i++) if (t[i] > t0 && t[i] <= t1) changes++;
  endfunction

  function automatic int rises(input real t0, input real t1);
    rises = 0;
    for (int i = 0; i < n; i++) if (v[i] && t[i] > t0 && t[i] <= t1) rises++;
  endfunction

  // the last change at or before t1; -1 if none
  function automatic real last_change(input real t1);
    last_change = -1.0;
    for (int i = 0; i < n; i++) if (t[i] <= t1) last_change = t[i];
  endfunction

  // mean period between the first and the last rising edge in (t0, t1]; -1 under two edges
  function automatic real period(input real t0, input real t1);
    real first, last;
    int k;
    k = 0;
    for (int i = 0; i < n; i++)
      if (v[i] && t[i] > t0 && t[i] <= t1) begin
        if (k == 0) first = t[i];
        last = t[i];
        k++;
      end
    period = (k < 2) ? -1.0 : (last - first) / (k - 1);
  endfunction

  // high time over whole periods between the first and last rising edge in (t0, t1]
  function automatic real duty(input real t0, input real t1);
    real high, first, last;
    int k;
    high = 0.0;
    k = 0;
    for (int i = 0; i < n; i++)
      if (t[i] > t0 && t[i] <= t1 && v[i]) begin
        if (k == 0) first = t[i];
        else high = high + (t[i - 1] - t[i - 2]);   // the pulse before: rise t[i-2], fall t[i-1]
        last = t[i];
        k++;
      end
    duty = (k < 2) ? -1.0 : high / (last - first);
  endfunction

  // the narrowest whole pulse, high or low, with both edges in (t0, t1]; -1 if none
  function automatic real min_pulse(input real t0, input real t1);
    min_pulse = -1.0;
    for (int i = 1; i < n; i++)
      if (t[i - 1] > t0 && t[i] <= t1 && (min_pulse < 0.0 || t[i] - t[i - 1] < min_pulse))
        min_pulse = t[i] - t[i - 1];
  endfunction

  // from a wake at t0: the rising edge after which every period lies within tol of p_final (the
  // first rising edge if all do); -1 without a rising edge in (t0, t1]
  function automatic real settled_at(input real t0, input real t1, input real p_final,
                                     input real tol);
    real prev, d;
    settled_at = -1.0;
    prev = -1.0;
    for (int i = 0; i < n; i++)
      if (v[i] && t[i] > t0 && t[i] <= t1) begin
        if (settled_at < 0.0) settled_at = t[i];
        if (prev >= 0.0) begin
          d = p_final / (t[i] - prev) - 1.0;
          if (d > tol || d < -tol) settled_at = t[i];
        end
        prev = t[i];
      end
  endfunction
endmodule


module tb_gyrotrack_beh;

  // ---- figures of the transistor runs: README and doc/datasheet.md, results of the CI run at
  // 165242e (bash .ci/run on a fresh clone, the drawn macro's extraction); updated after each
  // whole-IP run that moves them ----
  localparam real RATIO_TT = 7.357;       // ratio_1mhz, tt, code 5 (trim bench, extracted), 165242e
  localparam real RISE_TT = 0.317;        // ratio_rise, tt, code 5: 100 kHz over 1 MHz (trim bench), 165242e
  // the datasheet gives no 100 kHz ratio on transistors itself: the same run's two figures give it
  localparam real RATIO_100K_TT = RATIO_TT * (1.0 + RISE_TT);   // 9.689
  localparam real RATIO_SS = 7.595;       // ratio_1mhz, ss_cold, code 13 (trim bench), 165242e
  localparam real RATIO_FF = 7.687;       // ratio_1mhz, ff_hot, code 2 (trim bench), 165242e
  localparam real DUTY_TT = 0.486;        // clock_duty, tt (clock bench, extracted), 165242e
  localparam real SETTLE_TT_US = 8.31;    // wake_fast, tt (wake bench, extracted), 165242e
  localparam real SETTLE_100K_TT = 9.08;  // wake_slow, tt, canary cycles (wake bench), 165242e
  // limits of the specification's rows (signoff/gyrotrack.toml, gyrotrack.limits.toml)
  localparam real WAKE_FAST_MAX_NS = 20000.0;  // wake_fast: settle at 1 MHz <= 20 us
  localparam real WAKE_SLOW_MAX_CYC = 20.0;    // wake_slow: settle at 100 kHz <= 20 canary cycles
  localparam real STOP_MAX_NS = 1000.0;        // sleep_stop <= 1000 ns
  localparam real MIN_PULSE = 0.40;            // wake_min_pulse >= 40% of the settled period
  // the bench's own tolerances
  localparam real RATIO_TOL = 0.02;            // settled ratio against the transistors
  localparam real DUTY_TOL = 0.02;             // duty against the transistors, absolute
  localparam real SETTLE_TOL = 0.15;           // settle time against the transistors
  localparam real BAND = 0.10;                 // "within 10% of final", as the wake bench

  localparam real T_FAST = 1000.0;             // canary periods of the instances, ns
  localparam real T_SLOW = 10000.0;

  logic wake = 1'b0, wake_s = 1'b0, test = 1'b0;
  wire  clk, osct, clk_s, osct_s, clk_ss, osct_ss, clk_ff, osct_ff;

  // tt at 1 MHz, code 5
  gyrotrack #(.T_OSC_NS(T_FAST)) dut (
    .VDD(), .VSS(), .WAKE(wake), .IREF(), .IUPREF(),
    .TRIM0(1'b1), .TRIM1(1'b0), .TRIM2(1'b1), .TRIM3(1'b0),
    .CLK(clk), .TEST(test), .OSCT(osct));
  // tt at 100 kHz, code 5
  gyrotrack #(.T_OSC_NS(T_SLOW)) dut_s (
    .VDD(), .VSS(), .WAKE(wake_s), .IREF(), .IUPREF(),
    .TRIM0(1'b1), .TRIM1(1'b0), .TRIM2(1'b1), .TRIM3(1'b0),
    .CLK(clk_s), .TEST(1'b0), .OSCT(osct_s));
  // ss_cold at 1 MHz, code 13; ff_hot at 1 MHz, code 2 (each corner's own code, 165242e)
  gyrotrack #(.T_OSC_NS(T_FAST), .CORNER("ss_cold")) dut_ss (
    .VDD(), .VSS(), .WAKE(wake), .IREF(), .IUPREF(),
    .TRIM0(1'b1), .TRIM1(1'b0), .TRIM2(1'b1), .TRIM3(1'b1),
    .CLK(clk_ss), .TEST(1'b0), .OSCT(osct_ss));
  gyrotrack #(.T_OSC_NS(T_FAST), .CORNER("ff_hot")) dut_ff (
    .VDD(), .VSS(), .WAKE(wake), .IREF(), .IUPREF(),
    .TRIM0(1'b0), .TRIM1(1'b1), .TRIM2(1'b0), .TRIM3(1'b0),
    .CLK(clk_ff), .TEST(1'b0), .OSCT(osct_ff));

  edge_log log_clk (clk);
  edge_log log_osct (osct);
  edge_log log_clk_s (clk_s);
  edge_log log_clk_ss (clk_ss);
  edge_log log_clk_ff (clk_ff);

  int checks = 0;
  int failures = 0;

  // a if c, else b (Icarus takes no string ternary)
  function automatic string pick(input bit c, input string a, input string b);
    if (c) pick = a;
    else pick = b;
  endfunction

  task automatic check(input bit ok, input string what, input string expected, input string seen);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %s: expected %s, saw %s", what, expected, seen);
    end else
      $display("ok   %s: %s", what, seen);
  endtask

  // a settled ratio from CLK's mean period over (t0, t1], against a transistor figure
  task automatic check_ratio(input string what, input real p_clk, input real t_osc,
                             input real want);
    real r;
    r = (p_clk > 0.0) ? t_osc / p_clk : -1.0;
    check(p_clk > 0.0 && r > want * (1.0 - RATIO_TOL) && r < want * (1.0 + RATIO_TOL), what,
          $sformatf("%.3f +- %.0f%%", want, 100.0 * RATIO_TOL),
          pick(p_clk > 0.0, $sformatf("%.4f", r), "no CLK edges to measure"));
  endtask

  // the stop after WAKE fell at tf, seen at now: CLK's last change and its level
  task automatic check_stop(input string what, input real tf, input real last, input logic level);
    check(last >= 0.0 && last - tf <= STOP_MAX_NS && level === 1'b0, what,
          $sformatf("CLK low within %.0f ns of WAKE falling", STOP_MAX_NS),
          $sformatf("last CLK change %.1f ns after WAKE fell, CLK %b", last - tf, level));
  endtask

  task automatic check_pulse(input string what, input real narrowest, input real p);
    check(narrowest > 0.0 && p > 0.0 && narrowest >= MIN_PULSE * p, what,
          $sformatf(">= %.0f%% of the period", 100.0 * MIN_PULSE),
          pick(narrowest > 0.0 && p > 0.0,
               $sformatf("%.1f%% (%.2f ns of %.2f ns)", 100.0 * narrowest / p, narrowest, p),
               "no whole pulse or no period"));
  endtask

  real t_wake1, p_fast, p_slow;

  // ---- tt at 1 MHz: two wakes, the test output, a glitch, sleeps in both CLK phases; ss_cold
  // and ff_hot share its first wake ----
  task automatic fast_sequence();
    real ts, tf, tw, tg, w, d, p;
    int  n;
    // asleep before the first wake
    #(20_000.0);
    check(log_clk.changes(0.0, $realtime) == 0 && clk === 1'b0,
          "tt 1 MHz: CLK asleep before the first wake", "low, no edge",
          $sformatf("%0d changes, CLK %b", log_clk.changes(0.0, $realtime), clk));
    t_wake1 = $realtime;
    wake = 1'b1;

    // TEST low while awake: OSCT stays low
    #(40_000.0);
    n = log_osct.changes(t_wake1, $realtime);
    check(n == 0 && osct === 1'b0, "OSCT with TEST low, 40 us awake", "low, no edge",
          $sformatf("%0d changes, OSCT %b", n, osct));
    // TEST high: OSCT at the canary's rate
    test = 1'b1;
    #(50_000.0);
    n = log_osct.rises($realtime - 49_000.0, $realtime);
    p = log_osct.period($realtime - 49_000.0, $realtime);
    check(n >= 48 && n <= 50 && p > 0.0 && p > 0.999 * T_FAST && p < 1.001 * T_FAST,
          "OSCT with TEST high: the canary's rate",
          $sformatf("48..50 rising edges in 49 us, period %.1f ns +- 0.1%%", T_FAST),
          $sformatf("%0d, period %.3f ns", n, p));

    // settled: the ratio over the last 40 us of the wake (canary at the instance's parameter,
    // whose rate OSCT has just shown)
    p_fast = log_clk.period(t_wake1 + 60_000.0, t_wake1 + 100_000.0);
    check_ratio("tt 1 MHz, code 5: settled ratio against ratio_1mhz (165242e)", p_fast, T_FAST,
                RATIO_TT);
    check_ratio("ss_cold 1 MHz, code 13: settled ratio against ratio_1mhz (165242e)",
                log_clk_ss.period(t_wake1 + 60_000.0, t_wake1 + 100_000.0), T_FAST, RATIO_SS);
    check_ratio("ff_hot 1 MHz, code 2: settled ratio against ratio_1mhz (165242e)",
                log_clk_ff.period(t_wake1 + 60_000.0, t_wake1 + 100_000.0), T_FAST, RATIO_FF);
    d = log_clk.duty(t_wake1 + 60_000.0, t_wake1 + 100_000.0);
    check(d > DUTY_TT - DUTY_TOL && d < DUTY_TT + DUTY_TOL, "tt 1 MHz: CLK duty",
          $sformatf("%.1f%% +- %.0f points (clock_duty, 165242e)", 100.0 * DUTY_TT, 100.0 * DUTY_TOL),
          $sformatf("%.2f%%", 100.0 * d));

    // the cold wake's settle
    ts = log_clk.settled_at(t_wake1, t_wake1 + 100_000.0, p_fast, BAND);
    w = ts - t_wake1;
    check(ts > 0.0 && p_fast > 0.0 && w <= WAKE_FAST_MAX_NS, "tt 1 MHz: settle after a cold wake",
          $sformatf("within 10%% of final by %.0f us (wake_fast)", WAKE_FAST_MAX_NS / 1000.0),
          pick(ts > 0.0, $sformatf("%.2f us", w / 1000.0), "no CLK edge"));
    check(ts > 0.0 && w > (1.0 - SETTLE_TOL) * SETTLE_TT_US * 1000.0
          && w < (1.0 + SETTLE_TOL) * SETTLE_TT_US * 1000.0,
          "tt 1 MHz: settle against the transistors",
          $sformatf("%.2f us +- %.0f%% (wake_fast, 165242e)", SETTLE_TT_US, 100.0 * SETTLE_TOL),
          pick(ts > 0.0, $sformatf("%.2f us", w / 1000.0), "no CLK edge"));

    // sleep inside a CLK high phase and a canary high half (OSCT, TEST high): each runs to its
    // end, then rests low
    @(posedge osct);
    @(posedge clk) #(20.0);
    tf = $realtime;
    wake = 1'b0;
    #(12_000.0);
    check_stop("tt 1 MHz: stop, WAKE falling in a CLK high phase", tf, log_clk.last_change($realtime), clk);
    n = log_clk.changes(tf + STOP_MAX_NS, $realtime);
    check(n == 0 && clk === 1'b0, "tt 1 MHz: CLK asleep after a sleep", "low, no edge",
          $sformatf("%0d changes from 1 us to 12 us, CLK %b", n, clk));
    check_pulse("tt 1 MHz: narrowest CLK pulse from settling to the stop",
                log_clk.min_pulse(ts, $realtime), p_fast);
    w = log_osct.last_change($realtime) - tf;
    p = log_osct.min_pulse(tf - T_FAST, $realtime);
    check(w > 0.0 && w <= T_FAST / 2.0 && p >= T_FAST / 2.0 - 0.01 && osct === 1'b0,
          "tt 1 MHz: the canary ends its high half and stops low (OSCT, TEST high)",
          $sformatf("OSCT falls within %.0f ns of WAKE falling after a whole %.0f ns high half, then low",
                    T_FAST / 2.0, T_FAST / 2.0),
          $sformatf("last OSCT change %.1f ns after, narrowest pulse %.2f ns, OSCT %b", w, p, osct));

    // a second cold wake after 12 us asleep
    tw = $realtime;
    wake = 1'b1;
    #(40_000.0);
    ts = log_clk.settled_at(tw, $realtime, p_fast, BAND);
    check(ts > 0.0 && ts - tw <= WAKE_FAST_MAX_NS, "tt 1 MHz: settle after a second cold wake",
          $sformatf("within 10%% of final by %.0f us (wake_fast)", WAKE_FAST_MAX_NS / 1000.0),
          pick(ts > 0.0, $sformatf("%.2f us", (ts - tw) / 1000.0), "no CLK edge"));

    // a 10 ns WAKE glitch in CLK's low phase: the clock stops low and restarts, no runt
    @(negedge clk) #(20.0);
    tg = $realtime;
    wake = 1'b0;
    #(10.0);
    wake = 1'b1;
    #(10_000.0);
    check_pulse("tt 1 MHz: narrowest CLK pulse around a 10 ns WAKE glitch",
                log_clk.min_pulse(tg - 5_000.0, $realtime), p_fast);
    p = log_clk.period(tg + 2_000.0, $realtime);
    check(p > 0.0 && p_fast > 0.0 && p < (1.0 + BAND) * p_fast && p > (1.0 - BAND) * p_fast,
          "tt 1 MHz: CLK 2..10 us after the glitch", "within 10% of the settled period",
          pick(p > 0.0, $sformatf("%.2f ns against %.2f ns", p, p_fast), "no CLK edge"));

    // sleep inside a CLK low phase: CLK stays low from WAKE falling
    @(negedge clk) #(20.0);
    tf = $realtime;
    wake = 1'b0;
    #(5_000.0);
    n = log_clk.changes(tf, $realtime);
    check(n == 0 && clk === 1'b0, "tt 1 MHz: stop, WAKE falling in a CLK low phase",
          "no CLK edge after WAKE fell, CLK low", $sformatf("%0d changes, CLK %b", n, clk));
  endtask

  // ---- tt at 100 kHz ----
  task automatic slow_sequence();
    real tw, ts, tf, n;
    #(20_000.0);
    check(log_clk_s.changes(0.0, $realtime) == 0 && clk_s === 1'b0,
          "tt 100 kHz: CLK asleep before the first wake", "low, no edge",
          $sformatf("%0d changes, CLK %b", log_clk_s.changes(0.0, $realtime), clk_s));
    tw = $realtime;
    wake_s = 1'b1;
    #(800_000.0);
    p_slow = log_clk_s.period(tw + 400_000.0, $realtime);
    check_ratio("tt 100 kHz, code 5: settled ratio against ratio_1mhz x (1 + ratio_rise) (165242e)",
                p_slow, T_SLOW, RATIO_100K_TT);
    ts = log_clk_s.settled_at(tw, $realtime, p_slow, BAND);
    n = (ts - tw) / T_SLOW;
    check(ts > 0.0 && p_slow > 0.0 && n <= WAKE_SLOW_MAX_CYC, "tt 100 kHz: settle after a cold wake",
          $sformatf("within 10%% of final by %.0f canary cycles (wake_slow)", WAKE_SLOW_MAX_CYC),
          pick(ts > 0.0, $sformatf("%.2f cycles", n), "no CLK edge"));
    check(ts > 0.0 && n > (1.0 - SETTLE_TOL) * SETTLE_100K_TT && n < (1.0 + SETTLE_TOL) * SETTLE_100K_TT,
          "tt 100 kHz: settle against the transistors",
          $sformatf("%.1f cycles +- %.0f%% (wake_slow, 165242e)", SETTLE_100K_TT, 100.0 * SETTLE_TOL),
          pick(ts > 0.0, $sformatf("%.2f cycles", n), "no CLK edge"));
    // sleep inside a CLK high phase (about 490 ns long here)
    @(posedge clk_s) #(20.0);
    tf = $realtime;
    wake_s = 1'b0;
    #(15_000.0);
    check_stop("tt 100 kHz: stop, WAKE falling in a CLK high phase", tf,
               log_clk_s.last_change($realtime), clk_s);
    check_pulse("tt 100 kHz: narrowest CLK pulse from settling to the stop",
                log_clk_s.min_pulse(ts, $realtime), p_slow);
  endtask

  initial begin
    fork
      fast_sequence();
      slow_sequence();
    join
    check(log_clk.unknown + log_osct.unknown + log_clk_s.unknown + log_clk_ss.unknown
          + log_clk_ff.unknown == 0, "outputs after time 0", "never x or z",
          $sformatf("%0d changes to x or z",
                    log_clk.unknown + log_osct.unknown + log_clk_s.unknown + log_clk_ss.unknown
                    + log_clk_ff.unknown));
    check(log_clk.overflow + log_osct.overflow + log_clk_s.overflow + log_clk_ss.overflow
          + log_clk_ff.overflow == 0, "edge logs", "every change logged",
          $sformatf("%0d changes past the logs' end",
                    log_clk.overflow + log_osct.overflow + log_clk_s.overflow + log_clk_ss.overflow
                    + log_clk_ff.overflow));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(5_000_000.0);
    $display("time-out: the bench did not reach its end");
    $fatal(1);
  end

endmodule
