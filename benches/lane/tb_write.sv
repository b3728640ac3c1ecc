// Write burst of the slice logic for the lane

`timescale 1ps / 1ps

module tb_write;

  localparam int NumDq = 8;
  localparam int Words = 8;
  localparam int Lead = 4;
  localparam int Tail = 6;

  logic clk125 = 1'b0;
  logic clk250 = 1'b0;
  logic rst_n = 1'b1;

  always #2000 begin
    clk250 = ~clk250;
    if (clk250) begin
      clk125 = ~clk125;
    end
  end

  logic                   wrdata_en = 1'b0;
  logic                   psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [15:0]            pwdata = '0;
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

  // no strobe and no read; the write words come from the PRBS generator
  mulstro_logic #(
    .NumDq(NumDq)
  ) dut (
    .clk125_i        (clk125),
    .clk250_i        (clk250),
    .rst_ni          (rst_n),
    .dfi_wrdata      ('0),
    .dfi_wrdata_en   (wrdata_en),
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
    .apb_psel_i      (psel),
    .apb_penable_i   (penable),
    .apb_pwrite_i    (pwrite),
    .apb_paddr_i     (8'h00),
    .apb_pwdata_i    (pwdata),
    .apb_prdata_o    (apb_prdata),
    .apb_pready_o    (apb_pready),
    .apb_pslverr_o   (apb_pslverr)
  );

  int edge_index = -1000;

  // print what the slice's nets take at every clk250 edge, numbered from the edge that samples
  // the first dfi_wrdata_en
  always @(posedge clk250) begin
    #1;
    if (edge_index > -1000) begin
      $display("edge %0d tx %0d drive %0d odt %0d", edge_index, tx_data[0], drive_en, odt_en);
      edge_index++;
    end
  end

  initial begin
    #1000;
    rst_n = 1'b0;
    #30000;
    @(negedge clk125);
    rst_n = 1'b1;
    repeat (4) @(negedge clk125);

    // set CONTROL[4] for PRBS7 write words
    psel   = 1'b1;
    pwrite = 1'b1;
    pwdata = 16'h0010;
    @(negedge clk125);
    penable = 1'b1;
    @(negedge clk125);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;

    // one burst of Words words, whose first dfi_wrdata_en the clk125 edge numbered 0 samples
    edge_index = -2 * Lead - 1;
    repeat (Lead) @(negedge clk125);
    wrdata_en = 1'b1;
    repeat (Words) @(negedge clk125);
    wrdata_en = 1'b0;
    repeat (Tail) @(negedge clk125);
    #1;
    $finish;
  end

endmodule
