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
        bw_ghz     0.02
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

    # Operating constraints: IN over M1's vdsat, the signal devices in
    # saturation, filter capacitors in inversion and Q1's base-collector
    # forward bias. M1's ratio error is printed only.
    variable in_margin 0.030
    variable inversion 0.85
    variable saturated {M3 M4 M5 M7}
    variable vbc_limit 0.35

    # Peaking the engine reads low, added before the eye model's range is
    # judged, because the eye prediction was compared only up to that range
    variable peaking_error 0.3

    # Binding margins this close are tied, and the stretch rows break the tie
    variable tie 0.01

    # Signal nets whose wiring the solve reads, and its step (fF)
    variable signal_nets {IN V1 X OUT G8}
    variable wiring_step 4.0

    # Score that a kept move may lose at the start of each walk
    variable threshold 0.04

    # Share of the candidates spent on the coarse sample, the walks that
    # start from its best points, and the finalists taken to the crossings
    variable coarse_share 0.25
    variable starts 3
    variable finalists 6

    # Corners in the order that prunes a poor candidate soonest. tt_low is
    # tt at the Monte Carlo row's supply, where only the transimpedance and
    # bandwidth rows that the row counts are held, with the saturation
    # constraints.
    variable order {ss_hot ff_cold tt sf fs tt_low}
    variable low_corner tt_low
    variable low_rows {transimpedance bandwidth}
    variable low_checks {saturation}
    variable low_row mc_yield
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
# figure, the predicted eye where the eye row is held, and the margin of
# every operating constraint as a fraction (negative when violated). The
# engine refuses a corner that leaves a table or starves a branch.
proc vicsize::size::corner {setup conditions {eye 1} {kinds {margin saturation vbc inversion}}} {
    variable in_margin
    variable inversion
    variable saturated
    variable vbc_limit
    variable peaking_error
    set name [dict get $conditions name]
    set levels [vicsize::engine::corner_levels $setup $conditions]
    set worse [dict map {figure pair} [vicsize::engine::worse $levels] {lindex $pair 0}]
    set prediction {}
    if {$eye} {
        # Predict the eye, which refuses peaking with the engine's error past
        # the range over which the eye model was compared
        set prediction [vicsize::eye::predict $setup $conditions $levels $peaking_error]
        dict set worse opening_mv [dict get $prediction opening_mv]
    }

    # Give each operating constraint its margin at each level
    set checks {}
    set vbc -Inf
    foreach {iph evaluation} $levels {
        set level "at [format %.0f [expr {$iph * 1e6}]] uA"
        set margin [dict get $evaluation in_margin_v]
        if {"margin" in $kinds} {
            lappend checks "IN over M1 vdsat $level" [expr {($margin - $in_margin) / $in_margin}]
        }
        if {"saturation" in $kinds} {
            foreach device $saturated {
                set values [dict get $evaluation op devices $device]
                lappend checks "$device over vdsat $level" \
                    [expr {([dict get $values vds] - [dict get $values vdsat]) / [dict get $values vdsat]}]
            }
        }
        set forward [dict get $evaluation op vbc]
        set vbc [expr {max($vbc, $forward)}]
        if {"vbc" in $kinds} {
            lappend checks "Q1 base-collector forward bias $level" [expr {($vbc_limit - $forward) / $vbc_limit}]
        }
        if {"inversion" in $kinds} {
            foreach capacitor [inverted $setup $conditions $evaluation] {
                lassign $capacitor device fraction
                lappend checks "$device inversion $level" [expr {($fraction - $inversion) / $inversion}]
            }
        }
    }
    set violations {}
    foreach {label margin} $checks {
        if {$margin < 0} {
            lappend violations $label $margin
        }
    }

    set quiet [lindex $levels 1]
    set lit [lindex $levels 3]
    set sizing [dict get $setup sizing]
    set ratio [expr {double([dict get $sizing M1 nf]) / [dict get $sizing M1R nf]}]
    set error [expr {[dict get $quiet op currents I1] / ($ratio * [dict get $conditions ibias]) - 1.0}]
    set share [expr {[dict get $lit op currents I7] / [dict get $quiet op currents I7]}]
    return [dict create name $name figures $worse eye $prediction checks $checks violations $violations \
        ratio_error $error i7_share $share vbc $vbc levels $levels]
}

