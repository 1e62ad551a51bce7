# Mirror-gate filter tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases]
set work [file join $root build tests filters]
set bench [file join $root benches tia_filters.spice]
set limits [file join $root signoff rx.limits.toml]

# The mirror-gate filter rule keeps the reference noise out of the signal path
set corner_limit_khz 100

set filter_names {nb_khz pb3_khz pb5_khz g7_khz}

proc step {text} {
    puts "filters.test: $text"
    flush stdout
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Accept a finite number only, since Tcl reads nan and inf as doubles
proc is_finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {double($value)}} number]
        && abs($number) < Inf}]
}

# Read the corner names of the specification
proc spec_corners {path} {
    set corners {}
    set in_corner 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set in_corner [expr {$line eq {[[corner]]}}]
        } elseif {$in_corner && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend corners $name
        }
    }
    if {[llength $corners] == 0} {
        error "$path names no corner"
    }
    return $corners
}

# Read the filter figures of one corner from the output of signoff sim
proc read_sim {output corner} {
    global filter_names
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^filters [string map {. \\.} $corner]: (.*)$" [string trim $line] -> rest]} {
            lappend found $rest
        }
    }
    if {[llength $found] != 1} {
        error "signoff sim printed [llength $found] filter lines for corner $corner"
    }
    set figures [dict create]
    foreach part [split [lindex $found 0] ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $part -> name value]} {
            error "corner $corner: cannot read '$part'"
        }
        if {![is_finite $value]} {
            error "corner $corner: figure $name is not a number: $value"
        }
        dict set figures $name $value
    }
    foreach name $filter_names {
        if {![dict exists $figures $name]} {
            error "corner $corner: figure $name is missing"
        }
    }
    return $figures
}

# Hold every filter corner at or below the limit
proc over_limit {figures} {
    global filter_names corner_limit_khz
    set misses {}
    foreach name $filter_names {
        if {![dict exists $figures $name]} {
            lappend misses "$name is missing"
        } elseif {![is_finite [dict get $figures $name]] || [dict get $figures $name] <= 0} {
            lappend misses "$name is not a positive number: [dict get $figures $name]"
        } elseif {[dict get $figures $name] > $corner_limit_khz} {
            lappend misses "$name is [dict get $figures $name] kHz, over $corner_limit_khz kHz"
        }
    }
    return $misses
}

# Run the bench on one case netlist and read what it printed
proc run_case {case} {
    global root cases work bench
    step "running the filters bench on filters_$case"
    set netlist [file join $cases filters_$case.spice]
    if {![file readable $netlist]} {
        error "case netlist $netlist cannot be read"
    }
    set folder [file join $work $case]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\n"

    # keep the title line first, and point relative includes into benches/
    set lines [lmap line [split [read_text $bench] \n] {
        if {[regexp {^(\s*\.include\s+)(\S+)\s*$} $line -> head name] && [file pathtype $name] eq "relative"} {
            set line $head[file join $root benches $name]
        }
        set line
    }]
    write_text [file join $folder deck.spice] [join [list [lindex $lines 0] \
        ".param vdd=1.2 ibias=50u" ".include $netlist" {*}[lrange $lines 1 end]] \n]

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.spice 2>@1} output]
    } finally {
        cd $here
    }
    write_text [file join $folder run.log] $output

    # fail on a bad exit or any error line
    if {$status} {
        error "ngspice failed on filters_$case: [lrange [split $output \n] end-5 end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice failed on filters_$case: $line"
        }
    }

    # collect figures and notes
    set figures [dict create]
    set notes {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![is_finite $value]} {
                error "filters_$case: figure $name is not a number: $value"
            }
            dict set figures $name $value
        } elseif {[string match note:* $line]} {
            lappend notes $line
        }
    }
    return [dict create figures $figures notes $notes]
}

proc relative {name value expected fraction} {
    if {abs($value - $expected) > $fraction*abs($expected)} {
        return [list "$name is $value, expected $expected within [expr {100*$fraction}] %"]
    }
    return {}
}

# Corner of an RC low-pass in kHz
proc rc_khz {resistance capacitance} {
    return [expr {1e-3/(2*acos(-1)*$resistance*$capacitance)}]
}

file delete -force $work
file mkdir $work

