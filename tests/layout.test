# Layout script tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vicsize_layout_[pid]]
file delete -force $work
file mkdir $work
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magic_rc [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set klayout_path [file join $pdk_root ihp-sg13g2 libs.tech klayout]

proc step {text} {
    puts "layout.test: $text"
    flush stdout
}

# Run a command from the repository root and return its status and output
proc run {args} {
    global root
    set code [catch {exec -ignorestderr {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 1
        }
    } else {
        set status 0
    }
    return [list $status $output]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Draw the npn once for the Magic runs below
proc draw_npn {} {
    global work klayout_path env
    set env(KLAYOUT_PATH) $klayout_path
    return [run klayout -zz -r layout/npn.py -rd nx=2 -rd gds=$work/npn_nx2.gds -rd pins=$work/npn_nx2.tcl]
}

# Run the Magic layout script on a sizing file into the work folder
proc draw_tia {sizing {npn_pins ""}} {
    global work magic_rc env
    if {$npn_pins eq ""} {
        set npn_pins $work/npn_nx2.tcl
    }
    file mkdir $work/layout
    set env(VICSIZE_SIZING) $sizing
    set env(VICSIZE_NPN) $npn_pins
    set env(VICSIZE_BUILD) $work/layout
    set env(VICSIZE_GDS) $work/tia.gds
    set env(VICSIZE_LEF) $work/tia.lef
    file delete -force $work/tia.gds $work/tia.lef
    return [run magic -dnull -noconsole -rcfile $magic_rc layout/tia.tcl]
}

cd $root

step "drawing the npn13G2 PCell"
test npn-1.1 {the PCell is drawn with its three pins} -body {
    lassign [draw_npn] status output
    list $status [file exists $work/npn_nx2.gds] [regexp {wrote \S+ with 3 pins} $output]
} -result {0 1 1}

test npn-1.2 {an emitter count of zero is refused} -body {
    lassign [run klayout -zz -r layout/npn.py -rd nx=0 -rd gds=$work/bad.gds -rd pins=$work/bad.tcl] status output
    list [expr {$status != 0}] [file exists $work/bad.gds]
} -result {1 0}

step "drawing the TIA in Magic"
test tia-1.1 {the hand sizing draws a GDS and a LEF} -body {
    lassign [draw_tia tests/cases/accuracy_nominal.sizing.tcl] status output
    list $status [file size $work/tia.gds] [file exists $work/tia.lef] [regexp {tia.tcl: cell is} $output]
} -match regexp -result {0 [1-9][0-9]+ 1 1}

test tia-1.2 {a sizing file without M4 stops Magic with an error naming the file} -body {
    set text [exec grep -v {^set tia(M4) } tests/cases/accuracy_nominal.sizing.tcl]
    write_text $work/no_m4.sizing.tcl $text
    lassign [draw_tia $work/no_m4.sizing.tcl] status output
    list [expr {$status != 0}] [regexp {no_m4.sizing.tcl has no size for M4} $output] [file exists $work/tia.gds]
} -result {1 1 0}

test tia-1.3 {a garbled sizing file stops Magic} -body {
    write_text $work/garbled.sizing.tcl "set tia(M1) \{nf 18 wf 2 l\n"
    lassign [draw_tia $work/garbled.sizing.tcl] status output
    list [expr {$status != 0}] [regexp {garbled.sizing.tcl} $output] [file exists $work/tia.gds]
} -result {1 1 0}

test tia-1.4 {a missing npn pin file stops Magic} -body {
    lassign [draw_tia tests/cases/accuracy_nominal.sizing.tcl $work/missing.tcl] status output
    list [expr {$status != 0}] [file exists $work/tia.gds]
} -result {1 0}

test tia-1.5 {an npn drawn with the wrong emitter count is refused} -body {
    set text [regsub -line {^set tia\(Q1\) .*$} [exec cat tests/cases/accuracy_nominal.sizing.tcl] "set tia(Q1) \{nx 4\}"]
    write_text $work/nx4.sizing.tcl $text
    lassign [draw_tia $work/nx4.sizing.tcl] status output
    list [expr {$status != 0}] [regexp {does not have nx 4} $output]
} -result {1 1}

step "adding EXTBlock"
test extblock-1.1 {the drawn TIA gets EXTBlock over its three resistors} -body {
    lassign [draw_tia tests/cases/accuracy_nominal.sizing.tcl] status output
    lassign [run klayout -zz -r layout/extblock.py -rd gds=$work/tia.gds] status output
    list $status [regexp {over 3 rppd bodies} $output]
} -result {0 1}

test extblock-1.2 {a GDS without resistors is refused} -body {
    lassign [run klayout -zz -r layout/extblock.py -rd gds=$work/npn_nx2.gds] status output
    list [expr {$status != 0}] [regexp {npn_nx2.gds has no rppd body} $output]
} -result {1 1}

test extblock-1.3 {a missing GDS is refused} -body {
    lassign [run klayout -zz -r layout/extblock.py -rd gds=$work/missing.gds] status output
    expr {$status != 0}
} -result 1

test extblock-1.4 {no GDS argument is refused} -body {
    lassign [run klayout -zz -r layout/extblock.py] status output
    list [expr {$status != 0}] [regexp {give -rd gds=FILE} $output]
} -result {1 1}

file delete -force $work
cleanupTests
