# Middle tap cell

source [file join [file dirname [info script]] common.tcl]

# Draw the 75 uA sinks, 3 fingers of 2 um
tap::run dl_tap_mid 3 2.0
