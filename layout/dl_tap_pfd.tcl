# Detector tap cell

source [file join [file dirname [info script]] common.tcl]

# Draw the 300 uA sinks, 6 fingers of 4 um
tap::run dl_tap_pfd 6 4.0
