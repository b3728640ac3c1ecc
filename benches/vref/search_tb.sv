// Reference search on a modelled read
`timescale 1ns / 1ps

module search_tb;

  localparam int Period = 127;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;

  logic [31:0] levels [Period];
  logic [3:0] bits [Period];
  logic [31:0] table_a [128];
  logic [31:0] table_b [128];

  int latency = 4;
  int valid_words = 24;
  int period_words = 32;
  int cycles = 20000;

  logic [3:0] errors_a = '0, errors_b = '0;
  logic valid = 1'b0;
  logic [5:0] code_a, code_b;
  logic done_a, done_b, error_a, error_b;
  logic [5:0] codes_a [16];
  logic [5:0] codes_b [16];
  logic previous_a = 1'b0, previous_b = 1'b0;
  int word = 0;
  int cycle = 0;
  int words_a = 0, words_b = 0;

  // the logic's own dwell, so the bench trains as the product does
  vref_search #(.DwellWords(17)) u_a (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .start_i      (start),
    .error_count_i(errors_a),
    .word_valid_i (valid),
    .code_o       (code_a),
    .done_o       (done_a),
    .error_o      (error_a)
  );

  vref_search #(.DwellWords(17)) u_b (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .start_i      (start),
    .error_count_i(errors_b),
    .word_valid_i (valid),
    .code_o       (code_b),
    .done_o       (done_b),
    .error_o      (error_b)
  );

  // clk125
  always #4 clk = ~clk;

  // decide eight bits of one slicer with the code that reached the tap, count its errors,
  // and return the count with the last decision above it
  function automatic logic [4:0] slicer_word(input int slicer, input int index, input logic [5:0] code,
                                             input logic first);
    logic [3:0] count;
    logic previous;
    logic [31:0] threshold;
    logic decision;
    int position;
    count    = '0;
    previous = first;
    for (int i = 0; i < 8; i++) begin
      position  = (2 * (8 * index + i) + slicer) % Period;
      threshold = slicer == 0 ? table_a[{previous, code}] : table_b[{previous, code}];
      decision  = levels[position] > threshold;
      if (decision != bits[position][0]) count = count + 4'd1;
      previous = decision;
    end
    return {previous, count};
  endfunction

  // The read bursts leave gaps in word_valid_i, and the PRBS runs on only while words arrive.
  always @(posedge clk) begin
    if (rst_n) begin
      valid <= (cycle % period_words) < valid_words;
      if ((cycle % period_words) < valid_words) begin
        {previous_a, errors_a} <= slicer_word(0, word, codes_a[latency - 1], previous_a);
        {previous_b, errors_b} <= slicer_word(1, word, codes_b[latency - 1], previous_b);
        word <= word + 1;
      end
      cycle <= cycle + 1;
      for (int i = 15; i > 0; i--) begin
        codes_a[i] <= codes_a[i - 1];
        codes_b[i] <= codes_b[i - 1];
      end
      codes_a[0] <= code_a;
      codes_b[0] <= code_b;
      if (!done_a) words_a <= words_a + 1;
      if (!done_b) words_b <= words_b + 1;
    end
  end

  initial begin
    void'($value$plusargs("latency=%d", latency));
    void'($value$plusargs("valid=%d", valid_words));
    void'($value$plusargs("period=%d", period_words));
    void'($value$plusargs("cycles=%d", cycles));
    if (latency < 1 || latency > 16) begin
      $display("FAIL latency %0d outside 1 to 16", latency);
      $finish;
    end
    $readmemh("levels.mem", levels);
    $readmemh("bits.mem", bits);
    $readmemh("thresholds_a.mem", table_a);
    $readmemh("thresholds_b.mem", table_b);
    for (int i = 0; i < 16; i++) begin
      codes_a[i] = 6'd32;
      codes_b[i] = 6'd32;
    end

    // reset, then one start pulse
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    // wait for both searches
    for (int i = 0; i < cycles && !(done_a && done_b); i++) @(negedge clk);
    if (!(done_a && done_b)) begin
      $display("FAIL time-out after %0d cycles", cycles);
    end else begin
      $display("search a code %0d error %0d words %0d", code_a, error_a, words_a);
      $display("search b code %0d error %0d words %0d", code_b, error_b, words_b);
    end
    $finish;
  end

endmodule
