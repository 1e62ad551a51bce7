# Device models from the lookup tables
package require vicsize::table

namespace eval vicsize::devices {
    variable tables_dir build/lut
    variable cache
    array set cache {}

    # Weights of all axes but the last, by table and values
    variable partial
    array set partial {}

    # Both heads of an rppd body (Ohm um), the kit card's rzspec at each end
    variable rppd_heads 70.0

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Point the models at a folder of tables, forgetting those read from another
proc vicsize::devices::use {folder} {
    variable tables_dir
    variable cache
    variable partial
    if {[file normalize $folder] ne [file normalize $tables_dir]} {
        array unset cache
        array unset partial
    }
    set tables_dir $folder
}

# Read a table once; a missing or garbled one stops the caller with its name
proc vicsize::devices::table {name corner} {
    variable tables_dir
    variable cache
    set key $name,$corner
    if {![info exists cache($key)]} {
        set path [file join $tables_dir ${name}_$corner.tbl]
        set table [vicsize::table::read $path]
        if {[vicsize::table::field $table corner] ne $corner} {
            error "table $path holds the corner [vicsize::table::field $table corner], not $corner"
        }
        set cache($key) [index $table]
    }
    return $cache($key)
}

# Lay the rows out by grid index, the last axis running fastest
proc vicsize::devices::index {table} {
    set axes [dict get $table axes]
    set grids [lmap axis $axes {dict get $table axis_values $axis}]
    set strides {}
    set stride 1
    foreach values [lreverse $grids] {
        set strides [linsert $strides 0 $stride]
        set stride [expr {$stride * [llength $values]}]
    }

    # Map every grid value of an axis to its index
    set lookups {}
    foreach values $grids {
        set lookup [dict create]
        set at 0
        foreach value $values {
            dict set lookup $value $at
            incr at
        }
        lappend lookups $lookup
    }

    # Place every row; a value written apart from its grid text is searched
    set rows [lrepeat $stride {}]
    set count [llength $axes]
    foreach row [dict values [dict get $table cells]] {
        set position 0
        foreach value [lrange $row 0 $count-1] stride_axis $strides lookup $lookups values $grids {
            if {[dict exists $lookup $value]} {
                set at [dict get $lookup $value]
            } else {
                set at [lsearch -sorted -real -exact $values $value]
            }
            set position [expr {$position + $stride_axis * $at}]
        }
        lset rows $position $row
    }
    set positions {}
    foreach column [dict get $table columns] {
        dict set positions $column [lsearch -exact [dict get $table columns] $column]
    }

    # Take the logarithm of the currents once, for interpolation in it
    set logarithms [dict create]
    foreach column {id_w ic} {
        if {[dict exists $positions $column]} {
            set at [dict get $positions $column]
            dict set logarithms $column [lmap row $rows {
                set value [lindex $row $at]
                expr {log($value > 1e-30 ? $value : 1e-30)}
            }]
        }
    }
    set layout [lmap axis $axes stride_axis $strides values $grids {
        list $axis $stride_axis $values [expr {[llength $values] - 1}] [lindex $values 0] [lindex $values end] \
            [expr {$axis eq "l_um"}]
    }]
    return [dict create path [dict get $table path] header [dict get $table header] axes $axes \
        axis_values [dict get $table axis_values] strides $strides rows $rows positions $positions layout $layout \
        logarithms $logarithms]
}

# Weight the grid points around a point: a flat list of row position and
# weight, the first axis varying slowest
proc vicsize::devices::weights {table point} {
    return [weights_at $table [lmap axis [dict get $table axes] {dict get $point $axis}]]
}

# Weight the grid points around the values of every axis in order. The
# weights of all axes but the last are kept by table and the text of the
# values, because a search moves one or two voltages and holds the rest.
# The text names a double exactly only at the default tcl_precision of 0.
proc vicsize::devices::weights_at {table values} {
    variable partial
    if {$::tcl_precision != 0} {
        return [extend $table {0 1.0} [dict get $table layout] $values]
    }
    set key "[dict get $table path] [lrange $values 0 end-1]"
    if {![info exists partial($key)]} {
        if {[array size partial] > 4096} {
            array unset partial
        }
        set partial($key) [extend $table {0 1.0} [lrange [dict get $table layout] 0 end-1] \
            [lrange $values 0 end-1]]
    }
    return [extend $table $partial($key) [lrange [dict get $table layout] end end] [lrange $values end end]]
}

# Carry weights over further axes, each laid out as its name, stride,
# grid, last index, ends and whether it is interpolated in 1/value
proc vicsize::devices::extend {table weights layout values} {
    foreach axis_layout $layout value $values {
        lassign $axis_layout axis stride grid last low high reciprocal
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            error "the point $axis = $value lies outside the grid of [dict get $table path] ($low to $high)"
        }
        set index [lsearch -sorted -real -bisect $grid $value]
        if {$index < 0} {
            set index 0
        }
        set next {}
        if {$index >= $last} {
            set offset [expr {$stride * $last}]
            foreach {position weight} $weights {
                lappend next [expr {$position + $offset}] [expr {$weight * 1.0}]
            }
        } else {
            set left [lindex $grid $index]
            set right [lindex $grid $index+1]
            if {$reciprocal} {
                set fraction [expr {(1.0 / $value - 1.0 / $left) / (1.0 / $right - 1.0 / $left)}]
            } else {
                set fraction [expr {double($value - $left) / ($right - $left)}]
            }
            set remainder [expr {1.0 - $fraction}]
            set offset [expr {$stride * $index}]
            set offset_right [expr {$offset + $stride}]
            foreach {position weight} $weights {
                if {$remainder > 0.0} {
                    lappend next [expr {$position + $offset}] [expr {$weight * $remainder}]
                }
                if {$fraction > 0.0} {
                    lappend next [expr {$position + $offset_right}] [expr {$weight * $fraction}]
                }
            }
        }
        set weights $next
    }
    return $weights
}

