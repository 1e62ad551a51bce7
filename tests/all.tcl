# tcltest suite runner
#
# Runs every tests/*.test, or the files named on the command line, each in
# its own tclsh, and fails on any failed or skipped case that tests/misses
# does not list. A listed case must fail on its result, and one that raised
# an error fails the run as well.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the listed misses
set misses [dict create]
if {![file readable tests/misses]} {
    puts stderr "all.tcl: tests/misses cannot be read"
    exit 1
}
set channel [open tests/misses]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
        continue
    }
    if {![regexp {^([\w.-]+\.test)\s+([\w.-]+)\s+(\S.*)$} $line -> file case reason]} {
        puts stderr "all.tcl: tests/misses: cannot read the line '$line'"
        exit 1
    }
    if {[dict exists $misses "$file $case"]} {
        puts stderr "all.tcl: tests/misses lists $file $case twice"
        exit 1
    }
    if {![file exists [file join tests $file]]} {
        puts stderr "all.tcl: tests/misses lists $file $case, but tests/$file does not exist"
        exit 1
    }
    dict set misses "$file $case" $reason
}
close $channel

# Give the report of each failed case, from its first ==== line to its last
proc failure_reports {output} {
    set reports [dict create]
    set name ""
    foreach line [split $output \n] {
        if {$name eq ""} {
            if {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
                set report {}
            }
            continue
        }
        if {$line eq "==== $name FAILED"} {
            dict set reports $name [join $report \n]
            set name ""
            continue
        }
        lappend report $line
    }
    return $reports
}

# Tell a case that failed on its result from one that raised an error,
# which tcltest reports as a wrong return code or a failed setup or cleanup.
# A result that holds such a line itself is read as an error too, which
# fails the run rather than passing a miss.
proc errored {report} {
    return [regexp -line {^---- (Test generated |Test setup failed|Test cleanup failed)} $report]
}

set status 0
set totals {total 0 passed 0 failed 0 skipped 0}
set seen_misses {}
set errored_misses {}
set files [lsort [glob -nocomplain tests/*.test]]
if {[llength $argv] > 0} {
    set files {}
    foreach file $argv {
        if {![file readable $file] || [file extension $file] ne ".test"} {
            puts stderr "all.tcl: $file is no readable test file"
            exit 1
        }
        lappend files $file
    }
}
set run_names [lmap file $files {file tail $file}]
foreach file $files {
    puts "all.tcl: running $file"
    set start [clock seconds]
    set code [catch {exec tclsh $file 2>@1} output]
    puts $output
    puts "all.tcl: $file took [expr {[clock seconds] - $start}] s"
    set name [file tail $file]

    # Read the tcltest summary line
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts stderr "all.tcl: $file printed no tcltest summary"
        set status 1
        continue
    }
    foreach key {total passed skipped failed} {
        dict incr totals $key [set $key]
    }
    set failed_cases [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set failed_names {}
    foreach {line case} $failed_cases {
        lappend failed_names $case
    }
    set reports [failure_reports $output]
    foreach case $failed_names {
        if {![dict exists $reports $case]} {
            puts stderr "all.tcl: $name $case failed, but its report cannot be found in the output"
            set status 1
        } elseif {[errored [dict get $reports $case]]} {
            if {[dict exists $misses "$name $case"]} {
                puts stderr "all.tcl: listed miss $name $case raised an error instead of failing on its result, so it does not count as the listed miss"
                lappend errored_misses "$name $case"
            } else {
                puts stderr "all.tcl: $name $case raised an error and is not a listed miss"
            }
            set status 1
        } elseif {[dict exists $misses "$name $case"]} {
            puts "all.tcl: listed miss $name $case: [dict get $misses "$name $case"]"
            lappend seen_misses "$name $case"
        } else {
            puts stderr "all.tcl: $name $case failed and is not a listed miss"
            set status 1
        }
    }
    if {$failed != [llength $failed_names]} {
        puts stderr "all.tcl: $file reports $failed failures but names [llength $failed_names]"
        set status 1
    }
    if {$skipped > 0} {
        puts stderr "all.tcl: $file skipped $skipped cases"
        set status 1
    }
    if {$code && $failed == 0} {
        puts stderr "all.tcl: $file exited with an error"
        set status 1
    }
}

# Flag listed misses that now pass, so that the list stays true
dict for {key reason} $misses {
    if {[lindex $key 0] in $run_names && $key ni $seen_misses && $key ni $errored_misses} {
        puts stderr "all.tcl: listed miss $key did not fail; remove it from tests/misses"
        set status 1
    }
}
puts [format "all.tcl: %d cases, %d passed, %d failed (%d listed misses), %d skipped" \
    [dict get $totals total] [dict get $totals passed] [dict get $totals failed] \
    [llength $seen_misses] [dict get $totals skipped]]
exit $status
