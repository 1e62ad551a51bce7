# Engine refusal tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require vicsize::size

set work [file join $root build tests refusal]
set cases [file join $root tests cases]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "refusal.test: $text"
    flush stdout
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run vicsize predict and return its status and standard output
proc predict {args} {
    global root work
    set out [file join $work predict.out]
    set status 0
    if {[catch {exec tclsh [file join $root bin vicsize] predict tia {*}$args >$out 2>@1} message options]} {
        set status 1
    }
    return [list $status [read_text $out]]
}

# Give the figure lines of a predict report, one per corner and level
proc figure_lines {report} {
    set lines [split $report \n]
    set start [lsearch $lines "## Figures*"]
    set end [lsearch $lines "## Stage equations"]
    return [lrange $lines [expr {$start + 2}] [expr {$end - 2}]]
}

# Corners and rows of the solve, with tt at 1.08 V added as the solve adds it
set setup [vicsize::engine::setup design/tia.sizing.tcl design/tia.wiring.tcl signoff/rx.toml]
set rows [vicsize::size::rows signoff/rx.toml]
set corners [vicsize::size::corners signoff/rx.toml]

# Try a sizing file in the solve and answer its result
proc trial {path} {
    global setup rows corners
    return [vicsize::size::trial $setup [vicsize::tia::read_sizing $path] $rows $corners {}]
}

foreach {case file reason} {
    1 refuse_q1_saturated.sizing.tcl {Q1 saturates, because M3 supplies * uA, less than Ic1 of * uA}
    2 refuse_clamped.sizing.tcl {M7 leaves its table at vsb * V}
    3 refuse_starved.sizing.tcl {I7 is starved, * uA against * uA at 0 uA}
} {
    set path [file join $cases $file]
    step "predicting $file"
    lassign [predict -sizing $path] status report

    test predict-$case.1 "vicsize predict gives the reason for $file at every corner" -body {
        set lines [figure_lines $report]
        set refused [lmap line $lines {string match "* refused: $reason at *" $line}]
        list $status [llength $lines] [lsort -unique $refused]
    } -result {0 5 1}

    test predict-$case.2 "no figure is printed for $file" -body {
        regexp -line {^\S+ +(0|100) +[0-9.]+} [join [figure_lines $report] \n]
    } -result 0

    test solve-$case.1 "the solve scores $file last and keeps the reason" -body {
        set result [trial $path]
        list [lindex [dict get $result score] 0] [dict get $result complete] \
            [string match "refused: $reason at *" [dict get $result failure]]
    } -result {Inf 0 1}
}

# Build the two photocurrent levels of a corner from branch currents in uA
proc levels {quiet lit} {
    set per_level {}
    foreach iph {0 100e-6} currents [list $quiet $lit] {
        set branches [dict create]
        foreach branch {Ic1 I4D I4 I7} value $currents {
            dict set branches $branch [expr {$value * 1e-6}]
        }
        lappend per_level $iph [dict create op [dict create currents $branches]]
    }
    return $per_level
}

set conditions [dict create name tt vdd 1.2 temp 27 ibias 1e-4 table tt]

test starved-1.1 {I7 at 0.501 of its 0 uA current is not starved} -body {
    vicsize::engine::starved $conditions [levels {100 100 100 200} {100 100 100 100.2}]
} -result {}

test starved-1.2 {I7 at 0.499 of its 0 uA current is refused with its currents} -body {
    vicsize::engine::starved $conditions [levels {100 100 100 200} {100 100 100 99.8}]
} -returnCodes error -result {refused: I7 is starved, 99.8 uA against 200.0 uA at 0 uA at tt, 100 uA}

test starved-1.3 {of two starved branches the first in the list is named, with I4 listed before I7} -body {
    list [catch {vicsize::engine::starved $conditions [levels {100 100 200 200} {100 100 90 80}]} message] $message
} -result {1 {refused: I4 is starved, 90.0 uA against 200.0 uA at 0 uA at tt, 100 uA}}

test starved-1.4 {a rise of the branch current at 100 uA is not starved} -body {
    vicsize::engine::starved $conditions [levels {100 100 100 100} {400 100 100 100}]
} -result {}

test starved-1.5 {a level without a branch current fails} -body {
    set per_level [levels {100 100 100 100} {100 100 100 100}]
    lset per_level 3 [dict create op [dict create currents [dict create Ic1 1e-4]]]
    vicsize::engine::starved $conditions $per_level
} -returnCodes error -match glob -result {*I4D*}

step "MOS capacitors and resistors past their tables"

# Evaluate the committed sizing at tt and 0 uA with one device-model call
# replaced by a script that reports a clamped VGS for the chosen models
proc clamped_by {call models} {
    global setup
    set conditions [vicsize::engine::conditions [dict get [vicsize::size::corners signoff/rx.toml] tt]]
    rename vicsize::devices::$call vicsize::devices::kept_$call
    proc vicsize::devices::$call {corner model size vgs {clamped ""}} [string map [list @CALL@ $call @MODELS@ $models] {
        if {$model in {@MODELS@} && $clamped ne ""} {
            upvar 1 $clamped names
            lappend names vgs
        }
        return [kept_@CALL@ $corner $model $size $vgs]
    }]
    try {
        catch {vicsize::engine::operating_point $setup $conditions 0.0} message
    } finally {
        rename vicsize::devices::$call {}
        rename vicsize::devices::kept_$call vicsize::devices::$call
    }
    return $message
}

test clamp-9.1 {a PMOS filter capacitor whose gate leaves its table is refused, the first in the topology named} -body {
    clamped_by mos_capacitor sg13_lv_pmos
} -match glob -result {refused: CF3 leaves its table at vgs * V at tt, 0 uA}

test clamp-9.2 {a mirror-filter resistor whose gate leaves its table is refused} -body {
    clamped_by mos_resistor {sg13_lv_nmos sg13_lv_pmos}
} -match glob -result {refused: RF1 leaves its table at vgs * V at tt, 0 uA}

test clamp-9.3 {with no clamp reported the operating point is answered} -body {
    dict exists [clamped_by mos_capacitor {}] nodes
} -result 1

test solve-9.1 {a garbled table is no refusal: it stops the solve with its name} -body {
    set tables [file join $work lut]
    file mkdir $tables
    foreach path [glob build/lut/*.tbl] {
        file link -symbolic [file join $tables [file tail $path]] [file normalize $path]
    }
    file delete [file join $tables npn13G2_ss_hot.tbl]
    set channel [open [file join $tables npn13G2_ss_hot.tbl] w]
    puts $channel "# vicsize lookup table\ngarbled"
    close $channel
    vicsize::devices::use $tables
    try {
        trial [file join $root design tia.sizing.tcl]
    } finally {
        vicsize::devices::use build/lut
    }
} -returnCodes error -match glob -result {*npn13G2_ss_hot*}

cleanupTests