# Give each MOS filter capacitor's capacitance over its value at full VDD
proc vicsize::size::inverted {setup conditions evaluation} {
    set nodes [dict get $evaluation op nodes]
    set vdd [dict get $conditions vdd]
    set corner [dict get $conditions table]
    set result {}
    foreach {name model role nets} $vicsize::tia::devices {
        if {$role ne "capacitor"} {
            continue
        }
        lassign $nets d g s b
        set vgs [expr {abs([dict get $nodes $g] - [dict get $nodes $s])}]
        set size [dict get $setup sizing $name]
        set c [vicsize::devices::mos_capacitor $corner $model $size $vgs]
        set clamped {}
        set full [vicsize::devices::mos_capacitor $corner $model $size $vdd clamped]
        if {[llength $clamped]} {
            error "refused: $name at full VDD leaves its table at vgs [format %.3f $vdd] V at [dict get $conditions name]"
        }
        lappend result [list $name [expr {$c / $full}]]
    }
    return $result
}

# Name the binding rows held at a corner: all of them, or at tt_low the
# rows that the Monte Carlo row counts
proc vicsize::size::held {rows name} {
    variable low_corner
    variable low_rows
    set held {}
    foreach row $rows {
        if {[dict get $row stretch]} {
            continue
        }
        if {$name eq $low_corner && [dict get $row name] ni $low_rows} {
            continue
        }
        lappend held $row
    }
    return $held
}

# Score a candidate over the corners. The score is a list: the count of
# binding rows and constraints unmet at the corners, the count of binding
# rows missed at the crossings (empty until they are evaluated), the worst
# margin of any held row or constraint, and the worst margin of the
# predicted stretch rows. Corners stop early once the candidate cannot
# beat a bound, because a further corner only adds misses and lowers the
# margins.
proc vicsize::size::score {setup rows corners {bound {}}} {
    variable order
    variable low_corner
    variable low_checks
    set results {}
    set complete 1
    foreach name $order {
        set conditions [vicsize::engine::conditions [dict get $corners $name]]
        if {$name eq $low_corner} {
            lappend results $name [corner $setup $conditions 0 $low_checks]
        } else {
            lappend results $name [corner $setup $conditions]
        }
        set score [tally $rows $results]
        if {$bound ne "" && ![better $score $bound]} {
            set complete 0
            break
        }
    }
    return [dict create score $score results $results complete $complete]
}

# Tally the score of the corners evaluated so far
proc vicsize::size::tally {rows results} {
    variable low_corner
    set unmet 0
    set worst Inf
    set stretch Inf
    foreach {name result} $results {
        foreach row [held $rows $name] {
            set margin [margin $row [dict get $result figures [dict get $row key]]]
            set worst [expr {min($worst, $margin)}]
            if {$margin < 0} {
                incr unmet
            }
        }
        foreach {label margin} [dict get $result checks] {
            set worst [expr {min($worst, $margin)}]
            if {$margin < 0} {
                incr unmet
            }
        }
        if {$name eq $low_corner} {
            continue
        }
        foreach row $rows {
            set key [dict get $row key]
            if {[dict get $row stretch] && [dict exists $result figures $key]} {
                set stretch [expr {min($stretch, [margin $row [dict get $result figures $key] 0])}]
            }
        }
    }
    return [list $unmet "" $worst $stretch]
}

# Order two scores: fewer misses at the corners, then fewer misses at the
# crossings where both are known, then the larger worst margin. Margins
# within the tie are ordered by the stretch rows first.
proc vicsize::size::better {score other} {
    variable tie
    lassign $score unmet crossing worst stretch
    lassign $other other_unmet other_crossing other_worst other_stretch
    if {$unmet != $other_unmet} {
        return [expr {$unmet < $other_unmet}]
    }
    if {$unmet == Inf} {
        return 0
    }
    if {$crossing ne "" && $other_crossing ne "" && $crossing != $other_crossing} {
        return [expr {$crossing < $other_crossing}]
    }
    if {abs($worst - $other_worst) > $tie} {
        return [expr {$worst > $other_worst}]
    }
    if {$stretch != $other_stretch} {
        return [expr {$stretch > $other_stretch}]
    }
    return [expr {$worst > $other_worst}]
}

# Sort entries whose second element is a score, best first
proc vicsize::size::rank {entries} {
    return [lsort -command [list apply {{a b} {
        if {[vicsize::size::better [lindex $a 1] [lindex $b 1]]} { return -1 }
        if {[vicsize::size::better [lindex $b 1] [lindex $a 1]]} { return 1 }
        return 0
    }}] $entries]
}

# Tell a refused or unsolvable operating point, which makes a candidate
# infeasible, from a failure of the tables or the code
proc vicsize::size::infeasible {message} {
    return [regexp {^(refused: |no solution for |the input stage did not settle)} $message]
}

