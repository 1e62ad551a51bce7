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
set track_pitch 0.72
set power_width 4.0
set cell_gap 1.2
set exit_margin 0.5
set channel_gap 0.6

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
    global stub_width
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
    if {$wf < 0.9} {
        set params [list w $wf l [dict get $size l] nf $nf guard 1 \
            topc 1 botc 1 viagate 0 viasrc 100 viadrn 100 glc 0 grc 0 gbc 0]
    } else {
        set params [list w $wf l [dict get $size l] nf $nf guard 1 \
            topc 1 botc 1 viagate 0 viasrc 60 viadrn 60]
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
        # Strap drains in metal3 over the upper half and sources over the lower half
        set drain_y [expr {$middle + 0.25}]
        set source_y [expr {$middle - 0.25}]
        set index 0
        foreach stripe $stripes {
            set x [lindex $stripe 0]
            set y [expr {$index % 2 == 0 ? $drain_y : $source_y}]
            rect via2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
            incr index
        }
        rect metal3 [expr {$drain_x - 0.15}] [expr {$drain_y - 0.125}] \
            [expr {[lindex $stripes end 0] + 0.15}] [expr {$drain_y + 0.125}]
        rect metal3 [expr {[lindex $stripes 1 0] - 0.15}] [expr {$source_y - 0.125}] \
            [expr {$source_x + 0.15}] [expr {$source_y + 0.125}]
        foreach {x y} [list $drain_x $drain_y $source_x $source_y] {
            rect via2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
            stub $x [expr {$y + 0.1}] $exit_y
        }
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
            set gate_x [lindex $row 0 0]
            set via_y [expr {($pad_bottom + $pad_top) / 2.0}]
            rect via1 [expr {$gate_x - 0.1}] [expr {$via_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$via_y + 0.1}]
            stub $gate_x [expr {$via_y + 0.1}] $exit_y
        }
    }
    lappend exits [list G $gate_net $gate_x]

    # Take the tap ring out from the top of its right side, or its top for a narrow device
    set side [lindex [lsort -real -index 2 $taps] end]
    if {$wf < 0.9} {
        set side [lindex [lsort -real -index 3 $taps] end]
        set tap_y [expr {([lindex $side 1] + [lindex $side 3]) / 2.0}]
        set tap_x [expr {$source_x + 0.6}]
        rect metal1 [expr {[lindex $side 2] - 0.3}] [expr {$tap_y - 0.08}] $tap_x [expr {$tap_y + 0.08}]
    } else {
        set tap_x [expr {[lindex $side 2] + 0.07}]
        set tap_y [expr {[lindex $side 1] + 0.15}]
    }
    rect via1 [expr {$tap_x - 0.15}] [expr {$tap_y - 0.15}] [expr {$tap_x + 0.15}] [expr {$tap_y + 0.15}]
    stub $tap_x [expr {$tap_y + 0.15}] $exit_y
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

