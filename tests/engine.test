# Sizing engine tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require vicsize::engine

set work [file join $root build tests engine]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "engine.test: $text"
    flush stdout
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc within {value reference fraction} {
    return [expr {abs($value - $reference) <= $fraction * abs($reference)}]
}

# Run vicsize predict and return its status, standard output and error
proc predict {args} {
    global root
    set out [file join $::work predict.out]
    set err [file join $::work predict.err]
    set status [catch {exec tclsh [file join $root bin vicsize] predict tia {*}$args >$out 2>$err}]
    return [list $status [read_text $out] [read_text $err]]
}

# A small network in the engine's own form
proc network {elements noise} {
    set index [dict create]
    foreach element $elements {
        set terminals [expr {[lindex $element 0] eq "vccs" ? [lrange $element 1 4] : [lrange $element 1 2]}]
        foreach net $terminals {
            if {$net ni {VSS VDD} && ![dict exists $index $net]} {
                dict set index $net [dict size $index]
            }
        }
    }
    return [dict create elements $elements noise $noise index $index devices {}]
}

step "root finder"

test root-1.1 {the root of x^2 - 2 on 0 to 2 is sqrt(2) within 1e-9} -body {
    within [vicsize::engine::root {apply {{x} {expr {$x * $x - 2.0}}}} 0.0 2.0 1e-12] [expr {sqrt(2.0)}] 1e-9
} -result 1

test root-1.2 {a decreasing function is solved as well} -body {
    within [vicsize::engine::root {apply {{x} {expr {1.0 - $x}}}} 0.0 3.0 1e-12] 1.0 1e-9
} -result 1

test root-1.3 {a function without a sign change is refused with what was solved} -body {
    vicsize::engine::root {apply {{x} {expr {$x * $x + 1.0}}}} 0.0 2.0 1e-9 "the test node"
} -returnCodes error -match glob -result {no solution for the test node between 0.0 and 2.0*}

step "-3 dB search"

# One pole at 1 GHz: |H| = 1/sqrt(1 + (f/1e9)^2)
set one_pole {apply {{f} {expr {1.0 / sqrt(1.0 + ($f / 1e9) ** 2)}}}}
set grid [vicsize::engine::grid 1e6 100e9 20]

test corner-1.1 {a one-pole curve crosses at its pole within 0.1 %} -body {
    within [vicsize::engine::corner_frequency $one_pole 1.0 $grid] 1e9 1e-3
} -result 1

test corner-1.2 {a reference 1 % higher moves the crossing down, not up} -body {
    expr {[vicsize::engine::corner_frequency $one_pole 1.01 $grid] < 0.99e9}
} -result 1

test corner-1.3 {a curve that never falls 3 dB crosses at the sweep end} -body {
    vicsize::engine::corner_frequency {apply {{f} {expr {1.0}}}} 1.0 $grid
} -result 100000000000.0

test corner-1.4 {a curve 3 dB under from the start crosses at the sweep start} -body {
    vicsize::engine::corner_frequency {apply {{f} {expr {0.7}}}} 1.0 $grid
} -result 1000000.0

test corner-1.5 {a curve 2.9 dB down at the sweep end does not cross} -body {
    set flat {apply {{f} {expr {$f > 50e9 ? pow(10, -2.9 / 20.0) : 1.0}}}}
    vicsize::engine::corner_frequency $flat 1.0 $grid
} -result 100000000000.0

step "nodal solve and noise on hand-worked networks"

