// Reset test of the slice logic

`timescale 1ps / 1ps

module tb_reset;

  localparam int NumDq = 8;

  logic clk125 = 1'b0;
  logic clk250 = 1'b0;
  logic rst_n = 1'b1;

  always #2000 begin
    clk250 = ~clk250;
    if (clk250) begin
      clk125 = ~clk125;
    end
  end

  logic [NumDq-1:0][15:0] dfi_rddata;
  logic                   dfi_rddata_valid;
  logic [NumDq-1:0][7:0]  tx_data, delay_code;
  logic [NumDq-1:0][5:0]  vref_code_a, vref_code_b;
  logic [6:0]             pu_code, pd_code;
  logic                   drive_en, odt_en, zq_swap, zq_select_pd, train_read;
  logic [7:0]             gate_pattern, train_words;
  logic [1:0]             train_pattern;
  logic [15:0]            apb_prdata;
  logic                   apb_pready, apb_pslverr;

  // every input held at a known level, no strobe
  mulstro_logic #(
    .NumDq(NumDq)
  ) dut (
    .clk125_i        (clk125),
    .clk250_i        (clk250),
    .rst_ni          (rst_n),
    .dfi_wrdata      ('0),
    .dfi_wrdata_en   (1'b0),
    .dfi_rddata_en   (1'b0),
    .dfi_rddata      (dfi_rddata),
    .dfi_rddata_valid(dfi_rddata_valid),
    .tx_data_o       (tx_data),
    .rx_even_i       ('0),
    .rx_odd_i        ('0),
    .strobe4_i       ('0),
    .delay_code_o    (delay_code),
    .vref_code_a_o   (vref_code_a),
    .vref_code_b_o   (vref_code_b),
    .pu_code_o       (pu_code),
    .pd_code_o       (pd_code),
    .drive_en_o      (drive_en),
    .odt_en_o        (odt_en),
    .gate_pattern_o  (gate_pattern),
    .zq_above_i      (1'b0),
    .zq_swap_o       (zq_swap),
    .zq_select_pd_o  (zq_select_pd),
    .train_read_o    (train_read),
    .train_pattern_o (train_pattern),
    .train_words_o   (train_words),
    .apb_psel_i      (1'b0),
    .apb_penable_i   (1'b0),
    .apb_pwrite_i    (1'b0),
    .apb_paddr_i     ('0),
    .apb_pwdata_i    ('0),
    .apb_prdata_o    (apb_prdata),
    .apb_pready_o    (apb_pready),
    .apb_pslverr_o   (apb_pslverr)
  );

  localparam int Width = NumDq * (16 + 8 + 8 + 6 + 6) + 1 + 7 + 7 + 5 + 8 + 8 + 2 + 16 + 2;

  logic [Width-1:0] outputs;
  assign outputs = {dfi_rddata, dfi_rddata_valid, tx_data, delay_code, vref_code_a, vref_code_b,
                    pu_code, pd_code, drive_en, odt_en, zq_swap, zq_select_pd, train_read,
                    gate_pattern, train_words, train_pattern, apb_prdata, apb_pready, apb_pslverr};

  // count output bits that are neither 0 nor 1
  function automatic int unknown(logic [Width-1:0] value);
    int count;
    count = 0;
    for (int b = 0; b < Width; b++) begin
      if (value[b] !== 1'b0 && value[b] !== 1'b1) begin
        count++;
      end
    end
    return count;
  endfunction

  int in_reset, after_reset;

  // assert reset after time 0, so that every asynchronous reset sees its edge
  initial begin
    #1000;
    rst_n = 1'b0;
    #30000;
    in_reset = unknown(outputs);
    @(negedge clk125);
    rst_n = 1'b1;
    repeat (8) @(posedge clk125);
    #100;
    after_reset = unknown(outputs);
    $display("output bits checked: %0d", Width);
    $display("unknown output bits during reset: %0d, after release: %0d", in_reset, after_reset);
    $display("reset_unknown_outputs = %0d", in_reset + after_reset);
    $finish;
  end

endmodule
