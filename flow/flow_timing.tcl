# Routed sequencer at one Liberty corner
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# OpenSTA times the SDC's port loads wrongly until the SPEF is read again
read_spef $::env(TIMING_SPEF)

# Reports
set out $::env(TIMING_OUT)
write_sdc -no_timestamp $out/applied.sdc
report_parasitic_annotation -report_unannotated > $out/annotation.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt

set slacks [open $out/slack.txt w]
puts $slacks "setup [worst_slack -max]"
puts $slacks "hold [worst_slack -min]"
close $slacks
