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

  localparam logic [7:0] CodeMax   = 8'd255;
  localparam logic [9:0] BelowFour = 10'b11111_00000;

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

  // lock state, registered one edge after the vote that changes it
  typedef struct packed {
    logic        have_reversal;
    logic        last_up;
    logic        last_valid;
    logic [4:0]  votes;
    logic        end_hit;
    logic        pending;
    logic [7:0]  pending_code;
    logic [11:0] sum;
    logic        judged_valid;
    vote_e       judged_vote;
    logic [7:0]  judged_code;
  } lock_t;

  // what one rising edge decided, for the lock state on the next edge
  typedef struct packed {
    logic       active;
    logic       retrain;
    logic       voted;
    logic       up;
    logic       down;
    logic [7:0] code;
  } decision_t;

  // capture and count, per burst
  logic [3:0] edges_q, fall_tag_q;
  logic [9:0] total_below_q, even_below_q, odd_below_q, total_below, even_below, odd_below;
  logic [3:0] first_q, fall_q;
  logic [1:0] rise_q;
  logic [2:0] falls_q;
  logic       pair_second_q, stepped_q, drop_q, drop_next, falling_q;

  // loop
  logic       active_q, flip_q, skip_q, done_q;
  logic [7:0] code_q;

  // lock
  lock_t      lock_q, lock;
  decision_t  decision_q, decision;
  history_t   history_q, history_next, history_final;

  logic       falling, up, down, word_ready, pair_first, vote_now, skip_word, step, flip, at_end, counted;
  logic       last_word, load_n, burst_n;
  logic [3:0] first_even, first_odd, known_even, known_odd;
  logic [17:0] up_table, down_table, step_up_table, step_down_table;
  logic [7:0] code_hold, code_up, code_down, code_next;
  vote_e      vote;

  assign falling = falling_i ^ flip_q;
  assign load_n  = rst_ni && load_ni;
  assign burst_n = rst_ni && burst_ni;

  // Take o0, e0, o1 and e1 on the rising strobe/4 edge and o2, e2, o3 and e3 on the falling one.
  // The lane's deser4 changes them 1.2, 1.7, 2.2 and 2.7 ns and then 3.2, 3.7, 4.2 and 4.7 ns after
  // strobe/4 rises, so each edge lies at least 1.16 ns from the change of every output it takes.
  // Take o0 and e0 as early samples for both edge kinds, masked for the first word after a step,
  // to keep that mask out of the votes ahead.
  always_ff @(posedge clk_i or negedge burst_n) begin
    if (!burst_n) begin
      edges_q   <= '0;
      rise_q    <= '0;
      first_q   <= '0;
      falling_q <= 1'b0;
    end else begin
      rise_q    <= {rx_even_i[1], rx_odd_i[1]};
      first_q   <= {rx_even_i[0] && !drop_next, !rx_odd_i[0] && !drop_next,
                    !rx_even_i[0] && !drop_next, rx_odd_i[0] && !drop_next};
      falling_q <= falling;
      if (edges_q != 4'd15) begin
        edges_q <= edges_q + 4'd1;
      end
    end
  end

  always_ff @(negedge clk_i or negedge burst_n) begin
    if (!burst_n) begin
      fall_q     <= '0;
      falls_q    <= '0;
      fall_tag_q <= '0;
    end else begin
      fall_q     <= {rx_even_i[3], rx_odd_i[3], rx_even_i[2], rx_odd_i[2]};
      fall_tag_q <= edges_q;
      if (falls_q != 3'd7) begin
        falls_q <= falls_q + 3'd1;
      end
    end
  end

  // one-hot count of two bits
  function automatic logic [2:0] count_two(logic first, logic second);
    return {first && second, first ^ second, !first && !second};
  endfunction

  // count early samples of the first half
  // On a rising data edge an even sample of 0 and an odd sample of 1 still show the previous bit.
  // The first word after a step drops o0 and e0, which were decided before the step arrived.
  assign drop_next = word_ready && retrain_i ? stepped_q : drop_q;

  always_comb begin
    first_even = 4'(falling ? first_q[3] : first_q[1]) + 4'(rise_q[1] == falling);
    first_odd  = 4'(falling ? first_q[2] : first_q[0]) + 4'(rise_q[0] != falling);
  end

  // Set the thresholds of the word whose first half a ready edge takes, as thermometers with bit j
  // set where the threshold lies below j. Its early count is compared with the samples of a word,
  // or of a pair less the early count of the pair's first word, and each slicer's tie count in
  // halves the same way. The pair's second half shifts thermometers that its first half sets up,
  // to keep the adders out of the half period.
  always_comb begin
    int   samples, base_total, base_even, base_odd;
    logic [2:0] late_even, late_odd;
    logic [4:0] late;

    samples    = drop_next ? 3 : 4;
    base_total = samples;
    base_even  = samples;
    base_odd   = samples;
    if (pair_first) begin
      samples    = samples + 4;
      base_total = samples - int'(first_even) - int'(first_odd);
      base_even  = samples - 2 * int'(first_even);
      base_odd   = samples - 2 * int'(first_odd);
    end

    late_even = count_two(fall_q[1] == falling, fall_q[3] == falling);
    late_odd  = count_two(fall_q[0] != falling, fall_q[2] != falling);
    late      = '0;
    for (int even = 0; even < 3; even++) begin
      for (int odd = 0; odd < 3; odd++) begin
        late[even + odd] = late[even + odd] || (late_even[even] && late_odd[odd]);
      end
    end
    if (!pair_first) begin
      late      = 5'b00001;
      late_even = 3'b001;
      late_odd  = 3'b001;
    end

    total_below = '0;
    even_below  = '0;
    odd_below   = '0;
    for (int j = 0; j < 10; j++) begin
      for (int count = 0; count < 5; count++) begin
        total_below[j] = total_below[j] || (late[count] && base_total < j + count);
      end
      for (int count = 0; count < 3; count++) begin
        even_below[j] = even_below[j] || (late_even[count] && base_even < j + 2 * count);
        odd_below[j]  = odd_below[j] || (late_odd[count] && base_odd < j + 2 * count);
      end
    end
  end

  always_ff @(posedge clk_i or negedge burst_n) begin
    if (!burst_n) begin
      total_below_q <= BelowFour;
      even_below_q  <= BelowFour;
      odd_below_q   <= BelowFour;
    end else if (word_ready) begin
      total_below_q <= total_below;
      even_below_q  <= even_below;
      odd_below_q   <= odd_below;
    end
  end

  // Vote ahead for both edge kinds and every raw count of the second half, so the second half
  // reaches the code register through a select only.
  // A tie goes to the even slicer on rising data edges and to the odd one on falling, and swap_i
  // hands it to the other slicer, for the second lock on a final edge.
  always_comb begin
    for (int kind = 0; kind < 2; kind++) begin
      known_even = 4'(first_q[2 * kind + 1]) + 4'(rise_q[1] == kind[0]);
      known_odd  = 4'(first_q[2 * kind]) + 4'(rise_q[0] != kind[0]);
      for (int even = 0; even < 3; even++) begin
        for (int odd = 0; odd < 3; odd++) begin
          int   late_even, late_odd, early, tied;
          logic tie_up, tie_down, above, under;

          late_even = kind == 1 ? even : 2 - even;
          late_odd  = kind == 1 ? 2 - odd : odd;
          early     = int'(known_even) + int'(known_odd) + late_even + late_odd;
          if (kind[0] == swap_i) begin
            tied     = 2 * (int'(known_even) + late_even);
            tie_up   = even_below_q[tied];
            tie_down = !even_below_q[tied + 1];
          end else begin
            tied     = 2 * (int'(known_odd) + late_odd);
            tie_up   = odd_below_q[tied];
            tie_down = !odd_below_q[tied + 1];
          end
          above = total_below_q[early];
          under = !total_below_q[early + 1];
          up_table[9 * kind + 3 * even + odd]   = above || (!under && tie_up);
          down_table[9 * kind + 3 * even + odd] = under || (!above && tie_down);
        end
      end
    end
  end

  // At rising edge k the word whose o0 followed edge k-2 is complete. A lock votes on two words,
  // a retrain on one, and a retrain skips the word after a step, which was taken at the old code.
  assign word_ready = active_q && run_i && edges_q >= 4'd2;
  assign pair_first = !retrain_i && !pair_second_q;
  assign skip_word  = retrain_i ? stepped_q : skip_q;
  assign vote_now   = word_ready && !pair_first && !skip_word && !done_q;

  // load the preset on the first edge, and step only where the vote leaves the line
  assign code_hold       = !active_q && run_i ? preset_i : code_q;
  assign code_up         = code_q + 8'd1;
  assign code_down       = code_q - 8'd1;
  assign step_up_table   = vote_now && code_q != CodeMax ? up_table : '0;
  assign step_down_table = vote_now && code_q != 8'd0 ? down_table : '0;

  // A vote at an end stop changes the edge kind instead of the code.
  // Keep the step select a netlist of its own. Flattened, synthesis folds the code's incrementer in
  // behind the select, and the second half then passes through the carry chain.
  (* keep_hierarchy *)
  mulstro_aligner_step u_step (
    .falling_i    (falling_q),
    .late_i       (fall_q),
    .up_table_i        (up_table),
    .down_table_i      (down_table),
    .step_up_table_i   (step_up_table),
    .step_down_table_i (step_down_table),
    .end_up_i     (vote_now && !retrain_i && code_q == CodeMax),
    .end_down_i   (vote_now && !retrain_i && code_q == 8'd0),
    .code_i       (code_hold),
    .code_up_i    (code_up),
    .code_down_i  (code_down),
    .up_o         (up),
    .down_o       (down),
    .step_o       (step),
    .end_o        (flip),
    .code_o       (code_next)
  );

  always_comb begin
    if (up) begin
      vote = VoteUp;
    end else if (down) begin
      vote = VoteDown;
    end else begin
      vote = VoteTie;
    end
  end

  // pair the words of a lock
  always_ff @(posedge clk_i or negedge burst_n) begin
    if (!burst_n) begin
      pair_second_q <= 1'b0;
      stepped_q     <= 1'b0;
      drop_q        <= 1'b0;
    end else if (word_ready) begin
      if (pair_first) begin
        pair_second_q <= 1'b1;
      end else begin
        pair_second_q <= 1'b0;
      end

      // mark the word after a step and the first pair of the one after it
      if (retrain_i && stepped_q) begin
        stepped_q <= 1'b0;
        drop_q    <= 1'b1;
      end else if (retrain_i) begin
        drop_q    <= 1'b0;
        stepped_q <= step;
      end
    end
  end

  // A counted vote is a reversal or any vote after one, in a lock.
  assign at_end  = (up && code_q == CodeMax) || (down && code_q == 8'd0);
  assign counted = vote_now && !retrain_i && !at_end &&
                   (lock.have_reversal || (lock.last_valid && (up || down) && up != lock.last_up));

  // step the code, change the edge kind at an end stop
  always_ff @(posedge clk_i or negedge load_n) begin
    if (!load_n) begin
      active_q <= 1'b0;
      code_q   <= '0;
      flip_q   <= 1'b0;
      skip_q   <= 1'b0;
      done_q   <= 1'b0;
    end else begin
      code_q <= code_next;
      if (!active_q) begin
        active_q <= run_i;
      end else begin
        if (word_ready && !pair_first && !retrain_i && skip_q) begin
          skip_q <= 1'b0;
        end
        if (counted) begin
          skip_q <= 1'b1;
          if (lock.votes == 5'd15) begin
            done_q <= 1'b1;
          end
        end
        if (flip) begin
          // the other kind of edge locks within one UI inside the line
          flip_q <= ~flip_q;
          skip_q <= 1'b0;
        end
      end
    end
  end

  // Keep the lock's bookkeeping out of the half period from the second half to the code. Its
  // registers take each edge's decision one edge later, and every reader uses the state with
  // that decision applied, which is the state the edge itself would have left.
  function automatic lock_t apply(lock_t state, decision_t edge_decision, logic [7:0] code);
    lock_t next;
    logic  end_stop, reversal;
    next = state;
    if (!edge_decision.active) begin
      return next;
    end
    end_stop = (edge_decision.up && edge_decision.code == CodeMax) ||
               (edge_decision.down && edge_decision.code == 8'd0);
    reversal = !edge_decision.retrain && (state.have_reversal || (state.last_valid &&
               (edge_decision.up || edge_decision.down) && edge_decision.up != state.last_up));

    // Add each counted code to the lock's sum one edge after its vote, to keep the 12-bit adder
    // out of the loop. A lock's last vote therefore needs one more rising edge before its burst
    // ends.
    next.pending      = 1'b0;
    next.judged_valid = 1'b0;
    if (state.pending) begin
      next.sum = state.sum + 12'(state.pending_code);
    end

    if (edge_decision.voted) begin
      if (end_stop && edge_decision.retrain) begin
        next.end_hit = 1'b1;
      end else if (end_stop) begin
        next.have_reversal = 1'b0;
        next.last_valid    = 1'b0;
        next.votes         = '0;
        next.sum           = '0;
      end else begin
        next.judged_valid = edge_decision.retrain;
        next.judged_vote  = VoteTie;
        if (edge_decision.up) begin
          next.judged_vote = VoteUp;
        end else if (edge_decision.down) begin
          next.judged_vote = VoteDown;
        end
        next.judged_code  = edge_decision.code;
        if (code == CodeMax || code == 8'd0) begin
          next.end_hit = 1'b1;
        end
        if (edge_decision.up || edge_decision.down) begin
          next.last_up    = edge_decision.up;
          next.last_valid = 1'b1;
        end
        if (reversal) begin
          next.have_reversal = 1'b1;
          next.votes         = state.votes + 5'd1;
          next.pending       = 1'b1;
          next.pending_code  = code;
        end
      end
    end
    return next;
  endfunction

  assign lock = apply(lock_q, decision_q, code_q);

  always_comb begin
    decision.active  = active_q;
    decision.retrain = retrain_i;
    decision.voted   = vote_now;
    decision.up      = up;
    decision.down    = down;
    decision.code    = code_q;
  end

  always_ff @(posedge clk_i or negedge load_n) begin
    if (!load_n) begin
      lock_q     <= '0;
      decision_q <= '0;
    end else begin
      lock_q     <= lock;
      decision_q <= decision;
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
    history_next = lock.judged_valid ? fold(history_q, lock.judged_vote, lock.judged_code) : history_q;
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
                     !lock.end_hit;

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
  assign done_o      = done_q && !lock.pending;
  assign mean_half_o = 9'((lock.sum + 12'd4) >> 3);
  assign end_hit_o   = lock.end_hit;
  assign edges_o     = falls_q;

endmodule
