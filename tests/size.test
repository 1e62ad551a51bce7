# Sizing solve tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require vicsize::size


set work [file join $root build tests size]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "size.test: $text"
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

# Run vicsize size and return its status, standard output and error
proc size_run {args} {
    global root work
    set out [file join $work size.out]
    set err [file join $work size.err]
    set status 0
    if {[catch {exec tclsh [file join $root bin vicsize] size tia {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [read_text $out] [read_text $err]]
}

set rows [vicsize::size::rows signoff/rx.toml]
proc row {key} {
    foreach row $::rows {
        if {[dict get $row key] eq $key} {
            return $row
        }
    }
    error "no row for $key"
}

step "rows read from the specification"

test rows-1.1 {the engine's rows carry the locked limits} -body {
    lmap key {zt_dbohm bw_ghz irn_pa idd_ma opening_mv} {
        set row [row $key]
        list [dict get $row sense] [dict get $row limit] [dict get $row stretch]
    }
} -result {{min 50 false} {min 3.5 false} {max 20 false} {max 1.7 false} {min 40 false}}

test rows-1.2 {the Monte Carlo row is left to signoff} -body {
    lsearch [lmap row $rows {dict get $row name}] mc_yield
} -result -1

test rows-1.3 {a configuration without the eye row fails} -body {
    set text [read_text signoff/rx.limits.toml]
    regsub {\[\[spec\]\]\nname = "eye_opening"[^\[]*} $text {} text
    write_text [file join $work no_eye.toml] $text
    vicsize::size::rows [file join $work no_eye.toml]
} -returnCodes error -match glob -result {*gives no binding row for the engine figure opening_mv}

test rows-1.4 {a garbled specification fails with the file named} -body {
    write_text [file join $work garbled.toml] "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n\[\[spec\]\]\nname = \"noise\"\nfigure = \"noise.irn_pa\"\nmax = twenty\n"
    vicsize::size::rows [file join $work garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml:10: cannot read the value 'twenty'}

test rows-1.5 {a row with both bounds fails} -body {
    write_text [file join $work both.toml] "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n\[\[spec\]\]\nname = \"noise\"\nfigure = \"noise.irn_pa\"\nmax = 20\nmin = 1\n"
    vicsize::size::rows [file join $work both.toml]
} -returnCodes error -match glob -result {*spec row noise must give exactly one of min and max}

step "margins just past each limit"

# The engine's own error is taken off before the limit is compared
proc derated {key} {
    return [dict get $vicsize::size::errors $key]
}

test margin-1.1 {bandwidth just above the derated limit passes} -body {
    set value [expr {3.5 / (1.0 - [derated bw_ghz]) * 1.001}]
    expr {[vicsize::size::margin [row bw_ghz] $value] > 0}
} -result 1

test margin-1.2 {bandwidth just below the derated limit fails} -body {
    set value [expr {3.5 / (1.0 - [derated bw_ghz]) * 0.999}]
    expr {[vicsize::size::margin [row bw_ghz] $value] < 0}
} -result 1

test margin-1.3 {bandwidth at exactly the limit fails once the error is taken off} -body {
    expr {[vicsize::size::margin [row bw_ghz] 3.5] < 0 && [vicsize::size::margin [row bw_ghz] 3.5 0] == 0}
} -result 1

test margin-1.4 {noise just under the derated limit passes, just over fails} -body {
    set limit [expr {20.0 / (1.0 + [derated irn_pa])}]
    list [expr {[vicsize::size::margin [row irn_pa] [expr {$limit * 0.999}]] > 0}] \
        [expr {[vicsize::size::margin [row irn_pa] [expr {$limit * 1.001}]] < 0}]
} -result {1 1}

test margin-1.5 {transimpedance is compared in Ohm: 56.02 dBOhm is twice 50 dBOhm} -body {
    format %.3f [vicsize::size::margin [row zt_dbohm] 56.0206 0]
} -result 1.000

test margin-1.6 {transimpedance just past 50 dBOhm without the error} -body {
    list [expr {[vicsize::size::margin [row zt_dbohm] 50.01 0] > 0}] \
        [expr {[vicsize::size::margin [row zt_dbohm] 49.99 0] < 0}]
} -result {1 1}

test margin-1.7 {supply current just past 1.7 mA after the error} -body {
    set limit [expr {1.7 / (1.0 + [derated idd_ma])}]
    list [expr {[vicsize::size::margin [row idd_ma] [expr {$limit - 1e-4}]] > 0}] \
        [expr {[vicsize::size::margin [row idd_ma] [expr {$limit + 1e-4}]] < 0}]
} -result {1 1}

test margin-1.8 {eye just past 40 mV after the error} -body {
    set limit [expr {40.0 / (1.0 - [derated opening_mv])}]
    list [expr {[vicsize::size::margin [row opening_mv] [expr {$limit + 0.01}]] > 0}] \
        [expr {[vicsize::size::margin [row opening_mv] [expr {$limit - 0.01}]] < 0}]
} -result {1 1}

step "ranking of scores in both orders"

test better-1.1 {fewer misses at the corners rank first in either order} -body {
    list [vicsize::size::better {0 {} -0.5 0.0} {1 {} 0.3 0.0}] [vicsize::size::better {1 {} 0.3 0.0} {0 {} -0.5 0.0}]
} -result {1 0}

test better-1.2 {equal misses: the larger worst margin ranks first in either order} -body {
    list [vicsize::size::better {0 {} 0.05 0.0} {0 {} 0.03 0.0}] [vicsize::size::better {0 {} 0.03 0.0} {0 {} 0.05 0.0}]
} -result {1 0}

test better-1.3 {an infeasible candidate ranks last, and two of them tie} -body {
    list [vicsize::size::better {Inf {} -Inf -Inf} {5 {} -1.0 0.0}] [vicsize::size::better {5 {} -1.0 0.0} {Inf {} -Inf -Inf}] \
        [vicsize::size::better {Inf {} -Inf -Inf} {Inf {} -Inf -Inf}]
} -result {0 1 0}

test better-1.4 {a miss at a crossing ranks after the corners, before the margin} -body {
    list [vicsize::size::better {0 1 -0.2 0.0} {1 0 0.3 0.0}] [vicsize::size::better {1 0 0.3 0.0} {0 1 -0.2 0.0}] \
        [vicsize::size::better {0 0 -0.2 0.0} {0 1 0.3 0.0}] [vicsize::size::better {0 1 0.3 0.0} {0 0 -0.2 0.0}]
} -result {1 0 1 0}

test better-1.5 {crossings that are not evaluated yet do not rank} -body {
    list [vicsize::size::better {0 {} 0.05 0.0} {0 3 0.03 0.0}] [vicsize::size::better {0 3 0.03 0.0} {0 {} 0.05 0.0}]
} -result {1 0}

# The stretch rows decide only between margins within the tie of 1 %
test better-2.1 {margins 0.9 % apart are tied and the stretch rows decide, in either order} -body {
    list [vicsize::size::better {0 {} 0.050 0.2} {0 {} 0.059 -0.3}] [vicsize::size::better {0 {} 0.059 -0.3} {0 {} 0.050 0.2}]
} -result {1 0}

test better-2.2 {margins 1.1 % apart are not tied, so the stretch rows do not decide} -body {
    list [vicsize::size::better {0 {} 0.050 0.2} {0 {} 0.061 -0.3}] [vicsize::size::better {0 {} 0.061 -0.3} {0 {} 0.050 0.2}]
} -result {0 1}

test better-2.3 {a stretch row never outranks a miss} -body {
    list [vicsize::size::better {1 {} 0.50 1.0} {0 {} -0.20 -5.0}] [vicsize::size::better {0 {} -0.20 -5.0} {1 {} 0.50 1.0}]
} -result {0 1}

step "the solve's own tally of synthetic corners"

# Give synthetic results at every corner of the solve, with one figure changed
proc synthetic {changes {low_changes {}} {checks {}}} {
    set figures {zt_dbohm 54 bw_ghz 3.9 irn_pa 17 idd_ma 1.3 opening_mv 50 peaking_db 0.5 zin_ohm 80}
    set results {}
    foreach name $vicsize::size::order {
        set here [dict merge $figures $changes]
        if {$name eq $vicsize::size::low_corner} {
            set here [dict merge [dict remove $here opening_mv] $low_changes]
        }
        lappend results $name [dict create figures $here checks $checks violations {}]
    }
    return $results
}

test tally-1.1 {a candidate that meets every row scores no miss and its least margin} -body {
    lassign [vicsize::size::tally $rows [synthetic {}]] unmet crossing worst stretch
    list $unmet $crossing [format %.3f $worst] [format %.2f $stretch]
} -result [list 0 {} [format %.3f [vicsize::size::margin [row irn_pa] 17]] 0.20]

test tally-1.2 {a bandwidth miss counts once at each corner} -body {
    lindex [vicsize::size::tally $rows [synthetic {bw_ghz 3.0}]] 0
} -result 6

test tally-1.3 {at tt_low only the transimpedance and bandwidth rows are held} -body {
    list [lindex [vicsize::size::tally $rows [synthetic {} {irn_pa 30 idd_ma 2.5}]] 0] \
        [lindex [vicsize::size::tally $rows [synthetic {} {zt_dbohm 49}]] 0]
} -result {0 1}

test tally-1.4 {a violated constraint counts as a miss and sets the worst margin} -body {
    lassign [vicsize::size::tally $rows [synthetic {} {} {{M5 over vdsat at 0 uA} -0.1 {IN over M1 vdsat at 0 uA} 0.5}]] \
        unmet crossing worst
    list $unmet [format %.2f $worst]
} -result {6 -0.10}

test tally-1.5 {2 dB of peaking with every binding row met outranks 0.5 dB with bandwidth missed, in both orders} -body {
    set peaked [vicsize::size::tally $rows [synthetic {peaking_db 2.0}]]
    set short [vicsize::size::tally $rows [synthetic {bw_ghz 3.3 peaking_db 0.5}]]
    set first [vicsize::size::rank [list [list peaked $peaked] [list short $short]]]
    set second [vicsize::size::rank [list [list short $short] [list peaked $peaked]]]
    list [vicsize::size::better $peaked $short] [vicsize::size::better $short $peaked] \
        [lindex $first 0 0] [lindex $second 0 0]
} -result {1 0 peaked peaked}

test tally-1.6 {meeting the five corners with one crossing missed outranks a missed corner, in both orders} -body {
    set crossing [lreplace [vicsize::size::tally $rows [synthetic {}]] 1 1 1]
    set corner [lreplace [vicsize::size::tally $rows [synthetic {zt_dbohm 49.9}]] 1 1 0]
    list [lindex [vicsize::size::rank [list [list crossing $crossing] [list corner $corner]]] 0 0] \
        [lindex [vicsize::size::rank [list [list corner $corner] [list crossing $crossing]]] 0 0]
} -result {crossing crossing}

test tally-1.7 {peaking breaks a tie of binding margins, in both orders} -body {
    set flat [vicsize::size::tally $rows [synthetic {peaking_db 0.2}]]
    set peaked [vicsize::size::tally $rows [synthetic {peaking_db 1.5}]]
    list [vicsize::size::better $flat $peaked] [vicsize::size::better $peaked $flat]
} -result {1 0}

test tally-1.8 {a corner with a garbled figure fails} -body {
    vicsize::size::tally $rows [list tt [dict create figures {zt_dbohm 54} checks {} violations {}]]
} -returnCodes error -match glob -result {*bw_ghz*}

step "the coarse sample"

test hypercube-1.1 {the sample uses every stratum of every variable once and stays on the grid} -body {
    expr {srand(5)}
    set count 14
    set points [vicsize::size::hypercube $count]
    set ok 1
    set position 0
    foreach {name grid initial} $vicsize::size::space {
        set size [llength $grid]
        set column [lmap point $points {lindex $point $position}]
        foreach index $column {
            if {$index < 0 || $index >= $size} {
                set ok 0
            }
        }

        # Each of count strata of the grid holds exactly one sample
        set strata [lsort -integer [lmap index $column {expr {int(($index + 0.5) * $count / $size)}}]]
        if {$size >= $count && [llength [lsort -unique $strata]] != $count} {
            set ok 0
        }
        incr position
    }
    list [llength $points] $ok
} -result {14 1}

test hypercube-1.2 {the same seed gives the same sample, another seed another} -body {
    expr {srand(5)}
    set first [vicsize::size::hypercube 8]
    expr {srand(5)}
    set again [vicsize::size::hypercube 8]
    expr {srand(6)}
    set other [vicsize::size::hypercube 8]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

step "the solve's progress count"

# Fill a seen dict with refused and scored candidates and collect the reports
proc told {refused scored} {
    set seen [dict create]
    set reports {}
    for {set i 0} {$i < $refused + $scored} {incr i} {
        set score [expr {$i < $refused ? {Inf {} -Inf -Inf} : {2 {} -0.1 0.0}}]
        dict set seen [list $i] $score
        vicsize::size::tell [list apply {{phase tried refused} {
            upvar #0 told_reports reports
            lappend reports [list $phase $tried $refused]
        }}] $seen
    }
    return $::told_reports
}

test tell-1.1 {a report at the 25th candidate and none at the 24th or 26th} -body {
    set ::told_reports {}
    told 3 23
} -result {{count 25 3}}

test tell-1.2 {only refused candidates count as refused, not pruned ones} -body {
    set ::told_reports {}
    told 0 50
} -result {{count 25 0} {count 50 0}}

test tell-1.3 {a run of refusals is counted in full} -body {
    set ::told_reports {}
    told 30 20
} -result {{count 25 25} {count 50 30}}

step "unmet rows and constraints are named"

test unmet-1.1 {the worst corner of an unmet row is named with its value} -body {
    set results [list tt [dict create figures {zt_dbohm 54 bw_ghz 3.9 irn_pa 17 idd_ma 1.3 opening_mv 50} violations {}] \
        ss_hot [dict create figures {zt_dbohm 54 bw_ghz 3.1 irn_pa 18 idd_ma 1.2 opening_mv 48} violations {}]]
    vicsize::size::unmet $rows $results
} -result {{bandwidth: best 3.100 at ss_hot against min 3.5 with the engine's error}}

test unmet-1.2 {the other order of corners names the same corner} -body {
    set results [list ss_hot [dict create figures {zt_dbohm 54 bw_ghz 3.1 irn_pa 18 idd_ma 1.2 opening_mv 48} violations {}] \
        tt [dict create figures {zt_dbohm 54 bw_ghz 3.9 irn_pa 17 idd_ma 1.3 opening_mv 50} violations {}]]
    vicsize::size::unmet $rows $results
} -result {{bandwidth: best 3.100 at ss_hot against min 3.5 with the engine's error}}

test unmet-1.3 {a violated constraint is named with its corner} -body {
    set results [list ff_cold [dict create figures {zt_dbohm 54 bw_ghz 4.5 irn_pa 16 idd_ma 1.5 opening_mv 50} \
        violations {{IN over M1 vdsat at 0 uA} -0.4}]]
    vicsize::size::unmet $rows $results
} -result {{constraint at ff_cold: IN over M1 vdsat at 0 uA (-40.0 %)}}

test unmet-1.4 {at tt_low a noise figure past the row is not named, a bandwidth miss is} -body {
    set results [list tt_low [dict create figures {zt_dbohm 54 bw_ghz 3.2 irn_pa 25 idd_ma 1.3} violations {}]]
    vicsize::size::unmet $rows $results
} -result {{bandwidth: best 3.200 at tt_low against min 3.5 with the engine's error}}

step "wiring rounded to the solve's step"

test settled-1.1 {each signal net rounds to the nearest 4 fF, either side of a step} -body {
    vicsize::size::settled {V1 1.9 X 2.1 OUT 5.9 IN 6.1 G8 16.24}
} -result {IN 8.0 V1 0.0 X 4.0 OUT 4.0 G8 16.0}

test settled-1.2 {the bias nets are left out} -body {
    dict keys [vicsize::size::settled {NB 100.5 PB3 73.2 V1 16.3 G7 80.6}]
} -result {V1}

step "design space and the written sizing file"

test space-1.1 {every start value lies on its grid} -body {
    llength [vicsize::size::start]
} -result [expr {[llength $vicsize::size::space] / 3}]

test space-1.2 {the start point keeps the mirror pairs at one length} -body {
    set sizing [vicsize::size::sizing [vicsize::size::point [vicsize::size::start]]]
    list [dict get $sizing M1 l] [dict get $sizing M1R l] [dict get $sizing MB l] [dict get $sizing MP0 l] \
        [dict get $sizing M3 l] [dict get $sizing M3 nf]
} -result {0.7 0.7 0.7 0.3 0.3 22}

test space-1.3 {the written body reads back to the same sizing} -body {
    set sizing [vicsize::size::sizing [vicsize::size::point [vicsize::size::start]]]
    set path [file join $work roundtrip.sizing.tcl]
    write_text $path "[join [vicsize::size::body $sizing] \n]\n"
    set back [vicsize::tia::read_sizing $path]
    set same 1
    dict for {name size} $back {
        dict for {key value} $size {
            if {$value != [dict get $sizing $name $key]} {
                set same 0
            }
        }
    }
    list $same [dict size $back]
} -result [list 1 [expr {[llength $vicsize::tia::devices] / 4}]]

step "the corners of the solve"

test corners-1.1 {the solve adds tt at the Monte Carlo row's 1.08 V as tt_low, read from tt's tables} -body {
    set corners [vicsize::size::corners signoff/rx.toml]
    set low [dict get $corners tt_low]
    list [lsort [dict keys $corners]] [dict get $low vdd] [dict get $low table] \
        [dict get [vicsize::engine::conditions $low] table] [dict get [dict get $corners tt] vdd]
} -result {{ff_cold fs sf ss_hot tt tt_low} 1.08 tt tt 1.2}

test corners-1.2 {a configuration whose Monte Carlo row names no supply fails} -body {
    regsub {at = \{vdd = 1.08\}\n} [read_text signoff/rx.limits.toml] {} unsupplied
    write_text [file join $work unsupplied.limits.toml] $unsupplied
    write_text [file join $work unsupplied.toml] "include = \"[file join $work unsupplied.limits.toml]\"\n"
    vicsize::size::corners [file join $work unsupplied.toml]
} -returnCodes error -match glob -result {*gives no tt corner or no supply for the mc_yield row}

step "the solve's score of the committed sizing over the six corners"

# Take the corners of the solve, with tt at 1.08 V added
set score_setup [vicsize::engine::setup design/tia.sizing.tcl design/tia.wiring.tcl signoff/rx.toml]
dict set score_setup wiring [vicsize::size::settled [vicsize::wiring::read design/tia.wiring.tcl]]
set score_corners [vicsize::size::corners signoff/rx.toml]
set full [vicsize::size::score $score_setup $rows $score_corners]
step "committed sizing: score [dict get $full score]"

test inverted-1.1 {the capacitors' share of their full-VDD value is answered at 1.2 V} -body {
    set conditions [vicsize::engine::conditions [dict get $score_corners tt]]
    set evaluation [vicsize::engine::evaluate $score_setup $conditions 0.0]
    lmap pair [vicsize::size::inverted $score_setup $conditions $evaluation] {lindex $pair 0}
} -result {C8 CB CF1 CF3 CF5 CF7}

test inverted-1.2 {a full-VDD reference past the tables' 1.32 V is refused, the first capacitor named} -body {
    dict set conditions vdd 1.5
    vicsize::size::inverted $score_setup $conditions $evaluation
} -returnCodes error -result {refused: C8 at full VDD leaves its table at vgs 1.500 V at tt}

test peaking-2.1 {the solve's corner adds the engine's peaking error before the eye's range is judged} -body {
    set conditions [vicsize::engine::conditions [dict get $score_corners ff_cold]]
    set kept $vicsize::size::peaking_error
    set vicsize::size::peaking_error 5.0
    try {
        catch {vicsize::size::corner $score_setup $conditions} message
    } finally {
        set vicsize::size::peaking_error $kept
    }
    string match "refused: *with 5.00 dB of the engine's error added, is past *" $message
} -result 1

test score-1.1 {the score of the committed sizing is the tally of its six corners, in the solve's order} -body {
    list [dict get $full complete] [dict keys [dict get $full results]] \
        [expr {[dict get $full score] eq [vicsize::size::tally $rows [dict get $full results]]}]
} -result {1 {ss_hot ff_cold tt sf fs tt_low} 1}

test score-1.2 {a bound with no miss stops the score after ss_hot, where the committed sizing misses bandwidth} -body {
    set bound [list 0 "" 1.0 1.0]
    set pruned [vicsize::size::score $score_setup $rows $score_corners $bound]
    list [dict get $pruned complete] [dict keys [dict get $pruned results]] \
        [vicsize::size::better [dict get $pruned score] $bound]
} -result {0 ss_hot 0}

test score-1.3 {a bound that the committed sizing beats lets every corner run} -body {
    set bound [list [expr {[lindex [dict get $full score] 0] + 1}] "" -1.0 -1.0]
    dict get [vicsize::size::score $score_setup $rows $score_corners $bound] complete
} -result 1

step "a 51.5 dBOhm candidate whose eye falls short is rejected"

# M4 at four fingers and M8 at 0.15 um give about 51.5 dBOhm at tt, which
# passes the transimpedance row, while 100 uA then opens only about 37 mV
proc tt_corner {point} {
    set setup [vicsize::engine::setup design/tia.sizing.tcl design/tia.wiring.tcl signoff/rx.toml]
    dict set setup sizing [vicsize::size::sizing $point]
    set corner [lindex [dict get $setup corners] 0]
    return [vicsize::size::corner $setup [vicsize::engine::conditions $corner]]
}
set start_point [vicsize::size::point [vicsize::size::start]]
set low_point [dict merge $start_point {m4 4 l8 0.15}]
set low [tt_corner $low_point]
set nominal [tt_corner $start_point]

test eye-1.1 {the low candidate is near 51.5 dBOhm and passes the transimpedance row} -body {
    set zt [dict get $low figures zt_dbohm]
    list [expr {$zt > 51.2 && $zt < 51.8}] [expr {[vicsize::size::margin [row zt_dbohm] $zt] > 0}]
} -result {1 1}

test eye-1.2 {its predicted eye misses 40 mV} -body {
    set eye [dict get $low figures opening_mv]
    list [expr {$eye < 40}] [expr {[vicsize::size::margin [row opening_mv] $eye] < 0}]
} -result {1 1}

test eye-1.3 {the start candidate's eye passes with margin} -body {
    expr {[vicsize::size::margin [row opening_mv] [dict get $nominal figures opening_mv]] > 0}
} -result 1

test eye-1.4 {the solve ranks the low candidate below the start in both orders} -body {
    set low_score [vicsize::size::tally $rows [list tt $low]]
    set nominal_score [vicsize::size::tally $rows [list tt $nominal]]
    list [expr {[lindex $low_score 0] > [lindex $nominal_score 0]}] \
        [vicsize::size::better $nominal_score $low_score] [vicsize::size::better $low_score $nominal_score]
} -result {1 1 0}

step "vicsize size with a small candidate count, twice"

set out1 [file join $work first.sizing.tcl]
set out2 [file join $work second.sizing.tcl]
set first [size_run -count 3 -seed 1 -out $out1]
set second [size_run -count 3 -seed 1 -out $out2]

test cli-1.1 {the solve ends with status 0 or 3 and writes the file} -body {
    list [expr {[lindex $first 0] in {0 3}}] [file exists $out1]
} -result {1 1}

test cli-1.2 {the header names the command and gives the figures per corner} -body {
    set text [read_text $out1]
    list [string match "# TIA sizing\n# Generated by vicsize size tia (seed 1, 3 candidates*" $text] \
        [regexp -line {^# ss_hot +[0-9.]+ +[0-9.]+} $text] [regexp -line {^# ff_cold +[0-9.]+} $text]
} -result {1 1 1}

test cli-1.3 {the written sizing reads back with every device} -body {
    dict size [vicsize::tia::read_sizing $out1]
} -result [expr {[llength $vicsize::tia::devices] / 4}]

test cli-1.4 {a second run writes the same file byte for byte} -body {
    expr {[read_text $out1] eq [read_text $out2]}
} -result 1

test cli-1.5 {the report gives the margin of every row and the crossings} -body {
    set report [lindex $first 1]
    list [regexp {bandwidth +min 3.5 +[-+][0-9.]+ % at } $report] [regexp -line {^ss_cold_low[: ] } $report] \
        [regexp -line {^tt_low +[0-9.]+} $report] [regexp {wrote } $report]
} -result {1 1 1 1}

test cli-1.7 {the report gives the candidate count and the time per candidate} -body {
    regexp {# [0-9]+ evaluated: the start, [0-9]+ of a coarse sample of [0-9]+, then [0-9]+ walks of [0-9]+ moves; [0-9.]+ s, [0-9.]+ s a candidate} [lindex $first 1]
} -result 1

test cli-1.6 {a count that is no number fails before any search} -body {
    lrange [size_run -count many -out [file join $work none.sizing.tcl]] 0 0
} -result 2

step "an infeasible noise limit of 10 pA/sqrt(Hz)"

# Copy the limits with the noise row at 10 and point a configuration at it
set limits [read_text signoff/rx.limits.toml]
regsub {(name = "noise"\n[^\[]*max = )20} $limits {\110} tight
write_text [file join $work tight.limits.toml] $tight
write_text [file join $work tight.toml] "include = \"[file join $work tight.limits.toml]\"\n"
set tight_out [file join $work tight.sizing.tcl]
set tight_run [size_run -count 1 -seed 1 -config [file join $work tight.toml] -out $tight_out]

test infeasible-1.1 {the copied limits hold the noise row at 10} -body {
    set row [lsearch -inline -index 1 [lmap r [vicsize::size::rows [file join $work tight.toml]] {list [dict get $r key] $r}] *irn_pa*]
    dict get [lindex $row 1] limit
} -result 10

test infeasible-1.2 {the solve exits with status 3 and names the noise row with its best value} -body {
    list [lindex $tight_run 0] [regexp {noise: best [0-9.]+ at [a-z_]+ against max 10} [lindex $tight_run 1]] \
        [regexp {exit status 3} [lindex $tight_run 1]]
} -result {3 1 1}

test infeasible-1.3 {the best candidate is still written in full} -body {
    dict size [vicsize::tia::read_sizing $tight_out]
} -result [expr {[llength $vicsize::tia::devices] / 4}]

test infeasible-1.4 {the netlist still builds from the written candidate} -body {
    set xschem_dir [file join $work xschem]
    file mkdir $xschem_dir [file join $work netlist]
    exec tclsh bin/vicsize emit tia -sizing $tight_out -out $xschem_dir
    exec xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl {set undo_type memory; set top_is_subckt 1} \
        -o [file join $work netlist] -N tia.spice [file join $xschem_dir tia.sch] 2>@1
    exec tclsh bin/vicsize compare tia -sizing $tight_out -netlist [file join $work netlist tia.spice]
} -match glob -result {*holds all * devices of tia with their sizes}

step "a garbled table stops make size"

# Link every table into a folder of its own and garble one of them
set tables [file join $work lut]
file mkdir $tables
foreach path [glob build/lut/*.tbl] {
    file link -symbolic [file join $tables [file tail $path]] [file normalize $path]
}
file delete [file join $tables sg13_lv_pmos_wf1_ss_hot.tbl]
write_text [file join $tables sg13_lv_pmos_wf1_ss_hot.tbl] "# vicsize lookup table\nkit ihp-sg13g2\ngarbled line\n"
set sized [file join $work sized]
set make_status [catch {exec make -s size TABLES=$tables SIZED=$sized 2>@1} make_output]

test garbled-1.1 {make size fails and names the garbled table} -body {
    list $make_status [string match *sg13_lv_pmos_wf1_ss_hot* $make_output]
} -result {1 1}

test garbled-1.2 {no sizing file is left behind} -body {
    file exists [file join $sized tia.sizing.tcl]
} -result 0

test garbled-1.3 {the status file records the failure, not status 3} -body {
    string trim [read_text [file join $sized status]]
} -result 1

cleanupTests