# An RC low-pass driven by 1 A at IN: R from IN to OUT, C at OUT, and a
# load conductance G at IN. v(OUT)/1 A = 1/(G + (1 - G R) ... ) is worked
# below for G R = 1: v(IN) = (1 + jwRC)/(G (1 + jwRC) + jwC)
test solve-1.1 {the forward solve of an RC ladder matches the hand formula within 1e-9} -body {
    set r 1000.0
    set c 1e-12
    set g 1e-3
    set net [network [list [list g IN OUT [expr {1.0 / $r}] r] [list c OUT VSS $c c] [list g IN VSS $g g]] {}]
    set matrices [vicsize::engine::matrices $net]
    set frequency 100e6
    set w [expr {2.0 * acos(-1) * $frequency}]
    lassign [vicsize::engine::net_value $net [vicsize::engine::forward $net $matrices $frequency] IN] vr vi

    # (1 + jwRC) / (G + jwC (1 + G R)) with G R = 1
    set ar 1.0
    set ai [expr {$w * $r * $c}]
    set br $g
    set bi [expr {2.0 * $w * $c}]
    set den [expr {$br * $br + $bi * $bi}]
    set hr [expr {($ar * $br + $ai * $bi) / $den}]
    set hi [expr {($ai * $br - $ar * $bi) / $den}]
    list [within $vr $hr 1e-9] [within $vi $hi 1e-9]
} -result {1 1}

# A transconductor gm from IN to OUT into G at OUT is not reciprocal, so
# the adjoint must give the gain from IN to OUT and none from OUT to IN
test solve-1.2 {the adjoint solve gives the forward transimpedance of a one-way stage} -body {
    set net [network {{g IN VSS 1e-3 r} {vccs OUT VSS IN VSS 2e-3 m} {g OUT VSS 1e-3 load}} {}]
    set matrices [vicsize::engine::matrices $net]
    set forward [vicsize::engine::net_value $net [vicsize::engine::forward $net $matrices 1e6] OUT]
    set adjoint [vicsize::engine::adjoint $net $matrices 1e6]
    list [format %.6g [lindex $forward 0]] [format %.6g [lindex [vicsize::engine::net_value $net $adjoint IN] 0]] \
        [format %.6g [lindex [vicsize::engine::net_value $net $adjoint OUT] 0]]
} -result {-2000 -2000 1000}

# The same stage with the noise of its input resistor: referred to IN,
# 4kT/R at 300 K and R = 1 kOhm is 16.568 (pA)^2/Hz at every frequency
test noise-1.1 {the input-referred noise of the input resistor is 4kT/R within 0.5 %} -body {
    set kt [expr {1.380649e-23 * 300.0}]
    set net [network {{g IN VSS 1e-3 r} {vccs OUT VSS IN VSS 2e-3 m} {g OUT VSS 1e-3 load}} \
        [list [list R IN VSS [expr {4.0 * $kt / 1e3}] 0.0 thermal]]]
    set shares [vicsize::engine::noise_shares $net [vicsize::engine::matrices $net] 1e6 1e9]
    list [dict keys $shares] [within [dict get $shares R] 16.568 5e-3]
} -result {R 1}

# A flicker corner of 10 MHz over 1 MHz to 1 GHz adds fc ln(1000)/(band)
# = 10e6 * 6.9078 / 999e6 = 0.06915 of the white density
test noise-1.2 {a flicker corner adds fc ln(f2/f1) over the band within 1 %} -body {
    set net [network {{g IN VSS 1e-3 r} {vccs OUT VSS IN VSS 2e-3 m} {g OUT VSS 1e-3 load}} \
        {{R IN VSS 1e-24 0.0 white} {F IN VSS 1e-24 10e6 flicker}}]
    set shares [vicsize::engine::noise_shares $net [vicsize::engine::matrices $net] 1e6 1e9]
    within [expr {[dict get $shares F] - [dict get $shares R]}] 0.06915 0.01
} -result 1

step "worse level"