# Evaluate a point; an infeasible candidate scores last with its reason
proc vicsize::size::trial {setup sizing rows corners bound} {
    dict set setup sizing $sizing
    if {[catch {score $setup $rows $corners $bound} result options]} {
        if {[infeasible $result]} {
            return [dict create score {Inf {} -Inf -Inf} results {} complete 0 failure $result]
        }
        return -options $options $result
    }
    return $result
}

# Evaluate the binding rows at every crossing, without the error margins.
# A refused crossing misses every binding row.
proc vicsize::size::crossings {setup rows crossings} {
    set report {}
    set misses 0
    set binding [held $rows ""]
    dict for {name corner} $crossings {
        set conditions [vicsize::engine::conditions $corner]
        if {[catch {corner $setup $conditions} result options]} {
            if {![infeasible $result]} {
                return -options $options $result
            }
            lappend report $name [dict create failure $result misses {all}]
            incr misses [llength $binding]
            continue
        }
        set missed {}
        foreach row $binding {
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

# Draw a Latin hypercube sample of the grid indices: each variable's grid
# is cut into as many strata as samples, and every stratum is used once
proc vicsize::size::hypercube {count} {
    variable space
    set columns {}
    foreach {name grid start} $space {
        set strata {}
        for {set i 0} {$i < $count} {incr i} {
            lappend strata [list [expr {rand()}] $i]
        }
        set column {}
        foreach pair [lsort -real -index 0 $strata] {
            set position [expr {([lindex $pair 1] + rand()) / $count}]
            lappend column [expr {min(int($position * [llength $grid]), [llength $grid] - 1)}]
        }
        lappend columns $column
    }
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [lmap column $columns {lindex $column $i}]
    }
    return $points
}

# Report the count of candidates evaluated and refused at every 25th
proc vicsize::size::tell {progress seen} {
    set tried [dict size $seen]
    if {$tried % 25 == 0} {
        set refused [llength [lsearch -all -exact -index 0 [dict values $seen] Inf]]
        {*}$progress count $tried $refused
    }
}

# Walk from a start: a move changes one or two variables by one grid step
# and is kept when it scores no worse than the current point by more than
# a threshold, which shrinks to zero over the walk's count, so that the
# walk can leave a local best early on
proc vicsize::size::walk {setup rows corners start start_score count seen_name ranked_name progress} {
    variable space
    variable threshold
    upvar 1 $seen_name seen $ranked_name ranked
    set sizes [lmap {name grid initial} $space {llength $grid}]
    set current $start
    set current_score $start_score
    for {set candidate 1} {$candidate <= $count} {incr candidate} {
        set next $current
        set moves [expr {rand() < 0.3 ? 2 : 1}]
        for {set move 0} {$move < $moves} {incr move} {
            set which [expr {int(rand() * [llength $sizes])}]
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
        lassign $current_score unmet crossing worst stretch
        set bound [list $unmet "" [expr {$worst - $allowance}] [expr {$stretch - $allowance}]]
        set result [trial $setup [sizing [point $next]] $rows $corners $bound]
        dict set seen $next [dict get $result score]
        tell $progress $seen
        if {![dict get $result complete]} {
            continue
        }
        lappend ranked [list $next [dict get $result score]]
        {*}$progress walk [dict size $seen] [dict get $result score]
        set current $next
        set current_score [dict get $result score]
    }
}

# Search the design space: the start point in full, a coarse Latin
# hypercube sample of the whole space, then a walk from each of its best
# few points. Answers every complete candidate ranked, and the counts.
proc vicsize::size::search {setup rows corners count seed {progress {}}} {
    variable coarse_share
    variable starts
    if {$progress eq ""} {
        set progress [list apply {args {}}]
    }
    set begin [clock milliseconds]

    # Evaluate the start in full, so a bad table stops the solve here
    set current [start]
    set result [trial $setup [sizing [point $current]] $rows $corners {}]
    set start_score [dict get $result score]
    set seen [dict create $current $start_score]
    set ranked [list [list $current $start_score]]
    if {[dict exists $result failure]} {
        {*}$progress refused 1 [dict get $result failure]
    } else {
        {*}$progress start 1 $start_score
    }

    # Sample the space, keeping the best few points in full
    expr {srand($seed)}
    set coarse [expr {max(1, int(round($count * $coarse_share)))}]
    foreach point [hypercube $coarse] {
        if {[dict exists $seen $point]} {
            continue
        }
        set best [rank $ranked]
        set bound [expr {[llength $best] >= $starts ? [lindex $best [expr {$starts - 1}] 1] : ""}]
        set result [trial $setup [sizing [point $point]] $rows $corners $bound]
        dict set seen $point [dict get $result score]
        tell $progress $seen
        if {[dict get $result complete]} {
            lappend ranked [list $point [dict get $result score]]
            {*}$progress coarse [dict size $seen] [dict get $result score]
        }
    }
    set sampled [dict size $seen]

    # Walk from the best points of the sample
    set walks [lrange [rank $ranked] 0 [expr {$starts - 1}]]
    set per_walk [expr {($count - $coarse) / max(1, [llength $walks])}]
    foreach entry $walks {
        lassign $entry point score
        walk $setup $rows $corners $point $score $per_walk seen ranked $progress
    }
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    return [dict create ranked [rank $ranked] tried [dict size $seen] sampled $sampled \
        coarse $coarse walks [llength $walks] per_walk $per_walk seconds $seconds]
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

# Give the corners of the solve by name, in the configuration's order,
# with tt at the Monte Carlo row's supply added as tt_low, read from tt's
# tables
proc vicsize::size::corners {config} {
    variable order
    variable low_corner
    variable low_row
    set read [vicsize::corners::read $config]
    set corners [dict create]
    foreach corner [dict get $read corners] {
        dict set corners [dict get $corner name] $corner
    }
    set supply ""
    foreach spec [dict get $read specs] {
        if {[dict get $spec name] eq $low_row && [dict exists $spec at vdd]} {
            set supply [dict get $spec at vdd]
        }
    }
    if {$supply eq "" || ![dict exists $corners tt]} {
        error "$config gives no tt corner or no supply for the $low_row row"
    }
    set low [dict get $corners tt]
    dict set low name $low_corner
    dict set low vdd $supply
    dict set low table tt
    dict set corners $low_corner $low
    foreach name $order {
        if {![dict exists $corners $name]} {
            error "$config lists no corner $name"
        }
    }
    return $corners
}

# Run the solve: search, rank the best candidates at the crossings, and
# return the report, the sizing file's text and the unmet rows
proc vicsize::size::run {wiring config crossings_config tables count seed {progress {}}} {
    variable finalists
    set read [vicsize::corners::read $config]
    set setup [dict create sizing [sizing [point [start]]] \
        wiring [settled [vicsize::wiring::read $wiring]] \
        corners [dict get $read corners] sizing_path "" wiring_path $wiring]
    vicsize::devices::use $tables
    set rows [rows $config]
    set corners [corners $config]
    set crossings [dict create]
    foreach corner [dict get [vicsize::corners::read $crossings_config] corners] {
        if {![dict exists $corners [dict get $corner name]]} {
            dict set crossings [dict get $corner name] $corner
        }
    }

    # Search, then rank the best few again with their misses at the crossings
    set search [search $setup $rows $corners $count $seed $progress]
    set ranked [dict get $search ranked]
    if {[llength $ranked] == 0 || [lindex $ranked 0 1 0] == Inf} {
        error "no candidate of [dict get $search tried] has an operating point that the engine accepts at every corner"
    }
    set finals {}
    foreach entry [lrange $ranked 0 [expr {$finalists - 1}]] {
        lassign $entry indices score
        if {[lindex $score 0] == Inf} {
            continue
        }
        set candidate $setup
        dict set candidate sizing [sizing [point $indices]]
        lassign [crossings $candidate $rows $crossings] misses report
        lset score 1 $misses
        lappend finals [list $indices $score $report]
    }
    lassign [lindex [rank $finals] 0] indices score crossing_report

    # Evaluate the chosen candidate in full for the report
    dict set setup sizing [sizing [point $indices]]
    set full [score $setup $rows $corners]
    set unmet [unmet $rows [dict get $full results]]
    set lines [summary $rows [dict get $full results] $crossing_report $unmet]
    set tried [dict get $search tried]
    set seconds [dict get $search seconds]
    set header [list "# TIA sizing" \
        "# Generated by vicsize size tia (seed $seed, $count candidates, wiring [file tail $wiring])." \
        "# Do not edit: make size writes build/sizing/tia.sizing.tcl and the committed" \
        "# copy is held equal to it. Predicted figures, worse photocurrent level:"]
    foreach line [lrange $lines 0 [expr {[lsearch $lines "Operating constraints*"] - 2}]] {
        lappend header [string trimright "# $line"]
    }
    set text [join [concat $header [list ""] [body [dict get $setup sizing]]] \n]
    set report [list "# vicsize size tia: seed $seed, $count candidates" \
        [format "# %d evaluated: the start, %d of a coarse sample of %d, then %d walks of %d moves;\
            %.1f s, %.2f s a candidate" $tried [expr {[dict get $search sampled] - 1}] [dict get $search coarse] \
            [dict get $search walks] [dict get $search per_walk] $seconds [expr {$seconds / max($tried, 1)}]] \
        [format "# chosen: %d unmet at the corners, %d binding-row misses at the crossings, worst margin %+.1f %%" \
            [lindex $score 0] [lindex $score 1] [expr {[lindex $score 2] * 100}]] ""]
    set report [concat $report $lines]
    return [dict create report [join $report \n] sizing "$text\n" unmet $unmet point [point $indices] \
        score $score tried $tried seconds $seconds]
}

# Name every binding row or constraint that the candidate misses at a corner
proc vicsize::size::unmet {rows results} {
    set unmet {}
    foreach row [held $rows ""] {
        set worst ""
        foreach {name result} $results {
            if {$row ni [held $rows $name]} {
                continue
            }
            set value [dict get $result figures [dict get $row key]]
            set margin [margin $row $value]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $value $name]
            }
        }
        if {$worst eq ""} {
            continue
        }
        lassign $worst margin value name
        if {$margin < 0} {
            lappend unmet [format "%s: best %.3f at %s against %s %g with the engine's error" \
                [dict get $row name] $value $name [dict get $row sense] [dict get $row limit]]
        }
    }
    foreach {name result} $results {
        foreach {label margin} [dict get $result violations] {
            lappend unmet [format "constraint at %s: %s (%+.1f %%)" $name $label [expr {$margin * 100}]]
        }
    }
    return $unmet
}

# Write the figures per corner, the margin of every row and the crossings
proc vicsize::size::summary {rows results crossing_report unmet} {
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
            if {![dict get $row stretch] && $row ni [held $rows $name]} {
                continue
            }
            if {![dict exists $result figures [dict get $row key]]} {
                continue
            }
            set margin [margin $row [dict get $result figures [dict get $row key]] [expr {![dict get $row stretch]}]]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $name]
            }
        }
        lappend lines [format "  %-16s %s %-5g %+6.1f %% at %s%s" [dict get $row name] [dict get $row sense] \
            [dict get $row limit] [expr {[lindex $worst 0] * 100}] [lindex $worst 1] \
            [expr {[dict get $row stretch] ? " (stretch)" : ""}]]
    }
    lappend lines ""
    lappend lines "Operating constraints per corner (M1 ratio error, I7 left at 100 uA, Q1's largest\
        base-collector forward bias, the least constraint margin):"
    foreach {name result} $results {
        set least ""
        foreach {label margin} [dict get $result checks] {
            if {$least eq "" || $margin < [lindex $least 1]} {
                set least [list $label $margin]
            }
        }
        set violations [dict get $result violations]
        lappend lines [format "  %-8s ratio %+5.1f %%, I7 %.2f, vbc %3.0f mV, least %+.1f %% (%s), %s" $name \
            [expr {[dict get $result ratio_error] * 100}] [dict get $result i7_share] \
            [expr {[dict get $result vbc] * 1e3}] [expr {[lindex $least 1] * 100}] [lindex $least 0] \
            [expr {[llength $violations] ? "violated: [join [dict keys $violations] {; }]" : "met"}]]
    }
    lappend lines ""
    lappend lines "Crossings, without the engine's error:"
    lappend lines [format $format crossing zt_dbohm bw_ghz irn_pa idd_ma opening_mv peaking_db zin_ohm margin_mv]
    foreach {name result} $crossing_report {
        if {[dict exists $result failure]} {
            lappend lines "$name: [dict get $result failure]"
            continue
        }
        set line [figure_line $format $name [dict get $result figures]]
        append line [format "  M1 ratio %+.1f %%, vbc %.0f mV" [expr {[dict get $result ratio_error] * 100}] \
            [expr {[dict get $result vbc] * 1e3}]]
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

# Write one corner's figures; a figure that is not predicted there prints as -
proc vicsize::size::figure_line {format name figures} {
    set cells {}
    foreach {key pattern scale} {zt_dbohm %.2f 1 bw_ghz %.3f 1 irn_pa %.2f 1 idd_ma %.3f 1 opening_mv %.1f 1
            peaking_db %.2f 1 zin_ohm %.1f 1 in_margin_v %.0f 1e3} {
        lappend cells [expr {[dict exists $figures $key] ? [format $pattern [expr {[dict get $figures $key] * $scale}]] : "-"}]
    }
    return [format $format $name {*}$cells]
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