# Interpolate several columns at once. Columns named in logs are
# interpolated in their logarithm, because currents are exponential in
# VGS and VBE below strong inversion. Length is interpolated in 1/L,
# in which the current and gm are nearly linear.
proc vicsize::devices::interpolate {table point columns {logs {}}} {
    return [interpolate_at $table [lmap axis [dict get $table axes] {dict get $point $axis}] $columns $logs]
}

# Interpolate at the values of every axis in order
proc vicsize::devices::interpolate_at {table values columns {logs {}}} {
    set weights [weights_at $table $values]
    set rows [dict get $table rows]
    set positions [dict get $table positions]

    # Sum whole rows for many columns, each column in the order of the weights
    if {[llength $columns] > 4} {
        lassign $weights position weight
        set sums [lmap value [lindex $rows $position] {expr {0.0 + $weight * $value}}]
        foreach {position weight} [lrange $weights 2 end] {
            set sums [lmap sum $sums value [lindex $rows $position] {expr {$sum + $weight * $value}}]
        }
    }

    set result {}
    foreach column $columns {
        if {![dict exists $positions $column]} {
            error "table [dict get $table path] has no column $column"
        }
        set at [dict get $positions $column]
        set sum 0.0
        if {$column in $logs} {
            if {[dict exists $table logarithms $column]} {
                set logarithms [dict get $table logarithms $column]
                foreach {position weight} $weights {
                    set sum [expr {$sum + $weight * [lindex $logarithms $position]}]
                }
            } else {
                foreach {position weight} $weights {
                    set value [lindex $rows $position $at]
                    set sum [expr {$sum + $weight * log($value > 1e-30 ? $value : 1e-30)}]
                }
            }
            lappend result $column [expr {exp($sum)}]
        } elseif {[info exists sums]} {
            lappend result $column [lindex $sums $at]
        } else {
            foreach {position weight} $weights {
                set sum [expr {$sum + $weight * [lindex $rows $position $at]}]
            }
            lappend result $column $sum
        }
    }
    return $result
}

