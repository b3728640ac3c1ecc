// Logic testbench shell

// The Python bench plays the slice's analog side through this shell: for each DQ and strobe/4
// cycle it writes a frame command (up to eight deser4 output values, their change times and the
// next strobe/4 edge) that the shell schedules with transport delays, and a copy of the gate
// serializer turns gate_pattern into the gate enable with the serializer's latency.
`timescale 1ps / 1ps

module tb_logic #(
  parameter int NumDq = 8,
  parameter int GateLatencyPs = 2500,
  parameter int DividerResetPs = 1200
);

  logic clk125 = 1'b0;
  logic clk250 = 1'b0;
  logic rst_n = 1'b1;

  // bench clocks, clk125 rising with every second clk250 rising edge
  always #2000 begin
    clk250 = ~clk250;
    if (clk250) begin
      clk125 = ~clk125;
    end
  end

  logic [NumDq-1:0][15:0] dfi_wrdata = '0;
  logic                   dfi_wrdata_en = 1'b0;
  logic                   dfi_rddata_en = 1'b0;
  logic [NumDq-1:0][15:0] dfi_rddata;
  logic                   dfi_rddata_valid;
  logic [NumDq-1:0][7:0]  tx_data;
  logic [NumDq-1:0][3:0]  rx_even;
  logic [NumDq-1:0][3:0]  rx_odd;
  logic [NumDq-1:0]       strobe4;
  logic [NumDq-1:0][7:0]  delay_code;
  logic [NumDq-1:0][5:0]  vref_code_a, vref_code_b;
  logic [6:0]             pu_code, pd_code;
  logic                   drive_en, odt_en, zq_swap, zq_select_pd, train_read;
  logic [7:0]             gate_pattern, train_words;
  logic [1:0]             train_pattern;
  logic                   zq_above = 1'b0;
  logic                   apb_psel = 1'b0, apb_penable = 1'b0, apb_pwrite = 1'b0;
  logic [7:0]             apb_paddr = '0;
  logic [15:0]            apb_pwdata = '0;
  logic [15:0]            apb_prdata;
  logic                   apb_pready, apb_pslverr;

  mulstro_logic #(
    .NumDq(NumDq)
  ) dut (
    .clk125_i        (clk125),
    .clk250_i        (clk250),
    .rst_ni          (rst_n),
    .dfi_wrdata      (dfi_wrdata),
    .dfi_wrdata_en   (dfi_wrdata_en),
    .dfi_rddata_en   (dfi_rddata_en),
    .dfi_rddata      (dfi_rddata),
    .dfi_rddata_valid(dfi_rddata_valid),
    .tx_data_o       (tx_data),
    .rx_even_i       (rx_even),
    .rx_odd_i        (rx_odd),
    .strobe4_i       (strobe4),
    .delay_code_o    (delay_code),
    .vref_code_a_o   (vref_code_a),
    .vref_code_b_o   (vref_code_b),
    .pu_code_o       (pu_code),
    .pd_code_o       (pd_code),
    .drive_en_o      (drive_en),
    .odt_en_o        (odt_en),
    .gate_pattern_o  (gate_pattern),
    .zq_above_i      (zq_above),
    .zq_swap_o       (zq_swap),
    .zq_select_pd_o  (zq_select_pd),
    .train_read_o    (train_read),
    .train_pattern_o (train_pattern),
    .train_words_o   (train_words),
    .apb_psel_i      (apb_psel),
    .apb_penable_i   (apb_penable),
    .apb_pwrite_i    (apb_pwrite),
    .apb_paddr_i     (apb_paddr),
    .apb_pwdata_i    (apb_pwdata),
    .apb_prdata_o    (apb_prdata),
    .apb_pready_o    (apb_pready),
    .apb_pslverr_o   (apb_pslverr)
  );

  // read requests as the controller sees them
  logic read_en;
  assign read_en = dfi_rddata_en | train_read;

  // gate enable from the serializer copy
  logic gate_en = 1'b0;
  always @(posedge clk250) begin
    for (int b = 0; b < 8; b++) begin
      gate_en <= #(GateLatencyPs + 500 * b) gate_pattern[b];
    end
  end

  // frame players
  // Command bits: [7:0] values in time order (odd 0, even 0, odd 1, ...), [15:8] which outputs
  // change, [143:16] eight change delays in ps, [159:144] strobe/4 rising delay (ffff for none),
  // [175:160] falling delay (ffff for none), [176] toggles so that every command is a change.
  logic [NumDq-1:0][7:0] outputs = '0;
  logic [NumDq-1:0]      strobe = '0;

  for (genvar i = 0; i < NumDq; i++) begin : gen_play
    logic [176:0] frame = '0;

    // the divider's reset at the gate's close pulls a strobe/4 left high low
    always @(negedge gate_en) begin
      strobe[i] <= #(DividerResetPs) 1'b0;
    end

    always @(frame) begin
      for (int m = 0; m < 8; m++) begin
        if (frame[8 + m]) begin
          outputs[i][m] <= #(frame[16 + 16 * m +: 16]) frame[m];
        end
      end
      if (frame[159:144] != 16'hffff) begin
        strobe[i] <= #(frame[159:144]) 1'b1;
      end
      if (frame[175:160] != 16'hffff) begin
        strobe[i] <= #(frame[175:160]) 1'b0;
      end
    end

    for (genvar b = 0; b < 4; b++) begin : gen_bits
      assign rx_odd[i][b]  = outputs[i][2 * b];
      assign rx_even[i][b] = outputs[i][2 * b + 1];
    end
    logic strobe4_bit;
    assign strobe4_bit = strobe[i];
    assign strobe4[i]  = strobe4_bit;
  end

  // reversal state at every change of edge kind and lock start
  // A count of edge-kind changes shows that the end stops were reached at all.
  int kind_changes = 0;
  int reversal_kept = 0;
  for (genvar i = 0; i < NumDq; i++) begin : gen_watch
    logic flip_prev = 1'b0, active_prev = 1'b0;
    always @(posedge strobe4[i]) begin
      #1;
      if (dut.gen_dq[i].u_aligner.active_q && active_prev &&
          dut.gen_dq[i].u_aligner.flip_q != flip_prev) begin
        kind_changes++;
        if (dut.gen_dq[i].u_aligner.lock.have_reversal || dut.gen_dq[i].u_aligner.skip_q) begin
          reversal_kept++;
        end
      end
      if (dut.gen_dq[i].u_aligner.active_q && !active_prev &&
          (dut.gen_dq[i].u_aligner.lock.have_reversal || dut.gen_dq[i].u_aligner.skip_q)) begin
        reversal_kept++;
      end
      flip_prev   = dut.gen_dq[i].u_aligner.flip_q;
      active_prev = dut.gen_dq[i].u_aligner.active_q;
    end
  end

endmodule
