`timescale 1ns/1ps

module tb_testmode;

  localparam real T_OSC = 1000.0;          // 1 MHz canary
  localparam real T_SCK = 99.37;           // tester shift clock, not a divisor of T_OSC
  localparam real T_BURST = 100.0;         // the gated tester's SCK inside a burst, 10 MHz
  localparam int  WINDOW = 64;
  parameter  int  LOAD_EDGES = 5;          // SCK rising edges that LOAD spans (datasheet)

  logic RST_N, TEST, VCO, OSC, START, LOAD;
  wire  SCK, SDO;

  // SCK free-running (sck_f) or gated by the tester (sck_g, low between its bursts)
  logic sck_f, sck_g;
  bit   gated = 1'b0;
  assign SCK = gated ? sck_g : sck_f;

  gt_testmode dut (.*);

  int checks = 0;
  int failures = 0;
  integer seed = 20261221;

  // the canary's period: T_OSC, or slower than the tester's time base
  real t_osc = T_OSC;

  // model of the ratio: fVCO = ratio x fOSC, or a ramp from 0 after a wake
  real ratio = 0.0;
  bit  ramping = 0;
  real ramp_t0, ramp_len, ramp_final;

  function automatic real cur_ratio();
    real x;
    if (!ramping) return ratio;
    x = ($realtime - ramp_t0) / ramp_len;
    if (x > 1.0) x = 1.0;
    return ramp_final * x;
  endfunction

  initial begin
    OSC = 1'b0;
    #(313.0);
    forever #(t_osc / 2.0) OSC = ~OSC;
  end

  initial begin
    sck_f = 1'b0;
    sck_g = 1'b0;
    #(41.3);
    forever #(T_SCK / 2.0) sck_f = ~sck_f;
  end

  // the VCO integrates its phase, so a ramp gives edges at the right times; a stopped VCO
  // finishes its high half and rests low, as the ring does
  real hp = 0.0;                           // progress through the present half cycle, 0..0.5
  real f_last = 0.0;
  initial begin
    real f, need;
    VCO = 1'b0;
    forever begin
      f = cur_ratio() / t_osc;
      if (f <= 0.0 && VCO) f = f_last;
      if (f <= 0.0) #(5.0);
      else begin
        f_last = f;
        need = (0.5 - hp) / f;
        if (need <= 5.0) begin
          #(need);
          VCO = ~VCO;
          hp = 0.0;
        end else begin
          #(5.0);
          hp = hp + 5.0 * f;
        end
      end
    end
  end

  // reference: VCO rising edges while the window's gate (OSC domain) is open
  int ref_count = 0;
  logic [12:0] last_frame = 'x;

  // the OSC rising edge, counted from START's rise, on which DONE rises
  int osc_edges = 0;
  int start_edges = 0;                     // OSC rising edges that saw START high
  always @(posedge START) begin osc_edges = 0; start_edges = 0; end
  always @(posedge OSC) begin
    osc_edges = osc_edges + 1;
    if (START) start_edges = start_edges + 1;
  end
  int done_edge = 0;
  always @(posedge dut.done) begin
    done_edge = osc_edges;
    $display("DONE on OSC rising edge %0d after START's rise", osc_edges);
  end
  always @(posedge dut.gate) ref_count = 0;
  always @(posedge VCO) if (dut.gate) ref_count = ref_count + 1;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %s", what);
    end else
      $display("ok   %s", what);
  endtask

  // tester: drives on SCK's falling edge, samples SDO there too
  task automatic osc_wait(input real n);
    #(n * T_OSC);
  endtask

  // from a free-running SCK to the tester's bursts and back, at a falling edge of sck_f
  task automatic gate_sck();
    @(negedge sck_f) gated = 1'b1;
  endtask

  task automatic free_sck();
    @(negedge sck_f) gated = 1'b0;
  endtask

  // one gated SCK cycle: rise, then fall half a period later, where the tester drives and samples
  task automatic sck_cycle();
    #(T_BURST / 2.0) sck_g = 1'b1;
    #(T_BURST / 2.0) sck_g = 1'b0;
  endtask

  task automatic pulse_start(input real osc_periods);
    if (gated) begin
      START = 1'b1;
      osc_wait(osc_periods);
      START = 1'b0;
    end else begin
      @(negedge SCK) START = 1'b1;
      osc_wait(osc_periods);
      @(negedge SCK) START = 1'b0;
    end
  endtask

  // LOAD over n SCK rising edges, then 13 bits MSB first and one bit of the zero fill; gated, the
  // burst is those n + 13 edges and SCK rests low before and after it
  task automatic read_frame_n(input int n, output logic [12:0] fr, output logic tail);
    if (gated) begin
      LOAD = 1'b1;
      repeat (n) sck_cycle();
      LOAD = 1'b0;
    end else begin
      @(negedge SCK) LOAD = 1'b1;
      repeat (n) @(negedge SCK);
      LOAD = 1'b0;
    end
    fr[12] = SDO;
    for (int i = 11; i >= 0; i--) begin
      if (gated) sck_cycle();
      else       @(negedge SCK);
      fr[i] = SDO;
    end
    if (gated) sck_cycle();
    else       @(negedge SCK);
    tail = SDO;
  endtask

  task automatic read_frame(output logic [12:0] fr, output logic tail);
    read_frame_n(LOAD_EDGES, fr, tail);
  endtask

  function automatic bit known(input logic [12:0] fr);
    return !$isunknown(fr);
  endfunction

  // a settled frame: VALID 1, OVERFLOW as given, |COUNT - expected| <= 1
  task automatic expect_count_n(input string name, input real expected, input bit ovf, input int n);
    logic [12:0] fr;
    logic tail;
    int c;
    read_frame_n(n, fr, tail);
    last_frame = fr;
    c = fr[10:0];
    $display("case %s: VALID %b OVERFLOW %b COUNT %0d, expected %.2f (window reference %0d)",
             name, fr[12], fr[11], c, expected, ref_count);
    check(known(fr) && fr[12] === 1'b1, {name, ": VALID high"});
    check(fr[11] === ovf, {name, ": OVERFLOW as expected"});
    check(known(fr) && (c - expected <= 1.0) && (expected - c <= 1.0),
          $sformatf("%s: COUNT %0d against %.2f +- 1", name, c, expected));
  endtask

  task automatic expect_count(input string name, input real expected, input bit ovf);
    expect_count_n(name, expected, ovf, LOAD_EDGES);
  endtask

  task automatic expect_invalid_n(input string name, input int n);
    logic [12:0] fr;
    logic tail;
    read_frame_n(n, fr, tail);
    $display("case %s: frame %b", name, fr);
    check(fr === 13'd0 && tail === 1'b0, {name, ": VALID low and the frame all zeros"});
  endtask

  task automatic expect_invalid(input string name);
    expect_invalid_n(name, LOAD_EDGES);
  endtask

  // START rising inside LOAD's burst, after `at` SCK cycles of it: the frame is all zeros or the
  // previous window's frame, never a partial count; then the window it started counts
  task automatic start_in_load(input string name, input real at, input real r);
    logic [12:0] fr, prev;
    logic tail;
    prev = last_frame;
    ratio = r;
    fork
      read_frame(fr, tail);
      begin
        #(at * T_BURST);
        START = 1'b1;
      end
    join
    $display("case %s: frame %b, previous %b", name, fr, prev);
    check((fr === 13'd0 || fr === prev) && tail === 1'b0 && prev[12] === 1'b1,
          {name, ": all zeros or the previous window's frame"});
    osc_wait(2);
    START = 1'b0;
    osc_wait(85);
    expect_count({name, ", the window it started"}, WINDOW * r, 1'b0);
  endtask

  // R21: START held just over two canary periods of the tester's time base (T_OSC) with the
  // canary slow, rising 1 ns after an OSC edge, so that one OSC edge catches it; LOAD over n
  // edges with its frame edge (the (n-2)th rising edge, whose samples the frame holds) `at` ns
  // after START's rise. Every such frame is all zeros until the window it started has finished
  task automatic short_start(input string name, input real at, input int n, input real r);
    logic [12:0] fr, prev;
    logic tail, done_at;
    prev = last_frame;
    ratio = r;
    @(posedge OSC) #(1.0);
    fork
      begin
        START = 1'b1;
        #(2.01 * T_OSC);
        START = 1'b0;
      end
      begin
        #(at - T_BURST / 2.0 - (n - 3) * T_BURST);
        read_frame_n(n, fr, tail);
      end
      begin
        #(at);
        done_at = dut.done;
      end
    join
    $display("case %s: frame %b, previous %b; DONE %b at the frame edge, START on %0d OSC edge(s)",
             name, fr, prev, done_at, start_edges);
    check(start_edges == 1, {name, ": START caught by one OSC edge"});
    check(fr === 13'd0 && tail === 1'b0 && prev[12] === 1'b1,
          {name, ": VALID low and the frame all zeros, not the previous window's"});
    osc_wait(90.0 * t_osc / T_OSC);
    expect_count({name, ", the window it started"}, WINDOW * r, 1'b0);
  endtask

  task automatic measure(input string name, input real r, input real settle_osc);
    ratio = r;
    #($unsigned($random(seed)) % 997);
    pulse_start(3);
    osc_wait(settle_osc);
    if (WINDOW * r > 2047.0) expect_count(name, 2047.0, 1'b1);
    else                     expect_count(name, WINDOW * r, 1'b0);
  endtask

  task automatic reset_pulse(input real osc_periods);
    RST_N = 1'b0;
    osc_wait(osc_periods);
    RST_N = 1'b1;
  endtask

  initial begin
    logic [12:0] fr, fr2;
    logic tail, tail2;
    real t_open;
    int c;

    RST_N = 1'b0;
    TEST  = 1'b1;
    START = 1'b0;
    LOAD  = 1'b0;
    ratio = 7.5;
    osc_wait(5);
    RST_N = 1'b1;
    osc_wait(5);

    expect_invalid("no START since reset");

    // ratio 7.5 at three start phases
    measure("ratio 7.5 (a)", 7.5, 85);
    measure("ratio 7.5 (b)", 7.5, 85);
    measure("ratio 7.5 (c)", 7.5, 85);

    // the count is stilled: a second LOAD reads the same frame
    read_frame(fr, tail);
    read_frame(fr2, tail2);
    check(fr === fr2 && tail === 1'b0 && tail2 === 1'b0, "second LOAD reads the same frame, zero fill after 13 bits");

    // the specification's window ends
    measure("ratio 6.75", 6.75, 85);
    measure("ratio 8.25", 8.25, 85);

    // slow VCO (R8): LOAD inside the window sees VALID low, and the count is right after it
    ratio = 0.6;
    pulse_start(3);
    osc_wait(40);
    expect_invalid("slow VCO 0.6, LOAD inside the window");
    osc_wait(60);
    expect_count("slow VCO 0.6", WINDOW * 0.6, 1'b0);

    ratio = 0.05;
    pulse_start(3);
    osc_wait(160);
    expect_count("slow VCO 0.05", WINDOW * 0.05, 1'b0);

    // stopped VCO (R8): no acknowledge, VALID stays low, the old count is not shifted
    ratio = 0.0;
    osc_wait(5);
    pulse_start(3);
    osc_wait(200);
    expect_invalid("stopped VCO");

    // VCO stops inside the window with its synchronised gate high
    ratio = 7.5;
    osc_wait(5);
    pulse_start(3);
    osc_wait(30);
    ratio = 0.0;
    osc_wait(200);
    expect_invalid("VCO stops inside the window");
    measure("ratio 7.5 after the VCO runs again", 7.5, 85);

    // START right after wake: asleep (VCO stopped low) after a valid count, then a ramp
    ratio = 0.0;
    osc_wait(10);
    ramp_t0 = $realtime;
    ramp_len = 25000.0;
    ramp_final = 7.5;
    ramping = 1;
    pulse_start(3);
    osc_wait(30);
    expect_invalid("START right after wake, LOAD inside the window");
    osc_wait(60);
    read_frame(fr, tail);
    c = fr[10:0];
    $display("case START right after wake: VALID %b COUNT %0d, window reference %0d", fr[12], c, ref_count);
    check(known(fr) && fr[12] === 1'b1 && fr[11] === 1'b0, "START right after wake: VALID high after the window");
    check(known(fr) && c - ref_count <= 1 && ref_count - c <= 1,
          $sformatf("START right after wake: COUNT %0d against the ramp's %0d edges +- 1", c, ref_count));
    check(ref_count < 440, $sformatf("START right after wake: the window saw the ramp (%0d edges)", ref_count));

    // the same after a reset with the VCO asleep: the VCO domain leaves reset on the ramp's
    // first two edges, which are lost to the count
    ramping = 0;
    ratio = 0.0;
    osc_wait(5);
    reset_pulse(3);
    osc_wait(5);
    ramp_t0 = $realtime;
    ramping = 1;
    pulse_start(3);
    osc_wait(90);
    read_frame(fr, tail);
    c = fr[10:0];
    $display("case START right after reset and wake: VALID %b COUNT %0d, window reference %0d", fr[12], c, ref_count);
    check(known(fr) && fr[12] === 1'b1 && c <= ref_count + 1 && c >= ref_count - 3,
          $sformatf("START right after reset and wake: COUNT %0d in %0d-3..+1", c, ref_count));
    ramping = 0;

    // saturation, and no overflow just below it
    measure("ratio 31.9", 31.9, 85);
    measure("ratio 40 saturates", 40.0, 85);

    // S2: LOAD while a second START is high (SCK sees it under LOAD), and straight after it
    measure("ratio 7.5 before a second START", 7.5, 85);
    ratio = 6.75;
    @(negedge SCK) START = 1'b1;
    repeat (4) @(negedge SCK);
    expect_invalid("S2: LOAD while the second START is high");
    osc_wait(3);
    @(negedge SCK) START = 1'b0;
    expect_invalid("S2: LOAD straight after the second START");
    osc_wait(85);
    expect_count("S2: the new window's count", WINDOW * 6.75, 1'b0);

    // a START held past its window's end: the count is the new one and VALID rises
    ratio = 8.25;
    @(negedge SCK) START = 1'b1;
    osc_wait(90);
    expect_count("START held past the window", WINDOW * 8.25, 1'b0);
    @(negedge SCK) START = 1'b0;

    // reset in the middle of a window, clocks running
    ratio = 7.5;
    pulse_start(3);
    osc_wait(30);
    reset_pulse(2);
    osc_wait(60);
    expect_invalid("reset inside the window");
    measure("ratio 7.5 after a reset", 7.5, 85);

    // TEST low in the middle of a window holds every domain in reset
    pulse_start(3);
    osc_wait(30);
    TEST = 1'b0;
    osc_wait(5);
    expect_invalid("TEST low: shift register held");
    TEST = 1'b1;
    osc_wait(60);
    expect_invalid("TEST low inside the window");
    measure("ratio 7.5 after TEST returns", 7.5, 85);

    // R11: the tester's SCK gated, low between bursts of LOAD_EDGES edges with LOAD high and 13
    // shift edges; START and reset come with SCK idle
    gate_sck();
    measure("gated: LOAD after a finished window", 7.5, 85);
    measure("gated: LOAD after a finished window (b)", 8.25, 85);

    // a second START: LOAD inside its window, where the SCK domain last saw DONE high, then after it
    ratio = 6.75;
    #($unsigned($random(seed)) % 997);
    pulse_start(2);
    osc_wait(30);
    expect_invalid("gated: LOAD 30 us into a second window");
    osc_wait(55);
    expect_count("gated: the second window finished", WINDOW * 6.75, 1'b0);

    // LOAD straight after START held the datasheet's two canary periods: at a random phase, and
    // with START rising just after and just before an OSC rising edge
    for (int k = 0; k < 3; k++) begin
      ratio = (k == 1) ? 8.25 : 7.5;
      if (k == 0) #($unsigned($random(seed)) % 997);
      else if (k == 1) begin @(posedge OSC); #(1.0); end
      else begin @(posedge OSC); #(T_OSC - 1.0); end
      pulse_start(2);
      expect_invalid($sformatf("gated: LOAD right after START (phase %0d)", k));
      osc_wait(85);
      expect_count($sformatf("gated: the window after START (phase %0d)", k), WINDOW * ratio, 1'b0);
    end

    // LOAD while START is still high, 0.3 us after its rise
    ratio = 6.75;
    START = 1'b1;
    #(300.0);
    expect_invalid("gated: LOAD while START is high, just after its rise");
    START = 1'b0;
    osc_wait(85);
    expect_count("gated: the window of that START", WINDOW * 6.75, 1'b0);

    // START held past its window's end
    ratio = 8.25;
    START = 1'b1;
    osc_wait(90);
    expect_count("gated: START held past its window", WINDOW * 8.25, 1'b0);
    START = 1'b0;
    osc_wait(5);

    // START rising inside LOAD's burst, early and late in it
    start_in_load("gated: START inside LOAD, after 1.3 SCK cycles", 1.3, 7.5);
    start_in_load("gated: START inside LOAD, after 3.7 SCK cycles", 3.7, 6.75);

    // LOAD over three edges (the least) and over two (one too few)
    ratio = 7.5;
    pulse_start(2);
    osc_wait(85);
    expect_count_n("gated: LOAD over three SCK edges", WINDOW * 7.5, 1'b0, 3);
    expect_invalid_n("gated: LOAD over two SCK edges", 2);

    // SCK stops in the middle of a frame; a START in the pause leaves the frame as it was
    begin
      logic [12:0] fa, fb;
      logic ta;
      read_frame(fa, ta);
      LOAD = 1'b1;
      repeat (LOAD_EDGES) sck_cycle();
      LOAD = 1'b0;
      fb[12] = SDO;
      for (int i = 11; i >= 0; i--) begin
        if (i == 5) begin
          osc_wait(10);
          pulse_start(2);
          osc_wait(20);
        end
        sck_cycle();
        fb[i] = SDO;
      end
      $display("case gated: SCK paused inside the frame: %b against %b", fb, fa);
      check(fa[12] === 1'b1 && fb === fa,
            "gated: SCK paused inside the frame, START in the pause: same frame");
      osc_wait(60);
      expect_count("gated: the window started in the pause", WINDOW * 7.5, 1'b0);
    end

    // reset with SCK idle: the first LOAD's first two edges release the SCK domain
    reset_pulse(3);
    osc_wait(5);
    expect_invalid("gated: first LOAD after a reset, no START");
    reset_pulse(3);
    osc_wait(5);
    measure("gated: first LOAD after a reset and a START", 8.25, 85);
    reset_pulse(3);
    osc_wait(5);
    pulse_start(2);
    osc_wait(85);
    expect_invalid_n("gated: first LOAD after a reset over three edges, two too few", 3);
    expect_count("gated: the next LOAD of that window", WINDOW * 8.25, 1'b0);

    // a slow VCO: LOAD inside the window, then after it
    ratio = 0.6;
    pulse_start(2);
    osc_wait(40);
    expect_invalid("gated: slow VCO 0.6, LOAD inside the window");
    osc_wait(60);
    expect_count("gated: slow VCO 0.6", WINDOW * 0.6, 1'b0);

    // R21: START 2.01 us with the canary 5% slow (edges 1049, 2099 and 3149 ns after START's
    // rise, START falling at 2010 ns, DONE clearing on the third edge): the frame edge after
    // START's fall and before the second edge, on either side of the second, and on either side
    // of DONE's clearing; LOAD over three edges (the frame edge is the first) and over five
    t_osc = 1.05 * T_OSC;
    measure("gated, canary 5% slow: a finished window", 7.5, 90);
    short_start("gated, canary 5% slow: short START, LOAD's first edge 30 ns after START falls", 2040.0, 3, 8.25);
    short_start("gated, canary 5% slow: short START, LOAD's first edge 1 ns before the second OSC edge", 2098.0, 3, 7.5);
    short_start("gated, canary 5% slow: short START, LOAD's first edge 1 ns after the second OSC edge", 2100.0, 3, 8.25);
    short_start("gated, canary 5% slow: short START, LOAD's first edge 1 ns before DONE clears", 3148.0, 3, 7.5);
    short_start("gated, canary 5% slow: short START, LOAD's first edge 1 ns after DONE clears", 3150.0, 3, 8.25);
    short_start("gated, canary 5% slow: short START, LOAD over five edges, the third 30 ns after START falls", 2040.0, 5, 7.5);
    // the canary 20% slow: edges 1249 and 2499 ns after START's rise
    t_osc = 1.2 * T_OSC;
    measure("gated, canary 20% slow: a finished window", 8.25, 90);
    short_start("gated, canary 20% slow: short START, LOAD's first edge 300 ns after START falls", 2310.0, 3, 7.5);
    // busy holds a short START three OSC edges: the datasheet's four periods low still let the
    // next START restart the window; it rises inside the open window, whose gate closes first, so
    // DONE comes two edges later than the 71st (a missed START would leave it near the 66th)
    ratio = 8.25;
    @(posedge OSC) #(1.0);
    START = 1'b1;
    #(2.01 * T_OSC);
    START = 1'b0;
    #(4.01 * T_OSC);
    START = 1'b1;
    #(2.01 * T_OSC);
    START = 1'b0;
    osc_wait(90.0 * t_osc / T_OSC);
    check(done_edge >= 71 && done_edge <= 74,
          $sformatf("gated, canary 20%% slow: a START 4.01 us after a short one fell: DONE on OSC edge %0d after its rise, 71..74", done_edge));
    expect_count("gated, canary 20% slow: the window of a START 4.01 us after a short one", WINDOW * 8.25, 1'b0);
    t_osc = T_OSC;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(50_000_000.0);
    $display("time-out: the bench did not reach its end");
    $fatal(1);
  end

endmodule
