// Mulstro slice logic

module mulstro_logic #(
  parameter int NumDq           = 8,
  parameter int ZqTimeoutCycles = 4096,
  parameter int ZqSettleCycles  = 6,
  parameter int VrefDwellWords  = 17,
  parameter int VrefSettleWords = 8,
  parameter int VrefTimeoutWords = 8192
) (
  input  logic                   clk125_i,
  input  logic                   clk250_i,
  input  logic                   rst_ni,

  // DFI-style data
  input  logic [NumDq-1:0][15:0] dfi_wrdata,
  input  logic                   dfi_wrdata_en,
  input  logic                   dfi_rddata_en,
  output logic [NumDq-1:0][15:0] dfi_rddata,
  output logic                   dfi_rddata_valid,

  // slice
  output logic [NumDq-1:0][7:0]  tx_data_o,
  input  logic [NumDq-1:0][3:0]  rx_even_i,
  input  logic [NumDq-1:0][3:0]  rx_odd_i,
  input  logic [NumDq-1:0]       strobe4_i,
  output logic [NumDq-1:0][7:0]  delay_code_o,
  output logic [NumDq-1:0][5:0]  vref_code_a_o,
  output logic [NumDq-1:0][5:0]  vref_code_b_o,
  output logic [6:0]             pu_code_o,
  output logic [6:0]             pd_code_o,
  output logic                   drive_en_o,
  output logic                   odt_en_o,
  output logic [7:0]             gate_pattern_o,
  input  logic                   zq_above_i,
  output logic                   zq_swap_o,
  output logic                   zq_select_pd_o,

  // training reads requested from the controller
  output logic                   train_read_o,
  output logic [1:0]             train_pattern_o,
  output logic [7:0]             train_words_o,

  // registers
  input  logic                   apb_psel_i,
  input  logic                   apb_penable_i,
  input  logic                   apb_pwrite_i,
  input  logic [7:0]             apb_paddr_i,
  input  logic [15:0]            apb_pwdata_i,
  output logic [15:0]            apb_prdata_o,
  output logic                   apb_pready_o,
  output logic                   apb_pslverr_o
);

  localparam logic [5:0] VrefMiddle = 6'd32;

  // resets
  logic rst125_n, rst250_n;

  // commands and status
  logic train, zq_only, deskew, retrain, prbs_tx, prbs_clear, code_write, gate_write;
  logic [$clog2(NumDq)-1:0] code_index;
  logic [7:0] code_value;
  logic [5:0] gate_value, gate_delay;
  logic busy, trained, retrain_edge;
  logic [6:0] flags;
  logic [4:0] step;
  logic [4:0] latency;
  logic [NumDq-1:0] lock_timeout, edge_range, retrain_end;
  logic [NumDq-1:0][9:0] edge_a, edge_b;

  // ZQ
  logic zq_start, zq_above, zq_done, zq_error;

  // reads
  logic read_en, read_window, read_valid, read_inner;
  logic [4:0] read_cycle;
  logic [1:0] pattern;
  logic [NumDq-1:0][15:0] dq_word, raw_word, read_q, prbs_errors_q;
  logic [NumDq-1:0][4:0]  dq_latency, check_errors;
  logic [NumDq-1:0]       check_valid;
  logic [NumDq-1:0][3:0]  slip;
  logic [NumDq-1:0][7:0]  choice;
  logic [NumDq-1:0][2:0]  bin;
  logic [NumDq-1:0][1:0]  word_delay;
  logic [NumDq-1:0]       found;
  logic count_en, count_clear, pick, slip_clear, slip_train, valid_q;

  // aligners
  logic [NumDq-1:0]       load_n, aligner_done, aligner_falling, end_hit, falling, agreed;
  logic [NumDq-1:0][7:0]  preset, aligner_code;
  logic [NumDq-1:0][8:0]  mean_half, retrain_half;
  logic [NumDq-1:0][2:0]  edges;
  logic burst_n, run, retrain_mode, swap;

  // reference search
  logic vref_start, vref_search, vref_valid;
  logic [2*NumDq-1:0] vref_done, vref_error;
  logic [NumDq-1:0][5:0] search_a, search_b;
  logic [2*NumDq-1:0] slicer_valid;
  logic [2*NumDq-1:0] slicer_errors;
  logic [2*NumDq-1:0][5:0] search_code;
  logic unused_valid;

  logic retrain_agreed;

  // Release each clock's reset on that clock. The strobe/4 domains take the clk125 reset, which
  // is released while the read gate is closed and every strobe/4 is stopped, because a
  // synchroniser on strobe/4 would swallow the first edges of the first burst.
  mulstro_reset_sync u_reset125 (
    .clk_i (clk125_i),
    .rst_ni,
    .rst_no(rst125_n)
  );

  mulstro_reset_sync u_reset250 (
    .clk_i (clk250_i),
    .rst_ni,
    .rst_no(rst250_n)
  );

  mulstro_regs #(
    .NumDq(NumDq)
  ) u_regs (
    .clk_i         (clk125_i),
    .rst_ni         (rst125_n),
    .psel_i        (apb_psel_i),
    .penable_i     (apb_penable_i),
    .pwrite_i      (apb_pwrite_i),
    .paddr_i       (apb_paddr_i),
    .pwdata_i      (apb_pwdata_i),
    .prdata_o      (apb_prdata_o),
    .pready_o      (apb_pready_o),
    .pslverr_o     (apb_pslverr_o),
    .train_o       (train),
    .zq_only_o     (zq_only),
    .deskew_o      (deskew),
    .retrain_o     (retrain),
    .prbs_tx_o     (prbs_tx),
    .prbs_clear_o  (prbs_clear),
    .code_write_o  (code_write),
    .code_index_o  (code_index),
    .code_value_o  (code_value),
    .gate_write_o  (gate_write),
    .gate_value_o  (gate_value),
    .busy_i        (busy),
    .trained_i     (trained),
    .flags_i       (flags),
    .zq_done_i     (zq_done),
    .step_i        (step),
    .pu_code_i     (pu_code_o),
    .pd_code_i     (pd_code_o),
    .gate_delay_i  (gate_delay),
    .latency_i     (latency),
    .lock_timeout_i(lock_timeout),
    .edge_range_i  (edge_range),
    .vref_error_i  (vref_error),
    .retrain_end_i (retrain_end),
    .retrain_edge_i(retrain_edge),
    .retrain_agreed_i(retrain_agreed),
    .code_i        (delay_code_o),
    .edge_a_i      (edge_a),
    .edge_b_i      (edge_b),
    .vref_a_i      (vref_code_a_o),
    .vref_b_i      (vref_code_b_o),
    .choice_i      (choice),
    .bin_i         (bin),
    .slip_i        (slip),
    .word_delay_i  (word_delay),
    .dq_latency_i  (dq_latency),
    .prbs_errors_i (prbs_errors_q)
  );

  mulstro_sequencer #(
    .NumDq(NumDq)
  ) u_sequencer (
    .clk_i          (clk125_i),
    .rst_ni         (rst125_n),
    .train_i        (train),
    .zq_only_i      (zq_only),
    .deskew_i       (deskew),
    .retrain_i      (retrain),
    .code_write_i   (code_write),
    .code_index_i   (code_index),
    .code_value_i   (code_value),
    .gate_write_i   (gate_write),
    .gate_value_i   (gate_value),
    .zq_start_o     (zq_start),
    .zq_done_i      (zq_done),
    .zq_error_i     (zq_error),
    .train_read_o   (train_read_o),
    .train_pattern_o(train_pattern_o),
    .train_words_o  (train_words_o),
    .window_i       (read_window),
    .read_valid_i   (valid_q),
    .gate_delay_o   (gate_delay),
    .latency_o      (latency),
    .load_no        (load_n),
    .burst_no       (burst_n),
    .run_o          (run),
    .retrain_mode_o (retrain_mode),
    .falling_o      (falling),
    .swap_o         (swap),
    .preset_o       (preset),
    .done_i         (aligner_done),
    .mean_half_i    (mean_half),
    .falling_i      (aligner_falling),
    .end_hit_i      (end_hit),
    .retrain_half_i (retrain_half),
    .agreed_i       (agreed),
    .edges_i        (edges),
    .gate_open_i    (gate_pattern_o != '0),
    .count_en_o     (count_en),
    .count_clear_o  (count_clear),
    .pick_o         (pick),
    .slip_clear_o   (slip_clear),
    .slip_train_o   (slip_train),
    .found_i        (found),
    .dq_latency_i   (dq_latency),
    .word_delay_o   (word_delay),
    .read_word_i    (read_q),
    .vref_start_o   (vref_start),
    .vref_search_o  (vref_search),
    .vref_valid_o   (vref_valid),
    .vref_done_i    (vref_done),
    .vref_error_i   (vref_error),
    .busy_o         (busy),
    .trained_o      (trained),
    .flags_o        (flags),
    .step_o         (step),
    .lock_timeout_o (lock_timeout),
    .edge_range_o   (edge_range),
    .retrain_end_o  (retrain_end),
    .retrain_edge_o (retrain_edge),
    .retrain_agreed_o(retrain_agreed),
    .edge_a_o       (edge_a),
    .edge_b_o       (edge_b)
  );

  // ZQ calibration behind the comparator's synchroniser
  mulstro_sync #(
    .Width(1)
  ) u_zq_sync (
    .clk_i (clk125_i),
    .rst_ni(rst125_n),
    .d_i   (zq_above_i),
    .q_o   (zq_above)
  );

  zq_cal #(
    .TimeoutCycles(ZqTimeoutCycles),
    .SettleCycles (ZqSettleCycles)
  ) u_zq_cal (
    .clk_i      (clk125_i),
    .rst_ni     (rst125_n),
    .start_i    (zq_start),
    .above_i    (zq_above),
    .swap_o     (zq_swap_o),
    .pu_code_o  (pu_code_o),
    .pd_code_o  (pd_code_o),
    .select_pd_o(zq_select_pd_o),
    .done_o     (zq_done),
    .error_o    (zq_error)
  );

  // read timing and gate
  assign read_en = dfi_rddata_en || train_read_o;
  assign pattern = dfi_rddata_en ? 2'd1 : train_pattern_o;

  mulstro_read_control u_read_control (
    .clk125_i      (clk125_i),
    .clk250_i      (clk250_i),
    .rst_ni        (rst125_n),
    .rst250_ni     (rst250_n),
    .rd_en_i       (read_en),
    .pattern_i     (pattern),
    .gate_delay_i  (gate_delay),
    .latency_i     (latency),
    .cycle_o       (read_cycle),
    .window_o      (read_window),
    .valid_o       (read_valid),
    .inner_o       (read_inner),
    .gate_pattern_o(gate_pattern_o)
  );

  // one aligner and read path per DQ
  for (genvar i = 0; i < NumDq; i++) begin : gen_dq
    mulstro_aligner u_aligner (
      .clk_i      (strobe4_i[i]),
      .rst_ni     (rst125_n),
      .load_ni    (load_n[i]),
      .burst_ni   (burst_n),
      .run_i      (run),
      .retrain_i  (retrain_mode),
      .falling_i  (falling[i]),
      .swap_i     (swap),
      .preset_i   (preset[i]),
      .rx_even_i  (rx_even_i[i]),
      .rx_odd_i   (rx_odd_i[i]),
      .code_o     (aligner_code[i]),
      .falling_o  (aligner_falling[i]),
      .done_o     (aligner_done[i]),
      .mean_half_o(mean_half[i]),
      .retrain_half_o(retrain_half[i]),
      .agreed_o   (agreed[i]),
      .end_hit_o  (end_hit[i]),
      .edges_o    (edges[i])
    );

    assign delay_code_o[i] = aligner_code[i];

    mulstro_read_path u_read_path (
      .clk250_i     (clk250_i),
      .clk125_i     (clk125_i),
      .rst_ni       (rst125_n),
      .rst250_ni    (rst250_n),
      .rx_even_i    (rx_even_i[i]),
      .rx_odd_i     (rx_odd_i[i]),
      .count_en_i   (count_en),
      .count_clear_i(count_clear),
      .pick_i       (pick),
      .slip_clear_i (slip_clear),
      .slip_train_i (slip_train),
      .rd_cycle_i   (read_cycle),
      .word_delay_i (word_delay[i]),
      .word_o       (dq_word[i]),
      .raw_word_o   (raw_word[i]),
      .found_o      (found[i]),
      .latency_o    (dq_latency[i]),
      .slip_o       (slip[i]),
      .choice_o     (choice[i]),
      .bin_o        (bin[i])
    );

    // check each slicer's own bits for its reference search
    for (genvar s = 0; s < 2; s++) begin : gen_slicer
      logic [7:0] bits;

      for (genvar b = 0; b < 8; b++) begin : gen_bits
        assign bits[b] = raw_word[i][2*b+1-s];
      end

      // the search needs only whether a word had an error
      mulstro_prbs_check #(
        .Width     (8),
        .CountWidth(1)
      ) u_check (
        .clk_i   (clk125_i),
        .rst_ni  (rst125_n),
        .valid_i (vref_valid && read_inner),
        .data_i  (bits),
        .valid_o (slicer_valid[2*i+s]),
        .errors_o(slicer_errors[2*i+s])
      );
    end

    assign search_a[i] = search_code[2*i];
    assign search_b[i] = search_code[2*i+1];

    assign vref_code_a_o[i] = vref_search ? search_a[i] : VrefMiddle;
    assign vref_code_b_o[i] = vref_search ? search_b[i] : VrefMiddle;

    // check read words against PRBS7
    mulstro_prbs_check #(
      .Width     (16),
      .CountWidth(5)
    ) u_read_check (
      .clk_i   (clk125_i),
      .rst_ni  (rst125_n),
      .valid_i (valid_q),
      .data_i  (read_q[i]),
      .valid_o (check_valid[i]),
      .errors_o(check_errors[i])
    );

    always_ff @(posedge clk125_i or negedge rst125_n) begin
      if (!rst125_n) begin
        prbs_errors_q[i] <= '0;
      end else if (prbs_clear) begin
        prbs_errors_q[i] <= '0;
      end else if (check_valid[i]) begin
        prbs_errors_q[i] <= 17'(prbs_errors_q[i]) + 17'(check_errors[i]) > 17'hffff ? 16'hffff :
                            prbs_errors_q[i] + 16'(check_errors[i]);
      end
    end
  end

  // search every slicer's reference tap; every checker's valid is the same
  assign unused_valid = ^slicer_valid[2*NumDq-1:1];

  vref_search #(
    .Slicers     (2 * NumDq),
    .DwellWords  (VrefDwellWords),
    .SettleWords (VrefSettleWords),
    .TimeoutWords(VrefTimeoutWords),
    .CountWidth  (1)
  ) u_vref_search (
    .clk_i        (clk125_i),
    .rst_ni       (rst125_n),
    .start_i      (vref_start),
    .error_count_i(slicer_errors),
    .word_valid_i (slicer_valid[0]),
    .code_o       (search_code),
    .done_o       (vref_done),
    .error_o      (vref_error)
  );

  // register the read words, whose valid read control times from the trained latency
  always_ff @(posedge clk125_i or negedge rst125_n) begin
    if (!rst125_n) begin
      read_q <= '0;
    end else begin
      read_q <= dq_word;
    end
  end

  assign valid_q = read_valid;

  assign dfi_rddata       = read_q;
  assign dfi_rddata_valid = valid_q;

  // write gearbox and driver enables
  mulstro_write_path #(
    .NumDq(NumDq)
  ) u_write_path (
    .clk125_i     (clk125_i),
    .clk250_i     (clk250_i),
    .rst_ni       (rst125_n),
    .rst250_ni    (rst250_n),
    .wrdata_i     (dfi_wrdata),
    .wrdata_en_i  (dfi_wrdata_en),
    .prbs_i       (prbs_tx),
    .read_window_i(read_window),
    .tx_data_o    (tx_data_o),
    .drive_en_o   (drive_en_o),
    .odt_en_o     (odt_en_o)
  );

endmodule
