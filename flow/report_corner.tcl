# Controller timing at one corner

read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_spef $::env(FINAL_SPEF)

# Time the routed tree
set ::clock_tree_built 1
read_sdc $::env(CONSTRAINT_SDC)

# Check the setup
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print the worst slacks
# Both are read back by run_flow.sh, which stops on anything but a finite number.
puts "RESULT setup_slack [format %.4f [sta::worst_slack -max]]"
puts "RESULT hold_slack [format %.4f [sta::worst_slack -min]]"
