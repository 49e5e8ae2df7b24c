# seq: final timing at one corner
# Read the routed design with one corner's Liberty alone, so that no figure mixes corners; the environment names the files.
foreach name {SEQ_ODB SEQ_SPEF SEQ_LIB SEQ_SDC SEQ_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
}

# Load the design
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

# Keep the constraints as read
write_sdc -no_timestamp $::env(SEQ_OUT)/constraints.sdc

# Report the worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap input} -digits 4 > $::env(SEQ_OUT)/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input} -digits 4 > $::env(SEQ_OUT)/hold.rpt
check_setup -verbose > $::env(SEQ_OUT)/check_setup.rpt

# Print the figures
foreach {label side} {setup max hold min} {
  set paths [find_timing_paths -path_delay $side -group_path_count 1]
  if {[llength $paths] == 0} { error "sta.tcl: no $label path is timed" }
  puts "figure ${label}_slack_ns [sta::format_time [sta::worst_slack_cmd $side] 4]"
}
puts "figure endpoints [sta::endpoint_count]"
