// Self-synchronising PRBS7 checker

module mulstro_prbs_check #(
  parameter int Width = 16,
  parameter int CountWidth = 5
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  valid_i,
  input  logic [Width-1:0]      data_i,
  output logic                  valid_o,
  output logic [CountWidth-1:0] errors_o
);

  localparam int TotalWidth = $clog2(Width + 1);
  localparam logic [TotalWidth-1:0] Top = TotalWidth'((1 << CountWidth) - 1);

  logic [6:0] history_q, history;
  logic [Width-1:0] wrong;
  logic [TotalWidth-1:0] total;
  logic [CountWidth-1:0] errors, errors_q;
  logic valid_q;

  // predict each bit from the seven received before it
  // Seven zeros never occur in PRBS7 but do predict a zero, so a slicer stuck at zero would pass
  // the prediction. Every bit after seven zeros counts as an error.
  function automatic logic [Width+6:0] check(logic [6:0] start, logic [Width-1:0] data);
    logic [6:0] bits;
    logic [Width-1:0] flags;
    bits = start;
    for (int i = 0; i < Width; i++) begin
      flags[i] = data[i] != (bits[0] ^ bits[1]) || bits == '0;
      bits     = {data[i], bits[6:1]};
    end
    return {flags, bits};
  endfunction

  assign {wrong, history} = check(history_q, data_i);

  // count the wrong bits, held at the top of the count
  // A count of one bit tells only whether any bit was wrong.
  assign total = TotalWidth'($countones(wrong));

  if ((1 << CountWidth) > Width) begin : gen_count
    assign errors = CountWidth'(total);
  end else begin : gen_held
    assign errors = CountWidth'(total > Top ? Top : total);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
      errors_q  <= '0;
      valid_q   <= 1'b0;
    end else begin
      history_q <= history;
      valid_q   <= valid_i;
      errors_q  <= valid_i ? errors : '0;
    end
  end

  assign valid_o  = valid_q;
  assign errors_o = errors_q;

endmodule
