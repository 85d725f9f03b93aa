# Timing repair after the clock tree

# Read the constraints again over the built tree
source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

# Legalise what the repair moved
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
