# TIA worst-corner solve
package require vicsize::engine
package require vicsize::corners
package require vicsize::tia
package require vicsize::eye

namespace eval vicsize::size {

    # Design variables on the layout's grid, each with its start value
    variable space {
        nx   {1 2 3}                                        2
        m1   {12 14 16 18 20 22 24}                         18
        l1   {0.4 0.5 0.6 0.7 0.8 0.9 1.0}                  0.7
        i4d  {1 2 3 4 5 6 7 8 9 10 11 12}                   4
        l3   {0.2 0.25 0.3 0.35 0.4 0.5 0.6}                0.3
        m4d  {1 2 3 4 5 6}                                  2
        m4   {2 3 4 5 6 7 8 9 10 11 12 14}                  5
        m5   {10 12 14 16 18 20 22 24 26 28 30 32 36 40}    20
        l5   {0.2 0.25 0.3 0.35 0.4 0.5}                    0.25
        m7   {6 8 10 12 14 16 18 20 24}                     16
        l7   {0.13 0.15 0.18 0.2 0.25}                      0.13
        m8   {3 4 5 6 7 8 9 10}                             5
        l8   {0.13 0.15 0.18 0.2 0.25}                      0.13
        r8   {1.5 2 2.4 2.8 3.2 3.6 4 4.5 5 5.5 6 7 8}      3.6
        c8   {0.5 1 1.5 2 2.5 3 4 5}                        1.5
        rb   {5 6 7 8 9 10 12}                              8
        r7   {24 28 31 34 37 40 45 50 56 63}               34
    }

    # Fixed sizes of the bias legs and mirror-gate filters
    variable fixed {
        MC  {nf 1 wf 2 l 0.13}
        CB  {nf 4 wf 5 l 5}
        RF1 {nf 1 wf 0.3 l 48}
        CF1 {nf 5 wf 10 l 5}
        RF3 {nf 1 wf 0.3 l 48}
        CF3 {nf 5 wf 10 l 5}
        RF5 {nf 1 wf 0.3 l 48}
        CF5 {nf 5 wf 10 l 5}
        RF7 {nf 1 wf 0.3 l 55}
        CF7 {nf 5 wf 10 l 7}
    }

    # Engine error on the side that flatters a candidate, as the accuracy
    # and eye tests measure it against ngspice, held as margin on each row
    variable errors {
        zt_dbohm   0.01
        bw_ghz     0.01
        irn_pa     0.08
        idd_ma     0.01
        opening_mv 0.05
    }

    # Specification figures that the engine predicts
    variable figures {
        ac.zt_dbohm     zt_dbohm
        ac.bw_ghz       bw_ghz
        noise.irn_pa    irn_pa
        op.idd_ma       idd_ma
        eye.opening_mv  opening_mv
        ac.peaking_db   peaking_db
        ac.zin_ohm      zin_ohm
    }

    # Operating constraints: IN over M1's vdsat, the share of I7 left at
    # 100 uA at ss_hot, filter capacitors in inversion, the signal devices
    # in saturation, and the peaking row. M1's ratio error is printed only.
    variable in_margin 0.030
    variable starvation 0.5
    variable starvation_corner ss_hot
    variable inversion 0.85
    variable saturated {M3 M4 M5 M7}
    variable peaking_row peaking
    variable peaking_error 0.3

    # Signal nets whose wiring the solve reads, and its step (fF)
    variable signal_nets {IN V1 X OUT G8}
    variable wiring_step 4.0

    # Score that a kept move may lose at the start of the walk
    variable threshold 0.04

    # Corners in the order that prunes a poor candidate soonest
    variable order {ss_hot ff_cold tt sf fs}
}

