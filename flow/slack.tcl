# Worst slack of the routed controller at one corner, from its extracted parasitics

# One corner a session, so that no figure mixes the two
set corner $::env(SLACK_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb

# The committed SDC, so that the derate and port delays are the designed ones
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "corner $corner"
report_worst_slack -max -digits 6
report_worst_slack -min -digits 6
puts "antenna violations [check_antennas]"
