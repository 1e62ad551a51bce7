# Engine faults against the accuracy test
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [file join $root build tests engine_faults]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "engine_faults.test: $text"
    flush stdout
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures of the nominal accuracy sizing at tt that a live fault must move,
# transimpedance in Ohm so that every figure is compared as a fraction
set live_figures {zt_ohm bw_ghz zin_ohm input_pole_ghz q1_re_10meg q1_re_3g5 irn_pa idd_ma}

# Smallest move, as a fraction, that counts a figure as moved
set live_move 1e-6

# Copy what the accuracy test reads into a folder of its own. The tables
# are linked, not copied, because they take 160 MB and are only read.
proc copy_project {name} {
    global root work
    foreach needed {build/lut build/extracted/tia.spice} {
        if {![file exists [file join $root $needed]]} {
            error "[file join $root $needed] is missing, which the accuracy test reads (make char, make layout and signoff extract signoff/rx.toml tia)"
        }
    }
    set copy [file join $work $name]
    file delete -force $copy
    file mkdir [file join $copy build extracted]
    foreach folder {bin lib benches design signoff tests xschem} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    file copy [file join $root build extracted tia.spice] [file join $copy build extracted tia.spice]
    file link -symbolic [file join $copy build lut] [file join $root build lut]
    return $copy
}

# Apply one patch of tests/faults to a copy
proc plant {copy fault} {
    global root
    if {[auto_execok patch] eq ""} {
        error "patch is not on PATH"
    }
    exec patch -s -d $copy -p1 < [file join $root tests faults $fault.patch]
}

# Evaluate the nominal accuracy sizing at tt in one tree, at both levels
proc nominal_figures {tree} {
    set script {
        lappend auto_path [file join [pwd] lib]
        package require vicsize::engine
        set setup [vicsize::engine::setup tests/cases/accuracy_nominal.sizing.tcl "" signoff/rx.toml]
        set conditions [vicsize::engine::conditions [lindex [dict get $setup corners] 0]]
        if {[dict get $conditions name] ne "tt"} {
            error "the first corner of signoff/rx.toml is not tt"
        }
        foreach {level iph} {0 0 100u 100e-6} {
            set evaluation [vicsize::engine::evaluate $setup $conditions $iph]
            dict set evaluation zt_ohm [expr {pow(10, [dict get $evaluation zt_dbohm] / 20.0)}]
            foreach name {zt_ohm bw_ghz zin_ohm input_pole_ghz q1_re_10meg q1_re_3g5 irn_pa idd_ma} {
                puts "$level $name [dict get $evaluation $name]"
            }
        }
    }
    set here [pwd]
    cd $tree
    try {
        set output [exec tclsh << $script]
    } finally {
        cd $here
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\S+) (\S+) (\S+)$} $line -> level name value]} {
            error "the evaluation in $tree printed the line '$line'"
        }
        dict set figures $level $name $value
    }
    return $figures
}

# Give the largest move of a figure as a fraction, with its level and name.
# A figure that is missing, not a finite number or a zero reference is refused.
proc largest_move {clean patched names} {
    set largest {}
    dict for {level values} $clean {
        foreach name $names {
            foreach {what result} [list clean $clean patched $patched] {
                if {![dict exists $result $level $name]} {
                    error "the $what evaluation has no $name at $level"
                }
                set value [dict get $result $level $name]
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "the $what $name at $level is '$value', not a finite number"
                }
            }
            set reference [dict get $clean $level $name]
            if {$reference == 0} {
                error "the clean $name at $level is zero, so no move can be taken"
            }
            set move [expr {([dict get $patched $level $name] - $reference) / double($reference)}]
            if {$largest eq "" || abs($move) > abs([lindex $largest 0])} {
                set largest [list $move $level $name]
            }
        }
    }
    return $largest
}

# Run tests/all.tcl on the accuracy test inside a copy, keep its log and
# echo the MISS lines of figures and the lines of all.tcl as it runs
proc run_accuracy {copy} {
    set log [file join $copy accuracy.log]
    step "[file tail $copy]: running tclsh tests/all.tcl tests/accuracy.test in $copy, log in $log"
    set start [clock seconds]
    set pipe [open |[list tclsh [file join $copy tests all.tcl] tests/accuracy.test 2>@1] r]
    set output ""
    while {[gets $pipe line] >= 0} {
        append output $line \n
        if {[string match "all.tcl: *" $line] || [llength [figure_misses $line]]} {
            step "[file tail $copy]: $line"
        }
    }
    set status [catch {close $pipe}]
    write_text $log $output
    step "[file tail $copy]: exit status $status after [expr {[clock seconds] - $start}] s"
    return [list $status $output]
}

# Give the MISS lines of figures, leaving out those that the accuracy test's
# own check of its comparison prints (names case-N and peaking)
proc figure_misses {output} {
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^accuracy\.test: MISS ([^:]+):} $line -> name] && ![regexp {^(case-\d+|peaking)$} $name]} {
            lappend lines $line
        }
    }
    return $lines
}

