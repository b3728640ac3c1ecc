// Aligner step select

module mulstro_aligner_step (
  input  logic       falling_i,
  input  logic [3:0] late_i,
  input  logic [17:0] up_table_i,
  input  logic [17:0] down_table_i,
  input  logic [17:0] step_up_table_i,
  input  logic [17:0] step_down_table_i,
  input  logic       end_up_i,
  input  logic       end_down_i,
  input  logic [7:0] code_i,
  input  logic [7:0] code_up_i,
  input  logic [7:0] code_down_i,
  output logic       up_o,
  output logic       down_o,
  output logic       step_o,
  output logic       end_o,
  output logic [7:0] code_o
);

  logic [2:0] even, odd;
  logic [17:0] select;
  logic       step_up, step_down;

  // decode the raw even and odd ones
  assign even = {late_i[1] && late_i[3], late_i[1] ^ late_i[3], !late_i[1] && !late_i[3]};
  assign odd  = {late_i[0] && late_i[2], late_i[0] ^ late_i[2], !late_i[0] && !late_i[2]};

  always_comb begin
    for (int e = 0; e < 3; e++) begin
      for (int o = 0; o < 3; o++) begin
        select[3 * e + o]     = !falling_i && even[e] && odd[o];
        select[9 + 3 * e + o] = falling_i && even[e] && odd[o];
      end
    end
  end

  // look up the vote and step the code
  assign up_o      = |(select & up_table_i);
  assign down_o    = |(select & down_table_i);
  assign step_up   = |(select & step_up_table_i);
  assign step_down = |(select & step_down_table_i);
  assign step_o    = step_up || step_down;
  assign end_o     = (end_up_i && up_o) || (end_down_i && down_o);
  assign code_o    = ({8{step_up}} & code_up_i) | ({8{step_down}} & code_down_i) | ({8{!step_o}} & code_i);

endmodule
