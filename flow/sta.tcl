read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# The kit's extraction rules hold nominal RC only, so each corner scales them by its own factor.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_FACTOR) -cc_factor $::env(RC_FACTOR) -gndc_factor $::env(RC_FACTOR)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
