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
set track_width 0.62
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
set contact_length 1.0

# Read the device wrappers and the router
source layout/devices.tcl
source layout/route.tcl

# Stop Magic with an error status on any failure below
if {[catch {

    # Stack the rows from top to bottom and the wrappers from left to right;
    # a trailing /m mirrors a wrapper left to right, and +N leaves N um free.
    # The space right of Q1 is kept for the substrate ring around the input,
    # and row 4 is shifted so that the M5 and M7 exits of X sit under M4.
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

    # Plan the risers and tracks
    plan_routing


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

    # Route every net
    draw_routing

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

    # Name the generator in the LEF, whose committed copy is held equal to it
    set channel [open $env(VICSIZE_LEF)]
    set lef_text [read $channel]
    close $channel
    set channel [open $env(VICSIZE_LEF) w]
    puts -nonewline $channel "# Generated by make layout (layout/tia.tcl, Magic lef write). Edits are lost on the next build.\n$lef_text"
    close $channel
    puts "tia.tcl: wrote $env(VICSIZE_GDS) and $env(VICSIZE_LEF)"

} message]} {
    puts stderr "tia.tcl: $message"
    exit 1
}
quit -noprompt
