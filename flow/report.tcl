# Routed timing at the slow and fast corners

# load the routed layout with both corners' Liberty
define_corners slow fast
foreach lib [glob $::env(PLATFORM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib] {
  read_liberty -corner slow $lib
}
foreach lib [glob $::env(PLATFORM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib] {
  read_liberty -corner fast $lib
}
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

# read the project's constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# write each corner's worst slack and its worst paths
foreach corner {slow fast} {
  foreach check {max min} {
    set name [expr {$check eq "max" ? "setup" : "hold"}]
    report_checks -scenes $corner -path_delay $check -format slack_only > $::env(OUT)/slack_${name}_${corner}.txt
    report_checks -scenes $corner -path_delay $check -group_path_count 5 -fields {slew cap fanout} \
      > $::env(OUT)/paths_${name}_${corner}.txt
  }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(OUT)/electrical.txt
