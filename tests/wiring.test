# Wiring capacitance tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vicsize::wiring

set small [file join $root tests cases wiring_small.spice]
set committed [file join $root design tia.wiring.tcl]
set vicsize [file join $root bin vicsize]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vicsize_wiring_[pid]]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "wiring.test: $text"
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

# Copy a file with one whole line replaced
proc edited {source name line replacement} {
    global work
    set lines [split [read_text $source] \n]
    set index [lsearch -exact $lines $line]
    if {$index < 0 || [lsearch -exact -start [expr {$index + 1}] $lines $line] >= 0} {
        error "the line '$line' is not in $source exactly once"
    }
    set path [file join $work $name]
    write_text $path [join [lreplace $lines $index $index {*}[split $replacement \n]] \n]
    return $path
}

# Round the totals of an extraction to 0.01 fF
proc totals {extraction} {
    set result {}
    dict for {net figures} [dict get $extraction nets] {
        lappend result $net [format %.2f [dict get $figures total]]
    }
    return $result
}

# Give the three largest partners of a net, rounded to 0.01 fF
proc largest {extraction net} {
    set result {}
    foreach {partner value} [lrange [dict get $extraction nets $net partners] 0 5] {
        lappend result $partner [format %.2f $value]
    }
    return $result
}

# The small extraction of tests/cases/wiring_small.spice, in fF:
#
#   X is x, x__a_1_2t0 and X__b3. Cw5 joins two of its pieces and counts
#   for nothing. VSS 2 + 1.5 = 3.5, OUT 3 + 1.25 = 4.25 (Cw2, Cw3),
#   V1 0.5, net_1_2_3_4 0.75, VDD 2.25. Total 11.25, within its 12.
#   OUT is OUT, OUT__label1xn10 and out__s2. X 4.25, VSS 6, IN 0.25,
#   net_1_2_3_4 0.5 (written NET_1_2_3_4 in Cw10). Total 11, over its 10
#   by 1.
#   V1 is v1 and v1__a_5_6n1 (and V1__a_5_6n1). Cw12 is within the net.
#   X 0.5, VSS 4, VDD 3.5. Total 8.00, exactly its target of 8.
#   IN is IN and In__label0xt2. Cw16 is within the net. OUT 0.25, VSS 5,
#   ground 0 2.76. Total 8.01, just past its 8.
#   Every other signal net has one capacitor, A7 1.1 to PREF 2.1 fF.
#   The floating net_1_2_3_4 is tied to 0 by Rfloat0 and is no signal net.
step "reading $small"
set extraction [vicsize::wiring::extract $small]

test wiring-1.1 {the totals of the small extraction match the sums in the comment} -body {
    step "comparing the totals of every signal net"
    totals $extraction
} -result {A7 1.10 B 1.20 G7 1.30 G7R 1.40 G8 1.50 IBIAS 1.60 IN 8.01 NB 1.70 OUT 11.00\
    PB3 1.80 PB5 1.90 PREF 2.10 V1 8.00 X 11.25}

test wiring-1.2 {the largest partners match the comment} -body {
    step "comparing the three largest partners of X, OUT, V1 and IN"
    lmap net {X OUT V1 IN} {list $net [largest $extraction $net]}
} -result {{X {OUT 4.25 VSS 3.50 VDD 2.25}} {OUT {VSS 6.00 X 4.25 net_1_2_3_4 0.50}}\
    {V1 {VSS 4.00 VDD 3.50 X 0.50}} {IN {VSS 5.00 0 2.76 OUT 0.25}}}

test wiring-1.3 {every piece is merged into its net under the schematic name} -body {
    step "checking that no piece is left as a net or a partner of its own"
    set names [dict keys [dict get $extraction nets]]
    dict for {net figures} [dict get $extraction nets] {
        lappend names {*}[dict keys [dict get $figures partners]]
    }
    list [lsort [dict keys [dict get $extraction nets]]] \
        [lsearch -all -inline $names *__*] \
        [lsort -unique [lsearch -all -inline -regexp $names {^[a-z]}]]
} -result {{A7 B G7 G7R G8 IBIAS IN NB OUT PB3 PB5 PREF V1 X} {} net_1_2_3_4}

test wiring-1.4 {a capacitor between pieces of one net counts for nothing} -body {
    step "counting the capacitors within one net"
    list [dict get $extraction same] [dict get $extraction capacitors] \
        [dict exists $extraction nets X partners X]
} -result {3 27 0}