# Map a point of the design space to a sizing dict
proc vicsize::size::sizing {point} {
    variable fixed
    dict with point {}
    set sizing $fixed
    dict set sizing Q1  [list nx $nx]
    dict set sizing M1  [list nf $m1 wf 2 l $l1]
    dict set sizing M1R [list nf 2 wf 2 l $l1]
    dict set sizing MB  [list nf 1 wf 2 l $l1]
    dict set sizing MN7 [list nf 1 wf 2 l $l1]
    dict set sizing MBB [list nf 1 wf 2 l $l1]
    dict set sizing M3  [list nf [expr {$m1 + $i4d}] wf 1 l $l3]
    dict set sizing MP0 [list nf 1 wf 1 l $l3]
    dict set sizing M4D [list nf $m4d wf 1 l 0.13]
    dict set sizing M4  [list nf $m4 wf 1 l 0.13]
    dict set sizing M5  [list nf $m5 wf 1.5 l $l5]
    dict set sizing M7  [list nf $m7 wf 2 l $l7]
    dict set sizing M8  [list nf $m8 wf 2 l $l8]
    dict set sizing R8  [list w 1 l $r8]
    dict set sizing C8  [list nf 1 wf 2 l $c8]
    dict set sizing RB  [list w 0.5 l $rb]
    dict set sizing R7  [list w 0.5 l $r7]
    return $sizing
}

# Turn a vector of grid indices into a point, and the start into indices
proc vicsize::size::point {indices} {
    variable space
    set point [dict create]
    foreach {name grid start} $space index $indices {
        dict set point $name [lindex $grid $index]
    }
    return $point
}

proc vicsize::size::start {} {
    variable space
    set indices {}
    foreach {name grid start} $space {
        set index [lsearch -exact -real $grid $start]
        if {$index < 0} {
            error "the start value $start of $name is not on its grid"
        }
        lappend indices $index
    }
    return $indices
}

# Read the rows that the engine predicts from the configuration
proc vicsize::size::rows {config} {
    variable figures
    set rows {}
    foreach spec [dict get [vicsize::corners::read $config] specs] {
        if {[dict exists $spec cell] && [dict get $spec cell] ne "tia"} {
            continue
        }
        set figure [dict get $spec figure]
        if {![dict exists $figures $figure] || [dict exists $spec samples]} {
            continue
        }
        set sense [expr {[dict exists $spec min] ? "min" : "max"}]
        lappend rows [dict create name [dict get $spec name] key [dict get $figures $figure] \
            sense $sense limit [dict get $spec $sense] stretch [dict get $spec stretch]]
    }
    foreach needed {zt_dbohm bw_ghz irn_pa idd_ma opening_mv} {
        if {$needed ni [lmap row $rows {dict get $row key}]} {
            error "$config gives no binding row for the engine figure $needed"
        }
    }
    return $rows
}

# Margin of one figure against its row, as a fraction of the limit after
# the engine's own error; transimpedance is compared in Ohm, not dB
proc vicsize::size::margin {row value {derate 1}} {
    variable errors
    set key [dict get $row key]
    set limit [dict get $row limit]
    set error [expr {$derate && [dict exists $errors $key] ? [dict get $errors $key] : 0.0}]
    if {$key eq "zt_dbohm"} {
        set value [expr {pow(10.0, $value / 20.0)}]
        set limit [expr {pow(10.0, $limit / 20.0)}]
    }
    if {[dict get $row sense] eq "min"} {
        return [expr {$value * (1.0 - $error) / $limit - 1.0}]
    }
    return [expr {1.0 - $value * (1.0 + $error) / $limit}]
}