# Stop a caller whose table has other axes than it passes values for
proc vicsize::devices::require_axes {table expected} {
    if {[dict get $table axes] ne $expected} {
        error "table [dict get $table path] has the axes [dict get $table axes], not $expected"
    }
    return $table
}

# First and last grid value of one axis of a table
proc vicsize::devices::edges {table axis} {
    set grid [dict get $table axis_values $axis]
    return [list [lindex $grid 0] [lindex $grid end]]
}

# Check a MOS size and clamp its bias into the grid of its tables. Answers
# the table point (l_um, vsb_v, vgs_v, vds_v), the current scale for a VDS
# below the grid, the clamped names and the clamped VGS, VDS and VSB.
proc vicsize::devices::mos_point {corner model size vgs vds vsb} {
    set wf [dict get $size wf]
    set length [dict get $size l]
    if {$wf < 1.0 - 1e-9 || $wf > 2.0 + 1e-9} {
        error "$model finger width $wf um lies outside the tables (1 to 2 um)"
    }

    # Take the edges from the 1 um table, whose grid the 2 um table shares
    set table [table ${model}_wf1 $corner]
    lassign [edges $table l_um] low high
    if {$length < $low - 1e-9 || $length > $high + 1e-9} {
        error "$model length $length um lies outside the tables ($low to $high um)"
    }
    set clamped {}
    set scale 1.0
    lassign [edges $table vds_v] low high
    if {$vds < $low} {
        set scale [expr {max($vds, 0.0) / $low}]
        set vds $low
        lappend clamped vds
    } elseif {$vds > $high} {
        set vds $high
        lappend clamped vds
    }
    lassign [edges $table vgs_v] low high
    if {$vgs < $low || $vgs > $high} {
        set vgs [expr {min(max($vgs, $low), $high)}]
        lappend clamped vgs
    }
    lassign [edges $table vsb_v] low high
    if {$vsb < $low || $vsb > $high} {
        set vsb [expr {min(max($vsb, $low), $high)}]
        lappend clamped vsb
    }
    return [list [list $length $vsb $vgs $vds] $scale $clamped $vgs $vds $vsb]
}

# Blend the two finger-width tables of a MOS at a point: per column the
# weighted sum, the current density in its logarithm
proc vicsize::devices::mos_blend {corner model wf point columns} {
    set blend [expr {$wf - 1.0}]
    set values {}
    set first 1
    foreach table_wf {1 2} weight [list [expr {1.0 - $blend}] $blend] {
        if {$weight <= 0.0} {
            continue
        }
        set table [require_axes [table ${model}_wf$table_wf $corner] {l_um vsb_v vgs_v vds_v}]
        set row [interpolate_at $table $point $columns id_w]
        if {$first} {
            set values [lmap column $columns {
                set value [dict get $row $column]
                if {$column eq "id_w"} {
                    set value [expr {log($value)}]
                }
                expr {$weight * $value}
            }]
            set first 0
        } else {
            set values [lmap column $columns sum $values {
                set value [dict get $row $column]
                if {$column eq "id_w"} {
                    set value [expr {log($value)}]
                }
                expr {$sum + $weight * $value}
            }]
        }
    }
    return $values
}

# Evaluate one MOS of nf fingers of width wf and length l (um) at the
# magnitudes of VGS, VDS and VSB. Finger widths between the tabulated 1 and
# 2 um are blended. A VDS below the grid scales the current linearly, and
# any point clamped to the grid is named in the answer's clamped field.
proc vicsize::devices::mos {corner model size vgs vds vsb} {
    lassign [mos_point $corner $model $size $vgs $vds $vsb] point scale clamped vgs vds vsb
    set wf [dict get $size wf]
    lassign [mos_blend $corner $model $wf $point {id_w gm_id gmb_gm gds_id vdsat cgg_w cgs_w cgd_w cdb_w csb_w}] \
        id_w gm_id gmb_gm gds_id vdsat cgg_w cgs_w cgd_w cdb_w csb_w
    set width [expr {[dict get $size nf] * $wf}]
    set id [expr {exp($id_w) * $width * $scale}]
    set gm [expr {$gm_id * $id}]
    return [dict create id $id gm $gm gmb [expr {$gmb_gm * $gm}] \
        gds [expr {$gds_id * $id / max($scale, 1e-3)}] \
        vdsat $vdsat \
        cgg [expr {$cgg_w * $width}] cgs [expr {$cgs_w * $width}] \
        cgd [expr {$cgd_w * $width}] cdb [expr {$cdb_w * $width}] \
        csb [expr {$csb_w * $width}] width $width clamped $clamped \
        vgs $vgs vds $vds vsb $vsb]
}

