`timescale 1ns/1ps

// tests/test_beh.py: the behavioural view's balance at every code, three canary rates and each
// corner, and the canary period that its parameter or plusarg gives (OSCT with TEST high)
module probe;
  logic wake = 1'b0;
  wire  clk_tt, clk_ss, clk_ff, osct, osct_ss, osct_ff;
  gyrotrack tt (.VDD(), .VSS(), .WAKE(wake), .IREF(), .IUPREF(), .TRIM0(1'b1), .TRIM1(1'b0),
                .TRIM2(1'b1), .TRIM3(1'b0), .CLK(clk_tt), .TEST(1'b1), .OSCT(osct));
  gyrotrack #(.CORNER("ss_cold")) ss (.VDD(), .VSS(), .WAKE(1'b0), .IREF(), .IUPREF(),
                .TRIM0(1'b0), .TRIM1(1'b0), .TRIM2(1'b0), .TRIM3(1'b0), .CLK(clk_ss),
                .TEST(1'b0), .OSCT(osct_ss));
  gyrotrack #(.CORNER("ff_hot")) ff (.VDD(), .VSS(), .WAKE(1'b0), .IREF(), .IUPREF(),
                .TRIM0(1'b0), .TRIM1(1'b0), .TRIM2(1'b0), .TRIM3(1'b0), .CLK(clk_ff),
                .TEST(1'b0), .OSCT(osct_ff));

  real fosc [0:2] = '{1e6, 316227.766, 1e5};
  real t0, t1;
  int  n = 0;
  always @(posedge osct) begin
    if (n == 2) t0 = $realtime;
    if (n == 12) t1 = $realtime;
    n = n + 1;
  end

  initial begin
    #1;
    for (int c = 0; c < 16; c++)
      for (int k = 0; k < 3; k++) begin
        $display("ratio tt %0d %.6e %.9f", c, fosc[k], tt.ratio(c, fosc[k]));
        $display("ratio ss_cold %0d %.6e %.9f", c, fosc[k], ss.ratio(c, fosc[k]));
        $display("ratio ff_hot %0d %.6e %.9f", c, fosc[k], ff.ratio(c, fosc[k]));
      end
    wake = 1'b1;
    wait (n == 13);
    $display("osct_period %.3f", (t1 - t0) / 10.0);
    $finish;
  end
endmodule