# Evaluate one corner at both photocurrent levels: the worse level of each
# figure, the predicted eye and the operating constraints
proc vicsize::size::corner {setup conditions} {
    variable in_margin
    variable starvation
    variable starvation_corner
    variable inversion
    variable saturated
    set name [dict get $conditions name]
    set levels {}
    foreach iph $vicsize::engine::levels {
        lappend levels $iph [vicsize::engine::evaluate $setup $conditions $iph]
    }
    set worse [dict map {figure pair} [vicsize::engine::worse $levels] {lindex $pair 0}]
    set eye [vicsize::eye::predict $setup $conditions $levels]
    dict set worse opening_mv [dict get $eye opening_mv]

    # Collect each violated constraint with its shortfall as a fraction
    set violations {}
    set quiet [lindex $levels 1]
    set lit [lindex $levels 3]
    foreach {iph evaluation} $levels {
        set margin [dict get $evaluation in_margin_v]
        if {$margin < $in_margin} {
            lappend violations "IN over M1 vdsat at [format %.0f [expr {$iph * 1e6}]] uA" \
                [expr {($in_margin - $margin) / $in_margin}]
        }
        foreach device $saturated {
            set values [dict get $evaluation op devices $device]
            set vds [dict get $values vds]
            set vdsat [dict get $values vdsat]
            if {$vds < $vdsat} {
                lappend violations "$device below vdsat at [format %.0f [expr {$iph * 1e6}]] uA" \
                    [expr {($vdsat - $vds) / $vdsat}]
            }
        }
    }
    set sizing [dict get $setup sizing]
    set ratio [expr {double([dict get $sizing M1 nf]) / [dict get $sizing M1R nf]}]
    set error [expr {[dict get $quiet op currents I1] / ($ratio * [dict get $conditions ibias]) - 1.0}]
    set share [expr {[dict get $lit op currents I7] / [dict get $quiet op currents I7]}]
    if {$name eq $starvation_corner && $share < $starvation} {
        lappend violations "I7 at 100 uA [format %.2f $share] of its quiescent value" \
            [expr {($starvation - $share) / $starvation}]
    }
    foreach {iph evaluation} $levels {
        foreach capacitor [inverted $setup $conditions $evaluation] {
            lassign $capacitor device fraction
            if {$fraction < $inversion} {
                lappend violations "$device at [format %.2f $fraction] of its inversion capacitance\
                    at [format %.0f [expr {$iph * 1e6}]] uA" \
                    [expr {($inversion - $fraction) / $inversion}]
            }
        }
    }
    return [dict create name $name figures $worse eye $eye violations $violations \
        ratio_error $error i7_share $share levels $levels]
}

# Give each MOS filter capacitor's capacitance over its value at full VDD
proc vicsize::size::inverted {setup conditions evaluation} {
    set nodes [dict get $evaluation op nodes]
    set vdd [dict get $conditions vdd]
    set result {}
    foreach {name model role nets} $vicsize::tia::devices {
        if {$role ne "capacitor"} {
            continue
        }
        lassign $nets d g s b
        set vgs [expr {abs([dict get $nodes $g] - [dict get $nodes $s])}]
        set size [dict get $setup sizing $name]
        set corner [dict get $conditions name]
        set c [vicsize::devices::mos_capacitor $corner $model $size $vgs]
        set full [vicsize::devices::mos_capacitor $corner $model $size $vdd]
        lappend result [list $name [expr {$c / $full}]]
    }
    return $result
}

# Score a candidate over the corners. The score is a pair: the summed
# shortfall of the operating constraints and of the rows, and the worst
# margin. Corners stop early once the candidate is worse than a bound,
# because a further corner can only lower it.
proc vicsize::size::score {setup rows corners {bound {}}} {
    variable order
    set results {}
    set shortfall 0.0
    set worst Inf
    set complete 1
    foreach name $order {
        set conditions [vicsize::engine::conditions [dict get $corners $name]]
        set result [constrain_peaking $rows [corner $setup $conditions]]
        lappend results $name $result
        foreach {label amount} [dict get $result violations] {
            set shortfall [expr {$shortfall + $amount}]
        }
        foreach row $rows {
            if {[dict get $row stretch]} {
                continue
            }
            set value [dict get $result figures [dict get $row key]]
            set margin [margin $row $value]
            set worst [expr {min($worst, $margin)}]
            if {$margin < 0} {
                set shortfall [expr {$shortfall - $margin}]
            }
        }
        if {$bound ne "" && ![better [list $shortfall $worst] $bound]} {
            set complete 0
            break
        }
    }
    return [dict create score [list $shortfall $worst] results $results complete $complete]
}

# Hold the peaking row as a constraint, with the engine's peaking error
# added, because ringing closes the eye and the group delay spreads
proc vicsize::size::constrain_peaking {rows result} {
    variable peaking_row
    variable peaking_error
    foreach row $rows {
        if {[dict get $row name] ne $peaking_row} {
            continue
        }
        set peaking [expr {[dict get $result figures peaking_db] + $peaking_error}]
        set limit [dict get $row limit]
        if {$peaking > $limit} {
            dict lappend result violations "peaking [format %.2f [dict get $result figures peaking_db]] dB" \
                [expr {($peaking - $limit) / $limit}]
        }
    }
    return $result
}

