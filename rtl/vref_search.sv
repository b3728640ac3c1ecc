// Reference tap search

// DwellWords covers one PRBS7 period of one slicer's bits (127) and the word that is lost after
// each gap between read bursts. Every slicer of the byte starts together and sees the same
// word_valid_i, so the counters are shared, and the codes are judged one slicer a cycle after
// each dwell, before the settle words that the new codes need.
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
  localparam int IndexWidth   = Slicers > 1 ? $clog2(Slicers) : 1;
  localparam logic [5:0] TopCode = 6'd63;
  localparam logic [IndexWidth-1:0] LastSlicer = IndexWidth'(Slicers - 1);

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Dwell,
    Judge
  } state_e;

  state_e state_q, state_d;
  logic start_q, valid_q;
  logic [SettleWidth-1:0] settle_q, settle_d;
  logic [DwellWidth-1:0] dwell_q, dwell_d;
  logic [TimeoutWidth-1:0] timer_q, timer_d;
  logic [IndexWidth-1:0] slicer_q, slicer_d;

  logic [Slicers-1:0][5:0] code_q, code_d;
  logic [Slicers-1:0][6:0] high_q, high_d;
  logic [Slicers-1:0] down_q, down_d, failed_q, failed_d, done_q, done_d, error_q, error_d;

  logic start_edge, first_after_gap, counted, timed_out, judged;
  logic [5:0] code, code_next;
  logic [6:0] high, high_next, low, sum;
  logic [5:0] centre;
  logic down, down_next, failing, finish, give_up;

  // start on a rising edge only, so a held start runs once
  assign start_edge = start_i && !start_q;

  // The checker predicts each bit from the bits before it, so the first word after a gap in
  // word_valid_i is checked against stale history. That word is never counted.
  assign first_after_gap = word_valid_i && !valid_q;
  assign counted         = word_valid_i && !first_after_gap;
  assign timed_out       = state_q != Idle && timer_q == TimeoutWidth'(TimeoutWords - 1);

  // the slicer being judged
  assign code    = code_q[slicer_q];
  assign high    = high_q[slicer_q];
  assign down    = down_q[slicer_q];
  assign failing = failed_q[slicer_q];
  assign judged  = state_q == Judge && !done_q[slicer_q];

  // Centre between the first failing codes above and below. A tie between two codes goes to
  // the even one, so that ties carry no bias on average. An end code that passes stands for a
  // failing code just beyond it (64 above, -1 below), because at the typical corner the eye of a
  // slicer with a large offset reaches past an end of the ladder.
  assign low    = failing ? {1'b0, code} : 7'h7f;
  assign sum    = high + low;
  assign centre = sum[6:1] + {5'd0, sum[0] & sum[1]};

  // judge one code after its dwell
  always_comb begin
    code_next = code;
    high_next = high;
    down_next = down;
    finish    = 1'b0;
    give_up   = 1'b0;

    // walk up from the middle code until a code fails
    if (!down) begin
      if (failing && code == MiddleCode) begin
        give_up = 1'b1;
      end else if (failing) begin
        high_next = {1'b0, code};
        down_next = 1'b1;
        code_next = MiddleCode - 6'd1;
      end else if (code == TopCode) begin
        high_next = 7'd64;
        down_next = 1'b1;
        code_next = MiddleCode - 6'd1;
      end else begin
        code_next = code + 6'd1;
      end
    end else begin
      // then down from below the middle code, and centre
      if (failing || (code == '0 && high != 7'd64)) begin
        code_next = centre;
        finish    = 1'b1;
      end else if (code == '0) begin
        // no code of the ladder fails, so there is no edge to centre on
        give_up = 1'b1;
      end else begin
        code_next = code - 6'd1;
      end
    end
  end

  // shared settle, dwell and time-out counters
  always_comb begin
    state_d  = state_q;
    settle_d = settle_q;
    dwell_d  = dwell_q;
    timer_d  = timer_q;
    slicer_d = slicer_q;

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

      // count errors over the dwell words
      Dwell: begin
        if (counted) begin
          dwell_d = dwell_q - DwellWidth'(1);
          if (dwell_q == DwellWidth'(1)) begin
            slicer_d = '0;
            state_d  = Judge;
          end
        end
      end

      // then judge every code, one slicer a cycle
      Judge: begin
        if (slicer_q == LastSlicer) begin
          slicer_d = '0;
          settle_d = SettleWidth'(SettleWords);
          state_d  = Settle;
        end else begin
          slicer_d = slicer_q + IndexWidth'(1);
        end
      end

      default: state_d = Idle;
    endcase

    // count cycles of the whole search against the time-out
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
      slicer_d = '0;
    end
  end

  // per-slicer codes and flags
  always_comb begin
    code_d   = code_q;
    high_d   = high_q;
    down_d   = down_q;
    failed_d = failed_q;
    done_d   = done_q;
    error_d  = error_q;

    // collect errors over the dwell, the last word included
    if (state_q == Dwell && counted) begin
      for (int s = 0; s < Slicers; s++) begin
        if (error_count_i[s] != '0) begin
          failed_d[s] = 1'b1;
        end
      end
    end

    if (judged) begin
      code_d[slicer_q]   = code_next;
      high_d[slicer_q]   = high_next;
      down_d[slicer_q]   = down_next;
      failed_d[slicer_q] = 1'b0;
      done_d[slicer_q]   = finish;
      error_d[slicer_q]  = give_up;
    end

    for (int s = 0; s < Slicers; s++) begin
      if (timed_out && !done_q[s]) begin
        error_d[s] = 1'b1;
      end

      // give up with the middle code on any failure
      if (error_d[s] && !done_q[s]) begin
        code_d[s] = MiddleCode;
        done_d[s] = 1'b1;
      end
    end

    // restart on every start
    if (start_edge) begin
      code_d   = {Slicers{MiddleCode}};
      high_d   = {Slicers{1'b0, MiddleCode}};
      down_d   = '0;
      failed_d = '0;
      done_d   = '0;
      error_d  = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= Idle;
      settle_q <= '0;
      dwell_q  <= '0;
      timer_q  <= '0;
      slicer_q <= '0;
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
      slicer_q <= slicer_d;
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
