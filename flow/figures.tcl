# ============================================================================
# figures.tcl   slack and MC delay of the routed counters
# ============================================================================

# Runs after the final report, on the extracted parasitics with the clock
# propagated, and writes one "name value" line per figure.
set figures [open $::env(REPORTS_DIR)/figures.txt w]

foreach corner {slow fast} {
    puts $figures "setup_slack_${corner}_ns [sta::worst_slack -max -corner $corner]"
    puts $figures "hold_slack_${corner}_ns [sta::worst_slack -min -corner $corner]"
}

# MC delay after the FPRE edge at the block's pin, slow corner
set mc_path [find_timing_paths -to [get_ports mc] -path_delay max -corner slow]
set mc_point [lindex [get_property $mc_path points] end]
puts $figures "mc_delay_ns [get_property $mc_point arrival]"

close $figures