# Order two scores: less shortfall first, then the larger worst margin
proc vicsize::size::better {score other} {
    lassign $score shortfall worst
    lassign $other other_shortfall other_worst
    if {abs($shortfall - $other_shortfall) > 1e-9} {
        return [expr {$shortfall < $other_shortfall}]
    }
    return [expr {$worst > $other_worst}]
}

# Evaluate a point, telling a candidate whose operating point has no
# solution from a failure of the tables or the code, which stops the solve
proc vicsize::size::trial {setup sizing rows corners bound} {
    dict set setup sizing $sizing
    if {[catch {score $setup $rows $corners $bound} result options]} {
        if {[regexp {^(no solution for|the input stage did not settle)} $result]} {
            return [dict create score {Inf -Inf} results {} complete 0 failure $result]
        }
        return -options $options $result
    }
    return $result
}

# Evaluate the binding rows at every crossing, without the error margins
proc vicsize::size::crossings {setup rows crossings} {
    set report {}
    set misses 0
    dict for {name corner} $crossings {
        set conditions [vicsize::engine::conditions $corner]
        if {[catch {corner $setup $conditions} result]} {
            if {![regexp {^(no solution for|the input stage did not settle)} $result]} {
                error $result
            }
            lappend report $name [dict create failure $result misses {all}]
            incr misses 5
            continue
        }
        set missed {}
        foreach row $rows {
            if {[dict get $row stretch]} {
                continue
            }
            set value [dict get $result figures [dict get $row key]]
            if {[margin $row $value 0] < 0} {
                lappend missed [dict get $row name]
            }
        }
        incr misses [llength $missed]
        dict set result misses $missed
        lappend report $name $result
    }
    return [list $misses $report]
}

# Search the design space from the start point: a seeded walk that moves
# one or two variables by one grid step. A move is kept when it scores no
# worse than the current point by more than a threshold, which shrinks to
# zero over the count, so the walk can leave a local best early on.
proc vicsize::size::search {setup rows corners count seed {progress {}}} {
    variable space
    variable threshold
    set names [lmap {name grid start} $space {set name}]
    set sizes [lmap {name grid start} $space {llength $grid}]
    set current [start]

    # Evaluate the start in full without catching, so a bad table stops here
    set setup_start $setup
    dict set setup_start sizing [sizing [point $current]]
    set current_score [dict get [score $setup_start $rows $corners] score]
    set best $current
    set best_score $current_score
    set seen [dict create $current $current_score]
    set ranked [list [list $current $current_score]]
    expr {srand($seed)}
    for {set candidate 1} {$candidate <= $count} {incr candidate} {
        set next $current
        set moves [expr {rand() < 0.3 ? 2 : 1}]
        for {set move 0} {$move < $moves} {incr move} {
            set which [expr {int(rand() * [llength $names])}]
            set step [expr {rand() < 0.5 ? -1 : 1}]
            set index [expr {[lindex $next $which] + $step}]
            if {$index >= 0 && $index < [lindex $sizes $which]} {
                lset next $which $index
            }
        }
        if {[dict exists $seen $next]} {
            continue
        }
        set allowance [expr {$threshold * (1.0 - double($candidate) / $count)}]
        lassign $current_score shortfall worst
        set bound [list [expr {$shortfall + $allowance}] [expr {$worst - $allowance}]]
        set result [trial $setup [sizing [point $next]] $rows $corners $bound]
        set result_score [dict get $result score]
        dict set seen $next $result_score
        if {![dict get $result complete]} {
            continue
        }
        lappend ranked [list $next $result_score]
        set current $next
        set current_score $result_score
        if {[better $result_score $best_score]} {
            set best $next
            set best_score $result_score
            if {$progress ne ""} {
                {*}$progress $candidate $best_score [point $best]
            }
        }
    }
    set ranked [lsort -command [list apply {{a b} {
        if {[vicsize::size::better [lindex $a 1] [lindex $b 1]]} { return -1 }
        if {[vicsize::size::better [lindex $b 1] [lindex $a 1]]} { return 1 }
        return 0
    }}] $ranked]
    return [dict create ranked $ranked tried [dict size $seen]]
}

package provide vicsize::size 0.1

