// PRBS7 word generator

module mulstro_prbs_gen #(
  parameter int Width = 16
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             restart_i,
  input  logic             step_i,
  output logic [Width-1:0] word_o
);

  localparam logic [6:0] Seed = 7'h7f;

  logic [6:0] state_q, state_next;
  logic [Width-1:0] word;

  // expand the next word, x^7 + x^6 + 1, bit 0 first
  always_comb begin
    state_next = restart_i ? Seed : state_q;
    for (int i = 0; i < Width; i++) begin
      word[i]    = state_next[0];
      state_next = {state_next[0] ^ state_next[1], state_next[6:1]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Seed;
    end else if (restart_i || step_i) begin
      state_q <= step_i ? state_next : Seed;
    end
  end

  assign word_o = word;

endmodule
