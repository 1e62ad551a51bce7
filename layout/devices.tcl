# TIA layout devices

# Snap a coordinate to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Read the rectangles and labels of a saved cell in um
proc read_mag {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set unit 0.01
    set layer ""
    set shapes [dict create]
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer ne "checkpaint"} {
                dict lappend shapes $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                    [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
            }
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> lab x1 y1 x2 y2 name]} {
            lappend labels [list $name $lab [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        }
    }
    return [list $shapes $labels]
}

proc bbox_of {rects} {
    set left 1e9; set bottom 1e9; set right -1e9; set top -1e9
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Rotate a rectangle by 90 degrees counter-clockwise
proc rotate_rect {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]
}

# Draw a kit device and return its cell name and geometry
proc make_device {generator params} {
    global build
    set name [magic::gencell_makecell sg13g2::$generator {*}$params]
    load $name
    cellname filepath $name $build/mag
    save
    return [list $name {*}[read_mag $build/mag/$name.mag]]
}

# Draw a metal2 stub from a point down to the exit line
proc stub {x y_from y_exit} {
    global stub_width stub_tops
    dict set stub_tops [grid $x] $y_from
    set half [expr {$stub_width / 2.0}]
    rect metal2 [expr {$x - $half}] $y_exit [expr {$x + $half}] $y_from
}

