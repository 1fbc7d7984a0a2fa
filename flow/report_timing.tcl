# Worst setup and hold slack of the routed controller at one corner, its Liberty alone loaded
foreach name {RESULTS_DIR CORNER CORNER_LIB} {
  if { ![info exists ::env($name)] } {
    error "environment variable $name is not set"
  }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