# schematic at every corner of the specification
test filters-1.1 {every filter corner of the schematic is at or below the limit at every corner} -body {
    set misses {}
    foreach corner [spec_corners $limits] {
        step "running signoff sim filters --schematic at $corner"
        set output [exec signoff sim signoff/rx.toml filters --schematic --corner $corner 2>@1]
        write_text [file join $work schematic_$corner.log] $output
        set figures [read_sim $output $corner]
        step "$corner: [join [lmap name $filter_names {format "%s %s" $name [dict get $figures $name]}] {, }]"
        foreach miss [over_limit $figures] {
            lappend misses "$corner: $miss"
        }
    }
    set misses
} -result {}

# hand-written RC filters
test filters-2.1 {four RC filters under the limit match 1/(2 pi R C) and pass} -body {
    set result [run_case under]
    set figures [dict get $result figures]
    set misses {}
    if {[lsort [dict keys $figures]] ne [lsort $filter_names]} {
        lappend misses "figures are [lsort [dict keys $figures]]"
    }
    foreach {name resistance} {nb_khz 16e3 pb3_khz 20e3 pb5_khz 27e3 g7_khz 40e3} {
        lappend misses {*}[relative $name [dict get $figures $name] [rc_khz $resistance 100e-12] 0.005]
    }
    lappend misses {*}[over_limit $figures]
    set misses
} -result {}

test filters-2.2 {a G7 filter at 101 kHz fails the check} -body {
    set figures [dict get [run_case over] figures]
    set misses {}
    foreach {name resistance} {nb_khz 40e3 pb3_khz 27e3 pb5_khz 20e3 g7_khz 15.75e3} {
        lappend misses {*}[relative $name [dict get $figures $name] [rc_khz $resistance 100e-12] 0.005]
    }
    concat $misses [over_limit $figures]
} -match glob -result {{g7_khz is * kHz, over 100 kHz}}

test filters-2.3 {a G7 filter that never falls prints the sweep end with a note and fails} -body {
    set result [run_case flat]
    set misses [relative g7_khz [dict get $result figures g7_khz] 1e5 1e-6]
    if {[llength [lsearch -all [dict get $result notes] "*filter g7 *sweep end*"]] != 1} {
        lappend misses "notes are [dict get $result notes]"
    }
    concat $misses [over_limit [dict get $result figures]]
} -match glob -result {{g7_khz is 1* kHz, over 100 kHz}}

# broken inputs
test filters-3.1 {a netlist without the net G7R makes the run fail} -body {
    run_case no_g7r
} -returnCodes error -match glob -result {ngspice failed on filters_no_g7r*}

test filters-3.2 {a missing case netlist makes the run fail} -body {
    if {[file exists [file join $cases filters_absent.spice]]} {
        error "filters_absent.spice must not exist"
    }
    run_case absent
} -returnCodes error -match glob -result {case netlist * cannot be read}

test filters-3.3 {a corner line without g7_khz fails} -body {
    read_sim "filters tt: nb_khz=56.1, pb3_khz=67.352, pb5_khz=68.231\n" tt
} -returnCodes error -result {corner tt: figure g7_khz is missing}

test filters-3.4 {a garbled figure fails} -body {
    read_sim "filters tt: nb_khz=56.1, pb3_khz=67.352, pb5_khz=nan, g7_khz=59.324\n" tt
} -returnCodes error -result {corner tt: figure pb5_khz is not a number: nan}

test filters-3.5 {output without the corner's line fails} -body {
    read_sim "filters tt: nb_khz=56.1, pb3_khz=67.352, pb5_khz=68.231, g7_khz=59.324\n" ss_hot
} -returnCodes error -result {signoff sim printed 0 filter lines for corner ss_hot}

test filters-3.6 {a line cut short fails} -body {
    read_sim "filters tt: nb_khz=56.1, pb3_khz=67.352, pb5_khz=68.231, g7_khz\n" tt
} -returnCodes error -result {corner tt: cannot read ' g7_khz'}

test filters-3.7 {a figure missing from the output fails the check} -body {
    over_limit {nb_khz 56.1 pb3_khz 67.352 pb5_khz 68.231}
} -result {{g7_khz is missing}}

test filters-3.8 {a corner of nan fails the check} -body {
    over_limit {nb_khz nan pb3_khz 67.352 pb5_khz 68.231 g7_khz 59.324}
} -result {{nb_khz is not a positive number: nan}}

cleanupTests
