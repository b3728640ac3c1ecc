# Mulstro logic constraints

# port budgets against the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl

set num_dq 8
set clk125_period 8.0
set clk250_period 4.0
set strobe4_period 4.0

# clk125 and clk250 come from one source, rising together
create_clock -name clk125 -period $clk125_period [get_ports clk125_i]
create_clock -name clk250 -period $clk250_period [get_ports clk250_i]

# each DQ's strobe/4, asynchronous to the others and to clk125
for {set i 0} {$i < $num_dq} {incr i} {
  create_clock -name strobe4_$i -period $strobe4_period [get_ports "strobe4_i\[$i\]"]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# controller ports on clk125
set controller_inputs [get_ports {dfi_wrdata* dfi_rddata_en apb_p*_i*}]
set controller_outputs [get_ports {apb_p*_o* train_*}]
foreach port [get_ports dfi_rddata*] {
  if {[get_full_name $port] ne "dfi_rddata_en"} {
    lappend controller_outputs $port
  }
}
set clk125_outside [at_mean_arrival clk125]
set_input_delay {*}$clk125_outside -max [expr 0.3 * $clk125_period] $controller_inputs
set_input_delay {*}$clk125_outside -min 0.0 $controller_inputs
set_output_delay {*}$clk125_outside -max [expr 0.3 * $clk125_period] $controller_outputs
set_output_delay {*}$clk125_outside -min 0.0 $controller_outputs

# slice settings on clk125, static while they are used
set slice_settings [get_ports {vref_code_* pu_code_o* pd_code_o* drive_en_o odt_en_o zq_swap_o zq_select_pd_o}]
set_output_delay {*}$clk125_outside -max [expr 0.3 * $clk125_period] $slice_settings
set_output_delay {*}$clk125_outside -min 0.0 $slice_settings

# serializer inputs on clk250
set serializer_outputs [get_ports {tx_data_o* gate_pattern_o*}]
set clk250_outside [at_mean_arrival clk250]
set_output_delay {*}$clk250_outside -max [expr 0.25 * $clk250_period] $serializer_outputs
set_output_delay {*}$clk250_outside -min 0.0 $serializer_outputs

# deser4 words and delay codes on each DQ's strobe/4
# Measured from strobe/4 rising at the lane's deser4, o0, e0, o1 and e1 change 1.16 to 2.82 ns
# later at every corner and the aligner takes them on the next rising edge. o2, e2, o3 and e3
# change as long after the falling edge, which takes them.
proc dq_bits {name dq width {first 0} {count 0}} {
  set bits {}
  if {$count == 0} {
    set count $width
  }
  for {set b $first} {$b < $first + $count} {incr b} {
    lappend bits [get_ports "$name\[[expr {$dq * $width + $b}]\]"]
  }
  return $bits
}

set deser4_earliest 1.16
set deser4_latest 2.82
for {set i 0} {$i < $num_dq} {incr i} {
  set first_half [concat [dq_bits rx_even_i $i 4 0 2] [dq_bits rx_odd_i $i 4 0 2]]
  set second_half [concat [dq_bits rx_even_i $i 4 2 2] [dq_bits rx_odd_i $i 4 2 2]]
  set_input_delay -clock strobe4_$i -max $deser4_latest $first_half
  set_input_delay -clock strobe4_$i -min $deser4_earliest $first_half
  set_input_delay -clock strobe4_$i -clock_fall -max $deser4_latest $second_half
  set_input_delay -clock strobe4_$i -clock_fall -min $deser4_earliest $second_half
  set codes [dq_bits delay_code_o $i 8]
  set_output_delay -clock strobe4_$i -max [expr 0.5 * $strobe4_period] $codes
  set_output_delay -clock strobe4_$i -min 0.0 $codes
}

# The RTL 1:8 samples the deser4 outputs on both clk250 edges at a trained phase, at least
# 1 ns from each output's change. In place of a clock relation, bound each output's delay from
# the port to its samplers to 0.5 ns after its latest change.
set samplers [get_cells {gen_dq*u_read_path.rise_q* gen_dq*u_read_path.fall_q*}]
set words [get_ports {rx_even_i* rx_odd_i*}]
set_max_delay [expr {$deser4_latest + 0.5}] -ignore_clock_latency -from $words -to $samplers
set_false_path -hold -from $words -to $samplers

# The comparator decision and the reset are asynchronous inputs with a bound. The reset
# reaches only the synchronisers of clk125 and clk250.
set asynchronous [get_ports {zq_above_i rst_ni}]
set_input_delay -clock clk125 0.0 $asynchronous
set_max_delay [expr 0.5 * $clk125_period] -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# The sequencer changes every aligner control only while the gates are closed and the strobes
# are stopped, and reads the aligners only after a burst has ended or, for the probe's edge
# count, at least 15 ns after its last strobe/4 edge. The aligners' reset is clk125's, released
# while every strobe/4 is stopped. The gate of a burst opens more than two clk125 cycles after
# the sequencer's last change (read request, read control's start, gate serializer), so that
# crossing is bound to two cycles and the return to one.
set strobe_clocks [get_clocks strobe4_*]
set sequencer [get_cells {u_sequencer.* u_reset125.*}]
set aligners [get_cells gen_dq*u_aligner.*]
set_max_delay [expr {2 * $clk125_period}] -ignore_clock_latency -from $sequencer -to $strobe_clocks
set_false_path -hold -from $sequencer -to $strobe_clocks
set_max_delay $clk125_period -ignore_clock_latency -from $aligners -to [get_clocks clk125]
set_false_path -hold -from $aligners -to [get_clocks clk125]

# The capture counts stop one clk250 cycle before the pick, so the pick is a two-cycle clk250
# path into clk125.
set counts [get_cells gen_dq*u_read_path.disagree_q*]
set_multicycle_path -setup 2 -start -from $counts -to [get_clocks clk125]
set_multicycle_path -hold 1 -start -from $counts -to [get_clocks clk125]

# APB read data is sampled at the end of the access phase, one cycle after the address was set
set apb_address [get_ports apb_paddr_i*]
set_multicycle_path -setup 2 -from $apb_address -to [get_ports apb_prdata_o*]
set_multicycle_path -hold 1 -from $apb_address -to [get_ports apb_prdata_o*]
