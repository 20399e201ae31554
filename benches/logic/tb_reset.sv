`timescale 1ns/1ps

module tb_reset;

  localparam real T_OSC = 1000.0;
  localparam real T_SCK = 99.37;
  localparam real T_VCO = 133.33;          // ratio 7.5

  logic RST_N, TEST, VCO, OSC, SCK, START, LOAD;
  wire  SDO;

  gt_testmode dut (.*);

  bit vco_on = 1;
  bit sck_on = 1;                          // low: SCK stops low, as a tester gates it
  int unknown_outputs = 0;
  int samples = 0;
  bit seen_x;

  initial begin
    OSC = 1'b0;
    #(313.0);
    forever #(T_OSC / 2.0) OSC = ~OSC;
  end

  initial begin
    SCK = 1'b0;
    #(41.3);
    forever #(T_SCK / 2.0) if (sck_on || SCK) SCK = ~SCK;
  end

  initial begin
    VCO = 1'b0;
    #(17.9);
    forever begin
      #(T_VCO / 2.0);
      if (vco_on || VCO) VCO = ~VCO;
    end
  end

  task automatic sample();
    samples = samples + 1;
    if ($isunknown(SDO)) seen_x = 1'b1;
  endtask

  task automatic sck_sample(input int n);
    repeat (n) begin
      @(negedge SCK);
      sample();
    end
  endtask

  // reset with every input at v and the clocks running, release, then a whole measurement:
  // SDO is sampled on every SCK cycle from the reset's assertion on
  task automatic scenario(input string name, input logic v, input logic test_after, input bit vco);
    vco_on = vco;
    seen_x = 1'b0;
    samples = 0;
    @(negedge SCK);
    RST_N = 1'b0;
    TEST  = v;
    START = v;
    LOAD  = v;
    #1 sample();
    sck_sample(30);
    RST_N = 1'b1;
    TEST  = test_after;
    #1 sample();
    sck_sample(40);
    START = 1'b0;
    LOAD  = 1'b0;
    sck_sample(20);
    START = 1'b1;
    sck_sample(40);
    START = 1'b0;
    sck_sample(800);
    LOAD = 1'b1;
    sck_sample(5);
    LOAD = 1'b0;
    sck_sample(20);
    report(name);
  endtask

  task automatic report(input string name);
    if (seen_x) begin
      unknown_outputs = unknown_outputs + 1;
      $display("scenario %s: SDO unknown after reset (%0d samples)", name, samples);
    end else
      $display("scenario %s: SDO known (%0d samples)", name, samples);
  endtask

  // SDO sampled every 100 ns while SCK rests low
  task automatic idle_sample(input int n);
    repeat (n) begin
      #(100.0);
      sample();
    end
  endtask

  // SCK stopped low through reset, its release and a window; then one burst of five LOAD edges
  // and 20 shift edges, as the gated tester gives
  task automatic scenario_gated(input string name, input logic v);
    vco_on = 1'b1;
    seen_x = 1'b0;
    samples = 0;
    @(negedge SCK);
    sck_on = 1'b0;
    RST_N = 1'b0;
    TEST  = 1'b1;
    START = v;
    LOAD  = v;
    #1 sample();
    idle_sample(30);
    RST_N = 1'b1;
    LOAD  = 1'b0;
    START = 1'b0;
    idle_sample(20);
    START = 1'b1;
    idle_sample(30);
    START = 1'b0;
    idle_sample(900);
    LOAD = 1'b1;
    sck_on = 1'b1;
    sck_sample(5);
    LOAD = 1'b0;
    sck_sample(20);
    report(name);
  endtask

  initial begin
    RST_N = 1'b1;
    TEST  = 1'b1;
    START = 1'b0;
    LOAD  = 1'b0;
    // from power-up (every register unknown), then again from a running state
    scenario("inputs at 0", 1'b0, 1'b1, 1'b1);
    scenario("inputs at 1", 1'b1, 1'b1, 1'b1);
    scenario("inputs at 0 again", 1'b0, 1'b1, 1'b1);
    scenario("inputs at 1, VCO stopped", 1'b1, 1'b1, 1'b0);
    scenario("inputs at 0, VCO stopped", 1'b0, 1'b1, 1'b0);
    scenario("inputs at 0, TEST held low", 1'b0, 1'b0, 1'b1);
    scenario("inputs at 1, TEST low after", 1'b1, 1'b0, 1'b1);
    scenario_gated("inputs at 0, SCK gated", 1'b0);
    scenario_gated("inputs at 1, SCK gated", 1'b1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(20_000_000.0);
    $display("time-out: the reset test did not reach its end");
    $fatal(1);
  end

endmodule