# Keep the wiring of the signal nets only, rounded to the solve's step. The
# bias nets carry filter capacitors of picofarads, so their wiring moves no
# figure, while the router changes it by several femtofarads from one
# sizing to the next. A layout change of a femtofarad or two then leaves
# the walk unchanged, so that size, draw, extract and size again settle.
proc vicsize::size::settled {wiring} {
    variable wiring_step
    variable signal_nets
    set kept [dict create]
    foreach net $signal_nets {
        if {[dict exists $wiring $net]} {
            dict set kept $net [expr {$wiring_step * round([dict get $wiring $net] / $wiring_step)}]
        }
    }
    return $kept
}

# Run the solve: search, rank the best candidates at the crossings, and
# return the report, the sizing file's text and the unmet rows
proc vicsize::size::run {wiring config crossings_config tables count seed {progress {}}} {
    variable space
    set setup [dict create sizing [sizing [point [start]]] \
        wiring [settled [vicsize::wiring::read $wiring]] \
        corners [dict get [vicsize::corners::read $config] corners] \
        sizing_path "" wiring_path $wiring]
    vicsize::devices::use $tables
    set rows [rows $config]
    set corners [dict create]
    foreach corner [dict get $setup corners] {
        dict set corners [dict get $corner name] $corner
    }
    variable order
    foreach name $order {
        if {![dict exists $corners $name]} {
            error "$config lists no corner $name"
        }
    }
    set crossings [dict create]
    foreach corner [dict get [vicsize::corners::read $crossings_config] corners] {
        if {![dict exists $corners [dict get $corner name]]} {
            dict set crossings [dict get $corner name] $corner
        }
    }

    # Search, then take the best few to the crossings
    set search [search $setup $rows $corners $count $seed $progress]
    set finalists {}
    foreach entry [lrange [dict get $search ranked] 0 3] {
        lassign $entry indices score
        set candidate $setup
        dict set candidate sizing [sizing [point $indices]]
        lassign [crossings $candidate $rows $crossings] misses report
        lappend finalists [list $indices $score $misses $report]
    }
    set finalists [lsort -command [list apply {{a b} {
        if {[lindex $a 2] != [lindex $b 2]} { return [expr {[lindex $a 2] < [lindex $b 2] ? -1 : 1}] }
        if {[vicsize::size::better [lindex $a 1] [lindex $b 1]]} { return -1 }
        if {[vicsize::size::better [lindex $b 1] [lindex $a 1]]} { return 1 }
        return 0
    }}] $finalists]
    lassign [lindex $finalists 0] indices score misses crossing_report

    # Evaluate the chosen candidate in full for the report
    dict set setup sizing [sizing [point $indices]]
    set full [score $setup $rows $corners]
    set unmet [unmet $rows [dict get $full results]]
    set lines [summary $rows [dict get $full results] $crossing_report $unmet]
    set header [list "# TIA sizing" \
        "# Generated by vicsize size tia (seed $seed, $count candidates, wiring [file tail $wiring])." \
        "# Do not edit: make size writes build/sizing/tia.sizing.tcl and the committed" \
        "# copy is held equal to it. Predicted figures, worse photocurrent level:"]
    foreach line [lrange $lines 0 [expr {[lsearch $lines "Operating constraints*"] - 2}]] {
        lappend header [string trimright "# $line"]
    }
    set text [join [concat $header [list ""] [body [dict get $setup sizing]]] \n]
    set report [concat [list "# vicsize size tia: seed $seed, $count candidates,\
        [dict get $search tried] evaluated"] [list ""] $lines]
    return [dict create report [join $report \n] sizing "$text\n" unmet $unmet point [point $indices]]
}

# Name every binding row or constraint that the candidate misses at a corner
proc vicsize::size::unmet {rows results} {
    set unmet {}
    foreach row $rows {
        if {[dict get $row stretch]} {
            continue
        }
        set worst ""
        foreach {name result} $results {
            set value [dict get $result figures [dict get $row key]]
            set margin [margin $row $value]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $value $name]
            }
        }
        lassign $worst margin value name
        if {$margin < 0} {
            lappend unmet [format "%s: best %.3f at %s against %s %g with the engine's error" \
                [dict get $row name] $value $name [dict get $row sense] [dict get $row limit]]
        }
    }
    foreach {name result} $results {
        foreach {label amount} [dict get $result violations] {
            lappend unmet "constraint at $name: $label"
        }
    }
    return $unmet
}