test wiring-1.5 {the report gives the verdict against each target} -body {
    step "reading the verdicts of the report"
    set verdicts {}
    foreach line [split [vicsize::wiring::report $extraction] \n] {
        set net [lindex $line 0]
        if {$net ni {V1 X OUT IN G8}} {
            continue
        }
        if {![regexp {\s(\d+\.\d\d)  (within|over by \S+ fF)$} $line -> target verdict]} {
            lassign {} target verdict
        }
        lappend verdicts $net $target $verdict
    }
    set verdicts
} -result {G8 {} {} IN 8.00 {over by 0.01 fF} OUT 10.00 {over by 1.00 fF} V1 8.00 within X 12.00 within}

test wiring-1.6 {every target names a signal net} -body {
    step "checking the nets of wiring_targets"
    set nets [vicsize::wiring::signal_nets]
    lmap {net target} $vicsize::tia::wiring_targets {expr {$net in $nets && $target > 0}}
} -result {1 1 1 1}

# The ranking by value, with G8's partners in both orders of size
set g8_line {Cw21 g8 VSS 1.5e-15}
set index 1
foreach {case replacement expected} [list \
    second_larger "$g8_line\nCw27 g8 OUT 2.5e-15" {OUT 2.50 VSS 1.50} \
    first_larger "Cw21 g8 VSS 2.5e-15\nCw27 g8 OUT 1.5e-15" {VSS 2.50 OUT 1.50}] {
    test wiring-2.$index "partners are ranked by value, $case" -body {
        step "ranking the partners of G8 with the $case"
        set path [edited $small $case.spice $g8_line $replacement]
        largest [vicsize::wiring::extract $path] G8
    } -result $expected
    incr index
}

test wiring-3.1 {the command writes the table that the reader takes back} -body {
    step "running bin/vicsize wiring on the small extraction"
    set out [file join $work first tia.wiring.tcl]
    set printed [exec tclsh $vicsize wiring tia -netlist $small -out $out]
    set lines [split [read_text $out] \n]
    list [lindex $lines 0] [lindex $lines 1] \
        [string match "*X *11.25 *OUT 4.25 38%*within*" $printed] \
        [string match "*wrote $out" $printed] \
        [expr {[vicsize::wiring::read $out] eq [totals $extraction]}]
} -result [list "# TIA wiring capacitance" "# Generated by vicsize wiring tia -netlist $small" 1 1 1]

test wiring-3.2 {two runs write the same bytes} -body {
    step "running a second time and comparing the tables"
    set again [file join $work again tia.wiring.tcl]
    vicsize::wiring::run $small $again
    string equal [read_text [file join $work first tia.wiring.tcl]] [read_text $again]
} -result 1

test wiring-3.3 {a net over its target is printed and the command exits 0} -body {
    step "checking the exit of a run with OUT and IN over their targets"
    set code [catch {exec tclsh $vicsize wiring tia -netlist $small -out [file join $work over.tcl]} printed]
    list $code [regexp -line {^OUT .*over by 1\.00 fF$} $printed]
} -result {0 1}

# Broken extractions, each a copy of the small one with one line changed
set out_line {Cw8 OUT VSS 6e-15}
set broken [list \
    five_fields $out_line {Cw8 OUT VSS 6e-15 m=1} {needs a name, two nodes and a value} \
    three_fields $out_line {Cw8 OUT VSS} {needs a name, two nodes and a value} \
    non_numeric $out_line {Cw8 OUT VSS six} {not a number in farads} \
    unit_suffix $out_line {Cw8 OUT VSS 6f} {not a number in farads} \
    not_a_number $out_line {Cw8 OUT VSS nan} {not a number in farads} \
    negative $out_line {Cw8 OUT VSS -6e-15} {negative value} \
    femtofarads $out_line {Cw8 OUT VSS 6.0} {no wiring capacitance in farads} \
    duplicate $out_line "$out_line\nCw8 OUT VSS 1e-15" {already defined} \
    unknown_node $out_line {Cw8 OUTT VSS 6e-15} {node OUTT of Cw8 is no piece} \
    unknown_card $out_line {Lw8 OUT VSS 6e-9} {cannot read the card} \
    short_device {X1 x v1 VSS__label4xt21 VSS sg13_lv_nmos w=1u l=0.13u} {X1 w=1u} {needs a name, its nodes and a model} \
    nested "$out_line" "$out_line\n.subckt inner A B\n.ends inner" {.subckt inside .subckt tia} \
    no_subckt {.subckt tia IN OUT IBIAS VDD VSS} {.subckt tia2 IN OUT IBIAS VDD VSS} {has no .subckt tia} \
    second_subckt {.ends tia} ".ends tia\n.subckt tia IN OUT IBIAS VDD VSS\n.ends tia" {a second .subckt tia} \
    cut_short {.ends tia} {} {has no .ends} \
    wrong_ports {.subckt tia IN OUT IBIAS VDD VSS} {.subckt tia IN OUT VDD VSS} {has the ports} \
    missing_net {Cw17 a7 VSS 1.1e-15} {} {contains no net A7} \
    uncoupled_net {Cw19 g7__a_1_1t0 VSS 1.3e-15} {} {has no capacitor on net G7}]
