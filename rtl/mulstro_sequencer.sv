// Training sequencer

// Every control that the aligners take changes only while the read gate is closed, and every
// aligner result is read only after a burst has ended and its strobe/4 has stopped. The per-DQ
// arithmetic of a step runs on one DQ a cycle, dq_q in turn, through one shared datapath; the
// aligners' controls are loaded together on the last DQ's cycle.
module mulstro_sequencer #(
  parameter int NumDq        = 8,
  parameter int ZqCycles     = 8192,
  parameter int ChunkWords   = 32,
  parameter int LockChunks   = 16,
  parameter int VrefChunks   = 48,
  parameter int VrefWords    = 64,
  parameter int NearCodes    = 12,
  parameter int MarginCodes  = 8,
  parameter int GuardCodes   = 4,
  parameter int MoveTries    = 2
) (
  input  logic                        clk_i,
  input  logic                        rst_ni,

  // commands
  input  logic                        train_i,
  input  logic                        zq_only_i,
  input  logic                        deskew_i,
  input  logic                        retrain_i,
  input  logic                        code_write_i,
  input  logic [$clog2(NumDq)-1:0]    code_index_i,
  input  logic [7:0]                  code_value_i,
  input  logic                        gate_write_i,
  input  logic [5:0]                  gate_value_i,

  // ZQ
  output logic                        zq_start_o,
  input  logic                        zq_done_i,
  input  logic                        zq_error_i,

  // training reads
  output logic                        train_read_o,
  output logic [1:0]                  train_pattern_o,
  output logic [7:0]                  train_words_o,
  input  logic                        window_i,
  input  logic                        read_valid_i,
  output logic [5:0]                  gate_delay_o,
  output logic [4:0]                  latency_o,

  // aligners
  output logic [NumDq-1:0]            load_no,
  output logic                        burst_no,
  output logic                        run_o,
  output logic                        retrain_mode_o,
  output logic [NumDq-1:0]            falling_o,
  output logic                        swap_o,
  output logic [NumDq-1:0][7:0]       preset_o,
  input  logic [NumDq-1:0]            done_i,
  input  logic [NumDq-1:0][8:0]       mean_half_i,
  input  logic [NumDq-1:0]            falling_i,
  input  logic [NumDq-1:0]            end_hit_i,
  input  logic [NumDq-1:0][8:0]       retrain_half_i,
  input  logic [NumDq-1:0]            agreed_i,
  input  logic [NumDq-1:0][2:0]       edges_i,
  input  logic                        gate_open_i,

  // read paths
  output logic                        count_en_o,
  output logic                        count_clear_o,
  output logic                        pick_o,
  output logic                        slip_clear_o,
  output logic                        slip_train_o,
  input  logic [NumDq-1:0]            found_i,
  input  logic [NumDq-1:0][4:0]       dq_latency_i,
  output logic [NumDq-1:0][1:0]       word_delay_o,
  input  logic [NumDq-1:0][15:0]      read_word_i,

  // reference search
  output logic                        vref_start_o,
  output logic                        vref_search_o,
  output logic                        vref_valid_o,
  input  logic [2*NumDq-1:0]          vref_done_i,
  input  logic [2*NumDq-1:0]          vref_error_i,

  // status
  output logic                        busy_o,
  output logic                        trained_o,
  output logic [6:0]                  flags_o,
  output logic [4:0]                  step_o,
  output logic [NumDq-1:0]            lock_timeout_o,
  output logic [NumDq-1:0]            edge_range_o,
  output logic [NumDq-1:0]            retrain_end_o,
  output logic                        retrain_edge_o,
  output logic                        retrain_agreed_o,
  output logic [NumDq-1:0][9:0]       edge_a_o,
  output logic [NumDq-1:0][9:0]       edge_b_o
);

  localparam logic [1:0] Pattern1010    = 2'd0;
  localparam logic [1:0] PatternPrbs    = 2'd1;
  localparam logic [1:0] PatternRetrain = 2'd2;
  localparam logic [1:0] PatternProbe   = 2'd3;
  localparam logic [2:0] ProbeEdges     = 3'd3;

  localparam logic [8:0] LowHalf  = 9'(2 * MarginCodes);
  localparam logic [8:0] HighHalf = 9'(2 * (255 - MarginCodes));

  // predicted edges keep a few codes more, for the final locks to settle away from them
  localparam logic [8:0] LowGuard  = 9'(2 * (MarginCodes + GuardCodes));
  localparam logic [8:0] HighGuard = 9'(2 * (255 - MarginCodes - GuardCodes));

  // PRBS7 seed word, bit 0 first
  function automatic logic [15:0] seed_word();
    logic [6:0] state;
    logic [15:0] word;
    state = 7'h7f;
    for (int i = 0; i < 16; i++) begin
      word[i] = state[0];
      state   = {state[0] ^ state[1], state[6:1]};
    end
    return word;
  endfunction

  localparam logic [15:0] SeedWord = seed_word();

  typedef enum logic [4:0] {
    Idle, ZqRun, GateProbe, GateCheck, LockSetup, LockBurst, LockCheck, Predict, SampleSet,
    CaptureBurst, CapturePick, SlipBurst, SlipCheck, VerifyBurst, VerifyCheck, VrefStart,
    VrefBurst, VrefCheck, RetrainSetup, RetrainBurst, RetrainCheck, BurstWait, CentreSet
  } state_e;

  // lock being run: first, second, final on edge A and B, then A and B with swapped ties
  typedef enum logic [2:0] {LockFirst, LockSecond, LockEdgeA, LockEdgeB, LockSwapA, LockSwapB} lock_e;

  localparam int IndexWidth = NumDq > 1 ? $clog2(NumDq) : 1;
  localparam logic [IndexWidth-1:0] LastDq = IndexWidth'(NumDq - 1);

  state_e state_q, state_d, resume_q, resume_d;
  lock_e  lock_q, lock_d;

  logic        second_pass_q, second_pass_d, zq_only_q, zq_only_d;
  logic [1:0]  tries_q, tries_d;
  logic        read_q, read_d;
  logic [1:0]  pattern_q, pattern_d;
  logic [7:0]  words_q, words_d, sent_q, sent_d;
  logic [13:0] timer_q, timer_d;
  logic [5:0]  chunk_q, chunk_d;
  logic [5:0]  gate_q, gate_d;
  logic [6:0]  gate_low_q, gate_low_d, gate_high_q, gate_high_d;
  logic [4:0]  latency_q, latency_d;
  logic [6:0]  flags_q, flags_d;
  logic        busy_q, busy_d, trained_q, trained_d;
  logic        burst_nq, burst_nd, run_q, run_d, retrain_q, retrain_d, edge_q, edge_d, swap_q, swap_d;
  logic        count_en_q, count_en_d, count_clear_q, count_clear_d, pick_q, pick_d;
  logic        slip_clear_q, slip_clear_d, slip_train_q, slip_train_d;
  logic        vref_start_q, vref_start_d, vref_search_q, vref_search_d;
  logic        zq_start_q, zq_start_d;
  logic        mismatch_q, mismatch_d, deskew_request_q, deskew_request_d, agreed_q, agreed_d;
  logic        settled_q, settled_d, move_q, move_d, latency_found_q, latency_found_d;
  logic [IndexWidth-1:0]  dq_q, dq_d;
  logic [NumDq-1:0][2:0]  edges_q, edges_d;
  logic [NumDq-1:0]       load_nq, load_nd, falling_q, falling_d;
  logic [NumDq-1:0]       timeout_q, timeout_d, range_q, range_d, end_q, end_d;
  logic [NumDq-1:0][7:0]  preset_q, preset_d;
  logic [NumDq-1:0][8:0]  spacing_q, spacing_d, edge_a_q, edge_a_d, edge_b_q, edge_b_d;
  logic [NumDq-1:0][10:0] split_q, split_d;
  logic [NumDq-1:0]       kind_a_q, kind_a_d, kind_b_q, kind_b_d;
  logic [NumDq-1:0][1:0]  word_delay_q, word_delay_d;

  // the walked DQ's registers and aligner results
  // The aligner results are registered from the next DQ's outputs a cycle ahead, so the walk's
  // arithmetic starts at a flop. They stay still from the burst's end, before the walk.
  logic [8:0]  mean_half_q, retrain_half_q;
  logic        aligner_falling_q;

  // The walked DQ's own registers are copied a cycle ahead as well. A DQ that stays for another
  // cycle (a prediction's moves) takes the value just written.
  logic [8:0]  walk_edge_a_q, walk_edge_b_q, walk_spacing_q;
  logic [10:0] walk_split_q;
  logic        walk_kind_a_q, walk_kind_b_q, walk_stays;
  logic [8:0]  edge_a, edge_b, spacing, mean_half, retrain_half;
  logic [4:0]  dq_latency;
  logic [10:0] split;
  logic        kind_a, kind_b, aligner_falling, last_dq;
  logic [IndexWidth-1:0] dq_next;

  // one write port into each per-DQ register
  logic                  preset_write, falling_write, edge_a_write, edge_b_write, spacing_write, split_write;
  logic                  kind_a_write, kind_b_write, range_set, timeout_set;
  logic [IndexWidth-1:0] preset_index;
  logic [7:0]            preset_new;
  logic [8:0]            edge_a_new, edge_b_new, spacing_new;
  logic [10:0]           split_new;
  logic                  falling_new, kind_a_new, kind_b_new;

  // preset codes from the kept edges, one rounding and one centre for every step
  logic [9:0] half_source;
  logic [8:0] centre_low, centre_high;
  logic [7:0] near_code, toward_middle, centre;

  always_comb begin
    if (state_q == RetrainCheck) begin
      half_source = (10'(edge_a) + 10'(edge_b)) >> 1;
    end else if ((state_q == RetrainSetup && edge_q) ||
                 (state_q == LockSetup && (lock_q == LockEdgeB || lock_q == LockSwapB))) begin
      half_source = {1'b0, edge_b};
    end else begin
      half_source = {1'b0, edge_a};
    end
  end

  assign near_code     = half_to_code(half_source);
  assign toward_middle = near_code < 8'd128 ? near_code + 8'(NearCodes) : near_code - 8'(NearCodes);
  assign centre_low    = state_q == RetrainCheck && !edge_q ? retrain_half : edge_a;
  assign centre_high   = state_q == RetrainCheck && edge_q ? retrain_half : edge_b;
  assign centre        = centre_code(centre_low, centre_high, split);

  assign edge_a          = walk_edge_a_q;
  assign edge_b          = walk_edge_b_q;
  assign spacing         = walk_spacing_q;
  assign split           = walk_split_q;
  assign kind_a          = walk_kind_a_q;
  assign kind_b          = walk_kind_b_q;
  assign mean_half       = mean_half_q;
  assign retrain_half    = retrain_half_q;
  assign aligner_falling = aligner_falling_q;
  assign dq_latency      = dq_latency_i[dq_q];
  assign last_dq         = dq_q == LastDq;
  assign dq_next         = last_dq ? '0 : dq_q + IndexWidth'(1);

  // half-code helpers
  function automatic logic [7:0] half_to_code(logic [9:0] half);
    logic [9:0] rounded;
    rounded = (half + 10'd1) >> 1;
    return rounded > 10'd255 ? 8'd255 : rounded[7:0];
  endfunction

  // sampling code from the kept edges and the swapped locks' split, all in half codes
  function automatic logic [7:0] centre_code(logic [8:0] low, logic [8:0] high, logic [10:0] lock_split);
    logic signed [12:0] edges, total;
    edges = 13'(low) + 13'(high);
    total = (13'sd2 * edges + 13'($signed(lock_split)) + 13'sd4) >>> 3;
    if (total < 13'sd0) begin
      return 8'd0;
    end
    return total > 13'sd255 ? 8'd255 : total[7:0];
  endfunction


  always_comb begin
    logic       pass, move;
    logic [6:0] low, high;
    logic [4:0] lag;

    pass             = 1'b0;
    move             = 1'b0;
    low              = '0;
    high             = '0;
    lag              = '0;
    state_d          = state_q;
    resume_d         = resume_q;
    lock_d           = lock_q;
    second_pass_d    = second_pass_q;
    tries_d          = tries_q;
    zq_only_d        = zq_only_q;
    read_d           = 1'b0;
    pattern_d        = pattern_q;
    words_d          = words_q;
    sent_d           = sent_q;
    timer_d          = timer_q;
    chunk_d          = chunk_q;
    gate_d           = gate_q;
    gate_low_d       = gate_low_q;
    gate_high_d      = gate_high_q;
    latency_d        = latency_q;
    flags_d          = flags_q;
    busy_d           = busy_q;
    trained_d        = trained_q;
    burst_nd         = 1'b1;
    run_d            = run_q;
    retrain_d        = retrain_q;
    edge_d           = edge_q;
    swap_d           = swap_q;
    count_en_d       = count_en_q;
    count_clear_d    = 1'b0;
    pick_d           = 1'b0;
    slip_clear_d     = 1'b0;
    slip_train_d     = slip_train_q;
    vref_start_d     = 1'b0;
    vref_search_d    = vref_search_q;
    zq_start_d       = 1'b0;
    mismatch_d       = mismatch_q;
    deskew_request_d = deskew_request_q;
    agreed_d         = agreed_q;
    edges_d          = edges_q;
    load_nd          = '1;
    falling_d        = falling_q;
    timeout_d        = timeout_q;
    range_d          = range_q;
    end_d            = end_q;
    settled_d        = settled_q;
    move_d           = move_q;
    latency_found_d  = latency_found_q;
    dq_d             = dq_q;
    preset_d         = preset_q;
    spacing_d        = spacing_q;
    edge_a_d         = edge_a_q;
    edge_b_d         = edge_b_q;
    split_d          = split_q;
    kind_a_d         = kind_a_q;
    kind_b_d         = kind_b_q;
    word_delay_d     = word_delay_q;
    preset_write     = 1'b0;
    preset_index     = dq_q;
    preset_new       = near_code;
    falling_write    = 1'b0;
    falling_new      = 1'b0;
    edge_a_write     = 1'b0;
    edge_a_new       = mean_half;
    edge_b_write     = 1'b0;
    edge_b_new       = mean_half;
    spacing_write    = 1'b0;
    spacing_new      = spacing;
    split_write      = 1'b0;
    split_new        = split;
    kind_a_write     = 1'b0;
    kind_a_new       = kind_a;
    kind_b_write     = 1'b0;
    kind_b_new       = kind_b;
    range_set        = 1'b0;
    timeout_set      = 1'b0;

    // count down the word requests of a burst
    if (read_q && sent_q != words_q) begin
      read_d = 1'b1;
      sent_d = sent_q + 8'd1;
    end

    unique case (state_q)
      Idle: begin
        busy_d = 1'b0;
        if (code_write_i) begin
          preset_write = 1'b1;
          preset_index = code_index_i;
          preset_new   = code_value_i;
          load_nd[code_index_i]  = 1'b0;
        end
        if (gate_write_i) begin
          gate_d = gate_value_i;
        end
        if (train_i || zq_only_i) begin
          busy_d        = 1'b1;
          trained_d     = 1'b0;
          flags_d       = '0;
          timeout_d     = '0;
          range_d       = '0;
          vref_search_d = 1'b0;
          zq_only_d     = zq_only_i;
          zq_start_d    = 1'b1;
          timer_d       = '0;
          state_d       = ZqRun;
        end else if (deskew_i) begin
          busy_d           = 1'b1;
          deskew_request_d = 1'b1;
          second_pass_d    = 1'b0;
          lock_d           = LockFirst;
          state_d          = LockSetup;
        end else if (retrain_i && trained_q) begin
          busy_d  = 1'b1;
          state_d = RetrainSetup;
        end
      end

      // ZQ calibration with its own time-out behind the calibrator's
      ZqRun: begin
        timer_d = timer_q + 14'd1;
        // the calibrator's flags of an earlier run clear two cycles after its start
        if ((timer_q > 14'd2 && (zq_done_i || zq_error_i)) || timer_q == 14'(ZqCycles - 1)) begin
          flags_d[0] = zq_error_i || !zq_done_i;
          if (zq_only_q) begin
            state_d = Idle;
          end else begin
            gate_low_d  = '0;
            gate_high_d = 7'd64;
            gate_d      = 6'd31;
            state_d     = GateProbe;
          end
        end
      end

      // search the latest gate delay that still passes the preamble's first edge
      GateProbe: begin
        burst_nd  = 1'b0;
        pattern_d = PatternProbe;
        words_d   = 8'd1;
        sent_d    = 8'd1;
        read_d    = 1'b1;
        resume_d  = GateCheck;
        state_d   = BurstWait;
      end

      // gate_low_q is one above the latest passing delay, gate_high_q the earliest failing one
      // The one-word probe after two toggling preamble cycles gives three strobe/4 edges only
      // when the gate passes the preamble's first edge, and two when it opens one cycle later.
      GateCheck: begin
        pass = 1'b1;
        for (int i = 0; i < NumDq; i++) begin
          if (edges_q[i] != ProbeEdges) begin
            pass = 1'b0;
          end
        end
        low  = pass ? 7'(gate_q) + 7'd1 : gate_low_q;
        high = pass ? gate_high_q : 7'(gate_q);
        gate_low_d  = low;
        gate_high_d = high;
        if (low == high) begin
          gate_d        = low == 7'd0 ? 6'd0 : 6'(low - 7'd1);
          flags_d[1]    = low == 7'd0;
          lock_d        = LockFirst;
          second_pass_d = 1'b0;
          state_d       = LockSetup;
        end else begin
          gate_d  = 6'((low + high - 7'd1) >> 1);
          state_d = GateProbe;
        end
      end

      // start a lock on every DQ, one DQ a cycle
      LockSetup: begin
        unique case (lock_q)
          LockFirst: begin
            falling_write = 1'b1;
            falling_new   = 1'b0;
          end
          LockSecond: begin
            preset_write = 1'b1;
            preset_new   = toward_middle;
            falling_write = 1'b1;
            falling_new   = ~kind_a;
          end
          LockEdgeA, LockSwapA: begin
            preset_write = 1'b1;
            preset_new   = near_code;
            falling_write = 1'b1;
            falling_new   = kind_a;
          end
          default: begin
            preset_write = 1'b1;
            preset_new   = near_code;
            falling_write = 1'b1;
            falling_new   = kind_b;
          end
        endcase
        dq_d = dq_next;
        if (last_dq) begin
          swap_d    = lock_q == LockSwapA || lock_q == LockSwapB;
          load_nd   = '0;
          run_d     = 1'b1;
          retrain_d = 1'b0;
          chunk_d   = '0;
          state_d   = LockBurst;
        end
      end

      LockBurst: begin
        burst_nd  = 1'b0;
        pattern_d = Pattern1010;
        words_d   = 8'(ChunkWords);
        sent_d    = 8'd1;
        read_d    = 1'b1;
        chunk_d   = chunk_q + 6'd1;
        resume_d  = LockCheck;
        state_d   = BurstWait;
      end

      // The aligners' results stay still while the strobe is stopped, so the choice between
      // another burst and the walk below is the same on every cycle of the walk.
      LockCheck: begin
        if (done_i != '1 && chunk_q != 6'(LockChunks)) begin
          state_d = LockBurst;
        end else begin
          run_d = 1'b0;
          if (!done_i[dq_q]) begin
            timeout_set = 1'b1;
          end
          unique case (lock_q)
            LockFirst: begin
              // the first lock waits in edge A for the prediction
              edge_a_write = 1'b1;
              edge_a_new   = mean_half;
              kind_a_write = 1'b1;
              kind_a_new   = aligner_falling;
            end
            LockSecond: begin
              spacing_write = 1'b1;
              spacing_new   = mean_half > edge_a ? mean_half - edge_a : edge_a - mean_half;
            end
            LockEdgeA: begin
              edge_a_write = 1'b1;
              edge_a_new   = mean_half;
            end
            LockEdgeB: begin
              edge_b_write = 1'b1;
              edge_b_new   = mean_half;
            end
            // the swapped locks count only by their distance from the kept edges
            LockSwapA: begin
              split_write = 1'b1;
              split_new   = 11'(mean_half) - 11'(edge_a);
            end
            default: begin
              split_write = 1'b1;
              split_new   = split + 11'(mean_half) - 11'(edge_b);
            end
          endcase

          // a final lock must settle on the kind of edge it was started on
          if (((lock_q == LockEdgeA || lock_q == LockSwapA) && aligner_falling != kind_a) ||
              ((lock_q == LockEdgeB || lock_q == LockSwapB) && aligner_falling != kind_b)) begin
            range_set = 1'b1;
          end

          dq_d = dq_next;
          if (last_dq) begin
            unique case (lock_q)
              LockFirst: begin
                lock_d  = LockSecond;
                state_d = LockSetup;
              end
              LockSecond: begin
                timer_d   = '0;
                settled_d = 1'b0;
                state_d   = Predict;
              end
              LockEdgeA: begin
                lock_d  = LockEdgeB;
                state_d = LockSetup;
              end
              default: begin
                if (lock_q == LockSwapA) begin
                  lock_d  = LockSwapB;
                  state_d = LockSetup;
                end else if (lock_q == LockEdgeB) begin
                  move_d  = 1'b0;
                  state_d = SampleSet;
                end else begin
                  state_d = CentreSet;
                end
              end
            endcase
          end
        end
      end

      // move edge A by whole lock spacings to the earliest pair inside the margins, at most
      // 15 moves for each DQ
      Predict: begin
        timer_d = timer_q + 14'd1;
        if (!settled_q) begin
          if (10'(edge_a) >= 10'(LowGuard) + 10'(spacing)) begin
            edge_a_write = 1'b1;
            edge_a_new   = edge_a - spacing;
            kind_a_write = 1'b1;
            kind_a_new   = ~kind_a;
          end else if (edge_a < LowGuard) begin
            edge_a_write = 1'b1;
            edge_a_new   = edge_a + spacing;
            kind_a_write = 1'b1;
            kind_a_new   = ~kind_a;
          end else begin
            settled_d      = 1'b1;
            edge_b_write = 1'b1;
            edge_b_new   = edge_a + spacing;
            kind_b_write = 1'b1;
            kind_b_new   = ~kind_a;
            if (10'(edge_a) + 10'(spacing) > 10'(HighGuard) || spacing < 9'd8) begin
              range_set = 1'b1;
            end
          end
        end
        if (settled_q || timer_q == 14'd15) begin
          if (!settled_q) begin
            range_set = 1'b1;
          end
          timer_d   = '0;
          settled_d = 1'b0;
          dq_d      = dq_next;
          if (last_dq) begin
            tries_d = '0;
            lock_d  = LockEdgeA;
            state_d = LockSetup;
          end
        end
      end

      // move a pair that settled too near an end by one spacing and lock it again
      SampleSet: begin
        move = edge_a < LowHalf || edge_b > HighHalf;
        if (edge_a < LowHalf) begin
          edge_a_write = 1'b1;
          edge_a_new   = edge_a + spacing;
          edge_b_write = 1'b1;
          edge_b_new   = edge_a + 9'(2 * spacing);
          kind_a_write = 1'b1;
          kind_a_new   = kind_b;
          kind_b_write = 1'b1;
          kind_b_new   = kind_a;
        end else if (edge_b > HighHalf) begin
          edge_a_write = 1'b1;
          edge_a_new   = edge_a - spacing;
          edge_b_write = 1'b1;
          edge_b_new   = edge_a;
          kind_a_write = 1'b1;
          kind_a_new   = kind_b;
          kind_b_write = 1'b1;
          kind_b_new   = kind_a;
        end
        // out of tries: keep the pair where it is and flag it
        if (move && tries_q == 2'(MoveTries)) begin
          range_set = 1'b1;
        end
        move_d = move_q || move;
        dq_d   = dq_next;
        if (last_dq) begin
          if (move_d && tries_q != 2'(MoveTries)) begin
            tries_d = tries_q + 2'd1;
            lock_d  = LockEdgeA;
          end else begin
            // keep the two edges, then lock each again with ties to the other slicer
            lock_d = LockSwapA;
          end
          state_d = LockSetup;
        end
      end

      // Set the sampling code to the mean of all four final locks. A tie rule holds each lock on
      // one slicer's crossing, so the kept pair alone would leave half the data's rise-fall skew
      // between the slicers in the code, about two steps at the fast corner.
      CentreSet: begin
        preset_write = 1'b1;
        preset_new   = centre;
        dq_d           = dq_next;
        if (last_dq) begin
          swap_d        = 1'b0;
          load_nd       = '0;
          flags_d[2]    = (range_q | timeout_q) != '0;
          count_clear_d = 1'b1;
          state_d       = CaptureBurst;
        end
      end

      // classify each deser4 output's change on PRBS at the final code
      CaptureBurst: begin
        burst_nd   = 1'b0;
        count_en_d = 1'b1;
        pattern_d  = PatternPrbs;
        words_d    = 8'd16;
        sent_d     = 8'd1;
        read_d     = 1'b1;
        resume_d   = CapturePick;
        state_d    = BurstWait;
      end

      CapturePick: begin
        count_en_d   = 1'b0;
        pick_d       = 1'b1;
        slip_clear_d = 1'b1;
        state_d      = SlipBurst;
      end

      // find the word boundary on a short PRBS burst from the seed
      SlipBurst: begin
        burst_nd     = 1'b0;
        slip_train_d = 1'b1;
        pattern_d    = PatternPrbs;
        words_d      = 8'd7;
        sent_d       = 8'd1;
        read_d       = 1'b1;
        resume_d     = SlipCheck;
        state_d      = BurstWait;
      end

      // take the byte's largest latency on one walk, then each DQ's word delay on a second
      SlipCheck: begin
        slip_train_d = 1'b0;
        dq_d         = dq_next;
        if (!latency_found_q) begin
          if (dq_q == '0 || dq_latency > latency_q) begin
            latency_d = dq_latency;
          end
          latency_found_d = last_dq;
        end else begin
          lag                  = latency_q - dq_latency;
          word_delay_d[dq_q] = lag > 5'd3 ? 2'd3 : lag[1:0];
          if (last_dq) begin
            latency_found_d = 1'b0;
            flags_d[4]      = found_i != '1;
            mismatch_d      = 1'b0;
            state_d         = VerifyBurst;
          end
        end
      end

      // read one known word alone, its first and last bits included
      VerifyBurst: begin
        burst_nd  = 1'b0;
        pattern_d = PatternPrbs;
        words_d   = 8'd1;
        sent_d    = 8'd1;
        read_d    = 1'b1;
        resume_d  = VerifyCheck;
        state_d   = BurstWait;
      end

      VerifyCheck: begin
        flags_d[5] = mismatch_q;
        if (!second_pass_q && !deskew_request_q) begin
          state_d = VrefStart;
        end else begin
          deskew_request_d = 1'b0;
          trained_d        = 1'b1;
          state_d          = Idle;
        end
      end

      // search both reference taps of every DQ on PRBS
      VrefStart: begin
        vref_start_d  = 1'b1;
        vref_search_d = 1'b1;
        chunk_d       = '0;
        state_d       = VrefBurst;
      end

      VrefBurst: begin
        burst_nd  = 1'b0;
        pattern_d = PatternPrbs;
        words_d   = 8'(VrefWords);
        sent_d    = 8'd1;
        read_d    = 1'b1;
        chunk_d   = chunk_q + 6'd1;
        resume_d  = VrefCheck;
        state_d   = BurstWait;
      end

      VrefCheck: begin
        if (vref_done_i != '1 && chunk_q != 6'(VrefChunks)) begin
          state_d = VrefBurst;
        end else begin
          flags_d[3]    = vref_done_i != '1 || vref_error_i != '0;
          second_pass_d = 1'b1;
          tries_d       = '0;
          lock_d        = LockEdgeA;
          state_d       = LockSetup;
        end
      end

      // retrain one kept edge on a dedicated burst
      RetrainSetup: begin
        preset_write = 1'b1;
        preset_new   = near_code;
        falling_write = 1'b1;
        falling_new   = edge_q ? kind_b : kind_a;
        dq_d          = dq_next;
        if (last_dq) begin
          load_nd   = '0;
          run_d     = 1'b1;
          retrain_d = 1'b1;
          swap_d    = 1'b0;
          agreed_d  = 1'b0;
          state_d   = RetrainBurst;
        end
      end

      RetrainBurst: begin
        burst_nd  = 1'b0;
        pattern_d = PatternRetrain;
        words_d   = 8'd4;
        sent_d    = 8'd1;
        read_d    = 1'b1;
        resume_d  = RetrainCheck;
        state_d   = BurstWait;
      end

      // keep the new edge, or discard it and deskew again if it reached an end
      RetrainCheck: begin
        run_d     = 1'b0;
        retrain_d = 1'b0;
        end_d     = end_hit_i;
        dq_d      = dq_next;
        if (end_hit_i != '0) begin
          preset_write = 1'b1;
          preset_new   = near_code;
          if (last_dq) begin
            flags_d[6]       = 1'b1;
            deskew_request_d = 1'b1;
            second_pass_d    = 1'b0;
            lock_d           = LockFirst;
            load_nd          = '0;
            state_d          = LockSetup;
          end
        end else begin
          if (edge_q) begin
            edge_b_write = 1'b1;
            edge_b_new   = retrain_half;
          end else begin
            edge_a_write = 1'b1;
            edge_a_new   = retrain_half;
          end
          preset_write = 1'b1;
          preset_new   = centre;
          if (last_dq) begin
            load_nd  = '0;
            edge_d   = ~edge_q;
            agreed_d = agreed_i != '0;
            state_d  = Idle;
          end
        end
      end

      // Wait for the burst, its gate and the strobe/4 of every DQ to end. A probe's edge counts are
      // taken while its gate is still open, because the divider's reset at the gate's close pulls
      // a strobe/4 left high low, which a late gate would add as one more falling edge. They are
      // read from the strobe/4 domain well after its last edge, which comes at least 15 ns before
      // the close of the probe's 64-UI window.
      BurstWait: begin
        if (resume_q == GateCheck && gate_open_i) begin
          edges_d = edges_i;
        end
        if (!read_q && !read_d && !window_i) begin
          state_d = resume_q;
        end
      end

      default: state_d = Idle;
    endcase

    // write the walked DQ's registers
    if (preset_write) begin
      preset_d[preset_index] = preset_new;
    end
    if (falling_write) begin
      falling_d[dq_q] = falling_new;
    end
    if (edge_a_write) begin
      edge_a_d[dq_q] = edge_a_new;
    end
    if (edge_b_write) begin
      edge_b_d[dq_q] = edge_b_new;
    end
    if (spacing_write) begin
      spacing_d[dq_q] = spacing_new;
    end
    if (split_write) begin
      split_d[dq_q] = split_new;
    end
    if (kind_a_write) begin
      kind_a_d[dq_q] = kind_a_new;
    end
    if (kind_b_write) begin
      kind_b_d[dq_q] = kind_b_new;
    end
    if (range_set) begin
      range_d[dq_q] = 1'b1;
    end
    if (timeout_set) begin
      timeout_d[dq_q] = 1'b1;
    end

    // compare the known word of the verify burst
    if (state_q == BurstWait && resume_q == VerifyCheck && read_valid_i) begin
      for (int i = 0; i < NumDq; i++) begin
        if (read_word_i[i] != SeedWord) begin
          mismatch_d = 1'b1;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= Idle;
      resume_q         <= Idle;
      lock_q           <= LockFirst;
      second_pass_q    <= 1'b0;
      tries_q          <= '0;
      zq_only_q        <= 1'b0;
      read_q           <= 1'b0;
      pattern_q        <= Pattern1010;
      words_q          <= '0;
      sent_q           <= '0;
      timer_q          <= '0;
      chunk_q          <= '0;
      gate_q           <= 6'd32;
      gate_low_q       <= '0;
      gate_high_q      <= '0;
      latency_q        <= 5'd8;
      flags_q          <= '0;
      busy_q           <= 1'b0;
      trained_q        <= 1'b0;
      burst_nq         <= 1'b0;
      run_q            <= 1'b0;
      retrain_q        <= 1'b0;
      edge_q           <= 1'b0;
      swap_q           <= 1'b0;
      count_en_q       <= 1'b0;
      count_clear_q    <= 1'b0;
      pick_q           <= 1'b0;
      slip_clear_q     <= 1'b0;
      slip_train_q     <= 1'b0;
      vref_start_q     <= 1'b0;
      vref_search_q    <= 1'b0;
      zq_start_q       <= 1'b0;
      mismatch_q       <= 1'b0;
      deskew_request_q <= 1'b0;
      agreed_q         <= 1'b0;
      edges_q          <= '0;
      load_nq          <= '0;
      falling_q        <= '0;
      timeout_q        <= '0;
      range_q          <= '0;
      end_q            <= '0;
      settled_q        <= 1'b0;
      move_q           <= 1'b0;
      latency_found_q  <= 1'b0;
      dq_q             <= '0;
      preset_q         <= '0;
      spacing_q        <= '0;
      edge_a_q         <= '0;
      edge_b_q         <= '0;
      split_q          <= '0;
      kind_a_q         <= '0;
      kind_b_q         <= '0;
      word_delay_q     <= '0;
    end else begin
      state_q          <= state_d;
      resume_q         <= resume_d;
      lock_q           <= lock_d;
      second_pass_q    <= second_pass_d;
      tries_q          <= tries_d;
      zq_only_q        <= zq_only_d;
      read_q           <= read_d;
      pattern_q        <= pattern_d;
      words_q          <= words_d;
      sent_q           <= sent_d;
      timer_q          <= timer_d;
      chunk_q          <= chunk_d;
      gate_q           <= gate_d;
      gate_low_q       <= gate_low_d;
      gate_high_q      <= gate_high_d;
      latency_q        <= latency_d;
      flags_q          <= flags_d;
      busy_q           <= busy_d;
      trained_q        <= trained_d;
      burst_nq         <= burst_nd;
      run_q            <= run_d;
      retrain_q        <= retrain_d;
      edge_q           <= edge_d;
      swap_q           <= swap_d;
      count_en_q       <= count_en_d;
      count_clear_q    <= count_clear_d;
      pick_q           <= pick_d;
      slip_clear_q     <= slip_clear_d;
      slip_train_q     <= slip_train_d;
      vref_start_q     <= vref_start_d;
      vref_search_q    <= vref_search_d;
      zq_start_q       <= zq_start_d;
      mismatch_q       <= mismatch_d;
      deskew_request_q <= deskew_request_d;
      agreed_q         <= agreed_d;
      edges_q          <= edges_d;
      load_nq          <= load_nd;
      falling_q        <= falling_d;
      timeout_q        <= timeout_d;
      range_q          <= range_d;
      end_q            <= end_d;
      settled_q        <= settled_d;
      move_q           <= move_d;
      latency_found_q  <= latency_found_d;
      dq_q             <= dq_d;
      preset_q         <= preset_d;
      spacing_q        <= spacing_d;
      edge_a_q         <= edge_a_d;
      edge_b_q         <= edge_b_d;
      split_q          <= split_d;
      kind_a_q         <= kind_a_d;
      kind_b_q         <= kind_b_d;
      word_delay_q     <= word_delay_d;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mean_half_q       <= '0;
      retrain_half_q    <= '0;
      aligner_falling_q <= 1'b0;
    end else begin
      mean_half_q       <= mean_half_i[dq_d];
      retrain_half_q    <= retrain_half_i[dq_d];
      aligner_falling_q <= falling_i[dq_d];
    end
  end

  assign walk_stays = dq_d == dq_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      walk_edge_a_q  <= '0;
      walk_edge_b_q  <= '0;
      walk_spacing_q <= '0;
      walk_split_q   <= '0;
      walk_kind_a_q  <= 1'b0;
      walk_kind_b_q  <= 1'b0;
    end else begin
      walk_edge_a_q  <= walk_stays && edge_a_write ? edge_a_new : edge_a_q[dq_d];
      walk_edge_b_q  <= walk_stays && edge_b_write ? edge_b_new : edge_b_q[dq_d];
      walk_spacing_q <= walk_stays && spacing_write ? spacing_new : spacing_q[dq_d];
      walk_split_q   <= walk_stays && split_write ? split_new : split_q[dq_d];
      walk_kind_a_q  <= walk_stays && kind_a_write ? kind_a_new : kind_a_q[dq_d];
      walk_kind_b_q  <= walk_stays && kind_b_write ? kind_b_new : kind_b_q[dq_d];
    end
  end

  assign zq_start_o      = zq_start_q;
  assign train_read_o    = read_q;
  assign train_pattern_o = pattern_q;
  assign train_words_o   = words_q;
  assign gate_delay_o    = gate_q;
  assign latency_o       = latency_q;
  assign load_no         = load_nq;
  assign burst_no        = burst_nq;
  assign run_o           = run_q;
  assign retrain_mode_o  = retrain_q;
  assign falling_o       = falling_q;
  assign swap_o          = swap_q;
  assign preset_o        = preset_q;
  assign count_en_o      = count_en_q;
  assign count_clear_o   = count_clear_q;
  assign pick_o          = pick_q;
  assign slip_clear_o    = slip_clear_q;
  assign slip_train_o    = slip_train_q;
  assign word_delay_o    = word_delay_q;
  assign vref_start_o    = vref_start_q;
  assign vref_search_o   = vref_search_q;
  assign vref_valid_o    = vref_search_q && state_q == BurstWait && resume_q == VrefCheck;
  assign busy_o          = busy_q;
  assign trained_o       = trained_q;
  assign flags_o         = flags_q;
  assign step_o          = state_q;
  assign lock_timeout_o  = timeout_q;
  assign edge_range_o    = range_q;
  assign retrain_end_o   = end_q;
  assign retrain_edge_o  = edge_q;
  assign retrain_agreed_o = agreed_q;
  for (genvar i = 0; i < NumDq; i++) begin : gen_edges
    assign edge_a_o[i] = {kind_a_q[i], edge_a_q[i]};
    assign edge_b_o[i] = {kind_b_q[i], edge_b_q[i]};
  end

endmodule