foreach {case first second expected} {
    1 {zt_dbohm 53 bw_ghz 4 peaking_db 0.5 zin_ohm 90 irn_pa 17 idd_ma 1.3 in_margin_v 0.05}
      {zt_dbohm 55 bw_ghz 3 peaking_db 0.2 zin_ohm 100 irn_pa 16 idd_ma 1.4 in_margin_v 0.06}
      {zt_dbohm 0 bw_ghz 100e-6 peaking_db 0 zin_ohm 100e-6 irn_pa 0 idd_ma 100e-6 in_margin_v 0}
    2 {zt_dbohm 55 bw_ghz 3 peaking_db 0.2 zin_ohm 100 irn_pa 16 idd_ma 1.4 in_margin_v 0.06}
      {zt_dbohm 53 bw_ghz 4 peaking_db 0.5 zin_ohm 90 irn_pa 17 idd_ma 1.3 in_margin_v 0.05}
      {zt_dbohm 100e-6 bw_ghz 0 peaking_db 100e-6 zin_ohm 0 irn_pa 100e-6 idd_ma 0 in_margin_v 100e-6}
} {
    test worse-1.$case "the worse level of each figure is picked whichever level comes first ($case)" -body {
        set worse [vicsize::engine::worse [list 0 $first 100e-6 $second]]
        dict map {figure pair} $worse {lindex $pair 1}
    } -result $expected
}

step "vicsize predict on broken inputs"

test predict-1.1 {a missing sizing file stops predict with its name and prints nothing} -body {
    lassign [predict -sizing $work/absent.sizing.tcl -corner tt] status out err
    list $status [string length $out] [string match "*$work/absent.sizing.tcl*" $err]
} -result {1 0 1}

test predict-1.2 {a garbled sizing file stops predict with its name} -body {
    write_text $work/garbled.sizing.tcl "set tia(Q1) nx 2 3\n"
    lassign [predict -sizing $work/garbled.sizing.tcl -corner tt] status out err
    list $status [string length $out] [string match "*$work/garbled.sizing.tcl*" $err]
} -result {1 0 1}

test predict-1.3 {a missing table stops predict with the table's name} -body {
    file mkdir $work/no_tables
    lassign [predict -tables $work/no_tables -corner tt] status out err
    list $status [string length $out] [string match "*$work/no_tables/*_tt.tbl cannot be read*" $err]
} -result {1 0 1}

test predict-1.4 {a truncated table stops predict with the table's name} -body {
    file mkdir $work/cut_tables
    foreach path [glob build/lut/*_tt.tbl] {
        file copy -force $path $work/cut_tables/
    }
    set lines [split [read_text $work/cut_tables/sg13_lv_pmos_wf1_tt.tbl] \n]
    write_text $work/cut_tables/sg13_lv_pmos_wf1_tt.tbl [join [lrange $lines 0 end-100] \n]
    lassign [predict -tables $work/cut_tables -corner tt] status out err
    list $status [string length $out] [string match "*$work/cut_tables/sg13_lv_pmos_wf1_tt.tbl*truncated*" $err]
} -result {1 0 1}

test predict-1.5 {a garbled wiring table stops predict with its name} -body {
    write_text $work/garbled.wiring.tcl "# TIA wiring capacitance\nset wiring(V1) lots\n"
    lassign [predict -wiring $work/garbled.wiring.tcl -corner tt] status out err
    list $status [string length $out] [string match "*$work/garbled.wiring.tcl*" $err]
} -result {1 0 1}

test predict-1.6 {a corner that the configuration does not list is refused} -body {
    lassign [predict -corner nocorner] status out err
    list $status [string length $out] [string match "*nocorner*" $err]
} -result {1 0 1}

step "vicsize predict on the committed sizing at tt"

test predict-2.1 {predict prints both levels at tt and marks one worse level per figure} -body {
    lassign [predict -corner tt] status out err
    set lines [split $out \n]
    set first [lsearch -glob $lines "## Figures*"]
    set last [lsearch -start $first -exact $lines ""]
    set rows [lsearch -all -inline -regexp [lrange $lines $first $last] {^tt\s+(0|100)\s}]
    list $status [llength $rows] [regexp -all {\*} [join $rows]]
} -result {0 2 7}

test predict-2.2 {predict ends with the eye of the corner, judged against the eye row} -body {
    set lines [split [string trim $out] \n]
    set first [lsearch -exact $lines "## Eye opening"]
    set row [lindex $lines [expr {$first + 2}]]
    list [expr {$first > 0}] [regexp {limit 40 mV} [lindex $lines [expr {$first + 1}]]] \
        [regexp {^tt\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+.*\s(met|MISSED)$} $row]
} -result {1 1 1}

cleanupTests
