# Final timing of sar_logic with one corner loaded, as sign-off judges it
set corner $::env(LIVTRI_CORNER)
set results $::env(LIVTRI_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# libraries and design
set libs [dict create \
  slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
read_liberty [dict get $libs $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef

# constraints, after the tree
set ::clock_tree_built 1
source $::env(LIVTRI_SDC)
set_propagated_clock [all_clocks]

# figures
puts "corner $corner"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
