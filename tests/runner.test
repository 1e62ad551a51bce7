# Suite runner tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [file join $root build tests runner]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "runner.test: $text"
    flush stdout
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Cases of the scratch suites: one that fails on its result, one whose
# body raises an error, one whose setup fails and one that passes
set definitions {
    result-1 {test result-1 {fails on its result} -body {expr {1 + 1}} -result 3}
    error-1  {test error-1 {raises an error} -body {error "deliberate error"} -result 1}
    setup-1  {test setup-1 {fails in its setup} -setup {error "deliberate setup error"} -body {expr 1} -result 1}
    pass-1   {test pass-1 {passes} -body {expr 1} -result 1}
}

# Write a scratch copy with all.tcl, a suite of the named cases and the
# given misses
proc scratch {name cases misses} {
    global root work definitions
    set copy [file join $work $name]
    file mkdir [file join $copy tests]
    file copy -force [file join $root tests all.tcl] [file join $copy tests all.tcl]
    set lines [list "package require tcltest" "namespace import ::tcltest::*"]
    foreach case $cases {
        lappend lines [dict get $definitions $case]
    }
    lappend lines cleanupTests
    write_text [file join $copy tests tiny.test] "[join $lines \n]\n"
    if {$misses ne ""} {
        write_text [file join $copy tests misses] "# Known test misses of the scratch suite\n$misses"
    }
    return $copy
}

# Run all.tcl in a scratch copy, and give its exit status and whether it
# printed the message
proc run_suite {name cases misses message} {
    set copy [scratch $name $cases $misses]
    set status [catch {exec tclsh [file join $copy tests all.tcl] 2>@1} output]
    write_text [file join $copy run.log] $output
    step "$name: all.tcl exited with status $status, see [file join $copy run.log]"
    return [list $status [string match "*$message*" $output]]
}

set listed "tiny.test result-1 the scratch case fails on its result\n"

step "running all.tcl in scratch copies under $work"

test runner-1.1 {a listed case that fails on its result passes as a miss} -body {
    run_suite result_listed {result-1 pass-1} $listed \
        "all.tcl: 2 cases, 1 passed, 1 failed (1 listed misses), 0 skipped"
} -result {0 1}

test runner-1.2 {a listed case that raises an error fails the run and is named} -body {
    run_suite error_listed {result-1 error-1 pass-1} "${listed}tiny.test error-1 listed\n" \
        "listed miss tiny.test error-1 raised an error instead of failing on its result"
} -result {1 1}

test runner-1.3 {a listed case whose setup fails fails the run and is named} -body {
    run_suite setup_listed {result-1 setup-1 pass-1} "${listed}tiny.test setup-1 listed\n" \
        "listed miss tiny.test setup-1 raised an error instead of failing on its result"
} -result {1 1}

test runner-1.4 {an unlisted failure fails the run} -body {
    run_suite result_unlisted {result-1 pass-1} "tiny.test pass-1 listed\n" \
        "tiny.test result-1 failed and is not a listed miss"
} -result {1 1}

test runner-1.5 {an unlisted error fails the run} -body {
    run_suite error_unlisted {result-1 error-1} $listed "tiny.test error-1 raised an error and is not a listed miss"
} -result {1 1}

test runner-1.6 {a listed case that passes fails the run} -body {
    run_suite pass_listed {result-1 pass-1} "${listed}tiny.test pass-1 listed\n" \
        "listed miss tiny.test pass-1 did not fail; remove it from tests/misses"
} -result {1 1}

test runner-2.1 {a misses line without a reason fails the run} -body {
    run_suite garbled_reason {result-1} "tiny.test result-1\n" \
        "tests/misses: cannot read the line 'tiny.test result-1'"
} -result {1 1}

test runner-2.2 {a misses line that names no .test file fails the run} -body {
    run_suite garbled_file {result-1} "tiny result-1 reason\n" \
        "tests/misses: cannot read the line 'tiny result-1 reason'"
} -result {1 1}

test runner-2.3 {a case listed twice fails the run} -body {
    run_suite twice {result-1} "$listed$listed" "tests/misses lists tiny.test result-1 twice"
} -result {1 1}

test runner-2.4 {a listed file that does not exist fails the run} -body {
    run_suite no_file {result-1} "${listed}gone.test case-1 reason\n" \
        "tests/misses lists gone.test case-1, but tests/gone.test does not exist"
} -result {1 1}

test runner-2.5 {a missing misses file fails the run} -body {
    run_suite no_misses {pass-1} "" "tests/misses cannot be read"
} -result {1 1}

cleanupTests