set index 1
foreach {case line replacement message} $broken {
    test wiring-4.$index "an extraction with $case fails, names the file and writes nothing" -body {
        step "reading an extraction with $case"
        set path [edited $small $case.spice $line $replacement]
        set out [file join $work $case tia.wiring.tcl]
        set failed [catch {vicsize::wiring::run $path $out} error]
        list $failed [string match "*$path*" $error] [string match "*$message*" $error] \
            [file exists [file dirname $out]]
    } -result {1 1 1 0}
    incr index
}

test wiring-4.$index {a missing netlist fails and names the file} -body {
    step "reading a missing netlist"
    set path [file join $work none.spice]
    set out [file join $work none tia.wiring.tcl]
    set failed [catch {vicsize::wiring::run $path $out} error]
    list $failed [string match "netlist $path cannot be read*" $error] [file exists $out]
} -result {1 1 0}
incr index

test wiring-4.$index {a folder in place of the netlist fails and names it} -body {
    step "reading a folder as the netlist"
    set failed [catch {vicsize::wiring::extract $work} error]
    list $failed [string match "netlist $work cannot be read*" $error]
} -result {1 1}
incr index

test wiring-4.$index {the command exits non-zero on a missing net and leaves the old table} -body {
    step "running bin/vicsize wiring on an extraction without A7 over an existing table"
    set path [file join $work missing_net.spice]
    set out [file join $work kept tia.wiring.tcl]
    file mkdir [file dirname $out]
    write_text $out "old table\n"
    set code [catch {exec tclsh $vicsize wiring tia -netlist $path -out $out} printed]
    list $code [string match "*vicsize wiring: netlist $path contains no net A7*" $printed] \
        [read_text $out] [glob -nocomplain -tails -directory [file dirname $out] *]
} -result [list 1 1 "old table\n" tia.wiring.tcl]
incr index

test wiring-4.$index {the command refuses an unknown option} -body {
    step "running bin/vicsize wiring with -sizing"
    set code [catch {exec tclsh $vicsize wiring tia -sizing design/tia.sizing.tcl} printed]
    list $code [string match "*unknown option -sizing*" $printed]
} -result {1 1}

test wiring-5.1 {the committed table names its generator and holds every signal net} -body {
    step "reading $committed"
    set lines [split [read_text $committed] \n]
    set table [vicsize::wiring::read $committed]
    list [lindex $lines 1] [lsort [dict keys $table]] \
        [llength [lmap value [dict values $table] {if {$value > 0} {set value} continue}]]
} -result [list "# Generated by vicsize wiring tia -netlist build/extracted/tia.spice" \
    {A7 B G7 G7R G8 IBIAS IN NB OUT PB3 PB5 PREF V1 X} 14]

# Broken tables, each a copy of the one written from the small extraction
set good [file join $work first tia.wiring.tcl]
set x_line {set wiring(X) 11.25}
set broken [list \
    no_title {# TIA wiring capacitance} {# TIA sizing} {does not begin with the line} \
    missing_net $x_line {} {has no value for X} \
    twice $x_line "$x_line\n$x_line" {X is given twice} \
    unknown_net $x_line "$x_line\nset wiring(VDD) 1.00" {VDD is no signal net} \
    garbled $x_line {set wiring(X)} {cannot read} \
    non_numeric $x_line {set wiring(X) eleven} {not a positive value in fF} \
    zero $x_line {set wiring(X) 0.00} {not a positive value in fF} \
    negative $x_line {set wiring(X) -11.25} {not a positive value in fF} \
    farads $x_line {set wiring(X) 1.125e-14} {not a positive value in fF}]
set index 1
foreach {case line replacement message} $broken {
    test wiring-6.$index "a table with $case fails and names the file" -body {
        step "reading a table with $case"
        set path [edited $good $case.wiring.tcl $line $replacement]
        set failed [catch {vicsize::wiring::read $path} error]
        list $failed [string match "wiring table $path*" $error] [string match "*$message*" $error]
    } -result {1 1 1}
    incr index
}

test wiring-6.$index {a missing table fails and names the file} -body {
    step "reading a missing table"
    set path [file join $work none.wiring.tcl]
    set failed [catch {vicsize::wiring::read $path} error]
    list $failed [string match "wiring table $path cannot be read*" $error]
} -result {1 1}

file delete -force $work
cleanupTests
