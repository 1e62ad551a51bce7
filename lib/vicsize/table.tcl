# Lookup table files

namespace eval vicsize::table {
    variable header_keys {kit device corner model temperature axes columns units rows}
}

# Format rows once, so that one body can be written under several headers
proc vicsize::table::format_rows {columns rows} {
    set width [llength $columns]
    set lines {}
    foreach row $rows {
        if {[llength $row] != $width} {
            error "a row has [llength $row] values for $width columns"
        }
        lappend lines [join [lmap value $row {format %.6g $value}] " "]
    }
    return [list [llength $rows] [join $lines \n]]
}

# Write a table: header is a dict of kit, device, corner, model, temperature,
# any extra fields, axes, columns and units; body comes from format_rows
proc vicsize::table::write {path header body} {
    lassign $body count text
    set columns [dict get $header columns]
    set units [dict get $header units]
    if {[llength $units] != [llength $columns]} {
        error "table $path: [llength $columns] columns but [llength $units] units"
    }
    set axes [dict get $header axes]
    if {[lrange $columns 0 [llength $axes]-1] ne $axes} {
        error "table $path: the axes $axes must be the first columns"
    }
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel "# vicsize lookup table"
    dict set header rows $count
    dict for {key value} $header {
        puts $channel "$key [string trim [regsub -all {\s+} $value " "]]"
    }
    puts $channel data
    if {$count > 0} {
        puts $channel $text
    }
    puts $channel end
    close $channel
    file rename -force $path.part $path
}

# Read a table and index its grid; refuse anything incomplete or garbled
proc vicsize::table::read {path {kit ""}} {
    variable header_keys
    if {![file readable $path]} {
        error "table $path cannot be read"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set header [dict create]
    set index 0
    set count [llength $lines]
    if {[lindex $lines 0] ne "# vicsize lookup table"} {
        error "table $path: the first line is not '# vicsize lookup table'"
    }
    for {set index 1} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {$line eq "data"} {
            break
        }
        if {![regexp {^(\S+) (.*)$} $line -> key value]} {
            error "table $path:[expr {$index + 1}]: cannot read the header line '$line'"
        }
        dict set header $key $value
    }
    if {$index >= $count} {
        error "table $path: no data line, the file is truncated"
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "table $path: the header has no $key"
        }
    }
    if {$kit ne "" && [lindex [dict get $header kit] 0] ne $kit} {
        error "table $path was made for the kit [lindex [dict get $header kit] 0], not $kit"
    }
    set columns [dict get $header columns]
    set width [llength $columns]
    set expected [dict get $header rows]
    if {![string is integer -strict $expected]} {
        error "table $path: the row count '$expected' is no integer"
    }

    # Read the rows
    set data {}
    set ended 0
    for {incr index} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {$line eq "end"} {
            set ended 1
            break
        }
        if {[llength $line] != $width} {
            error "table $path:[expr {$index + 1}]: [llength $line] values for $width columns"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "table $path:[expr {$index + 1}]: '$value' is no number"
            }
            if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "table $path:[expr {$index + 1}]: '$value' is no finite number"
            }
        }
        lappend data $line
    }
    if {!$ended} {
        error "table $path: no end line, the file is truncated"
    }
    if {[llength $data] != $expected} {
        error "table $path: [llength $data] rows where the header says $expected, the file is truncated"
    }

    # Index the grid
    set axes [dict get $header axes]
    set axis_values [dict create]
    for {set a 0} {$a < [llength $axes]} {incr a} {
        set values [lsort -real -unique [lmap row $data {lindex $row $a}]]
        dict set axis_values [lindex $axes $a] $values
    }
    set size 1
    dict for {axis values} $axis_values {
        set size [expr {$size * [llength $values]}]
    }
    if {$size != [llength $data]} {
        error "table $path: the grid of $axes needs $size rows, the file has [llength $data]"
    }
    set cells [dict create]
    foreach row $data {
        dict set cells [grid_key [lrange $row 0 [llength $axes]-1]] $row
    }
    if {[dict size $cells] != $size} {
        error "table $path: the grid has repeated points"
    }
    return [dict create path $path header $header axes $axes columns $columns \
        axis_values $axis_values cells $cells]
}

proc vicsize::table::grid_key {values} {
    return [join [lmap value $values {format %.6g $value}] ,]
}

# Name a header field of a read table
proc vicsize::table::field {table key} {
    return [dict get $table header $key]
}

