// APB register block

module mulstro_regs #(
  parameter int NumDq = 8
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,

  input  logic                   psel_i,
  input  logic                   penable_i,
  input  logic                   pwrite_i,
  input  logic [7:0]             paddr_i,
  input  logic [15:0]            pwdata_i,
  output logic [15:0]            prdata_o,
  output logic                   pready_o,
  output logic                   pslverr_o,

  // commands
  output logic                   train_o,
  output logic                   zq_only_o,
  output logic                   deskew_o,
  output logic                   retrain_o,
  output logic                   prbs_tx_o,
  output logic                   prbs_clear_o,
  output logic                   code_write_o,
  output logic [$clog2(NumDq)-1:0] code_index_o,
  output logic [7:0]             code_value_o,
  output logic                   gate_write_o,
  output logic [5:0]             gate_value_o,

  // status
  input  logic                   busy_i,
  input  logic                   trained_i,
  input  logic [6:0]             flags_i,
  input  logic                   zq_done_i,
  input  logic [4:0]             step_i,
  input  logic [6:0]             pu_code_i,
  input  logic [6:0]             pd_code_i,
  input  logic [5:0]             gate_delay_i,
  input  logic [4:0]             latency_i,
  input  logic [NumDq-1:0]       lock_timeout_i,
  input  logic [NumDq-1:0]       edge_range_i,
  input  logic [2*NumDq-1:0]     vref_error_i,
  input  logic [NumDq-1:0]       retrain_end_i,
  input  logic                   retrain_edge_i,
  input  logic                   retrain_agreed_i,
  input  logic [NumDq-1:0][7:0]  code_i,
  input  logic [NumDq-1:0][9:0]  edge_a_i,
  input  logic [NumDq-1:0][9:0]  edge_b_i,
  input  logic [NumDq-1:0][5:0]  vref_a_i,
  input  logic [NumDq-1:0][5:0]  vref_b_i,
  input  logic [NumDq-1:0][7:0]  choice_i,
  input  logic [NumDq-1:0][2:0]  bin_i,
  input  logic [NumDq-1:0][3:0]  slip_i,
  input  logic [NumDq-1:0][1:0]  word_delay_i,
  input  logic [NumDq-1:0][4:0]  dq_latency_i,
  input  logic [NumDq-1:0][15:0] prbs_errors_i
);

  localparam int IndexWidth = $clog2(NumDq);

  logic        write, prbs_tx_q, unused_wdata;
  logic [15:0] rdata;
  logic [IndexWidth-1:0] index;

  assign write = psel_i && penable_i && pwrite_i;
  assign index = paddr_i[IndexWidth-1:0];

  // decode writes into one-cycle commands
  always_comb begin
    train_o      = 1'b0;
    zq_only_o    = 1'b0;
    deskew_o     = 1'b0;
    retrain_o    = 1'b0;
    prbs_clear_o = 1'b0;
    code_write_o = 1'b0;
    gate_write_o = 1'b0;
    if (write && paddr_i == 8'h00) begin
      train_o      = pwdata_i[0];
      zq_only_o    = pwdata_i[1];
      deskew_o     = pwdata_i[2];
      retrain_o    = pwdata_i[3];
      prbs_clear_o = pwdata_i[5];
    end
    if (write && paddr_i == 8'h03) begin
      gate_write_o = 1'b1;
    end
    if (write && paddr_i[7:3] == 5'h02) begin
      code_write_o = 1'b1;
    end
  end

  assign unused_wdata = ^pwdata_i[15:8];
  assign code_index_o = index;
  assign code_value_o = pwdata_i[7:0];
  assign gate_value_o = pwdata_i[5:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prbs_tx_q <= 1'b0;
    end else if (write && paddr_i == 8'h00) begin
      prbs_tx_q <= pwdata_i[4];
    end
  end

  assign prbs_tx_o = prbs_tx_q;

  // read back
  always_comb begin
    rdata = '0;
    unique case (paddr_i[7:3])
      5'h00: begin
        unique case (paddr_i[2:0])
          3'd0: rdata = {11'd0, prbs_tx_q, 4'd0};
          3'd1: rdata = {step_i, zq_done_i, retrain_agreed_i, flags_i, trained_i, busy_i};
          3'd2: rdata = {1'b0, pd_code_i, 1'b0, pu_code_i};
          3'd3: rdata = {10'd0, gate_delay_i};
          3'd4: rdata = 16'({edge_range_i, lock_timeout_i});
          3'd5: rdata = 16'(vref_error_i);
          3'd6: rdata = 16'({retrain_edge_i, retrain_end_i});
          default: rdata = {11'd0, latency_i};
        endcase
      end
      5'h02: rdata = {8'd0, code_i[index]};
      5'h03: rdata = {6'd0, edge_a_i[index]};
      5'h04: rdata = {6'd0, edge_b_i[index]};
      5'h05: rdata = {2'd0, vref_b_i[index], 2'd0, vref_a_i[index]};
      5'h06: rdata = {5'd0, bin_i[index], choice_i[index]};
      5'h07: rdata = {3'd0, dq_latency_i[index], 2'd0, word_delay_i[index], slip_i[index]};
      5'h08: rdata = prbs_errors_i[index];
      default: rdata = '0;
    endcase
  end

  assign prdata_o  = rdata;
  assign pready_o  = 1'b1;
  assign pslverr_o = 1'b0;

endmodule
