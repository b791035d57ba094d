# Routed logic timed at one corner
set results $::env(ROWVANE_RESULTS)

# Load the routed design and the corner's libraries
# The kit's libraries hold timing groups from output ports, which OpenSTA warns of and ignores.
suppress_message STA 1212
read_db $results/6_final.odb
foreach library $::env(ROWVANE_LIBRARIES) {
  read_liberty $library
}
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Units, clocks and core
report_units
report_clock_properties
set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts [format "core area %.2f um2" [expr {[$core dx] * [$core dy] / double($micron * $micron)}]]

# Report constraint holes between markers
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

# Worst slack and its paths
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