# Interpolate one column at a point given as axis -> value, linearly between
# grid points on every axis; a point outside the grid is refused
proc vicsize::table::lookup {table column point} {
    set columns [dict get $table columns]
    set position [lsearch -exact $columns $column]
    if {$position < 0} {
        error "table [dict get $table path] has no column $column"
    }
    set corners [list [list {} 1.0]]
    foreach axis [dict get $table axes] {
        if {![dict exists $point $axis]} {
            error "no value is given for the axis $axis of [dict get $table path]"
        }
        set value [dict get $point $axis]
        set values [dict get $table axis_values $axis]
        set low [lindex $values 0]
        set high [lindex $values end]
        set tolerance [expr {1e-9 * max(abs($low), abs($high), 1e-12)}]
        if {$value < $low - $tolerance || $value > $high + $tolerance} {
            error "the point $axis = $value lies outside the grid of [dict get $table path] ($low to $high)"
        }
        set value [expr {min(max($value, $low), $high)}]
        set upper 0
        while {$upper < [llength $values] - 1 && [lindex $values $upper] < $value} {
            incr upper
        }
        if {$upper == 0} {
            set weights [list [list [lindex $values 0] 1.0]]
        } else {
            set left [lindex $values $upper-1]
            set right [lindex $values $upper]
            set fraction [expr {double($value - $left) / ($right - $left)}]
            set weights [list [list $left [expr {1.0 - $fraction}]] [list $right $fraction]]
        }
        set next {}
        foreach corner $corners {
            lassign $corner key weight
            foreach pair $weights {
                lassign $pair grid_value grid_weight
                if {$grid_weight == 0.0} {
                    continue
                }
                lappend next [list [concat $key [list $grid_value]] [expr {$weight * $grid_weight}]]
            }
        }
        set corners $next
    }
    set sum 0.0
    foreach corner $corners {
        lassign $corner key weight
        set row [dict get $table cells [grid_key $key]]
        set sum [expr {$sum + $weight * [lindex $row $position]}]
    }
    return $sum
}

# Find the value of one axis at which a column reaches a target, the other
# axes held at the point; the column must cross the target on the grid at or
# above start, and the lowest such crossing is taken
proc vicsize::table::solve {table column target axis point {start ""}} {
    set values [dict get $table axis_values $axis]
    if {$start ne ""} {
        set values [lmap value $values {
            if {$value < $start} {
                continue
            }
            set value
        }]
    }
    set previous ""
    set low ""
    foreach value $values {
        set result [lookup $table $column [dict replace $point $axis $value]]
        if {$result == $target} {
            return $value
        }
        if {$previous ne "" && ($previous - $target) * ($result - $target) < 0} {
            set low $previous_value
            set high $value
            break
        }
        set previous $result
        set previous_value $value
    }
    if {$low eq ""} {
        set range [expr {$start eq "" ? "" : " at or above $start"}]
        error "$column = $target is not reached along $axis$range in [dict get $table path]"
    }
    set low_result [lookup $table $column [dict replace $point $axis $low]]

    # Bisect between the two grid points that bracket the target
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set result [lookup $table $column [dict replace $point $axis $middle]]
        if {($low_result - $target) * ($result - $target) <= 0} {
            set high $middle
        } else {
            set low $middle
            set low_result $result
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Answer the sizing question: total width for a drain current at a gm/ID,
# length, drain voltage and source-body voltage
proc vicsize::table::mos_width {table current gm_id length vds vsb} {
    set point [dict create l_um $length vsb_v $vsb vgs_v 0 vds_v $vds]
    set where "[dict get $table path] at l_um = $length, vds_v = $vds, vsb_v = $vsb"

    # Find the gm/ID peak along VGS
    set peak ""
    foreach value [dict get $table axis_values vgs_v] {
        set result [lookup $table gm_id [dict replace $point vgs_v $value]]
        if {$peak eq "" || $result > $peak} {
            set peak $result
            set peak_vgs $value
        }
    }

    # Solve above the peak only, because the cold tables hold low gm/ID
    # values from the leakage floor below it
    if {$gm_id > $peak} {
        error "gm_id = $gm_id is not reached in $where, because it lies above the peak of [format %.4g $peak] at vgs_v = $peak_vgs"
    }
    if {[catch {solve $table gm_id $gm_id vgs_v $point $peak_vgs} vgs]} {
        set last [lindex [dict get $table axis_values vgs_v] end]
        if {$peak_vgs == $last} {
            error "gm_id = $gm_id is not reached in $where on the strong-inversion side, because the peak of [format %.4g $peak] lies at the end of the grid (vgs_v = $last)"
        }
        set floor [lookup $table gm_id [dict replace $point vgs_v $last]]
        error "gm_id = $gm_id is not reached in $where on the strong-inversion side, where gm_id falls from its peak of [format %.4g $peak] at vgs_v = $peak_vgs to [format %.4g $floor] at vgs_v = $last"
    }
    set density [lookup $table id_w [dict replace $point vgs_v $vgs]]
    return [dict create width_um [expr {$current / $density}] vgs_v $vgs id_w $density]
}

package provide vicsize::table 0.1
