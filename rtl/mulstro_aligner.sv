// Per-bit bang-bang aligner

// Runs on the bit's strobe/4. Every control input comes from clk125 registers that change only
// while the read gate is closed and this clock is stopped, and the sequencer reads the outputs
// only after the burst has ended, so no synchroniser sits on either side. load_ni and burst_ni
// are asynchronous clears from clk125 flops, released while the clock is stopped.
module mulstro_aligner (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       load_ni,
  input  logic       burst_ni,
  input  logic       run_i,
  input  logic       retrain_i,
  input  logic       falling_i,
  input  logic       swap_i,
  input  logic [7:0] preset_i,
  input  logic [3:0] rx_even_i,
  input  logic [3:0] rx_odd_i,
  output logic [7:0] code_o,
  output logic       falling_o,
  output logic       done_o,
  output logic [8:0] mean_half_o,
  output logic [8:0] retrain_half_o,
  output logic       end_hit_o,
  output logic [2:0] edges_o
);

  localparam logic [7:0] CodeMax = 8'd255;

  typedef enum logic [1:0] {
    VoteNone,
    VoteUp,
    VoteDown,
    VoteTie
  } vote_e;

  logic       active_q, flip_q, have_reversal_q, last_up_q, last_valid_q, skip_q, done_q, end_hit_q;
  logic       second_q, changed_q, unanimous_q;
  logic [7:0] code_q, capture_q, previous_q, capture_code_q, previous_code_q;
  logic [8:0] judged_q, estimate_q;
  vote_e      vote_q;
  logic [2:0] edges_q;
  logic [4:0] votes_q;
  logic [11:0] sum_q;

  logic       falling, up, down, at_end, vote_now, apply, load_n, burst_n;
  logic [3:0] ones_even, ones_odd, early_even, early_odd;
  logic [4:0] early;
  logic [7:0] code_next;
  logic [8:0] judged;
  logic [9:0] judged_sum;
  vote_e      vote;

  assign falling = falling_i ^ flip_q;
  assign load_n  = rst_ni && load_ni;
  assign burst_n = rst_ni && burst_ni;

  // count the strobe/4 edges of this burst
  always_ff @(posedge clk_i or negedge burst_n) begin
    if (!burst_n) begin
      edges_q <= '0;
    end else if (edges_q != 3'd7) begin
      edges_q <= edges_q + 3'd1;
    end
  end

  // capture the eight deser4 outputs, two captures a vote word
  // The first capture of a burst still holds bits of the previous burst, so it is skipped.
  // The samples of a capture were taken at the code held before that edge's step.
  always_ff @(posedge clk_i or negedge burst_n) begin
    if (!burst_n) begin
      capture_q       <= '0;
      previous_q      <= '0;
      capture_code_q  <= '0;
      previous_code_q <= '0;
      second_q        <= 1'b1;
    end else if (edges_q != 3'd0) begin
      previous_q      <= capture_q;
      capture_q       <= {rx_odd_i, rx_even_i};
      previous_code_q <= capture_code_q;
      capture_code_q  <= code_q;
      second_q        <= ~second_q;
    end
  end

  // count early samples on the current kind of edge
  assign ones_even = 4'($countones({previous_q[3:0], capture_q[3:0]}));
  assign ones_odd  = 4'($countones({previous_q[7:4], capture_q[7:4]}));

  always_comb begin
    early_even = falling ? ones_even : 4'd8 - ones_even;
    early_odd  = falling ? 4'd8 - ones_odd : ones_odd;
    early      = 5'(early_even) + 5'(early_odd);
  end

  // majority vote, ties to the even slicer on rising data edges and the odd one on falling
  // swap_i hands each tie to the other slicer, for the second lock on a final edge.
  always_comb begin
    up   = 1'b0;
    down = 1'b0;
    if (early > 5'd8) begin
      up = 1'b1;
    end else if (early < 5'd8) begin
      down = 1'b1;
    end else if (falling == swap_i) begin
      up   = early_even > 4'd4;
      down = early_even < 4'd4;
    end else begin
      up   = early_odd > 4'd4;
      down = early_odd < 4'd4;
    end
  end

  assign vote_now  = active_q && run_i && second_q && !done_q && edges_q > 3'd2;
  assign apply     = vote_now && !skip_q;
  assign at_end    = (up && code_q == CodeMax) || (down && code_q == 8'd0);
  assign code_next = up ? code_q + 8'd1 : (down ? code_q - 8'd1 : code_q);

  // judge a vote at the mean code of its word, in half codes
  assign judged     = 9'(previous_code_q) + 9'(capture_code_q);
  assign judged_sum = 10'(judged_q) + 10'(judged);

  always_comb begin
    if (up) begin
      vote = VoteUp;
    end else if (down) begin
      vote = VoteDown;
    end else begin
      vote = VoteTie;
    end
  end

  // step the code, change the edge kind at an end stop
  always_ff @(posedge clk_i or negedge load_n) begin
    if (!load_n) begin
      active_q        <= 1'b0;
      code_q          <= '0;
      flip_q          <= 1'b0;
      have_reversal_q <= 1'b0;
      last_up_q       <= 1'b0;
      last_valid_q    <= 1'b0;
      skip_q          <= 1'b0;
      votes_q         <= '0;
      sum_q           <= '0;
      done_q          <= 1'b0;
      end_hit_q       <= 1'b0;
      vote_q          <= VoteNone;
      judged_q        <= '0;
      estimate_q      <= '0;
      changed_q       <= 1'b0;
      unanimous_q     <= 1'b0;
    end else if (!active_q) begin
      if (run_i) begin
        active_q <= 1'b1;
        code_q   <= preset_i;
      end
    end else if (vote_now && skip_q) begin
      skip_q <= 1'b0;
    end else if (apply) begin
      if (at_end && retrain_i) begin
        end_hit_q <= 1'b1;
      end else if (at_end) begin
        // the other kind of edge locks within one UI inside the line
        flip_q          <= ~flip_q;
        have_reversal_q <= 1'b0;
        last_valid_q    <= 1'b0;
        skip_q          <= 1'b0;
        votes_q         <= '0;
        sum_q           <= '0;
      end else begin
        code_q <= code_next;

        // keep the judged codes on either side of the latest change of vote
        if (vote_q != VoteNone && vote != vote_q) begin
          estimate_q <= judged_sum[9:1] + 9'(judged_sum[0] & judged_sum[1]);
          changed_q  <= 1'b1;
        end
        vote_q      <= vote;
        judged_q    <= judged;
        unanimous_q <= early == 5'd0 || early == 5'd16;

        if (code_next == CodeMax || code_next == 8'd0) begin
          end_hit_q <= 1'b1;
        end
        if (up || down) begin
          last_up_q    <= up;
          last_valid_q <= 1'b1;
        end
        if (have_reversal_q || (last_valid_q && (up || down) && up != last_up_q)) begin
          have_reversal_q <= 1'b1;
          skip_q          <= 1'b1;
          if (!retrain_i) begin
            votes_q <= votes_q + 5'd1;
            sum_q   <= sum_q + 12'(code_next);
            if (votes_q == 5'd15) begin
              done_q <= 1'b1;
            end
          end
        end
      end
    end
  end

  assign code_o      = active_q ? code_q : preset_i;
  assign falling_o   = falling;
  assign done_o      = done_q;
  assign mean_half_o = 9'((sum_q + 12'd4) >> 3);
  assign end_hit_o   = end_hit_q;

  // Result of a retrain. A word sampled partly before a step is judged at its mean code, so
  // after a change of vote the edge lies between the two judged codes around it. A retrain
  // whose votes all agree keeps one code beyond its last judged code, because its last step
  // was never judged, or one and a half codes where that last vote was unanimous and so lay
  // well clear of the edge.
  always_comb begin
    logic [8:0] beyond;
    beyond = unanimous_q ? 9'd3 : 9'd2;
    unique case (vote_q)
      VoteUp:   retrain_half_o = changed_q ? estimate_q :
                                 (judged_q > 9'd510 - beyond ? 9'd510 : judged_q + beyond);
      VoteDown: retrain_half_o = changed_q ? estimate_q : (judged_q < beyond ? 9'd0 : judged_q - beyond);
      VoteTie:  retrain_half_o = changed_q ? estimate_q : judged_q;
      default:  retrain_half_o = {code_q, 1'b0};
    endcase
  end
  assign edges_o     = edges_q;

endmodule