# Wrap a MOS device with its terminal straps and exits
proc mos_cell {name model size nets} {
    global stub_width exit_margin contact_length
    lassign $nets drain_net gate_net source_net bulk_net
    set extra_exits {}
    set nf [dict get $size nf]
    set wf [dict get $size wf]
    # Draw wide fingers without via1 on their stripes, since their straps
    # join the stripes at the ends only
    if {$wf < 0.9} {
        set params [list w $wf l [dict get $size l] nf $nf guard 1 \
            topc 1 botc 1 viagate 0 viasrc 100 viadrn 100 glc 0 grc 0 gbc 0]
    } else {
        # Contact fingers of 1.5 um and wider over their middle contact_length
        # only, because the silicided diffusion carries the current there and
        # shorter stripes couple drain and source less
        set coverage [expr {$wf < 1.4 ? 100 : min(100, int(ceil(100.0 * $contact_length / ($wf - 0.14))))}]
        set params [list w $wf l [dict get $size l] nf $nf guard 1 diffcov $coverage \
            topc 1 botc 1 viagate 0 viasrc 0 viadrn 0]
    }
    lassign [make_device $model $params] device shapes labels
    set diffc [expr {$model eq "sg13_lv_pmos" ? "pdiffc" : "ndiffc"}]
    set tapc [expr {$model eq "sg13_lv_pmos" ? "nsubdiffcont" : "psubdiffcont"}]

    set all {}
    dict for {layer rects} $shapes { lappend all {*}$rects }
    lassign [bbox_of $all] left bottom right top
    set stripes [lsort -real -index 0 [lmap r [dict get $shapes $diffc] {
        list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [lindex $r 1] [lindex $r 3]
    }]]
    if {[llength $stripes] != $nf + 1} {
        error "$name: expected [expr {$nf + 1}] diffusion contacts, found [llength $stripes]"
    }
    set pads [lsort -real -index 0 [lmap r [dict get $shapes polycont] {
        list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [lindex $r 1] [lindex $r 3]
    }]]
    set taps [dict get $shapes $tapc]

    load tia_$name
    box values 0 0 0 0
    getcell $device child 0 0 parent 0 0
    set exit_y [expr {$bottom - $exit_margin}]
    set exits {}
    set drain_x [expr {$left - 0.55}]
    set source_x [expr {$right + 0.55}]
    set middle [expr {([lindex $stripes 0 1] + [lindex $stripes 0 2]) / 2.0}]

    if {$wf < 0.9} {
        # Take a narrow device's contacts out sideways in metal2
        foreach {x exit_x} [list [lindex $stripes 0 0] $drain_x [lindex $stripes 1 0] $source_x] {
            set outer [expr {$exit_x < $x ? -1 : 1}]
            rect metal1 [expr {min($x + 0.17 * $outer, $x + 0.01 * $outer)}] [expr {$middle - 0.4}] \
                [expr {max($x + 0.17 * $outer, $x + 0.01 * $outer)}] [expr {$middle + 0.4}]
            rect metal2 [expr {min($x, $exit_x) - 0.15}] [expr {$middle - 0.15}] \
                [expr {max($x, $exit_x) + 0.15}] [expr {$middle + 0.15}]
            stub $exit_x [expr {$middle + 0.15}] $exit_y
        }
    } else {
        # Strap the drains in metal2 across their top ends and the sources
        # across their bottom ends, so that no strap runs over the fingers
        set low [lindex $stripes 0 1]
        set high [lindex $stripes 0 2]
        set index 0
        foreach stripe $stripes {
            set x [lindex $stripe 0]
            if {$index % 2 == 0} {
                rect via1 [expr {$x - 0.1}] [expr {$high - 0.25}] [expr {$x + 0.1}] [expr {$high - 0.05}]
            } else {
                rect via1 [expr {$x - 0.1}] [expr {$low + 0.05}] [expr {$x + 0.1}] [expr {$low + 0.25}]
            }
            incr index
        }
        set last_drain [lindex $stripes [expr {$nf % 2 == 0 ? $nf : $nf - 1}] 0]
        rect metal2 [expr {$drain_x - 0.15}] [expr {$high - 0.25}] [expr {$last_drain + 0.15}] [expr {$high - 0.05}]
        rect metal2 [expr {[lindex $stripes 1 0] - 0.15}] [expr {$low + 0.05}] [expr {$source_x + 0.15}] [expr {$low + 0.25}]
        stub $drain_x [expr {$high - 0.05}] $exit_y
        stub $source_x [expr {$low + 0.25}] $exit_y

        # Drop a supply source strap at every fourth source stripe too, clear of
        # the gate stub and the tap via, so that the strap feeds its fingers in
        # parallel and not along its length
        if {$source_net in {VDD VSS}} {
            set ring_bottom [lindex [lsort -real -index 1 $taps] 0]
            set tap_x [expr {[lindex $ring_bottom 2] - 0.2}]
            for {set index 3} {$index <= $nf} {incr index 4} {
                set x [lindex $stripes $index 0]
                if {abs($x - $tap_x) > 0.6} {
                    stub $x [expr {$low + 0.25}] $exit_y
                    lappend extra_exits [list S $source_net $x]
                }
            }
        }
    }
    lappend exits [list D $drain_net $drain_x] [list S $source_net $source_x] {*}$extra_exits

    # Join the gate contacts in metal1 and take the bottom row down in metal2
    foreach edge {bottom top} {
        set row [lsort -real -index 0 [lmap pad $pads {
            if {($edge eq "bottom") == ([lindex $pad 1] < $middle)} { set pad } else { continue }
        }]]
        if {[llength $row] == 0} {
            continue
        }
        set pad_bottom [lindex $row 0 1]
        set pad_top [lindex $row 0 2]
        set row_left [expr {min([lindex $row 0 0] - 0.2, ([lindex $row 0 0] + [lindex $row end 0]) / 2.0 - 0.25)}]
        set row_right [expr {max([lindex $row end 0] + 0.2, ([lindex $row 0 0] + [lindex $row end 0]) / 2.0 + 0.25)}]
        rect metal1 $row_left [expr {$pad_bottom - 0.025}] $row_right [expr {$pad_top + 0.025}]
        if {$edge eq "bottom" && $wf < 0.9} {
            set gate_x [lindex $row 0 0]
            set pad_middle [expr {($pad_bottom + $pad_top) / 2.0}]
            rect metal1 [expr {$gate_x - 0.25}] [expr {$pad_middle - 0.105}] [expr {$gate_x + 0.25}] [expr {$pad_middle + 0.105}]
            rect via1 [expr {$gate_x - 0.1}] [expr {$pad_middle - 0.1}] [expr {$gate_x + 0.1}] [expr {$pad_middle + 0.1}]
            stub $gate_x [expr {$pad_middle + 0.1}] $exit_y
        } elseif {$edge eq "bottom"} {
            # Drop the gate under the first stripe, clear of the source strap
            set gate_x [lindex $stripes 0 0]
            set via_y [expr {($pad_bottom + $pad_top) / 2.0}]
            rect metal1 [expr {$gate_x - 0.15}] [expr {$pad_bottom - 0.025}] $row_right [expr {$pad_top + 0.025}]
            rect via1 [expr {$gate_x - 0.1}] [expr {$via_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$via_y + 0.1}]
            stub $gate_x [expr {$via_y + 0.1}] $exit_y
        }
    }
    lappend exits [list G $gate_net $gate_x]

    # Take the tap ring out from its bottom side, or its top for a narrow device
    set side [lindex [lsort -real -index 2 $taps] end]
    if {$wf < 0.9} {
        set side [lindex [lsort -real -index 3 $taps] end]
        set tap_y [expr {([lindex $side 1] + [lindex $side 3]) / 2.0}]
        set tap_x [expr {$source_x + 0.6}]
        rect metal1 [expr {[lindex $side 2] - 0.3}] [expr {$tap_y - 0.08}] $tap_x [expr {$tap_y + 0.08}]
    } else {
        # Hang the via from the ring's inner edge, so that its metal1 grows
        # outwards and keeps its spacing to the gate strap
        set side [lindex [lsort -real -index 1 $taps] 0]
        set tap_x [expr {[lindex $side 2] - 0.2}]
        set tap_y [expr {[lindex $side 3] - 0.11}]
    }
    if {$wf < 0.9} {
        rect via1 [expr {$tap_x - 0.15}] [expr {$tap_y - 0.15}] [expr {$tap_x + 0.15}] [expr {$tap_y + 0.15}]
        stub $tap_x [expr {$tap_y + 0.15}] $exit_y
    } else {
        rect via1 [expr {$tap_x - 0.15}] [expr {$tap_y - 0.11}] [expr {$tap_x + 0.15}] [expr {$tap_y + 0.11}]
        stub $tap_x [expr {$tap_y + 0.11}] $exit_y
    }
    lappend exits [list B $bulk_net $tap_x]

    return [list tia_$name $exit_y $exits]
}

