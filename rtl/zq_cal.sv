// ZQ calibration search

module zq_cal #(
  parameter int         TimeoutCycles = 8192,
  parameter int         SettleCycles  = 6,
  parameter logic [6:0] ResetPuCode   = 7'd64,
  parameter logic [6:0] ResetPdCode   = 7'd64
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       above_i,
  output logic       swap_o,
  output logic [6:0] pu_code_o,
  output logic [6:0] pd_code_o,
  output logic       select_pd_o,
  output logic       done_o,
  output logic       error_o
);

  localparam int SettleWidth  = $clog2(SettleCycles + 1);
  localparam int TimeoutWidth = $clog2(TimeoutCycles + 1);
  localparam logic [6:0] TopCode = 7'd127;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Decide
  } state_e;

  state_e state_q, state_d;
  logic [6:0] code_q, code_d;
  logic [6:0] pu_q, pu_d;
  logic [6:0] pd_q, pd_d;
  logic [6:0] first_low_q, first_low_d;
  logic select_pd_q, select_pd_d;
  logic swap_q, swap_d;
  logic started_q, started_d;
  logic up_q, up_d;
  logic done_q, done_d;
  logic error_q, error_d;
  logic [SettleWidth-1:0] settle_q, settle_d;
  logic [TimeoutWidth-1:0] timer_q, timer_d;

  logic node_above, step_up, start_edge;
  logic start_q;
  logic [6:0] low_code;
  logic [7:0] half_sum;
  logic [6:0] nearest;

  // start on a rising edge only, so a held start runs once
  assign start_edge = start_i && !start_q;

  // decision in node terms: the swap inverts the slicer's output
  assign node_above = above_i ^ swap_q;

  // pull-up code raises the pad, pull-down code lowers the replica node
  assign step_up = select_pd_q ? node_above : !node_above;

  // lower code of the straddling pair once the decision has turned
  assign low_code = up_q ? code_q - 7'd1 : code_q;

  // Each pass places the trip half a code above its lower straddling code, so the two passes
  // average to (first_low + low_code + 1) / 2. A tie between two codes goes to the even one,
  // so that ties carry no bias on average.
  assign half_sum = {1'b0, first_low_q} + {1'b0, low_code} + 8'd1;
  assign nearest  = half_sum[7:1] + {6'd0, half_sum[0] & half_sum[1]};

  always_comb begin
    state_d     = state_q;
    code_d      = code_q;
    pu_d        = pu_q;
    pd_d        = pd_q;
    first_low_d = first_low_q;
    select_pd_d = select_pd_q;
    swap_d      = swap_q;
    started_d   = started_q;
    up_d        = up_q;
    done_d      = done_q;
    error_d     = error_q;
    settle_d    = settle_q;
    timer_d     = timer_q;

    unique case (state_q)
      Idle: begin
        if (start_edge) begin
          state_d     = Settle;
          code_d      = ResetPuCode;
          pu_d        = ResetPuCode;
          pd_d        = ResetPdCode;
          select_pd_d = 1'b0;
          swap_d      = 1'b0;
          started_d   = 1'b0;
          done_d      = 1'b0;
          error_d     = 1'b0;
          settle_d    = SettleWidth'(SettleCycles);
          timer_d     = '0;
        end
      end

      Settle: begin
        timer_d = timer_q + 1'b1;
        if (settle_q == '0) begin
          state_d = Decide;
        end else begin
          settle_d = settle_q - 1'b1;
        end
      end

      Decide: begin
        timer_d  = timer_q + 1'b1;
        settle_d = SettleWidth'(SettleCycles);
        state_d  = Settle;

        if (!started_q || step_up == up_q) begin
          // step on while the decision holds, fail at either end
          started_d = 1'b1;
          up_d      = step_up;
          if (step_up ? code_q == TopCode : code_q == 7'd0) begin
            state_d = Idle;
            done_d  = 1'b1;
            error_d = 1'b1;
          end else begin
            code_d = step_up ? code_q + 7'd1 : code_q - 7'd1;
          end
        end else if (!swap_q) begin
          // turn: repeat the pass with the inputs swapped, from here
          first_low_d = low_code;
          swap_d      = 1'b1;
          started_d   = 1'b0;
        end else if (!select_pd_q) begin
          // both pull-up passes done: hold the result on the copy, search the pull-down
          pu_d        = nearest;
          code_d      = ResetPdCode;
          select_pd_d = 1'b1;
          swap_d      = 1'b0;
          started_d   = 1'b0;
        end else begin
          pd_d        = nearest;
          select_pd_d = 1'b0;
          swap_d      = 1'b0;
          state_d     = Idle;
          done_d      = 1'b1;
        end
      end

      default: state_d = Idle;
    endcase

    // give up after the time-out
    if (state_q != Idle && timer_q == TimeoutWidth'(TimeoutCycles)) begin
      state_d = Idle;
      done_d  = 1'b1;
      error_d = 1'b1;
    end

    // fall back to the reset codes on any error
    if (error_d && !error_q) begin
      pu_d        = ResetPuCode;
      pd_d        = ResetPdCode;
      select_pd_d = 1'b0;
      swap_d      = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q     <= 1'b0;
      state_q     <= Idle;
      code_q      <= ResetPuCode;
      pu_q        <= ResetPuCode;
      pd_q        <= ResetPdCode;
      first_low_q <= '0;
      select_pd_q <= 1'b0;
      swap_q      <= 1'b0;
      started_q   <= 1'b0;
      up_q        <= 1'b0;
      done_q      <= 1'b0;
      error_q     <= 1'b0;
      settle_q    <= '0;
      timer_q     <= '0;
    end else begin
      start_q     <= start_i;
      state_q     <= state_d;
      code_q      <= code_d;
      pu_q        <= pu_d;
      pd_q        <= pd_d;
      first_low_q <= first_low_d;
      select_pd_q <= select_pd_d;
      swap_q      <= swap_d;
      started_q   <= started_d;
      up_q        <= up_d;
      done_q      <= done_d;
      error_q     <= error_d;
      settle_q    <= settle_d;
      timer_q     <= timer_d;
    end
  end

  // the searched replica takes the search code, the other holds its result
  assign pu_code_o   = (state_q != Idle && !select_pd_q) ? code_q : pu_q;
  assign pd_code_o   = (state_q != Idle && select_pd_q) ? code_q : pd_q;
  assign swap_o      = swap_q;
  assign select_pd_o = select_pd_q;
  assign done_o      = done_q;
  assign error_o     = error_q;

endmodule
