# Worst slack at one Liberty corner

# Load the routed block with this corner's Liberty alone
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Read the constraints as after the tree
# The SPEF is read again because OpenSTA times a load set after it wrongly until then.
set ::clock_tree_built 1
source $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# Report the paths and the worst slacks
puts "Liberty $::env(TIMING_LIBERTY)"
puts "SPEF $::env(TIMING_SPEF)"
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -generated_clocks -loops
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