# Wrap an rppd resistor laid on its side
proc resistor_cell {name size nets} {
    global exit_margin
    lassign $nets plus_net minus_net body_net
    set params [list w [dict get $size w] l [dict get $size l] bar 0 guard 0]
    lassign [make_device rppd $params] device shapes labels
    set all {}
    dict for {layer rects} $shapes {
        foreach r $rects { lappend all [rotate_rect $r] }
    }
    lassign [bbox_of $all] left bottom right top

    load tia_$name
    box values 0 0 0 0
    getcell $device 90 child 0 0 parent 0 0
    set exit_y [expr {$bottom - $exit_margin}]
    set exits {}
    foreach label $labels {
        lassign $label pin layer x y
        set rotated_x [expr {-$y}]
        stub $rotated_x 0.1 $exit_y
        lappend exits [list $pin [expr {$pin eq "R1" ? $plus_net : $minus_net}] $rotated_x]
    }
    return [list tia_$name $exit_y $exits]
}

# Wrap the npn read from the kit's PCell
proc npn_cell {name nets} {
    global npn_cell npn_bbox npn_pins exit_margin stub_width
    lassign $nets collector_net base_net emitter_net substrate_net
    lassign $npn_bbox left bottom right top
    foreach pin $npn_pins {
        set box([lindex $pin 0]) [lrange $pin 2 end]
    }
    foreach terminal {C B E} {
        if {![info exists box($terminal)]} {
            error "npn pin file has no $terminal pin"
        }
    }

    load tia_$name
    box values 0 0 0 0
    getcell $npn_cell child 0 0 parent 0 0
    set exit_y [expr {$bottom - $exit_margin}]
    set exits {}

    # Take the collector out to the left in metal1
    lassign $box(C) x1 y1 x2 y2
    set collector_x [expr {$left - 0.55}]
    rect metal1 [expr {$collector_x - 0.15}] $y1 $x2 $y2
    rect via1 [expr {$collector_x - 0.15}] $y1 [expr {$collector_x + 0.15}] $y2
    stub $collector_x $y2 $exit_y
    lappend exits [list C $collector_net $collector_x]

    # Take the base out to the right in metal1
    lassign $box(B) x1 y1 x2 y2
    set base_x [expr {$right + 0.55}]
    rect metal1 $x1 $y1 [expr {$base_x + 0.15}] $y2
    rect via1 [expr {$base_x - 0.15}] [expr {$y1 - 0.04}] [expr {$base_x + 0.15}] [expr {$y2 + 0.04}]
    stub $base_x $y2 $exit_y
    lappend exits [list B $base_net $base_x]

    # Take the emitter straight down in metal2
    lassign $box(E) x1 y1 x2 y2
    set emitter_x [expr {($x1 + $x2) / 2.0}]
    stub $emitter_x $y1 $exit_y
    lappend exits [list E $emitter_net $emitter_x]
    return [list tia_$name $exit_y $exits]
}
