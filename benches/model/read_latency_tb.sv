// Read path latency test bench
`timescale 1ps / 1ps

module read_latency_tb;

  localparam int Phases = 64;
  localparam int PhaseStep = 125;
  localparam int PhaseOffset = 61;
  localparam int Bit = 500;
  localparam int CountBits = 1024;
  localparam int ZeroBits = 256;
  localparam int FirstWord = 8;
  localparam int LastWord = 40;
  localparam logic [6:0] Seed = 7'h7f;

  logic        clk250, clk125, rst_n;
  logic [3:0]  rx_even, rx_odd;
  logic        count_en, count_clear, pick, slip_clear, slip_train;
  logic [15:0] word, raw_word, read_q;
  logic        found;
  logic [4:0]  latency;
  logic [3:0]  slip;
  logic [7:0]  choice;
  logic [2:0]  bin;

  mulstro_read_path dut (
    .clk250_i     (clk250),
    .clk125_i     (clk125),
    .rst_ni       (rst_n),
    .rst250_ni    (rst_n),
    .rx_even_i    (rx_even),
    .rx_odd_i     (rx_odd),
    .count_en_i   (count_en),
    .count_clear_i(count_clear),
    .pick_i       (pick),
    .slip_clear_i (slip_clear),
    .slip_train_i (slip_train),
    .rd_cycle_i   (5'd0),
    .word_delay_i (2'd0),
    .word_o       (word),
    .raw_word_o   (raw_word),
    .found_o      (found),
    .latency_o    (latency),
    .slip_o       (slip),
    .choice_o     (choice),
    .bin_o        (bin)
  );

  // stand in for the top's dfi_rddata register
  always_ff @(posedge clk125) read_q <= word;

  // clocks: clk125 rises with every second clk250 rising edge
  initial begin
    clk250 = 1'b0;
    forever #2000 clk250 = ~clk250;
  end

  initial begin
    clk125 = 1'b0;
    #2000;
    forever begin
      clk125 = 1'b1;
      #4000;
      clk125 = 1'b0;
      #4000;
    end
  end

  // stream: PRBS7 for the edge choice, zeros, then PRBS7 from the seed for the slip and the words
  logic stream [CountBits + ZeroBits + 2048];

  initial begin
    logic [6:0] state;
    state = Seed;
    for (int n = 0; n < CountBits; n++) begin
      stream[n] = state[0];
      state     = {state[0] ^ state[1], state[6:1]};
    end
    for (int n = CountBits; n < CountBits + ZeroBits; n++) stream[n] = 1'b0;
    state = Seed;
    for (int n = CountBits + ZeroBits; n < CountBits + ZeroBits + 2048; n++) begin
      stream[n] = state[0];
      state     = {state[0] ^ state[1], state[6:1]};
    end
  end

  function automatic logic [15:0] sent_word(int index);
    for (int i = 0; i < 16; i++) sent_word[i] = stream[CountBits + ZeroBits + 16 * index + i];
  endfunction

  // drive each deser4 output half a UI after the one before it
  longint start;
  bit     running;

  initial begin
    rx_even = '0;
    rx_odd  = '0;
    running = 1'b0;
  end

  task automatic send();
    #(start - $time);
    for (int n = 0; n < CountBits + ZeroBits + 2048 && running; n++) begin
      if (n % 2 == 0) rx_odd[(n % 8) / 2] = stream[n];
      else rx_even[(n % 8) / 2] = stream[n];
      #(Bit);
    end
  endtask

  // worst and best latency over every phase
  longint worst, best, here_worst, here_best;
  int     failures;

  task automatic one_phase(int phase);
    int next;
    longint last_change;
    rst_n       = 1'b0;
    count_en    = 1'b0;
    count_clear = 1'b0;
    pick        = 1'b0;
    slip_clear  = 1'b0;
    slip_train  = 1'b0;
    rx_even     = '0;
    rx_odd      = '0;
    @(negedge clk125);
    rst_n = 1'b1;
    start = $time + 2 * 8000 + PhaseOffset + phase * PhaseStep;
    running = 1'b1;
    fork
      send();
      begin
        // count disagreements on PRBS, then pick the edges
        @(negedge clk125);
        count_clear = 1'b1;
        @(negedge clk125);
        count_clear = 1'b0;
        repeat (4) @(negedge clk125);
        count_en = 1'b1;
        repeat (48) @(negedge clk125);
        count_en = 1'b0;
        pick = 1'b1;
        @(negedge clk125);
        pick = 1'b0;

        // train the slip on the seed words
        #(start + (CountBits + ZeroBits / 2) * Bit - $time);
        @(negedge clk125);
        slip_clear = 1'b1;
        @(negedge clk125);
        slip_clear = 1'b0;
        slip_train = 1'b1;
        while (!found && $time < start + (CountBits + ZeroBits + 256) * Bit) @(negedge clk125);
        slip_train = 1'b0;
        if (!found) begin
          $display("phase %0d: no slip found", phase);
          failures++;
        end

        // time each word from its last deser4 change to the clk125 edge that shows it
        next = FirstWord;
        here_worst = 0;
        here_best = 64'd1 << 40;
        while (next <= LastWord) begin
          @(posedge clk125);
          #1;
          last_change = start + (CountBits + ZeroBits + 16 * next + 15) * Bit;
          if ($time - 1 > last_change && read_q == sent_word(next)) begin
            here_worst = ($time - 1 - last_change) > here_worst ? $time - 1 - last_change : here_worst;
            here_best = ($time - 1 - last_change) < here_best ? $time - 1 - last_change : here_best;
            next++;
          end else if ($time - 1 > last_change + 64000) begin
            $display("phase %0d: word %0d never reached dfi_rddata", phase, next);
            failures++;
            next = LastWord + 1;
          end
        end
        running = 1'b0;
      end
    join
    $display("phase %0d: bin %0d choice %b slip %0d latency %0d to %0d ps", phase, bin, choice, slip,
             here_best, here_worst);
    worst = here_worst > worst ? here_worst : worst;
    best = here_best < best ? here_best : best;
  endtask

  initial begin
    worst = 0;
    best = 64'd1 << 40;
    failures = 0;
    rst_n = 1'b0;
    #10000;
    for (int phase = 0; phase < Phases; phase++) one_phase(phase);
    $display("logic_latency_worst_ps = %0d", worst);
    $display("logic_latency_best_ps = %0d", best);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
