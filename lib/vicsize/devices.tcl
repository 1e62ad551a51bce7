# Device models from the lookup tables
package require vicsize::table

namespace eval vicsize::devices {
    variable tables_dir build/lut
    variable cache
    array set cache {}

    # Both heads of an rppd body (Ohm um), the kit card's rzspec at each end
    variable rppd_heads 70.0

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Point the models at a folder of tables, forgetting those read from another
proc vicsize::devices::use {folder} {
    variable tables_dir
    variable cache
    if {[file normalize $folder] ne [file normalize $tables_dir]} {
        array unset cache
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
    set strides {}
    set stride 1
    foreach axis [lreverse $axes] {
        set strides [linsert $strides 0 $stride]
        set stride [expr {$stride * [llength [dict get $table axis_values $axis]]}]
    }
    set rows [lrepeat $stride {}]
    set count [llength $axes]
    foreach row [dict values [dict get $table cells]] {
        set position 0
        foreach axis $axes value [lrange $row 0 $count-1] stride_axis $strides {
            set position [expr {$position + $stride_axis * [lsearch -sorted -real -exact \
                [dict get $table axis_values $axis] $value]}]
        }
        lset rows $position $row
    }
    set positions {}
    foreach column [dict get $table columns] {
        dict set positions $column [lsearch -exact [dict get $table columns] $column]
    }
    return [dict create path [dict get $table path] header [dict get $table header] axes $axes \
        axis_values [dict get $table axis_values] strides $strides rows $rows positions $positions]
}

# Interpolate several columns at once. Columns named in logs are
# interpolated in their logarithm, because currents are exponential in
# VGS and VBE below strong inversion. Length is interpolated in 1/L,
# in which the current and gm are nearly linear.
proc vicsize::devices::interpolate {table point columns {logs {}}} {
    set weights {{0 1.0}}
    foreach axis [dict get $table axes] stride [dict get $table strides] {
        set value [dict get $point $axis]
        set values [dict get $table axis_values $axis]
        set last [expr {[llength $values] - 1}]
        set low [lindex $values 0]
        set high [lindex $values end]
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            error "the point $axis = $value lies outside the grid of [dict get $table path] ($low to $high)"
        }
        set index [lsearch -sorted -real -bisect $values $value]
        if {$index < 0} {
            set index 0
        }
        if {$index >= $last} {
            set pairs [list [list $last 1.0]]
        } else {
            set left [lindex $values $index]
            set right [lindex $values $index+1]
            if {$axis eq "l_um"} {
                set fraction [expr {(1.0 / $value - 1.0 / $left) / (1.0 / $right - 1.0 / $left)}]
            } else {
                set fraction [expr {($value - $left) / ($right - $left)}]
            }
            set pairs [list [list $index [expr {1.0 - $fraction}]] [list [expr {$index + 1}] $fraction]]
        }
        set next {}
        foreach corner $weights {
            lassign $corner position weight
            foreach pair $pairs {
                lassign $pair grid weight_axis
                if {$weight_axis > 0.0} {
                    lappend next [list [expr {$position + $stride * $grid}] [expr {$weight * $weight_axis}]]
                }
            }
        }
        set weights $next
    }
    set positions [dict get $table positions]
    set rows [dict get $table rows]
    set result [dict create]
    foreach column $columns {
        set at [dict get $positions $column]
        set sum 0.0
        if {$column in $logs} {
            foreach corner $weights {
                lassign $corner position weight
                set sum [expr {$sum + $weight * log(max([lindex $rows $position $at], 1e-30))}]
            }
            dict set result $column [expr {exp($sum)}]
        } else {
            foreach corner $weights {
                lassign $corner position weight
                set sum [expr {$sum + $weight * [lindex $rows $position $at]}]
            }
            dict set result $column $sum
        }
    }
    return $result
}

# Evaluate one MOS of nf fingers of width wf and length l (um) at the
# magnitudes of VGS, VDS and VSB. Finger widths between the tabulated 1 and
# 2 um are blended. A VDS below the grid scales the current linearly, and
# any point clamped to the grid is named in the answer's clamped field.
proc vicsize::devices::mos {corner model size vgs vds vsb} {
    set nf [dict get $size nf]
    set wf [dict get $size wf]
    set length [dict get $size l]
    if {$length < 0.13 - 1e-9 || $length > 1.0 + 1e-9} {
        error "$model length $length um lies outside the tables (0.13 to 1 um)"
    }
    if {$wf < 1.0 - 1e-9 || $wf > 2.0 + 1e-9} {
        error "$model finger width $wf um lies outside the tables (1 to 2 um)"
    }
    set clamped {}
    set scale 1.0
    if {$vds < 0.05} {
        set scale [expr {max($vds, 0.0) / 0.05}]
        set vds 0.05
        lappend clamped vds
    }
    foreach {name low high} {vgs 0.0 1.2 vds 0.05 1.2 vsb 0.0 0.4} {
        set value [set $name]
        if {$value < $low || $value > $high} {
            set $name [expr {min(max($value, $low), $high)}]
            lappend clamped $name
        }
    }
    set point [dict create l_um $length vsb_v $vsb vgs_v $vgs vds_v $vds]
    set columns {id_w gm_id gmb_gm gds_id vdsat cgg_w cgs_w cgd_w cdb_w csb_w}
    set blend [expr {$wf - 1.0}]
    set values [dict create]
    foreach table_wf {1 2} weight [list [expr {1.0 - $blend}] $blend] {
        if {$weight <= 0.0} {
            continue
        }
        set row [interpolate [table ${model}_wf$table_wf $corner] $point $columns id_w]
        foreach column $columns {
            set value [dict get $row $column]
            if {$column eq "id_w"} {
                set value [expr {log($value)}]
            }
            if {[dict exists $values $column]} {
                set value [expr {[dict get $values $column] + $weight * $value}]
            } else {
                set value [expr {$weight * $value}]
            }
            dict set values $column $value
        }
    }
    set width [expr {$nf * $wf}]
    set id [expr {exp([dict get $values id_w]) * $width * $scale}]
    set gm [expr {[dict get $values gm_id] * $id}]
    return [dict create id $id gm $gm gmb [expr {[dict get $values gmb_gm] * $gm}] \
        gds [expr {[dict get $values gds_id] * $id / max($scale, 1e-3)}] \
        vdsat [dict get $values vdsat] \
        cgg [expr {[dict get $values cgg_w] * $width}] cgs [expr {[dict get $values cgs_w] * $width}] \
        cgd [expr {[dict get $values cgd_w] * $width}] cdb [expr {[dict get $values cdb_w] * $width}] \
        csb [expr {[dict get $values csb_w] * $width}] width $width clamped $clamped \
        vgs $vgs vds $vds vsb $vsb]
}

# White drain-noise factor gamma and flicker corner of a MOS at its bias,
# from the noise tables, whose coarser grid a point is clamped into
proc vicsize::devices::mos_noise {corner model size values} {
    set wf [dict get $size wf]
    set blend [expr {min(max($wf - 1.0, 0.0), 1.0)}]
    set gamma 0.0
    set flicker 0.0
    foreach table_wf {1 2} weight [list [expr {1.0 - $blend}] $blend] {
        if {$weight <= 0.0} {
            continue
        }
        set table [table ${model}_wf${table_wf}_noise $corner]
        set point [dict create l_um [dict get $size l]]
        foreach {axis key} {vsb_v vsb vgs_v vgs vds_v vds} {
            set grid [dict get $table axis_values $axis]
            dict set point $axis [expr {min(max([dict get $values $key], [lindex $grid 0]), [lindex $grid end])}]
        }
        set row [interpolate $table $point {gamma flicker_hz}]
        set gamma [expr {$gamma + $weight * [dict get $row gamma]}]
        set flicker [expr {$flicker + $weight * [dict get $row flicker_hz]}]
    }
    return [list $gamma $flicker]
}

# Gate capacitance of a long MOS capacitor (drain, source and body tied).
# The tables stop at 1 um, so the area term comes from the slope between
# 0.5 and 1 um and the perimeter term from the 1 um value.
proc vicsize::devices::mos_capacitor {corner model size vgs} {
    set vgs [expr {min(max($vgs, 0.0), 1.2)}]
    set table [table ${model}_wf2 $corner]
    set short [dict get [interpolate $table [dict create l_um 0.5 vsb_v 0 vgs_v $vgs vds_v 0.05] cgg_w] cgg_w]
    set long [dict get [interpolate $table [dict create l_um 1.0 vsb_v 0 vgs_v $vgs vds_v 0.05] cgg_w] cgg_w]
    set area [expr {($long - $short) / 0.5}]
    set width [expr {[dict get $size nf] * [dict get $size wf]}]
    return [expr {$width * ($long + $area * ([dict get $size l] - 1.0))}]
}

# Channel resistance of a long MOS resistor at a VDS near zero, scaled from
# the 1 um table by its length
proc vicsize::devices::mos_resistor {corner model size vgs} {
    set vgs [expr {min(max($vgs, 0.0), 1.2)}]
    set row [interpolate [table ${model}_wf1 $corner] [dict create l_um 1.0 vsb_v 0 vgs_v $vgs vds_v 0.05] \
        {id_w gds_id} id_w]
    set conductance [expr {[dict get $row id_w] * [dict get $row gds_id]}]
    set width [expr {[dict get $size nf] * [dict get $size wf]}]
    return [expr {[dict get $size l] / ($conductance * $width)}]
}

# Evaluate the npn at VBE and VCE. Below the grid's VBE the collector
# current falls exponentially at the edge's gm/IC, so a solver can bracket.
proc vicsize::devices::npn {corner nx vbe vce} {
    set clamped {}
    set table [table npn13G2 $corner]
    set vbe_low [lindex [dict get $table axis_values vbe_v] 0]
    set vbe_high [lindex [dict get $table axis_values vbe_v] end]
    set vce_low [lindex [dict get $table axis_values vce_v] 0]
    set vce_high [lindex [dict get $table axis_values vce_v] end]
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
    set columns {ic gm_ic beta go ft cpi cmu ccs rb re ye1g_re ye1g_im ye3g5_re ye3g5_im ye7g_re ye7g_im}
    set row [interpolate $table [dict create nx $nx vce_v $vce vbe_v $vbe] $columns ic]
    set ic [expr {[dict get $row ic] * exp([dict get $row gm_ic] * $excess)}]
    dict set row ic $ic
    dict set row gm [expr {[dict get $row gm_ic] * $ic}]
    dict set row ib [expr {$ic / [dict get $row beta]}]
    dict set row go [expr {[dict get $row go] * exp([dict get $row gm_ic] * $excess)}]
    dict set row clamped $clamped
    return $row
}

# Resistance of an rppd body of width w and length l (um)
proc vicsize::devices::rppd {corner size} {
    variable rppd_heads
    set width [dict get $size w]
    set row [interpolate [table rppd $corner] [dict create w_um $width] sheet]
    return [expr {[dict get $row sheet] * [dict get $size l] / $width + $rppd_heads / $width}]
}

package provide vicsize::devices 0.1
