// Aligner retrain on captured words

module tb_retrain;

  logic       clk, rst_n, load_n, burst_n, run, retrain, falling;
  logic [7:0] preset;
  logic [3:0] rx_even, rx_odd;
  logic [7:0] code;
  logic       falling_out, done, agreed, end_hit;
  logic [8:0] mean_half, retrain_half;
  logic [2:0] edges;

  integer     file, found, rising, rises, start_level, kind, start_code;
  logic [3:0] even_word, odd_word;
  string      events;

  mulstro_aligner u_aligner (
    .clk_i          (clk),
    .rst_ni         (rst_n),
    .load_ni        (load_n),
    .burst_ni       (burst_n),
    .run_i          (run),
    .retrain_i      (retrain),
    .falling_i      (falling),
    .swap_i         (1'b0),
    .preset_i       (preset),
    .rx_even_i      (rx_even),
    .rx_odd_i       (rx_odd),
    .code_o         (code),
    .falling_o      (falling_out),
    .done_o         (done),
    .mean_half_o    (mean_half),
    .retrain_half_o (retrain_half),
    .agreed_o       (agreed),
    .end_hit_o      (end_hit),
    .edges_o        (edges)
  );

  initial begin
    if (!$value$plusargs("events=%s", events) || !$value$plusargs("preset=%d", start_code) ||
        !$value$plusargs("falling=%d", kind) || !$value$plusargs("level=%d", start_level)) begin
      $display("error: events, preset, falling and level are required");
      $finish;
    end
    file = $fopen(events, "r");
    if (file == 0) begin
      $display("error: cannot open %s", events);
      $finish;
    end

    // reset, then the sequencer's set-up of a retrain with the strobe stopped
    clk     = start_level[0];
    rst_n   = 1'b0;
    load_n  = 1'b1;
    burst_n = 1'b1;
    run     = 1'b0;
    retrain = 1'b0;
    falling = 1'b0;
    preset  = '0;
    rx_even = '0;
    rx_odd  = '0;
    #100 rst_n = 1'b1;
    #100 load_n = 1'b0;
    preset  = start_code[7:0];
    falling = kind[0];
    run     = 1'b1;
    retrain = 1'b1;
    #100 load_n = 1'b1;
    #100 burst_n = 1'b0;
    #100 burst_n = 1'b1;
    #100;
    $display("preset %0d", code);

    // one strobe/4 edge a line: rising or falling, then the deser4 outputs at that edge
    rises = 0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%d %b %b\n", rising, even_word, odd_word);
      if (found != 3) begin
        $display("error: unreadable event after %0d rising edges", rises);
        $finish;
      end
      rx_even = even_word;
      rx_odd  = odd_word;
      #100 clk = rising[0];
      #100;
      if (rising != 0) begin
        $display("edge %0d code %0d", rises, code);
        rises = rises + 1;
      end
    end
    $fclose(file);

    // the result, read with the strobe stopped
    #100;
    $display("result_half %0d agreed %0d end_hit %0d", retrain_half, agreed, end_hit);
    $finish;
  end

endmodule