# Drain current of a MOS alone, in the same steps as mos
proc vicsize::devices::mos_current {corner model size vgs vds vsb} {
    lassign [mos_point $corner $model $size $vgs $vds $vsb] point scale
    set wf [dict get $size wf]
    set id_w [lindex [mos_blend $corner $model $wf $point id_w] 0]
    return [expr {exp($id_w) * ([dict get $size nf] * $wf) * $scale}]
}

# White drain-noise factor gamma and flicker corner of a MOS at its bias,
# from the noise tables, whose coarser grid a point is clamped into. The
# third element names the clamped terminal values.
proc vicsize::devices::mos_noise {corner model size values} {
    set wf [dict get $size wf]
    set blend [expr {min(max($wf - 1.0, 0.0), 1.0)}]
    set gamma 0.0
    set flicker 0.0
    set clamped {}
    foreach table_wf {1 2} weight [list [expr {1.0 - $blend}] $blend] {
        if {$weight <= 0.0} {
            continue
        }
        set table [table ${model}_wf${table_wf}_noise $corner]
        set point [dict create l_um [dict get $size l]]
        foreach {axis key} {vsb_v vsb vgs_v vgs vds_v vds} {
            lassign [edges $table $axis] low high
            set value [dict get $values $key]
            if {$value < $low || $value > $high} {
                set value [expr {min(max($value, $low), $high)}]
                if {$key ni $clamped} {
                    lappend clamped $key
                }
            }
            dict set point $axis $value
        }
        set row [interpolate $table $point {gamma flicker_hz}]
        set gamma [expr {$gamma + $weight * [dict get $row gamma]}]
        set flicker [expr {$flicker + $weight * [dict get $row flicker_hz]}]
    }
    return [list $gamma $flicker $clamped]
}

# Clamp the VGS of a MOS capacitor or resistor into a table: the VGS and
# whether it was clamped
proc vicsize::devices::clamp_gate {table vgs} {
    lassign [edges $table vgs_v] low high
    if {$vgs < $low || $vgs > $high} {
        return [list [expr {min(max($vgs, $low), $high)}] 1]
    }
    return [list $vgs 0]
}

# Gate capacitance of a long MOS capacitor (drain, source and body tied).
# The tables stop at 1 um, so the area term comes from the slope between
# 0.5 and 1 um and the perimeter term from the 1 um value. A clamped VGS
# is added to the list variable clamped, if the caller names one.
proc vicsize::devices::mos_capacitor {corner model size vgs {clamped ""}} {
    set table [table ${model}_wf2 $corner]
    lassign [clamp_gate $table $vgs] vgs outside
    if {$outside && $clamped ne ""} {
        upvar 1 $clamped names
        lappend names vgs
    }
    set vds [lindex [edges $table vds_v] 0]
    set short [dict get [interpolate $table [dict create l_um 0.5 vsb_v 0 vgs_v $vgs vds_v $vds] cgg_w] cgg_w]
    set long [dict get [interpolate $table [dict create l_um 1.0 vsb_v 0 vgs_v $vgs vds_v $vds] cgg_w] cgg_w]
    set area [expr {($long - $short) / 0.5}]
    set width [expr {[dict get $size nf] * [dict get $size wf]}]
    return [expr {$width * ($long + $area * ([dict get $size l] - 1.0))}]
}

