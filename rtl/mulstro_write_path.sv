// Write gearbox 16:8

module mulstro_write_path #(
  parameter int NumDq = 8
) (
  input  logic                   clk125_i,
  input  logic                   clk250_i,
  input  logic                   rst_ni,
  input  logic                   rst250_ni,
  input  logic [NumDq-1:0][15:0] wrdata_i,
  input  logic                   wrdata_en_i,
  input  logic                   prbs_i,
  input  logic                   read_window_i,
  output logic [NumDq-1:0][7:0]  tx_data_o,
  output logic                   drive_en_o,
  output logic                   odt_en_o
);

  logic [NumDq-1:0][15:0] word_q;
  logic [NumDq-1:0][7:0]  tx_q;
  logic [15:0] prbs_word;
  logic        toggle_q, seen_q, en_q, prbs_q, drive_d, drive_q, odt_q;

  mulstro_prbs_gen #(
    .Width(16)
  ) u_prbs_gen (
    .clk_i    (clk125_i),
    .rst_ni,
    .restart_i(prbs_i && !prbs_q),
    .step_i   (wrdata_en_i),
    .word_o   (prbs_word)
  );

  // register the write word
  always_ff @(posedge clk125_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q   <= '0;
      toggle_q <= 1'b0;
      en_q     <= 1'b0;
      prbs_q   <= 1'b0;
      drive_q  <= 1'b0;
      odt_q    <= 1'b0;
    end else begin
      toggle_q <= ~toggle_q;
      en_q     <= wrdata_en_i;
      prbs_q   <= prbs_i;
      drive_q  <= drive_d;
      odt_q    <= drive_d || read_window_i;
      for (int i = 0; i < NumDq; i++) begin
        word_q[i] <= !wrdata_en_i ? '0 : (prbs_i ? prbs_word : wrdata_i[i]);
      end
    end
  end

  // Hold both driver enables one clk125 cycle past the last word. Its high byte loads on the edge
  // that clears en_q and leaves the serializer up to 12 UI later. The pull-up legs switch on with
  // the pull-down, because they drive the ones of the first byte.
  assign drive_d = wrdata_en_i || en_q;

  // send the low byte first, then the high byte
  // toggle_q changes with every clk125 edge, which is also a clk250 rising edge, so seen_q
  // differs from it exactly in the first clk250 cycle of each word.
  always_ff @(posedge clk250_i or negedge rst250_ni) begin
    if (!rst250_ni) begin
      seen_q <= 1'b0;
      tx_q   <= '0;
    end else begin
      seen_q <= toggle_q;
      for (int i = 0; i < NumDq; i++) begin
        logic [15:0] word;
        word    = word_q[i];
        tx_q[i] <= toggle_q != seen_q ? word[7:0] : word[15:8];
      end
    end
  end

  assign tx_data_o  = tx_q;
  assign drive_en_o = drive_q;
  assign odt_en_o   = odt_q;

endmodule
