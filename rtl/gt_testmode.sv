`timescale 1ns/1ps

module gt_testmode (
  input  logic RST_N,
  input  logic TEST,
  input  logic VCO,
  input  logic OSC,
  input  logic SCK,
  input  logic START,
  input  logic LOAD,
  output logic SDO
);

  localparam int unsigned WINDOW = 64;

  // reset: asserted at once by RST_N low or TEST low, released on each domain's own clock
  logic arst_n;
  assign arst_n = RST_N & TEST;

  logic [1:0] rsync_o, rsync_v, rsync_s;
  logic rst_o_n, rst_v_n, rst_s_n;

  always_ff @(posedge OSC or negedge arst_n)
    if (!arst_n) rsync_o <= 2'b00;
    else         rsync_o <= {rsync_o[0], 1'b1};

  always_ff @(posedge VCO or negedge arst_n)
    if (!arst_n) rsync_v <= 2'b00;
    else         rsync_v <= {rsync_v[0], 1'b1};

  always_ff @(posedge SCK or negedge arst_n)
    if (!arst_n) rsync_s <= 2'b00;
    else         rsync_s <= {rsync_s[0], 1'b1};

  assign rst_o_n = rsync_o[1];
  assign rst_v_n = rsync_v[1];
  assign rst_s_n = rsync_s[1];

  // VCO domain
  logic [1:0]  gate_sv;
  logic        gate_v, gate_vd;
  logic [10:0] count;
  logic        overflow;

  assign gate_v = gate_sv[1];

  // OSC domain: the window
  localparam logic [2:0] S_IDLE  = 3'd0,
                         S_ARM   = 3'd1,   // wait until the VCO side has seen the gate low
                         S_OPEN  = 3'd2,   // gate high for WINDOW cycles
                         S_CLOSE = 3'd3,   // gate low, wait for the VCO side to acknowledge
                         S_DONE  = 3'd4;

  // busy: START's first synchroniser stage, held from the first OSC edge that sees START high
  // until the edge after the one that clears DONE, so that a START seen on one edge only still
  // keeps VALID low in SCK until DONE has fallen
  logic       busy;
  logic [1:0] start_o;                     // busy's second synchroniser stage, then the edge detector
  logic [1:0] ack_o;                       // the VCO side's gate, back in OSC
  logic [2:0] state;
  logic [5:0] timer;
  logic       gate, done, seen;
  logic       taken;                       // DONE cleared for a START still seen high
  logic       start_rise_o;

  assign start_rise_o = start_o[0] & ~start_o[1];

  always_ff @(posedge OSC or negedge rst_o_n)
    if (!rst_o_n) begin
      busy    <= 1'b0;
      start_o <= '0;
      ack_o   <= '0;
      state   <= S_IDLE;
      timer   <= '0;
      gate    <= 1'b0;
      done    <= 1'b0;
      seen    <= 1'b0;
      taken   <= 1'b0;
    end else begin
      // start_o[1] high: DONE already cleared for the START that busy holds
      busy    <= START | (busy & ~start_o[1]);
      start_o <= {start_o[0], busy};
      ack_o   <= {ack_o[0], gate_v};
      // rises one edge after START's edge clears DONE, falls one edge after start_o[0] falls
      taken   <= start_o[0] & start_o[1];
      if (start_rise_o) begin
        state <= S_ARM;
        gate  <= 1'b0;
        done  <= 1'b0;
        seen  <= 1'b0;
      end else begin
        case (state)
          S_ARM:
            if (!ack_o[1]) begin
              state <= S_OPEN;
              gate  <= 1'b1;
              timer <= '0;
            end
          S_OPEN: begin
            if (ack_o[1]) seen <= 1'b1;
            timer <= timer + 6'd1;
            if (timer == 6'(WINDOW - 1)) begin
              state <= S_CLOSE;
              gate  <= 1'b0;
            end
          end
          S_CLOSE:
            // a gate seen high in VCO and now seen low again: the count has stopped
            if (ack_o[1]) seen <= 1'b1;
            else if (seen) begin
              state <= S_DONE;
              done  <= 1'b1;
            end
          default: ;
        endcase
      end
    end

  // VCO domain: the gate's synchroniser and the counter
  always_ff @(posedge VCO or negedge rst_v_n)
    if (!rst_v_n) begin
      gate_sv  <= '0;
      gate_vd  <= 1'b0;
      count    <= '0;
      overflow <= 1'b0;
    end else begin
      gate_sv <= {gate_sv[0], gate};
      gate_vd <= gate_v;
      if (gate_v && !gate_vd) begin        // first edge of a window: clear, and count it
        count    <= 11'd1;
        overflow <= 1'b0;
      end else if (gate_v) begin
        if (&count) overflow <= 1'b1;
        else        count    <= count + 11'd1;
      end
    end

  // SCK domain: a gated SCK leaves each synchroniser at its level from the last burst, so a
  // frame loads only from LOAD's third rising edge on, when each holds what LOAD's first saw
  logic [1:0]  done_s, start_s, busy_s, taken_s;
  logic [1:0]  lcnt;                       // LOAD edges so far, up to 2
  logic        pending, valid;
  logic [12:0] shreg;                      // frame, MSB first: VALID, OVERFLOW, COUNT[10:0]

  // a START seen at the pin, or busy in OSC, before OSC has cleared DONE for it
  assign pending = (start_s[1] | busy_s[1]) & ~taken_s[1];
  assign valid   = done_s[1] & ~pending;

  always_ff @(posedge SCK or negedge rst_s_n)
    if (!rst_s_n) begin
      done_s   <= '0;
      start_s  <= '0;
      busy_s   <= '0;
      taken_s  <= '0;
      lcnt     <= '0;
      shreg    <= '0;
    end else begin
      done_s   <= {done_s[0], done};
      start_s  <= {start_s[0], START};
      busy_s   <= {busy_s[0], busy};
      taken_s  <= {taken_s[0], taken};
      if (!LOAD) begin
        lcnt  <= '0;
        shreg <= {shreg[11:0], 1'b0};
      end else if (lcnt != 2'd2) begin
        // a LOAD over fewer than three edges leaves an all-zero frame
        lcnt  <= lcnt + 2'd1;
        shreg <= '0;
      end else
        // the count stands still from before DONE rises until a canary period after it falls
        shreg <= valid ? {1'b1, overflow, count} : 13'd0;
    end

  assign SDO = shreg[12];

endmodule
