// Per-bit bang-bang aligner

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
  output logic       agreed_o,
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

  // judged votes of a retrain, folded one at a time
  typedef struct packed {
    logic       valid;
    vote_e      vote;
    logic [7:0] code;
    logic       changed;
    logic [8:0] estimate;
  } history_t;

  // capture and count, per burst
  logic [3:0] edges_q, fall_tag_q, part_even_q, part_odd_q, size_q, pair_even_q, pair_odd_q;
  logic [3:0] rise_q, fall_q;
  logic [2:0] falls_q;
  logic       pair_second_q, stepped_q, drop_q;

  // loop and lock
  logic       active_q, flip_q, have_reversal_q, last_up_q, last_valid_q, skip_q, done_q, end_hit_q;
  logic [7:0] code_q;
  logic [4:0] votes_q;
  logic       pending_q;
  logic [7:0] pending_code_q;
  logic [11:0] sum_q;

  // retrain result, one edge behind the vote
  logic       judged_valid_q;
  vote_e      judged_vote_q;
  logic [7:0] judged_code_q;
  history_t   history_q, history_next, history_final;

  logic       falling, up, down, at_end, word_ready, pair_first, vote_now, skip_word, counted;
  logic       last_word, load_n, burst_n;
  logic [3:0] first_even, first_odd, early_even, early_odd;
  logic [4:0] early;
  logic [7:0] code_next;
  vote_e      vote;

  assign falling = falling_i ^ flip_q;
  assign load_n  = rst_ni && load_ni;
  assign burst_n = rst_ni && burst_ni;

  // Take o0, e0, o1 and e1 on the rising strobe/4 edge and o2, e2, o3 and e3 on the falling one.
  // The lane's deser4 changes them 1.2, 1.7, 2.2 and 2.7 ns and then 3.2, 3.7, 4.2 and 4.7 ns after
  // strobe/4 rises, so each edge lies at least 1.16 ns from the change of every output it takes.
  always_ff @(posedge clk_i or negedge burst_n) begin
    if (!burst_n) begin
      edges_q <= '0;
      rise_q  <= '0;
    end else begin
      rise_q <= {rx_even_i[1], rx_odd_i[1], rx_even_i[0], rx_odd_i[0]};
      if (edges_q != 4'd15) begin
        edges_q <= edges_q + 4'd1;
      end
    end
  end

  // count early samples of the first half on the falling edge
  // On a rising data edge an even sample of 0 and an odd sample of 1 still show the previous bit.
  // The first word after a step drops o0 and e0, which were decided before the step arrived.
  always_comb begin
    first_even = 4'(rise_q[1] == falling && !drop_q) + 4'(rise_q[3] == falling);
    first_odd  = 4'(rise_q[0] != falling && !drop_q) + 4'(rise_q[2] != falling);
  end

  always_ff @(negedge clk_i or negedge burst_n) begin
    if (!burst_n) begin
      fall_q      <= '0;
      part_even_q <= '0;
      part_odd_q  <= '0;
      size_q      <= '0;
      falls_q     <= '0;
      fall_tag_q  <= '0;
    end else begin
      fall_q      <= {rx_even_i[3], rx_odd_i[3], rx_even_i[2], rx_odd_i[2]};
      part_even_q <= first_even + (pair_second_q ? pair_even_q : 4'd0);
      part_odd_q  <= first_odd + (pair_second_q ? pair_odd_q : 4'd0);
      size_q      <= (drop_q ? 4'd3 : 4'd4) + (pair_second_q ? 4'd4 : 4'd0);
      fall_tag_q  <= edges_q;
      if (falls_q != 3'd7) begin
        falls_q <= falls_q + 3'd1;
      end
    end
  end

  // complete the word's count with the second half
  always_comb begin
    early_even = part_even_q + 4'(fall_q[1] == falling) + 4'(fall_q[3] == falling);
    early_odd  = part_odd_q + 4'(fall_q[0] != falling) + 4'(fall_q[2] != falling);
    early      = 5'(early_even) + 5'(early_odd);
  end

  // majority vote, ties to the even slicer on rising data edges and the odd one on falling
  // swap_i hands each tie to the other slicer, for the second lock on a final edge.
  always_comb begin
    up   = 1'b0;
    down = 1'b0;
    if (early > 5'(size_q)) begin
      up = 1'b1;
    end else if (early < 5'(size_q)) begin
      down = 1'b1;
    end else if (falling == swap_i) begin
      up   = {early_even, 1'b0} > 5'(size_q);
      down = {early_even, 1'b0} < 5'(size_q);
    end else begin
      up   = {early_odd, 1'b0} > 5'(size_q);
      down = {early_odd, 1'b0} < 5'(size_q);
    end

    if (up) begin
      vote = VoteUp;
    end else if (down) begin
      vote = VoteDown;
    end else begin
      vote = VoteTie;
    end
  end

  // At rising edge k the word whose o0 followed edge k-2 is complete. A lock votes on two words,
  // a retrain on one, and a retrain skips the word after a step, which was taken at the old code.
  assign word_ready = active_q && run_i && edges_q >= 4'd2;
  assign pair_first = !retrain_i && !pair_second_q;
  assign skip_word  = retrain_i ? stepped_q : skip_q;
  assign vote_now   = word_ready && !pair_first && !skip_word && !done_q;
  assign at_end     = (up && code_q == CodeMax) || (down && code_q == 8'd0);
  assign code_next  = up ? code_q + 8'd1 : (down ? code_q - 8'd1 : code_q);
  assign counted    = !retrain_i && (have_reversal_q || (last_valid_q && (up || down) && up != last_up_q));

  // pair the words of a lock
  always_ff @(posedge clk_i or negedge burst_n) begin
    if (!burst_n) begin
      pair_second_q <= 1'b0;
      pair_even_q   <= '0;
      pair_odd_q    <= '0;
      stepped_q     <= 1'b0;
      drop_q        <= 1'b0;
    end else if (word_ready) begin
      if (pair_first) begin
        pair_second_q <= 1'b1;
        pair_even_q   <= early_even;
        pair_odd_q    <= early_odd;
      end else begin
        pair_second_q <= 1'b0;
      end

      // mark the word after a step and the first pair of the one after it
      if (retrain_i && stepped_q) begin
        stepped_q <= 1'b0;
        drop_q    <= 1'b1;
      end else if (retrain_i) begin
        drop_q    <= 1'b0;
        stepped_q <= vote_now && !at_end && (up || down);
      end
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
      done_q          <= 1'b0;
      end_hit_q       <= 1'b0;
      pending_q       <= 1'b0;
      pending_code_q  <= '0;
      sum_q           <= '0;
      judged_valid_q  <= 1'b0;
      judged_vote_q   <= VoteNone;
      judged_code_q   <= '0;
    end else if (!active_q) begin
      if (run_i) begin
        active_q <= 1'b1;
        code_q   <= preset_i;
      end
    end else begin
      // Add each counted code to the lock's sum one edge after its vote, to keep the 12-bit adder
      // out of the half-cycle path from the falling-edge count to the code. A lock's last vote
      // therefore needs one more rising edge before its burst ends.
      pending_q      <= 1'b0;
      judged_valid_q <= 1'b0;
      if (pending_q) begin
        sum_q <= sum_q + 12'(pending_code_q);
      end
      if (word_ready && !pair_first && !retrain_i && skip_q) begin
        skip_q <= 1'b0;
      end
      if (vote_now) begin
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
          code_q         <= code_next;
          judged_valid_q <= retrain_i;
          judged_vote_q  <= vote;
          judged_code_q  <= code_q;
          if (code_next == CodeMax || code_next == 8'd0) begin
            end_hit_q <= 1'b1;
          end
          if (up || down) begin
            last_up_q    <= up;
            last_valid_q <= 1'b1;
          end
          if (counted) begin
            have_reversal_q <= 1'b1;
            skip_q          <= 1'b1;
            votes_q         <= votes_q + 5'd1;
            pending_q       <= 1'b1;
            pending_code_q  <= code_next;
            if (votes_q == 5'd15) begin
              done_q <= 1'b1;
            end
          end
        end
      end
    end
  end

  // fold a judged vote into the retrain's history
  function automatic history_t fold(history_t history, vote_e judged, logic [7:0] code);
    history_t next;
    next = history;
    if (history.valid && judged != history.vote) begin
      next.changed  = 1'b1;
      next.estimate = 9'(history.code) + 9'(code);
    end
    next.valid = 1'b1;
    next.vote  = judged;
    next.code  = code;
    return next;
  endfunction

  always_comb begin
    history_next = judged_valid_q ? fold(history_q, judged_vote_q, judged_code_q) : history_q;
  end

  always_ff @(posedge clk_i or negedge load_n) begin
    if (!load_n) begin
      history_q <= '0;
    end else begin
      history_q <= history_next;
    end
  end

  // Judge the last word after the burst. It is complete when no rising edge followed its falling
  // edge, and it is judged unless a step left its code. Read only while the strobe is stopped.
  assign last_word = retrain_i && active_q && fall_tag_q == edges_q && edges_q >= 4'd2 && !stepped_q &&
                     !end_hit_q;

  always_comb begin
    history_final = history_next;
    if (last_word) begin
      history_final = fold(history_next, vote, code_q);
    end
  end

  // Result of a retrain in half codes: the midpoint of the judged codes around the last change of
  // vote, or half a step beyond the last judged code where every vote agreed.
  always_comb begin
    retrain_half_o = {code_q, 1'b0};
    if (history_final.changed) begin
      retrain_half_o = history_final.estimate;
    end else if (history_final.valid && history_final.vote == VoteUp) begin
      retrain_half_o = history_final.code == CodeMax ? 9'd510 : {history_final.code, 1'b1};
    end else if (history_final.valid && history_final.vote == VoteDown) begin
      retrain_half_o = history_final.code == 8'd0 ? 9'd0 : {history_final.code, 1'b0} - 9'd1;
    end else if (history_final.valid) begin
      retrain_half_o = {history_final.code, 1'b0};
    end
  end

  assign agreed_o    = history_final.valid && !history_final.changed && history_final.vote != VoteTie;
  assign code_o      = active_q ? code_q : preset_i;
  assign falling_o   = falling;
  assign done_o      = done_q && !pending_q;
  assign mean_half_o = 9'((sum_q + 12'd4) >> 3);
  assign end_hit_o   = end_hit_q;
  assign edges_o     = falls_q;

endmodule
