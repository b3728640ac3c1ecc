// Reference tap search

// DwellWords covers one PRBS7 period of one slicer's bits (127) and the word that is lost after
// each gap between read bursts.
module vref_search #(
  parameter int         DwellWords   = 17,
  parameter int         SettleWords  = 16,
  parameter int         TimeoutWords = 4096,
  parameter int         CountWidth   = 4,
  parameter logic [5:0] MiddleCode   = 6'd32
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  start_i,
  input  logic [CountWidth-1:0] error_count_i,
  input  logic                  word_valid_i,
  output logic [5:0]            code_o,
  output logic                  done_o,
  output logic                  error_o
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
  logic [5:0] code_q, code_d;
  logic [6:0] high_q, high_d;
  logic down_q, down_d;
  logic failed_q, failed_d;
  logic done_q, done_d;
  logic error_q, error_d;
  logic start_q, valid_q;
  logic [SettleWidth-1:0] settle_q, settle_d;
  logic [DwellWidth-1:0] dwell_q, dwell_d;
  logic [TimeoutWidth-1:0] timer_q, timer_d;

  logic start_edge, first_after_gap, failing, last_word;
  logic [6:0] low, sum;
  logic [5:0] centre;

  // start on a rising edge only, so a held start runs once
  assign start_edge = start_i && !start_q;

  // The checker predicts each bit from the bits before it, so the first word after a gap in
  // word_valid_i is checked against stale history. That word is never counted.
  assign first_after_gap = word_valid_i && !valid_q;

  // errors in this dwell, the present word included
  assign failing   = failed_q || (error_count_i != '0);
  assign last_word = dwell_q == DwellWidth'(1);

  // Centre between the first failing codes above and below. A tie between two codes goes to
  // the even one, so that ties carry no bias on average. An end code that passes stands for a
  // failing code just beyond it (64 above, -1 below), because at the typical corner the eye of a
  // slicer with a large offset reaches past an end of the ladder.
  assign low    = failing ? {1'b0, code_q} : 7'h7f;
  assign sum    = high_q + low;
  assign centre = sum[6:1] + {5'd0, sum[0] & sum[1]};

  always_comb begin
    state_d  = state_q;
    code_d   = code_q;
    high_d   = high_q;
    down_d   = down_q;
    failed_d = failed_q;
    done_d   = done_q;
    error_d  = error_q;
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
        end else if (word_valid_i && !first_after_gap) begin
          settle_d = settle_q - SettleWidth'(1);
        end
      end

      // count errors over the dwell words, then judge the code
      Dwell: begin
        if (word_valid_i && !first_after_gap) begin
          failed_d = failing;
          dwell_d  = dwell_q - DwellWidth'(1);
          if (last_word) begin
            settle_d = SettleWidth'(SettleWords);
            failed_d = 1'b0;
            state_d  = Settle;
            // walk up from the middle code until a code fails
            if (!down_q) begin
              if (failing && code_q == MiddleCode) begin
                error_d = 1'b1;
              end else if (failing) begin
                high_d = {1'b0, code_q};
                down_d = 1'b1;
                code_d = MiddleCode - 6'd1;
              end else if (code_q == TopCode) begin
                high_d = 7'd64;
                down_d = 1'b1;
                code_d = MiddleCode - 6'd1;
              end else begin
                code_d = code_q + 6'd1;
              end
            end else begin
              // then down from below the middle code, and centre
              if (failing || (code_q == '0 && high_q != 7'd64)) begin
                code_d  = centre;
                done_d  = 1'b1;
                state_d = Idle;
              end else if (code_q == '0) begin
                // no code of the ladder fails, so there is no edge to centre on
                error_d = 1'b1;
              end else begin
                code_d = code_q - 6'd1;
              end
            end
          end
        end
      end

      default: state_d = Idle;
    endcase

    // count words of the whole search against the time-out
    if (state_q != Idle) begin
      timer_d = timer_q + TimeoutWidth'(1);
      if (timer_q == TimeoutWidth'(TimeoutWords - 1)) begin
        error_d = 1'b1;
      end
    end

    // give up with the middle code on any failure
    if (error_d && state_q != Idle) begin
      code_d  = MiddleCode;
      done_d  = 1'b1;
      state_d = Idle;
    end

    // restart on every start
    if (start_edge) begin
      state_d  = Settle;
      code_d   = MiddleCode;
      high_d   = {1'b0, MiddleCode};
      down_d   = 1'b0;
      failed_d = 1'b0;
      done_d   = 1'b0;
      error_d  = 1'b0;
      settle_d = SettleWidth'(SettleWords);
      dwell_d  = '0;
      timer_d  = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= Idle;
      code_q   <= MiddleCode;
      high_q   <= {1'b0, MiddleCode};
      down_q   <= 1'b0;
      failed_q <= 1'b0;
      done_q   <= 1'b0;
      error_q  <= 1'b0;
      settle_q <= '0;
      dwell_q  <= '0;
      timer_q  <= '0;
      start_q  <= 1'b0;
      valid_q  <= 1'b0;
    end else begin
      state_q  <= state_d;
      code_q   <= code_d;
      high_q   <= high_d;
      down_q   <= down_d;
      failed_q <= failed_d;
      done_q   <= done_d;
      error_q  <= error_d;
      settle_q <= settle_d;
      dwell_q  <= dwell_d;
      timer_q  <= timer_d;
      start_q  <= start_i;
      valid_q  <= word_valid_i;
    end
  end

  assign code_o  = code_q;
  assign done_o  = done_q;
  assign error_o = error_q;

endmodule
