# Aligner timing at the slow corner

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set netlist $::env(ALIGNER_NETLIST)
set period 4.0
set deser4_earliest 1.16
set deser4_latest 2.82

# read the kit and the netlist
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_verilog $netlist
link_design mulstro_aligner

# strobe/4 and the deser4 words as in the logic's constraints
create_clock -name strobe4 -period $period [get_ports clk_i]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set first_half [get_ports {rx_even_i[0] rx_even_i[1] rx_odd_i[0] rx_odd_i[1]}]
set second_half [get_ports {rx_even_i[2] rx_even_i[3] rx_odd_i[2] rx_odd_i[3]}]
set_input_delay -clock strobe4 -max $deser4_latest $first_half
set_input_delay -clock strobe4 -min $deser4_earliest $first_half
set_input_delay -clock strobe4 -clock_fall -max $deser4_latest $second_half
set_input_delay -clock strobe4 -clock_fall -min $deser4_earliest $second_half
set_output_delay -clock strobe4 -max [expr {0.5 * $period}] [get_ports code_o*]
set_output_delay -clock strobe4 -min 0.0 [get_ports code_o*]

# report the full period and the half period from the falling edge
puts "aligner-timing: worst paths"
report_checks -path_delay max -fields {fanout} -digits 2
puts "aligner-timing: worst path from the falling edge"
report_checks -path_delay max -fall_from [get_clocks strobe4] -fields {fanout} -digits 2
puts "aligner-timing: worst path into the code register"
set code_register [get_cells -of_objects [get_pins -of_objects [get_nets code_q*] -filter "direction == output"]]
report_checks -path_delay max -to $code_register -format end -digits 2
report_checks -path_delay min -digits 2

# Fail on negative slack, and on a netlist with no timed path, which reads as infinite slack.
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {name slack} [list setup $setup hold $hold] {
  if {$slack > 1e-6} {
    puts "aligner-timing: no $name path was timed"
    exit 1
  }
}
puts [format "aligner-timing: worst setup slack %.2f ns, worst hold slack %.2f ns" [expr {$setup * 1e9}] [expr {$hold * 1e9}]]
if {$setup < 0 || $hold < 0} {
  puts "aligner-timing: negative slack"
  exit 1
}