# Stop Magic with an error status on any failure below
if {[catch {

    # Draw every device in its own wrapper
    set placement_order {
        CF1 RF1 M1R MB MP0 RF3 CF3 RF5 CF5 MBB RB CB
        M1 Q1 M3 M4D M4 M5 M7 M8 R8 C8
        MN7 MC R7 RF7 CF7
    }
    foreach {name model role nets} $vicsize::tia::devices {
        set device_model($name) $model
        set device_nets($name) $nets
    }
    if {[lsort $placement_order] ne [lsort [array names device_model]]} {
        puts stderr "tia.tcl: the placement order does not list every device of the topology"
        exit 1
    }
    foreach name $placement_order {
        set size [dict get $sizing $name]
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
        puts "tia.tcl: drew $name"
    }

    # Place the wrappers in one row with their exits on y = 0
    load tia
    set x 0.0
    set stubs {}
    foreach name $placement_order {
        lassign $wrapper($name) cell exit_y exits
        load $cell
        select top cell
        lassign [box values] left bottom right top
        load tia
        set origin_x [grid [expr {$x - $left}]]
        set origin_y [grid [expr {-$exit_y}]]
        box values $origin_x $origin_y $origin_x $origin_y
        getcell $cell child 0 0 parent $origin_x $origin_y
        foreach exit $exits {
            lassign $exit terminal net exit_x
            lappend stubs [list $net [grid [expr {$origin_x + $exit_x}]] $name.$terminal]
        }
        set placed($name) $origin_x
        set x [expr {$origin_x + $right + $cell_gap}]
    }
    set row_right $x
    set core_x [expr {($placed(M1) + $placed(C8)) / 2.0}]

    # Pack the nets onto channel tracks, left edge first
    set spans [dict create]
    foreach stub $stubs {
        lassign $stub net stub_x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $stub_x)}] [expr {max($high, $stub_x)}]]
        } else {
            dict set spans $net [list $stub_x $stub_x]
        }
    }
    # Give the signal nets the tracks nearest the row, so that their stubs stay short
    set signal_nets {V1 X OUT IN G8}
    set order [concat \
        [lsort -real -index 1 [lmap net $signal_nets { list $net [lindex [dict get $spans $net] 0] }]] \
        [lsort -real -index 1 [lmap net [dict keys $spans] {
            if {$net in $signal_nets} { continue }
            list $net [lindex [dict get $spans $net] 0]
        }]]]
    set track_ends {}
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] low high
        if {$net in {VDD VSS}} {
            continue
        }
        set chosen -1
        for {set i 0} {$i < [llength $track_ends]} {incr i} {
            if {[lindex $track_ends $i] + 1.0 < $low} {
                set chosen $i
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $track_ends]
            lappend track_ends 0
        }
        lset track_ends $chosen $high
        set track_y($net) [expr {-$channel_gap - $chosen * $track_pitch}]
    }
    set tracks [llength $track_ends]

    # Run the supplies below the signal tracks on wide tracks, because a
    # thin track over the whole row drops tens of millivolts
    set y [expr {-$channel_gap - ($tracks - 1) * $track_pitch - $track_width / 2.0 - 0.5 - $power_width / 2.0}]
    foreach net {VDD VSS} {
        set track_y($net) $y
        set y [expr {$y - $power_width - 0.6}]
    }
    puts "tia.tcl: [dict size $spans] nets on $tracks signal tracks and two supply tracks"

    # Draw the tracks in metal3 and drop the stubs onto them
    dict for {net span} $spans {
        lassign $span low high
        set y $track_y($net)
        set half [expr {$net in {VDD VSS} ? $power_width / 2.0 : $track_width / 2.0}]
        rect metal3 [expr {$low - 0.25}] [expr {$y - $half}] [expr {$high + 0.25}] [expr {$y + $half}]
    }
    foreach stub $stubs {
        lassign $stub net stub_x
        set y $track_y($net)
        if {$net in {VDD VSS}} {
            set bottom [expr {$y - $power_width / 2.0 + 0.1}]
            rect metal2 [expr {$stub_x - $stub_width / 2.0}] $bottom [expr {$stub_x + $stub_width / 2.0}] 0
            for {set via_y [expr {$bottom + 0.2}]} {$via_y < $y + $power_width / 2.0 - 0.2} {set via_y [expr {$via_y + 0.5}]} {
                rect via2 [expr {$stub_x - 0.15}] [expr {$via_y - 0.1}] [expr {$stub_x + 0.15}] [expr {$via_y + 0.1}]
            }
        } else {
            rect metal2 [expr {$stub_x - $stub_width / 2.0}] [expr {$y - 0.15}] [expr {$stub_x + $stub_width / 2.0}] 0
            rect via2 [expr {$stub_x - 0.15}] [expr {$y - 0.1}] [expr {$stub_x + 0.15}] [expr {$y + 0.1}]
        }
    }

    # Label the pins on their tracks
    set index 0
    foreach pin $vicsize::tia::pins {
        incr index
        if {![dict exists $spans $pin]} {
            error "pin $pin has no track"
        }
        lassign [dict get $spans $pin] low high
        set y $track_y($pin)
        set x [expr {$pin in {VDD VSS} ? $core_x : $low}]
        box values [grid [expr {$x - 0.25}]] [grid [expr {$y - 0.15}]] [grid [expr {$x + 0.25}]] [grid [expr {$y + 0.15}]]
        label $pin c metal3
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
