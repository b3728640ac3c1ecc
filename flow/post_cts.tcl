# Clock trees: clk125 and clk250 balanced, then the constraints and repair against them

set ::clock_tree_built 1
source $::env(MULSTRO_SDC)
estimate_parasitics -placement

# delay the earlier tree's root until the mean arrivals of clk125 and clk250 meet at slow
# Each delay cell goes beside the tree's root buffer, because one beside the port would drive
# the long wire to the root and add several times its own delay. A delay gate adds about
# 0.19 ns and a buf_2 about 0.09 ns at slow.
proc delay_root {port cell name} {
  set net [[ord::get_db_block] findNet $port]
  set root [[lindex [$net getITerms] 0] getInst]
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  lassign [$root getLocation] x y
  insert_buffer -buffer_cell $cell -net [get_nets $port] -location [list [expr {$x / double($dbu)}] \
    [expr {$y / double($dbu)}]] -buffer_name $name -net_name ${name}_net
}

for {set step 0} {$step < 10} {incr step} {
  set gap [expr {[mean_clock_arrival clk125 slow] - [mean_clock_arrival clk250 slow]}]
  puts [format "clock trees: clk125 arrives %.3f ns after clk250 at slow" $gap]
  if {abs($gap) < 0.05} {
    break
  }
  set port [expr {$gap > 0 ? "clk250_i" : "clk125_i"}]
  set cell [expr {abs($gap) > 0.14 ? "sg13g2_dlygate4sd1_1" : "sg13g2_buf_2"}]
  delay_root $port $cell ${port}_balance_$step
  estimate_parasitics -placement
}
foreach corner {slow fast} {
  puts [format "clock trees at %s: clk125 %.3f ns, clk250 %.3f ns" $corner \
    [mean_clock_arrival clk125 $corner] [mean_clock_arrival clk250 $corner]]
}

# port budgets from the balanced trees
source $::env(MULSTRO_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# repair a bounded number of passes while known paths still fail
repair_timing_helper -max_passes $::env(MULSTRO_REPAIR_PASSES)
detailed_placement
check_placement -verbose
