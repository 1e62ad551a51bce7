# TIA layout routing

# Find the x of a metal4 riser nearest a target, clear of the stubs of the
# rows it crosses and of other risers over the same rows. Stubs and risers
# of its own net block it too, because a near miss leaves a metal4 notch
# and via4 cuts closer than their spacing.
proc riser_x {net width row_low row_high target right_edge} {
    global stubs risers stub_width riser_space
    set blocked {}
    foreach stub $stubs {
        lassign $stub stub_net stub_x row
        if {$row >= $row_low && $row <= $row_high} {
            set reach [expr {$stub_width / 2.0 + $riser_space + $width / 2.0}]
            lappend blocked [list [expr {$stub_x - $reach}] [expr {$stub_x + $reach}]]
        }
    }
    foreach riser $risers {
        lassign $riser other_net other_x other_width low high
        if {$low <= $row_high && $high >= $row_low} {
            set reach [expr {$other_width / 2.0 + $riser_space + $width / 2.0}]
            lappend blocked [list [expr {$other_x - $reach}] [expr {$other_x + $reach}]]
        }
    }

    # Walk the free gaps between the merged blocked spans
    set gaps {}
    set free_from [expr {$width / 2.0}]
    foreach span [lsort -real -index 0 $blocked] {
        lassign $span low high
        if {$low > $free_from} {
            lappend gaps [list $free_from $low]
        }
        set free_from [expr {max($free_from, $high)}]
    }
    if {$free_from < $right_edge - $width / 2.0} {
        lappend gaps [list $free_from [expr {$right_edge - $width / 2.0}]]
    }
    set best ""
    foreach gap $gaps {
        lassign $gap low high
        set low [expr {ceil($low * 20.0 - 1e-6) / 20.0}]
        set high [expr {floor($high * 20.0 + 1e-6) / 20.0}]
        if {$low > $high} {
            continue
        }
        set x [expr {min(max([grid $target], $low), $high)}]
        if {$best eq "" || abs($x - $target) < abs($best - $target)} {
            set best $x
        }
    }
    return $best
}

# Pack the tracks of one band with the left-edge rule and return their offsets
proc pack_band {items} {
    global track_space
    set slots {}
    set offsets [dict create]
    foreach item $items {
        lassign $item net low high width shared
        set chosen -1
        if {$shared} {
            for {set i 0} {$i < [llength $slots]} {incr i} {
                lassign [lindex $slots $i] slot_width slot_end
                if {$slot_width == $width && $slot_end + $track_space < $low} {
                    set chosen $i
                    break
                }
            }
        }
        if {$chosen < 0} {
            set chosen [llength $slots]
            lappend slots [list $width 0]
        }
        lset slots $chosen 1 $high
        dict set offsets $net $chosen
    }
    set bottom 0.0
    set centres {}
    foreach slot $slots {
        set slot_width [lindex $slot 0]
        lappend centres [expr {$bottom + $slot_width / 2.0}]
        set bottom [expr {$bottom + $slot_width + $track_space}]
    }
    set result [dict create]
    dict for {net slot} $offsets {
        dict set result $net [lindex $centres $slot]
    }
    return [list $result [expr {$bottom - $track_space}]]
}