# Write the figures per corner, the margin of every row and the crossings
proc vicsize::size::summary {rows results crossing_report unmet} {
    set keys {zt_dbohm bw_ghz irn_pa idd_ma opening_mv peaking_db zin_ohm in_margin_v}
    set format "%-22s %9s %8s %8s %8s %10s %10s %8s %9s"
    set lines [list [format $format corner zt_dbohm bw_ghz irn_pa idd_ma opening_mv peaking_db \
        zin_ohm margin_mv]]
    foreach {name result} $results {
        lappend lines [figure_line $format $name [dict get $result figures]]
    }
    lappend lines ""
    lappend lines "Worst-case margin of each row, with the engine's own error taken off:"
    foreach row $rows {
        set worst ""
        foreach {name result} $results {
            set margin [margin $row [dict get $result figures [dict get $row key]]]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $name]
            }
        }
        lappend lines [format "  %-16s %s %-5g %+6.1f %% at %s%s" [dict get $row name] [dict get $row sense] \
            [dict get $row limit] [expr {[lindex $worst 0] * 100}] [lindex $worst 1] \
            [expr {[dict get $row stretch] ? " (stretch)" : ""}]]
    }
    lappend lines ""
    lappend lines "Operating constraints per corner (M1 ratio error, I7 left at 100 uA):"
    foreach {name result} $results {
        set violations [dict get $result violations]
        lappend lines [format "  %-8s ratio %+5.1f %%, I7 %.2f, %s" $name [expr {[dict get $result ratio_error] * 100}] \
            [dict get $result i7_share] [expr {[llength $violations] ? "violated: [join [dict keys $violations] {; }]" : "met"}]]
    }
    lappend lines ""
    lappend lines "Crossings, without the engine's error:"
    lappend lines [format $format crossing zt_dbohm bw_ghz irn_pa idd_ma opening_mv peaking_db zin_ohm margin_mv]
    foreach {name result} $crossing_report {
        if {[dict exists $result failure]} {
            lappend lines "$name: no operating point ([dict get $result failure])"
            continue
        }
        set line [figure_line $format $name [dict get $result figures]]
        append line [format "  M1 ratio %+.1f %%" [expr {[dict get $result ratio_error] * 100}]]
        if {[llength [dict get $result misses]]} {
            append line "  misses [join [dict get $result misses] {, }]"
        }
        lappend lines $line
    }
    lappend lines ""
    if {[llength $unmet]} {
        lappend lines "Unmet:"
        foreach item $unmet {
            lappend lines "  $item"
        }
    } else {
        lappend lines "Every binding row and constraint is met at every corner."
    }
    return $lines
}

proc vicsize::size::figure_line {format name figures} {
    return [format $format $name [format %.2f [dict get $figures zt_dbohm]] [format %.3f [dict get $figures bw_ghz]] \
        [format %.2f [dict get $figures irn_pa]] [format %.3f [dict get $figures idd_ma]] \
        [format %.1f [dict get $figures opening_mv]] [format %.2f [dict get $figures peaking_db]] \
        [format %.1f [dict get $figures zin_ohm]] [format %.0f [expr {[dict get $figures in_margin_v] * 1e3}]]]
}

# Write the size lines in the groups of the topology
proc vicsize::size::body {sizing} {
    set groups {
        "Input stage" {Q1 M1 M1R}
        "Collector node and gain stage" {M3 M4D M4}
        "Fold node and output stage" {M5 M7 M8 R8 C8}
        "Bias legs" {MB MP0 MN7 MC R7 MBB RB CB}
        "Mirror-gate filters" {RF1 CF1 RF3 CF3 RF5 CF5 RF7 CF7}
    }
    set lines {}
    foreach {title names} $groups {
        lappend lines "# $title"
        foreach name $names {
            set size [dict map {key value} [dict get $sizing $name] {format %g $value}]
            lappend lines [format "set tia(%s)%s{%s}" $name [string repeat " " [expr {4 - [string length $name]}]] $size]
        }
        lappend lines ""
    }
    return [lrange $lines 0 end-1]
}
