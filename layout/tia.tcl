# TIA layout

# Read the inputs named by layout/layout.mk
foreach name {VICSIZE_SIZING VICSIZE_NPN VICSIZE_BUILD VICSIZE_GDS VICSIZE_LEF} {
    if {![info exists env($name)]} {
        puts stderr "tia.tcl: $name is not set, run it through make layout"
        exit 1
    }
}
if {[catch {
    source lib/vicsize/tia.tcl
    set sizing [vicsize::tia::read_sizing $env(VICSIZE_SIZING)]
    source $env(VICSIZE_NPN)
    gds readonly true
    gds read [file rootname $env(VICSIZE_NPN)].gds
} message]} {
    puts stderr "tia.tcl: $message"
    exit 1
}
set build $env(VICSIZE_BUILD)
file mkdir $build/mag

units microns
drc off
snap internal

# Wiring rules in um
set stub_width 0.3
set track_width 0.3
set power_width 1.2
set power_riser_width 0.8
set track_space 0.3
set riser_space 0.3
set cell_gap 1.2
set row_gap 1.2
set exit_margin 0.5
set pad_length 0.5
set power_drop 0.4
set band_clearance 0.9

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
    global stub_width exit_margin
    lassign $nets drain_net gate_net source_net bulk_net
    set nf [dict get $size nf]
    set wf [dict get $size wf]
    # Cover only the middle of wide stripes with via1, so that a via on the
    # gate strap below keeps its metal2 spacing to the stripe ends
    # Leave the stripes without via1, because the straps below join them at
    # their ends only
    if {$wf < 0.9} {
        set params [list w $wf l [dict get $size l] nf $nf guard 1 \
            topc 1 botc 1 viagate 0 viasrc 100 viadrn 100 glc 0 grc 0 gbc 0]
    } else {
        set params [list w $wf l [dict get $size l] nf $nf guard 1 \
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
        set last_source [lindex $stripes [expr {$nf % 2 == 0 ? $nf - 1 : $nf}] 0]
        rect metal2 [expr {$drain_x - 0.15}] [expr {$high - 0.25}] [expr {$last_drain + 0.15}] [expr {$high - 0.05}]
        rect metal2 [expr {[lindex $stripes 1 0] - 0.15}] [expr {$low + 0.05}] [expr {$source_x + 0.15}] [expr {$low + 0.25}]
        stub $drain_x [expr {$high - 0.05}] $exit_y
        stub $source_x [expr {$low + 0.25}] $exit_y
    }
    lappend exits [list D $drain_net $drain_x] [list S $source_net $source_x]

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

# Stop Magic with an error status on any failure below
if {[catch {

    # Stack the rows from top to bottom and the wrappers from left to right;
    # a trailing /m mirrors a wrapper left to right, and +N leaves N um free.
    # The space right of Q1 is kept for the substrate ring around the input.
    set floorplan {
        {CF3 CF5}
        {RF3 MP0}
        {RF5 RB}
        {M1R M1/m Q1/m +1.0 M4D M4 M3}
        {+16 MN7 MC M5/m M7/m M8 R8 C8}
        {RF7 MBB}
        {RF1 MB}
        {R7 CB}
        {CF1 CF7}
    }
    foreach {name model role nets} $vicsize::tia::devices {
        set device_model($name) $model
        set device_nets($name) $nets
    }
    set placement_order {}
    foreach row $floorplan {
        foreach entry $row {
            if {[string index $entry 0] ne "+"} {
                lappend placement_order [lindex [split $entry /] 0]
            }
        }
    }
    if {[lsort $placement_order] ne [lsort [array names device_model]]} {
        error "the floorplan does not list every device of the topology exactly once"
    }

    # Draw every device in its own wrapper
    foreach name $placement_order {
        set size [dict get $sizing $name]
        set stub_tops [dict create]
        switch -- $device_model($name) {
            npn13G2 {
                if {[dict get $size nx] != [string range $npn_cell [string last x $npn_cell]+1 end]} {
                    error "the npn cell $npn_cell does not have nx [dict get $size nx]"
                }
                set wrapper($name) [npn_cell $name $device_nets($name)]
            }
            rppd { set wrapper($name) [resistor_cell $name $size $device_nets($name)] }
            default { set wrapper($name) [mos_cell $name $device_model($name) $size $device_nets($name)] }
        }
        lassign $wrapper($name) cell exit_y exits
        set exits [lmap exit $exits {
            linsert $exit end [expr {[dict get $stub_tops [grid [lindex $exit 2]]] - $exit_y}]
        }]
        set wrapper($name) [list $cell $exit_y $exits]
        puts "tia.tcl: drew $name"
    }

    # Line up each row along x and collect its stubs
    set stubs {}
    set row_count [llength $floorplan]
    set rows_right 0.0
    for {set row 0} {$row < $row_count} {incr row} {
        set x 0.0
        set row_height($row) 0.0
        foreach entry [lindex $floorplan $row] {
            if {[string index $entry 0] eq "+"} {
                set x [expr {$x + [string range $entry 1 end]}]
                continue
            }
            lassign [split $entry /] name flip
            lassign $wrapper($name) cell exit_y exits
            load $cell
            select top cell
            lassign [box values] left bottom right top
            if {$flip eq "m"} {
                set origin_x [grid [expr {$x + $right}]]
                set sign -1
            } else {
                set origin_x [grid [expr {$x - $left}]]
                set sign 1
            }
            set placement($name) [list $cell $row $origin_x [expr {-$exit_y}] $flip]
            foreach exit $exits {
                lassign $exit terminal net exit_x stub_height
                lappend stubs [list $net [grid [expr {$origin_x + $sign * $exit_x}]] $row $stub_height $terminal]
            }
            set row_height($row) [expr {max($row_height($row), $top - $exit_y)}]
            set x [expr {$x + $right - $left + $cell_gap}]
        }
        set row_right [expr {$x - $cell_gap}]
        set rows_right [expr {max($rows_right, $row_right)}]
        puts [format "tia.tcl: row %d is %.2f um wide and %.2f um high" $row $row_right $row_height($row)]
    }
    load tia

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
            set width $track_width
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

    # Stack the rows from the bottom up
    set y 0.0
    for {set row [expr {$row_count - 1}]} {$row >= 0} {incr row -1} {
        set exit_line($row) $y
        set y [expr {$y + $band_height($row)}]
    }

    # Place the wrappers
    foreach name $placement_order {
        lassign $placement($name) cell row origin_x exit_offset flip
        set origin_y [grid [expr {$exit_line($row) + $exit_offset}]]
        box values $origin_x $origin_y $origin_x $origin_y
        if {$flip eq "m"} {
            getcell $cell h child 0 0 parent $origin_x $origin_y
        } else {
            getcell $cell child 0 0 parent $origin_x $origin_y
        }
    }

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
            # Run metal3 up a drain or source stub into the wrapper's strap and
            # stack vias along every supply stub, because the wrapper joins
            # strap and stub with a single cut of 9 ohm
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
            set via_half $half
            set top [expr {$base + $stub_width}]
            set column_top [expr {$base + $pad_length}]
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

    # Label the pins on their tracks, the supplies over the gain stage
    set core_row [lindex $placement(M4) 1]
    set index 0
    foreach pin $vicsize::tia::pins {
        incr index
        if {$pin in $supplies} {
            set row $core_row
            set x [expr {$rows_right / 2.0}]
        } else {
            if {![dict exists $net_rows $pin]} {
                error "pin $pin has no track"
            }
            set row [lindex [lsort -integer [dict get $net_rows $pin]] 0]
            set x [expr {[lindex [dict get $track_span($row) $pin] 0] + 0.15}]
        }
        set y $track_y($row,$pin)
        box values [grid [expr {$x - 0.15}]] [grid [expr {$y - 0.15}]] [grid [expr {$x + 0.15}]] [grid [expr {$y + 0.15}]]
        label $pin c metal5
        select area labels
        port make $index
        select clear
    }

    # Write the views
    select top cell
    lassign [box values] left bottom right top
    puts [format "tia.tcl: cell is %.2f um by %.2f um (%.0f um2)" \
        [expr {$right - $left}] [expr {$top - $bottom}] [expr {($right - $left) * ($top - $bottom)}]]
    cellname filepath tia $build/mag
    save
    gds write $env(VICSIZE_GDS)
    lef write $env(VICSIZE_LEF)
    puts "tia.tcl: wrote $env(VICSIZE_GDS) and $env(VICSIZE_LEF)"

} message]} {
    puts stderr "tia.tcl: $message"
    exit 1
}
quit -noprompt
