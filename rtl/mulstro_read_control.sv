// Read timing: gate pattern, word count and valid

module mulstro_read_control (
  input  logic        clk125_i,
  input  logic        clk250_i,
  input  logic        rst_ni,
  input  logic        rst250_ni,
  input  logic        rd_en_i,
  input  logic [1:0]  pattern_i,
  input  logic [5:0]  gate_delay_i,
  input  logic [4:0]  latency_i,
  output logic [4:0]  cycle_o,
  output logic        window_o,
  output logic        valid_o,
  output logic        inner_o,
  output logic [7:0]  gate_pattern_o
);

  localparam logic [1:0] PatternRetrain = 2'd2;
  localparam logic [1:0] PatternProbe   = 2'd3;

  logic        en_q, start, start_q, start_prev_q, window_q, valid_q, inner_q;
  logic [4:0]  cycle_q;
  logic [11:0] close_q, close;
  logic [31:0] history_q;
  logic [11:0] position_q;
  logic [7:0]  pattern_q;
  logic [3:0]  tail_q;

  assign start = rd_en_i && !en_q;

  // extend the burst while words are requested
  // Beyond the data the gate stays open for the two toggling preamble cycles, the postamble
  // and the lead in the static preamble, 7 UI in all. A probe of one word keeps it open for
  // 64 UI from any delay, so that every delay up to the latest one that passes the preamble's
  // first edge passes the whole probe too; it counts strobe/4 edges only, which an idle strobe
  // after the burst cannot add to.
  always_comb begin
    close = close_q;
    if (start) begin
      unique case (pattern_i)
        PatternProbe:   close = 12'(gate_delay_i) + 12'd64;
        PatternRetrain: close = 12'(gate_delay_i) + 12'd71;
        default:        close = 12'(gate_delay_i) + 12'd23;
      endcase
    end else if (rd_en_i && pattern_i != PatternProbe && pattern_i != PatternRetrain) begin
      close = close_q + 12'd16;
    end
  end

  always_ff @(posedge clk125_i or negedge rst_ni) begin
    if (!rst_ni) begin
      en_q      <= 1'b0;
      start_q   <= 1'b0;
      close_q   <= '0;
      cycle_q   <= '0;
      window_q  <= 1'b0;
      history_q <= '0;
      valid_q   <= 1'b0;
      inner_q   <= 1'b0;
      tail_q    <= '0;
    end else begin
      en_q      <= rd_en_i;
      start_q   <= start;
      close_q   <= close;
      history_q <= {history_q[30:0], rd_en_i};
      valid_q   <= history_q[latency_i];
      inner_q   <= latency_i > 5'd4 && history_q[latency_i - 5'd1] && history_q[latency_i - 5'd5];
      if (start) begin
        cycle_q <= 5'd1;
      end else if (cycle_q != 5'd31) begin
        cycle_q <= cycle_q + 5'd1;
      end
      if (start) begin
        window_q <= 1'b1;
        tail_q   <= '0;
      end else if (!rd_en_i && window_q) begin
        tail_q   <= tail_q + 4'd1;
        window_q <= tail_q != 4'd10;
      end
    end
  end

  // serialise the gate enable, 8 UI a clk250 cycle
  // start_q and close_q are clk125 flops, read here at the clk250 edges that coincide with
  // clk125 edges and at the ones between, a designed phase relation of the two bench clocks.
  always_ff @(posedge clk250_i or negedge rst250_ni) begin
    if (!rst250_ni) begin
      start_prev_q <= 1'b0;
      position_q   <= '0;
      pattern_q    <= '0;
    end else begin
      start_prev_q <= start_q;
      if (start_q && !start_prev_q) begin
        position_q <= 12'd8;
      end else if (position_q != 12'hff8) begin
        position_q <= position_q + 12'd8;
      end
      for (int b = 0; b < 8; b++) begin
        logic [11:0] ui;
        ui           = (start_q && !start_prev_q) ? 12'(b) : position_q + 12'(b);
        pattern_q[b] <= ui >= 12'(gate_delay_i) && ui < close_q && window_q;
      end
    end
  end

  assign cycle_o        = cycle_q;
  assign window_o       = window_q;
  assign valid_o        = valid_q;
  // words well inside the burst at the raw output of every DQ, whose latencies lie up to three
  // words under the byte's latency
  assign inner_o        = inner_q;
  assign gate_pattern_o = pattern_q;

endmodule
