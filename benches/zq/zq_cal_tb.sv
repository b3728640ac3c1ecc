// ZQ calibration against transistor tables

`timescale 1ns / 1ps

module zq_cal_tb;

  localparam int Codes = 128;
  localparam int CycleLimit = 20000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic decision_q = 1'b0;
  logic meta_q = 1'b0;
  logic above_q = 1'b0;
  logic swap, select_pd, done, error;
  logic [6:0] pu_code, pd_code;

  integer reference_uv;
  integer trip_uv [4];
  integer pullup_uv [Codes];
  integer pulldown_uv [Codes * Codes];
  integer cycles = 0;
  integer unknown = 0;

  zq_cal dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .start_i    (start),
    .above_i    (above_q),
    .swap_o     (swap),
    .pu_code_o  (pu_code),
    .pd_code_o  (pd_code),
    .select_pd_o(select_pd),
    .done_o     (done),
    .error_o    (error)
  );

  always #4 clk = !clk;

  // read the tables in microvolts, in the order the bench writes them
  task automatic load(input string path);
    integer file, count, value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "zq_cal_tb: cannot open %s", path);
    count = $fscanf(file, "%d", reference_uv);
    for (int i = 0; i < 4; i++) count += $fscanf(file, "%d", trip_uv[i]);
    for (int i = 0; i < Codes; i++) count += $fscanf(file, "%d", pullup_uv[i]);
    for (int i = 0; i < Codes * Codes; i++) count += $fscanf(file, "%d", pulldown_uv[i]);
    if (count != 5 + Codes + Codes * Codes) $fatal(1, "zq_cal_tb: %s holds %0d of %0d numbers", path, count, 5 + Codes + Codes * Codes);
    if ($fscanf(file, "%d", value) == 1) $fatal(1, "zq_cal_tb: %s holds more numbers than expected", path);
    $fclose(file);
  endtask

  // slicer decision from the tables, as the comparator gives it on each cal_clk edge
  function automatic logic slicer(input logic [6:0] pu, input logic [6:0] pd, input logic sel, input logic swapped);
    integer difference, trip;
    difference = (sel ? pulldown_uv[int'(pu) * Codes + int'(pd)] : pullup_uv[pu]) - reference_uv;
    trip = trip_uv[{sel, swapped}];
    return swapped ? difference < trip : difference > trip;
  endfunction

  // comparator, then the two-flop synchroniser in front of the logic
  always @(posedge clk) begin
    decision_q <= slicer(pu_code, pd_code, select_pd, swap);
    meta_q <= decision_q;
    above_q <= meta_q;
  end

  initial begin
    string path;
    if (!$value$plusargs("tables=%s", path)) $fatal(1, "zq_cal_tb: no +tables=FILE");
    load(path);

    // reset, then check for unknown outputs
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    if ($isunknown({swap, select_pd, done, error, pu_code, pd_code})) unknown = 1;

    // one calibration from a start pulse
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done && cycles < CycleLimit) begin
      @(negedge clk);
      cycles++;
    end
    if (!done) $fatal(1, "zq_cal_tb: no done within %0d cycles", CycleLimit);

    $display("logic_cycles = %0d", cycles);
    $display("logic_unknown = %0d", unknown);
    $display("logic_error = %0d", error);
    $display("logic_pu_code = %0d", pu_code);
    $display("logic_pd_code = %0d", pd_code);
    $finish;
  end

endmodule
