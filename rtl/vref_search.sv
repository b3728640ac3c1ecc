// Reference tap search

// DwellWords covers one PRBS7 period of one slicer's bits (127) and the word that is lost after
// each gap between read bursts. Every slicer of the byte starts together and sees the same
// word_valid_i, so the settle, dwell and time-out counters are shared and only the code and the
// judgement are kept per slicer.
module vref_search #(
  parameter int         Slicers      = 1,
  parameter int         DwellWords   = 17,
  parameter int         SettleWords  = 16,
  parameter int         TimeoutWords = 4096,
  parameter int         CountWidth   = 4,
  parameter logic [5:0] MiddleCode   = 6'd32
) (
  input  logic                               clk_i,
  input  logic                               rst_ni,
  input  logic                               start_i,
  input  logic [Slicers-1:0][CountWidth-1:0] error_count_i,
  input  logic                               word_valid_i,
  output logic [Slicers-1:0][5:0]            code_o,
  output logic [Slicers-1:0]                 done_o,
  output logic [Slicers-1:0]                 error_o
);

  localparam int DwellWidth   = $clog2(DwellWords + 1);
  localparam int SettleWidth  = $clog2(SettleWords + 1);
  localparam int TimeoutWidth = $clog2(TimeoutWords + 1);
  localparam logic [5:0] TopCode = 6'd63;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Dwell
  } state_e;

  state_e state_q, state_d;
  logic start_q, valid_q;
  logic [SettleWidth-1:0] settle_q, settle_d;
  logic [DwellWidth-1:0] dwell_q, dwell_d;
  logic [TimeoutWidth-1:0] timer_q, timer_d;

  logic [Slicers-1:0][5:0] code_q, code_d;
  logic [Slicers-1:0][6:0] high_q, high_d;
  logic [Slicers-1:0] down_q, down_d, failed_q, failed_d, done_q, done_d, error_q, error_d;

  logic start_edge, first_after_gap, counted, last_word, timed_out;

  // start on a rising edge only, so a held start runs once
  assign start_edge = start_i && !start_q;

  // The checker predicts each bit from the bits before it, so the first word after a gap in
  // word_valid_i is checked against stale history. That word is never counted.
  assign first_after_gap = word_valid_i && !valid_q;
  assign counted         = word_valid_i && !first_after_gap;
  assign last_word       = dwell_q == DwellWidth'(1);
  assign timed_out       = state_q != Idle && timer_q == TimeoutWidth'(TimeoutWords - 1);

  // shared settle, dwell and time-out counters
  always_comb begin
    state_d  = state_q;
    settle_d = settle_q;
    dwell_d  = dwell_q;
    timer_d  = timer_q;

    unique case (state_q)
      Idle: ;

      // skip the words that the old code and the read pipeline still shape
      Settle: begin
        if (settle_q == '0) begin
          dwell_d = DwellWidth'(DwellWords);
          state_d = Dwell;
        end else if (counted) begin
          settle_d = settle_q - SettleWidth'(1);
        end
      end

      // count errors over the dwell words, then judge every code
      Dwell: begin
        if (counted) begin
          dwell_d = dwell_q - DwellWidth'(1);
          if (last_word) begin
            settle_d = SettleWidth'(SettleWords);
            state_d  = Settle;
          end
        end
      end

      default: state_d = Idle;
    endcase

    // count words of the whole search against the time-out
    if (state_q != Idle) begin
      timer_d = timer_q + TimeoutWidth'(1);
    end

    // stop once every slicer has its code
    if (done_d == '1) begin
      state_d = Idle;
    end

    // restart on every start
    if (start_edge) begin
      state_d  = Settle;
      settle_d = SettleWidth'(SettleWords);
      dwell_d  = '0;
      timer_d  = '0;
    end
  end

  // judge each slicer's code at the end of a dwell
  for (genvar s = 0; s < Slicers; s++) begin : gen_slicer
    logic failing;
    logic [6:0] low, sum;
    logic [5:0] centre;

    // errors in this dwell, the present word included
    assign failing = failed_q[s] || (error_count_i[s] != '0);

    // Centre between the first failing codes above and below. A tie between two codes goes to
    // the even one, so that ties carry no bias on average. An end code that passes stands for a
    // failing code just beyond it (64 above, -1 below), because at the typical corner the eye of
    // a slicer with a large offset reaches past an end of the ladder.
    assign low    = failing ? {1'b0, code_q[s]} : 7'h7f;
    assign sum    = high_q[s] + low;
    assign centre = sum[6:1] + {5'd0, sum[0] & sum[1]};

    always_comb begin
      code_d[s]   = code_q[s];
      high_d[s]   = high_q[s];
      down_d[s]   = down_q[s];
      failed_d[s] = failed_q[s];
      done_d[s]   = done_q[s];
      error_d[s]  = error_q[s];

      if (state_q == Dwell && counted && !done_q[s]) begin
        failed_d[s] = failing;
        if (last_word) begin
          failed_d[s] = 1'b0;
          // walk up from the middle code until a code fails
          if (!down_q[s]) begin
            if (failing && code_q[s] == MiddleCode) begin
              error_d[s] = 1'b1;
            end else if (failing) begin
              high_d[s] = {1'b0, code_q[s]};
              down_d[s] = 1'b1;
              code_d[s] = MiddleCode - 6'd1;
            end else if (code_q[s] == TopCode) begin
              high_d[s] = 7'd64;
              down_d[s] = 1'b1;
              code_d[s] = MiddleCode - 6'd1;
            end else begin
              code_d[s] = code_q[s] + 6'd1;
            end
          end else begin
            // then down from below the middle code, and centre
            if (failing || (code_q[s] == '0 && high_q[s] != 7'd64)) begin
              code_d[s] = centre;
              done_d[s] = 1'b1;
            end else if (code_q[s] == '0) begin
              // no code of the ladder fails, so there is no edge to centre on
              error_d[s] = 1'b1;
            end else begin
              code_d[s] = code_q[s] - 6'd1;
            end
          end
        end
      end

      if (timed_out && !done_q[s]) begin
        error_d[s] = 1'b1;
      end

      // give up with the middle code on any failure
      if (error_d[s] && !done_q[s]) begin
        code_d[s] = MiddleCode;
        done_d[s] = 1'b1;
      end

      // restart on every start
      if (start_edge) begin
        code_d[s]   = MiddleCode;
        high_d[s]   = {1'b0, MiddleCode};
        down_d[s]   = 1'b0;
        failed_d[s] = 1'b0;
        done_d[s]   = 1'b0;
        error_d[s]  = 1'b0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= Idle;
      settle_q <= '0;
      dwell_q  <= '0;
      timer_q  <= '0;
      start_q  <= 1'b0;
      valid_q  <= 1'b0;
      code_q   <= {Slicers{MiddleCode}};
      high_q   <= {Slicers{1'b0, MiddleCode}};
      down_q   <= '0;
      failed_q <= '0;
      done_q   <= '0;
      error_q  <= '0;
    end else begin
      state_q  <= state_d;
      settle_q <= settle_d;
      dwell_q  <= dwell_d;
      timer_q  <= timer_d;
      start_q  <= start_i;
      valid_q  <= word_valid_i;
      code_q   <= code_d;
      high_q   <= high_d;
      down_q   <= down_d;
      failed_q <= failed_d;
      done_q   <= done_d;
      error_q  <= error_d;
    end
  end

  assign code_o  = code_q;
  assign done_o  = done_q;
  assign error_o = error_q;

endmodule
