# pulvid sequencer timing at one library corner

# load the routed block with one corner's Liberty
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)

# constraints with their 5% derate, then the extracted wiring
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# worst slacks under a corner heading
puts "corner $::env(FLOW_CORNER)"
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# rule check of the routed database
if {[info exists ::env(FLOW_DRC_REPORT)]} {
    drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
}