# Plan the risers and the metal5 tracks of every row
proc plan_routing {} {
    global stubs net_rows supplies signal_nets risers right_edge rows_right row_count
    global power_riser_width power_width track_width band_clearance row_gap stub_width riser_space
    global track_offset track_span band_height row_height

    # Find the rows of every net
    set net_rows [dict create]
    foreach stub $stubs {
        lassign $stub net stub_x row
        if {![dict exists $net_rows $net] || $row ni [dict get $net_rows $net]} {
            dict lappend net_rows $net $row
        }
    }
    set supplies {VDD VSS}
    set signal_nets {V1 X OUT IN G8}

    # Join the rows of each net with metal4 risers, the supplies first and
    # at three places each, because they carry the stage currents
    set risers {}
    set right_edge $rows_right
    set riser_order [concat $supplies $signal_nets [lsort [lmap net [dict keys $net_rows] {
        if {$net in $supplies || $net in $signal_nets} { continue }
        set net
    }]]]
    foreach net $riser_order {
        if {![dict exists $net_rows $net]} {
            continue
        }
        set rows [lsort -integer [dict get $net_rows $net]]
        if {[llength $rows] < 2} {
            continue
        }
        set row_low [lindex $rows 0]
        set row_high [lindex $rows end]
        if {$net in $supplies} {
            set width $power_riser_width
            set targets [list 0.0 [expr {$rows_right / 2.0}] $rows_right]
        } else {
            set width $stub_width
            set xs [lmap stub $stubs { if {[lindex $stub 0] eq $net} { lindex $stub 1 } else { continue } }]
            set targets [list [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
        }
        foreach target $targets {
            set x [riser_x $net $width $row_low $row_high $target $rows_right]
            if {$x eq ""} {
                # Put the riser in a column right of the rows when no gap is free
                set x [grid [expr {$right_edge + $riser_space + $width / 2.0 + $stub_width / 2.0}]]
                puts "tia.tcl: riser of $net goes right of the rows"
            }
            set right_edge [expr {max($right_edge, $x + $width / 2.0)}]
            lappend risers [list $net $x $width $row_low $row_high]
        }
    }
    puts "tia.tcl: [llength $risers] risers join the rows"

    # Pack each row's nets onto metal5 tracks above its exit line, the
    # signal nets nearest to it
    for {set row 0} {$row < $row_count} {incr row} {
        set spans [dict create]
        foreach stub $stubs {
            lassign $stub net stub_x stub_row
            if {$stub_row != $row} {
                continue
            }
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $stub_x)}] [expr {max($high, $stub_x)}]]
            } else {
                dict set spans $net [list $stub_x $stub_x]
            }
        }
        foreach riser $risers {
            lassign $riser net riser_x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $riser_x)}] [expr {max($high, $riser_x)}]]
            }
        }
        set items {}
        foreach group [list $signal_nets $supplies {}] {
            set members {}
            dict for {net span} $spans {
                set in_group [expr {$group eq {} ? ($net ni $signal_nets && $net ni $supplies) : ($net in $group)}]
                if {!$in_group} {
                    continue
                }
                lassign $span low high
                if {$net in $supplies} {
                    lappend members [list $net 0.0 $right_edge $power_width 0]
                } else {
                    set half [expr {max(0.3, ($high - $low) / 2.0 + $track_width / 2.0)}]
                    set middle [expr {($low + $high) / 2.0}]
                    lappend members [list $net [expr {$middle - $half}] [expr {$middle + $half}] $track_width 1]
                }
            }
            lappend items {*}[lsort -real -index 1 $members]
        }
        lassign [pack_band $items] offsets span_height
        set track_offset($row) $offsets
        set track_span($row) [dict create]
        foreach item $items {
            dict set track_span($row) [lindex $item 0] [lrange $item 1 3]
        }
        set band_height($row) [expr {max($row_height($row) + $row_gap, $span_height + $band_clearance)}]
        puts [format "tia.tcl: row %d has %d nets on tracks %.2f um high" $row [dict size $offsets] $span_height]
    }
}

# Draw the tracks, lift the stubs onto them and draw the risers
proc draw_routing {} {
    global stubs supplies risers row_count exit_line track_offset track_span track_y
    global stub_width power_width power_drop pad_length track_width

    # Draw the tracks in metal5
    for {set row 0} {$row < $row_count} {incr row} {
        dict for {net span} $track_span($row) {
            lassign $span low high width
            set y [expr {$exit_line($row) + [dict get $track_offset($row) $net]}]
            rect metal5 $low [expr {$y - $width / 2.0}] $high [expr {$y + $width / 2.0}]
            set track_y($row,$net) $y
        }
    }

    # Lift every stub through via2, via3 and metal4 onto its track
    set half [expr {$stub_width / 2.0}]
    foreach stub $stubs {
        lassign $stub net x row stub_height terminal
        set base $exit_line($row)
        set y $track_y($row,$net)
        if {$net in $supplies} {
            # Run metal3 beside the metal2 of a drain or source stub up to the
            # strap and stack vias along every supply stub, because the stage
            # currents flow through them
            set low [expr {$base - $power_drop}]
            set via_half [expr {$power_width / 2.0 - 0.05}]
            set top [expr {$base + max($pad_length, $stub_height - 0.6)}]
            set top [expr {max($base + $pad_length, min($top, $y + $via_half))}]
            if {$terminal in {D S}} {
                set column_top [expr {$base + max($pad_length, $stub_height + 0.025)}]
            } else {
                set column_top [expr {max($top, $base + $pad_length)}]
            }
            rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $base
        } else {
            set low $base
            # Give every via of a signal or bias stub two cuts, as tall as its track
            set via_half [expr {$track_width / 2.0}]
            set top [expr {$base + $track_width}]
            set column_top [expr {max($top, $base + $pad_length)}]
        }
        rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $column_top
        rect via2 [expr {$x - $half}] $low [expr {$x + $half}] $top
        rect via3 [expr {$x - $half}] $low [expr {$x + $half}] $top
        rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] [expr {max($base + $pad_length, $y + $via_half)}]
        rect via4 [expr {$x - $half}] [expr {$y - $via_half}] [expr {$x + $half}] [expr {$y + $via_half}]
    }

    # Draw the risers and drop them onto their tracks
    foreach riser $risers {
        lassign $riser net x width row_low row_high
        set via_half [expr {($net in $supplies ? $power_width : $track_width) / 2.0}]
        set top $track_y($row_low,$net)
        set bottom $track_y($row_high,$net)
        rect metal4 [expr {$x - $width / 2.0}] [expr {$bottom - $via_half}] [expr {$x + $width / 2.0}] [expr {$top + $via_half}]
        for {set row $row_low} {$row <= $row_high} {incr row} {
            if {[info exists track_y($row,$net)]} {
                set y $track_y($row,$net)
                rect via4 [expr {$x - $width / 2.0}] [expr {$y - $via_half}] [expr {$x + $width / 2.0}] [expr {$y + $via_half}]
            }
        }
    }
}
