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

  logic [2:0] start_o;                     // two synchroniser stages, then the edge detector
  logic [1:0] ack_o;                       // the VCO side's gate, back in OSC
  logic [2:0] state;
  logic [5:0] timer;
  logic       gate, done, seen;
  logic       start_rise_o;

  assign start_rise_o = start_o[1] & ~start_o[2];

  always_ff @(posedge OSC or negedge rst_o_n)
    if (!rst_o_n) begin
      start_o <= '0;
      ack_o   <= '0;
      state   <= S_IDLE;
      timer   <= '0;
      gate    <= 1'b0;
      done    <= 1'b0;
      seen    <= 1'b0;
    end else begin
      start_o <= {start_o[1:0], START};
      ack_o   <= {ack_o[0], gate_v};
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

  // SCK domain: DONE and START synchronised, VALID, the shift register
  logic [1:0]  done_s;
  logic [2:0]  start_s;
  logic        stale, valid;
  logic        start_rise_s;
  logic [12:0] shreg;                      // frame, MSB first: VALID, OVERFLOW, COUNT[10:0]

  assign start_rise_s = start_s[1] & ~start_s[2];
  // a START seen here clears VALID at once; only a DONE that falls and rises after it sets it again
  assign valid = done_s[1] & ~stale & ~start_rise_s;

  always_ff @(posedge SCK or negedge rst_s_n)
    if (!rst_s_n) begin
      done_s  <= '0;
      start_s <= '0;
      stale   <= 1'b0;
      shreg   <= '0;
    end else begin
      done_s  <= {done_s[0], done};
      start_s <= {start_s[1:0], START};
      if (start_rise_s)    stale <= 1'b1;
      else if (!done_s[1]) stale <= 1'b0;
      // the count bus is sampled only while VALID is high, when it has stood still since DONE
      if (LOAD) shreg <= valid ? {1'b1, overflow, count} : 13'd0;
      else      shreg <= {shreg[11:0], 1'b0};
    end

  assign SDO = shreg[12];

endmodule