# Channel resistance of a long MOS resistor at the lowest VDS of the grid,
# scaled from the 1 um table by its length. A clamped VGS is added to the
# list variable clamped, as for mos_capacitor.
proc vicsize::devices::mos_resistor {corner model size vgs {clamped ""}} {
    set table [table ${model}_wf1 $corner]
    lassign [clamp_gate $table $vgs] vgs outside
    if {$outside && $clamped ne ""} {
        upvar 1 $clamped names
        lappend names vgs
    }
    set vds [lindex [edges $table vds_v] 0]
    set row [interpolate $table [dict create l_um 1.0 vsb_v 0 vgs_v $vgs vds_v $vds] {id_w gds_id} id_w]
    set conductance [expr {[dict get $row id_w] * [dict get $row gds_id]}]
    set width [expr {[dict get $size nf] * [dict get $size wf]}]
    return [expr {[dict get $size l] / ($conductance * $width)}]
}

# Evaluate the npn at VBE and VCE. Below the grid's VBE the collector
# current falls exponentially at the edge's gm/IC, so a solver can bracket.
# A ladder_clean below 1 means that a row of the interpolation had no clean
# AC reading (deep saturation) and holds gm, go and fT from the top rung.
proc vicsize::devices::npn {corner nx vbe vce} {
    set table [require_axes [table npn13G2 $corner] {nx vce_v vbe_v}]
    lassign [npn_point $table $vbe $vce] vbe vce excess clamped
    set columns {ic gm_ic beta go ft cpi cmu ccs rb re ye1g_re ye1g_im ye3g5_re ye3g5_im ye7g_re ye7g_im
        ladder_clean}
    set row [interpolate_at $table [list $nx $vce $vbe] $columns ic]
    set ic [expr {[dict get $row ic] * exp([dict get $row gm_ic] * $excess)}]
    dict set row ic $ic
    dict set row gm [expr {[dict get $row gm_ic] * $ic}]
    dict set row ib [expr {$ic / [dict get $row beta]}]
    dict set row go [expr {[dict get $row go] * exp([dict get $row gm_ic] * $excess)}]
    dict set row clamped $clamped
    return $row
}

# Collector and base current of the npn alone, in the same steps as npn
proc vicsize::devices::npn_currents {corner nx vbe vce} {
    set table [require_axes [table npn13G2 $corner] {nx vce_v vbe_v}]
    lassign [npn_point $table $vbe $vce] vbe vce excess
    set row [interpolate_at $table [list $nx $vce $vbe] {ic gm_ic beta} ic]
    set ic [expr {[dict get $row ic] * exp([dict get $row gm_ic] * $excess)}]
    return [list $ic [expr {$ic / [dict get $row beta]}]]
}

# Clamp an npn bias into its table: VBE, VCE, the VBE under the grid and
# the clamped names
proc vicsize::devices::npn_point {table vbe vce} {
    set clamped {}
    set vbe_grid [dict get $table axis_values vbe_v]
    set vce_grid [dict get $table axis_values vce_v]
    set vbe_low [lindex $vbe_grid 0]
    set vbe_high [lindex $vbe_grid end]
    set vce_low [lindex $vce_grid 0]
    set vce_high [lindex $vce_grid end]
    set excess 0.0
    if {$vbe < $vbe_low} {
        set excess [expr {$vbe - $vbe_low}]
        set vbe $vbe_low
        lappend clamped vbe
    } elseif {$vbe > $vbe_high} {
        set vbe $vbe_high
        lappend clamped vbe
    }
    if {$vce < $vce_low || $vce > $vce_high} {
        set vce [expr {min(max($vce, $vce_low), $vce_high)}]
        lappend clamped vce
    }
    return [list $vbe $vce $excess $clamped]
}

# Resistance of an rppd body of width w and length l (um)
proc vicsize::devices::rppd {corner size} {
    variable rppd_heads
    set width [dict get $size w]
    set row [interpolate [table rppd $corner] [dict create w_um $width] sheet]
    return [expr {[dict get $row sheet] * [dict get $size l] / $width + $rppd_heads / $width}]
}

package provide vicsize::devices 0.1