# Tell a run that passed from one that a figure failed. A run that failed
# without the MISS line of a figure, or passed with one, or printed no
# summary, is refused, because it says nothing about the fault.
proc verdict {status output} {
    if {![regexp -line {^all\.tcl: (\d+) cases, (\d+) passed, (\d+) failed} $output -> total passed failed]} {
        error "the run printed no summary of all.tcl"
    }
    set misses [figure_misses $output]
    if {$status == 0} {
        if {[llength $misses] > 0 || $failed > 0 || $total == 0} {
            error "the run passed with $failed failed cases and [llength $misses] MISS lines of figures"
        }
        return passed
    }
    if {[llength $misses] == 0} {
        error "the run failed with status $status but printed no MISS line of a figure"
    }
    return caught
}

step "checking the helpers"

set summary_pass "all.tcl: 57 cases, 57 passed, 0 failed (0 listed misses), 0 skipped"
set summary_fail "all.tcl: 57 cases, 56 passed, 1 failed (0 listed misses), 0 skipped"
set self_miss "accuracy.test: MISS case-1: engine 1.101, ngspice 1, error +10.1 % (bound 10 %)\naccuracy.test: MISS peaking: engine 1.010 dB"
set real_miss "accuracy.test: MISS input pole at nominal 0: engine 4.8, ngspice 9.5, error -49.0 % (bound 30 %)"

test verdict-1.1 {a passing run with only the comparison's own MISS lines is a pass} -body {
    verdict 0 "$self_miss\n$summary_pass\n"
} -result passed

test verdict-1.2 {a failing run with the MISS line of a figure is caught} -body {
    verdict 1 "$self_miss\n$real_miss\n$summary_fail\n"
} -result caught

test verdict-1.3 {a failing run with only the comparison's own MISS lines is refused} -body {
    verdict 1 "$self_miss\n$summary_fail\n"
} -returnCodes error -result {the run failed with status 1 but printed no MISS line of a figure}

test verdict-1.4 {a passing run with the MISS line of a figure is refused} -body {
    verdict 0 "$real_miss\n$summary_pass\n"
} -returnCodes error -result {the run passed with 0 failed cases and 1 MISS lines of figures}

test verdict-1.5 {a run without the summary of all.tcl is refused} -body {
    verdict 1 "$real_miss\nall.tcl: 57 cases\n"
} -returnCodes error -result {the run printed no summary of all.tcl}

test move-1.1 {the largest move is found in both orders, by its size} -body {
    set clean {0 {a 1.0 b 2.0} 100u {a 1.0 b 2.0}}
    list [largest_move $clean {0 {a 1.02 b 1.9} 100u {a 1.0 b 2.0}} {a b}] \
        [largest_move $clean {0 {a 1.0 b 2.0} 100u {a 0.9 b 2.04}} {a b}]
} -result {{-0.050000000000000044 0 b} {-0.09999999999999998 100u a}}

test move-1.2 {a move just past the live limit counts, one just under does not} -body {
    set clean {0 {a 1.0}}
    list [expr {abs([lindex [largest_move $clean {0 {a 1.0000011}} a] 0]) > $live_move}] \
        [expr {abs([lindex [largest_move $clean {0 {a 1.0000009}} a] 0]) > $live_move}]
} -result {1 0}

test move-1.3 {a missing, garbled or zero figure is refused} -body {
    list [catch {largest_move {0 {a 1.0}} {0 {}} a} message] $message \
        [catch {largest_move {0 {a 1.0}} {0 {a nan}} a} message] $message \
        [catch {largest_move {0 {a 0.0}} {0 {a 1.0}} a} message] $message
} -result {1 {the patched evaluation has no a at 0} 1 {the patched a at 0 is 'nan', not a finite number} 1 {the clean a at 0 is zero, so no move can be taken}}

# The clean copy shows that the copy holds what the accuracy test needs,
# and that the test passes there, so that a fault's run can be judged
test control-1.1 {the accuracy test passes in an unpatched copy} -body {
    set copy [copy_project clean]
    set clean_verdict [verdict {*}[run_accuracy $copy]]
} -result passed

set clean_figures {}
foreach {number fault} {1 engine_no_q1_go 2 engine_no_filter_noise} {
    test live-1.$number "$fault applies and moves a figure of the nominal point at tt" -body {
        if {$clean_figures eq ""} {
            step "evaluating tests/cases/accuracy_nominal.sizing.tcl at tt in $root"
            set clean_figures [nominal_figures $root]
        }
        set copy [copy_project $fault]
        plant $copy $fault
        step "$fault: evaluating tests/cases/accuracy_nominal.sizing.tcl at tt in $copy"
        lassign [largest_move $clean_figures [nominal_figures $copy] $live_figures] move level name
        step [format "%s: largest move %+.4f %% on %s at %s" $fault [expr {100.0 * $move}] $name $level]
        expr {abs($move) > $live_move}
    } -result 1
}

# Each fault must fail the accuracy test with the MISS line of a figure.
# A run that fails in another way raises an error, so that it cannot pass
# as the listed miss of its case.
foreach {number fault} {1 engine_no_q1_go 2 engine_no_filter_noise} {
    test fault-1.$number "the accuracy test catches $fault" -body {
        if {![info exists clean_verdict] || $clean_verdict ne "passed"} {
            error "the accuracy test did not pass in the unpatched copy, so $fault cannot be judged"
        }
        set copy [copy_project $fault]
        plant $copy $fault
        verdict {*}[run_accuracy $copy]
    } -result caught
}

cleanupTests
