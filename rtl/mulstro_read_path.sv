// Read path of one DQ

module mulstro_read_path (
  input  logic        clk250_i,
  input  logic        clk125_i,
  input  logic        rst_ni,
  input  logic        rst250_ni,
  input  logic [3:0]  rx_even_i,
  input  logic [3:0]  rx_odd_i,
  input  logic        count_en_i,
  input  logic        count_clear_i,
  input  logic        pick_i,
  input  logic        slip_clear_i,
  input  logic        slip_train_i,
  input  logic [4:0]  rd_cycle_i,
  input  logic [1:0]  word_delay_i,
  output logic [15:0] word_o,
  output logic [15:0] raw_word_o,
  output logic        found_o,
  output logic [4:0]  latency_o,
  output logic [3:0]  slip_o,
  output logic [7:0]  choice_o,
  output logic [2:0]  bin_o
);

  localparam logic [6:0] Seed = 7'h7f;

  // first two words of PRBS7 from the seed, bit 0 first
  function automatic logic [31:0] seed_words();
    logic [6:0] state;
    logic [31:0] words;
    state = Seed;
    for (int i = 0; i < 32; i++) begin
      words[i] = state[0];
      state    = {state[0] ^ state[1], state[6:1]};
    end
    return words;
  endfunction

  localparam logic [31:0] SeedWords = seed_words();

  logic [7:0] rx, rise_q, fall_q, hold_q, raw, late_q, group, group_q;
  logic [7:0] choice_q, delay_q, late_class;
  logic [3:0] disagree_q [8];
  logic [2:0] bin_q, bin_best;
  logic [15:0] word_q, word_prev_q, slipped;
  logic [15:0] hit_first_q;
  logic [31:0] window;
  logic [15:0] delay_q1, delay_q2, delay_q3;
  logic [3:0] slip_q, slip_found;
  logic [4:0] slip_index;
  logic       found_q, found;
  logic [4:0] latency_q;

  // Place the outputs in time order. The odd deser4 files the decision taken half a strobe period
  // ahead of the even one's in the same slot, so o0, e0, o1 and so on change 0.5 ns apart.
  for (genvar i = 0; i < 4; i++) begin : gen_order
    assign rx[2*i]   = rx_odd_i[i];
    assign rx[2*i+1] = rx_even_i[i];
  end

  // Sample every output on both clk250 edges. A falling sample that differs from the next rising one
  // on PRBS shows a change in the first half of the clk250 cycle, and the eight outputs together
  // place output 0's change in a 0.5 ns bin. Each output is then read on the edge at least 1 ns
  // from its change.
  always_ff @(negedge clk250_i or negedge rst250_ni) begin
    if (!rst250_ni) begin
      fall_q <= '0;
    end else begin
      fall_q <= rx;
    end
  end

  always_ff @(posedge clk250_i or negedge rst250_ni) begin
    if (!rst250_ni) begin
      rise_q <= '0;
      hold_q <= '0;
    end else begin
      rise_q <= rx;
      hold_q <= fall_q;
    end
  end

  // count falling samples that differ from the next rising sample
  for (genvar i = 0; i < 8; i++) begin : gen_count
    always_ff @(posedge clk250_i or negedge rst250_ni) begin
      if (!rst250_ni) begin
        disagree_q[i] <= '0;
      end else if (count_clear_i) begin
        disagree_q[i] <= '0;
      end else if (count_en_i && hold_q[i] != rise_q[i] && disagree_q[i] != 4'd15) begin
        disagree_q[i] <= disagree_q[i] + 4'd1;
      end
    end
    assign late_class[i] = disagree_q[i][3];
  end

  // fit the change of output 0 to a 0.5 ns bin of the clk250 cycle
  always_comb begin
    int best_errors, errors;
    bin_best    = '0;
    best_errors = 9;
    for (int b = 0; b < 8; b++) begin
      errors = 0;
      for (int i = 0; i < 8; i++) begin
        if (late_class[i] != (((b + i) % 8) >= 4)) begin
          errors++;
        end
      end
      if (errors < best_errors) begin
        best_errors = errors;
        bin_best    = 3'(b);
      end
    end
  end

  // choose each output's edge and its realigning delay
  always_ff @(posedge clk125_i or negedge rst_ni) begin
    logic [2:0] slot;
    if (!rst_ni) begin
      bin_q    <= '0;
      choice_q <= 8'hff;
      delay_q  <= '0;
    end else if (pick_i) begin
      bin_q <= bin_best;
      for (int i = 0; i < 8; i++) begin
        slot        = bin_best + 3'(i);
        choice_q[i] <= slot >= 3'd2 && slot <= 3'd5;
        delay_q[i]  <= ((5'(bin_best) + 5'd9) >> 3) != ((5'(bin_best) + 5'(i) + 5'd2) >> 3);
      end
    end
  end

  // realign the eight outputs into one group
  // choice_q and delay_q change only between bursts, while the outputs are still.
  assign raw   = (choice_q & rise_q) | (~choice_q & hold_q);
  assign group = (delay_q & late_q) | (~delay_q & raw);

  always_ff @(posedge clk250_i or negedge rst250_ni) begin
    if (!rst250_ni) begin
      late_q  <= '0;
      group_q <= '0;
    end else begin
      late_q  <= raw;
      group_q <= group;
    end
  end

  // take two groups on each clk125 edge
  // clk125 rises with every second clk250 rising edge, so word_q takes the group that the
  // capture flops hold at that edge and the one before it. The group is an AND-OR of clk250
  // flops, so this is a one-cycle clk250 path like the one into group_q.
  always_ff @(posedge clk125_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q      <= '0;
      word_prev_q <= '0;
    end else begin
      word_q      <= {group, group_q};
      word_prev_q <= word_q;
    end
  end

  // slip the word boundary over the previous and current word
  // The slip runs from 1 to 16 bits, so a word that fills the current word_q is read from it
  // and not one clk125 cycle later from word_prev_q. Slip 16 is held as 0.
  assign window     = {word_q, word_prev_q};
  assign slip_index = {slip_q == 4'd0, slip_q};
  assign slipped    = window[slip_index +: 16];

  // find the slip at which the first two seed words follow each other
  always_comb begin
    found      = 1'b0;
    slip_found = '0;
    for (int s = 16; s >= 1; s--) begin
      if (hit_first_q[s-1] && window[s +: 16] == SeedWords[31:16]) begin
        found      = 1'b1;
        slip_found = 4'(s);
      end
    end
  end

  always_ff @(posedge clk125_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hit_first_q <= '0;
      found_q     <= 1'b0;
      slip_q      <= '0;
      latency_q   <= '0;
    end else if (slip_clear_i) begin
      hit_first_q <= '0;
      found_q     <= 1'b0;
    end else if (!slip_train_i) begin
      hit_first_q <= '0;
    end else begin
      for (int s = 1; s <= 16; s++) begin
        hit_first_q[s-1] <= window[s +: 16] == SeedWords[15:0];
      end
      if (found && !found_q) begin
        found_q   <= 1'b1;
        slip_q    <= slip_found;
        latency_q <= rd_cycle_i - 5'd2;
      end
    end
  end

  // delay each DQ by whole words to line up the byte
  // An undelayed word goes straight to the dfi_rddata register in the top.
  always_ff @(posedge clk125_i or negedge rst_ni) begin
    if (!rst_ni) begin
      delay_q1 <= '0;
      delay_q2 <= '0;
      delay_q3 <= '0;
    end else begin
      delay_q1 <= slipped;
      delay_q2 <= delay_q1;
      delay_q3 <= delay_q2;
    end
  end

  always_comb begin
    unique case (word_delay_i)
      2'd0:    word_o = slipped;
      2'd1:    word_o = delay_q1;
      2'd2:    word_o = delay_q2;
      default: word_o = delay_q3;
    endcase
  end

  assign raw_word_o = word_q;
  assign found_o    = found_q;
  assign latency_o  = latency_q;
  assign slip_o     = slip_q;
  assign choice_o   = choice_q;
  assign bin_o      = bin_q;

endmodule
