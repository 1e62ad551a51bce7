# MOS lookup tables
namespace eval vicsize::char::mos {
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable finger_widths {1 2}
    variable fingers 4
    variable lengths {0.13 0.2 0.3 0.5 1}
    variable source_body {0 0.2 0.4 0.6}

    # Gate and drain sweeps as start, stop and step in volts. Both reach the
    # 1.32 V supply of the ff_cold_high crossing, the drain on its next step.
    variable gate {0 1.32 0.02}
    variable drain {0.05 1.35 0.05}
    variable pi 3.14159265358979
}

# Plan one deck per device and finger width
proc vicsize::char::mos::plan {model temperature models_dir} {
    variable devices
    variable finger_widths
    variable fingers
    variable lengths
    variable source_body
    variable gate
    variable drain
    lassign $gate gate_start gate_stop gate_step
    lassign $drain drain_start drain_stop drain_step
    set decks {}
    foreach device $devices {
        set sign [expr {$device eq "sg13_lv_pmos" ? "-" : ""}]
        foreach width $finger_widths {
            set text [vicsize::char::fill_template mos.spice [list @DEVICE@ $device @MODEL@ $model \
                @TEMPERATURE@ $temperature @FINGERS@ $fingers @FINGER_WIDTH@ $width \
                @MODELS@ $models_dir @LENGTHS@ $lengths @SOURCE_BODY@ $source_body @SIGN@ $sign \
                @SIGN_NUMBER@ [expr {$sign eq "-" ? -1 : 1}] \
                @GATE_START@ $gate_start @GATE_STOP@ $gate_stop @GATE_STEP@ $gate_step \
                @DRAIN_START@ $drain_start @DRAIN_STOP@ $drain_stop @DRAIN_STEP@ $drain_step]]
            lappend decks [list ${device}_wf$width $text]
        }
    }
    return $decks
}

# Turn the sweeps of every deck into one table per device and finger width
proc vicsize::char::mos::collect {folder} {
    variable devices
    variable finger_widths
    variable fingers
    variable lengths
    variable source_body
    variable pi
    set tables {}
    foreach device $devices {
        foreach width $finger_widths {
            set name ${device}_wf$width
            set total_width [expr {$fingers * $width}]
            set rows {}
            foreach length $lengths {
                foreach vsb $source_body {
                    set path [file join $folder $name sweep_${length}_${vsb}.txt]
                    foreach row [read_sweep $path] {
                        lassign $row vgs vds ids gm gmb gds vdss cgg cgsol cgdol cgs cgd cjd cjs cbd cbs
                        set id [expr {abs($ids)}]
                        set gate [expr {$cgg + $cgsol + $cgdol}]
                        set gm [expr {abs($gm)}]
                        if {$id <= 0.0} {
                            error "$path: a drain current of zero at vgs $vgs vds $vds"
                        }
                        lappend rows [list $length $vsb $vgs $vds \
                            [expr {$id / $total_width}] [expr {$gm / $id}] \
                            [expr {$gm > 0 ? abs($gmb) / $gm : 0.0}] [expr {abs($gds) / $id}] \
                            [expr {abs($vdss)}] [expr {$gm / (2.0 * $pi * $gate)}] \
                            [expr {$gate / $total_width}] [expr {($cgs + $cgsol) / $total_width}] \
                            [expr {($cgd + $cgdol) / $total_width}] [expr {($cjd + $cbd) / $total_width}] \
                            [expr {($cjs + $cbs) / $total_width}]]
                    }
                }
            }
            lappend tables [dict create name $name \
                axes {l_um vsb_v vgs_v vds_v} \
                columns {l_um vsb_v vgs_v vds_v id_w gm_id gmb_gm gds_id vdsat ft cgg_w cgs_w cgd_w cdb_w csb_w} \
                units {um V V V A/um 1/V 1 1/V V Hz F/um F/um F/um F/um F/um} \
                rows $rows \
                extra [list device $device finger_width_um $width fingers $fingers \
                    capacitances "gate cgg+cgsol+cgdol, cgs+cgsol, cgd+cgdol, drain cjd+cbd, source cjs+cbs"]]
        }
    }
    return $tables
}

# Count the points of a start, stop and step sweep
proc vicsize::char::mos::sweep_steps {sweep} {
    lassign $sweep start stop step
    return [expr {round(($stop - $start) / $step) + 1}]
}

# Read one wrdata sweep: the gate is swept inside, the drain outside
proc vicsize::char::mos::read_sweep {path} {
    variable gate
    variable drain
    if {![file readable $path]} {
        error "the sweep $path cannot be read"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set gate_steps [sweep_steps $gate]
    set drain_steps [sweep_steps $drain]
    lassign $gate gate_start - gate_step
    lassign $drain drain_start - drain_step
    if {[llength $lines] != $gate_steps * $drain_steps} {
        error "$path: [llength $lines] rows where the sweep has [expr {$gate_steps * $drain_steps}]"
    }
    set rows {}
    set index 0
    foreach line $lines {
        if {[llength $line] != 28} {
            error "$path:[expr {$index + 1}]: [llength $line] values where 28 are written"
        }
        set values {}
        foreach {sweep value} $line {
            if {![string is double -strict $value]} {
                error "$path:[expr {$index + 1}]: '$value' is no number"
            }
            lappend values $value
        }

        # Round the bias to whole millivolts, clear of the float error of the sum
        set vgs [expr {round(($gate_start + ($index % $gate_steps) * $gate_step) * 1000) / 1000.0}]
        set vds [expr {round(($drain_start + ($index / $gate_steps) * $drain_step) * 1000) / 1000.0}]
        set swept [expr {abs([lindex $line 0])}]
        if {abs($swept - $vgs) > 1e-6} {
            error "$path:[expr {$index + 1}]: the gate sweep reads $swept where $vgs is expected"
        }
        lappend rows [list $vgs $vds {*}$values]
        incr index
    }
    return $rows
}

package provide vicsize::char::mos 0.1
