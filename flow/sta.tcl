# one corner loaded at a time: setup at the slow corner, hold at the fast one
set corners {
  slow {sg13g2_stdcell_slow_1p08V_125C.lib max setup_slack_ns}
  fast {sg13g2_stdcell_fast_1p32V_m40C.lib min hold_slack_ns}
}
lassign [dict get $corners $::env(STA_CORNER)] liberty check figure

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/$liberty
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_parasitic_annotation
report_checks -path_delay $check -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# no constrained path leaves the slack infinite
set slack [worst_slack -$check]
if { ![string is double -strict $slack] || abs($slack) > 1000 } {
  error "no worst $check slack at the $::env(STA_CORNER) corner: $slack"
}
puts "$figure = [format %.4f $slack]"
