# npn emitter count from the sizing file
source [file join [file dirname [info script]] .. lib vicsize tia.tcl]
puts [dict get [vicsize::tia::read_sizing [lindex $argv 0]] Q1 nx]
