# TIA sizing engine
package require vicsize::devices
package require vicsize::tia
package require vicsize::corners
package require vicsize::wiring

namespace eval vicsize::engine {
    variable photodiode 160e-15
    variable load 50e-15
    variable levels {0 100e-6}
    variable reference_frequency 10e6

    # Signal branches that must keep half their quiescent current or more
    # at the upper photocurrent level
    variable starvation 0.5
    variable branches {Ic1 I4D I4 I7}
    variable noise_start 1e6
    variable pi 3.14159265358979

    # Sweep of the transfer function, points per decade
    variable sweep_start 1e6
    variable sweep_stop 100e9
    variable sweep_points 20

    # Nets held at AC ground
    variable grounds {VSS VDD}

    # Device answers of the operating point being solved
    variable memo
    array set memo {}

    # Forward responses of the evaluation being run, by frequency
    variable responses
    array set responses {}

    # Compiled eliminations by pattern, and a count to name them
    variable programs
    array set programs {}
    variable program_count 0
}

# Read the sizing, wiring and corners that an evaluation needs. An empty
# wiring path leaves the wiring out, as on the schematic netlist.
proc vicsize::engine::setup {sizing_path wiring_path config {tables build/lut}} {
    set sizing [vicsize::tia::read_sizing $sizing_path]
    set wiring [expr {$wiring_path eq "" ? {} : [vicsize::wiring::read $wiring_path]}]
    set corners [dict get [vicsize::corners::read $config] corners]
    vicsize::devices::use $tables
    return [dict create sizing $sizing wiring $wiring corners $corners \
        sizing_path $sizing_path wiring_path $wiring_path]
}

# Name the conditions of one corner: supply, temperature, IBIAS and the
# corner whose tables it reads, which is its own unless the corner names one
proc vicsize::engine::conditions {corner} {
    set params [dict get $corner params]
    if {![dict exists $params ibias]} {
        error "corner [dict get $corner name] gives no ibias"
    }
    set table [expr {[dict exists $corner table] ? [dict get $corner table] : [dict get $corner name]}]
    return [dict create name [dict get $corner name] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] ibias [dict get $params ibias] table $table]
}

# Stop an evaluation that the tables or the circuit cannot carry. The
# message begins with "refused:", which the solve and vicsize predict read
# as a reason, never as a failure of the code.
proc vicsize::engine::refuse {conditions iph reason} {
    error "refused: $reason at [dict get $conditions name], [format %.0f [expr {$iph * 1e6}]] uA"
}

# Find where a function of one variable crosses zero between two bounds.
# False position with the Illinois step, and a bisection every third step,
# ends within tolerance or fails after a fixed count of steps.
proc vicsize::engine::root {function low high {tolerance 1e-7} {what "a root"}} {
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low == 0} {
        return $low
    }
    if {$f_high == 0} {
        return $high
    }
    if {$f_low * $f_high > 0} {
        error "no solution for $what between $low and $high (the balance is $f_low and $f_high)"
    }
    set side 0
    for {set step 0} {$step < 200} {incr step} {
        if {abs($high - $low) < $tolerance} {
            return [expr {($low + $high) / 2.0}]
        }
        if {$step % 3 == 2} {
            set x [expr {($low + $high) / 2.0}]
        } else {
            set x [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
        }
        set f [{*}$function $x]
        if {$f == 0} {
            return $x
        }
        if {$f * $f_high > 0} {
            set high $x
            set f_high $f
            if {$side == -1} {
                set f_low [expr {$f_low / 2.0}]
            }
            set side -1
        } else {
            set low $x
            set f_low $f
            if {$side == 1} {
                set f_high [expr {$f_high / 2.0}]
            }
            set side 1
        }
    }
    error "no solution for $what within 200 steps"
}

# Give an answer that the operating point remembers by its key, or compute
# it with the script in the caller's frame. The nested searches of the
# operating point come back to the same levels.
proc vicsize::engine::remembered {state key script} {
    variable memo
    set remember [dict exists $state memo]
    if {$remember && [info exists memo($key)]} {
        return $memo($key)
    }
    set value [uplevel 1 $script]
    if {$remember} {
        set memo($key) $value
    }
    return $value
}

# Evaluate one device of the topology at its terminal voltages
proc vicsize::engine::device {state name args} {
    remembered $state "device $name $args" {
        set corner [dict get $state corner table]
        set size [dict get $state sizing $name]
        switch -- [dict get $state models $name] {
            sg13_lv_nmos - sg13_lv_pmos {
                lassign $args vgs vds vsb
                vicsize::devices::mos $corner [dict get $state models $name] $size $vgs $vds $vsb
            }
            npn13G2 {
                lassign $args vbe vce
                vicsize::devices::npn $corner [dict get $size nx] $vbe $vce
            }
            default {
                error "device $name ([dict get $state models $name]) is no transistor"
            }
        }
    }
}

# Drain or collector current of one transistor, as device gives it
proc vicsize::engine::current {state name args} {
    remembered $state "current $name $args" {
        set corner [dict get $state corner table]
        set size [dict get $state sizing $name]
        switch -- [dict get $state models $name] {
            sg13_lv_nmos - sg13_lv_pmos {
                lassign $args vgs vds vsb
                vicsize::devices::mos_current $corner [dict get $state models $name] $size $vgs $vds $vsb
            }
            npn13G2 {
                lassign $args vbe vce
                lindex [vicsize::devices::npn_currents $corner [dict get $size nx] $vbe $vce] 0
            }
            default {
                error "device $name ([dict get $state models $name]) is no transistor"
            }
        }
    }
}

# Collector and base current of one npn, as device gives them
proc vicsize::engine::npn_currents {state name vbe vce} {
    remembered $state "npn $name $vbe $vce" {
        vicsize::devices::npn_currents [dict get $state corner table] [dict get $state sizing $name nx] $vbe $vce
    }
}

# Solve the DC levels and every branch current at one photocurrent
proc vicsize::engine::operating_point {setup conditions iph} {
    variable memo
    array unset memo
    set state [dict create corner $conditions sizing [dict get $setup sizing] models {}]

    # Remember device answers by the text of their voltages, which names a
    # double exactly only at the default tcl_precision of 0
    if {$::tcl_precision == 0} {
        dict set state memo 1
    }
    foreach {name model role nets} $vicsize::tia::devices {
        dict set state models $name $model
    }
    set vdd [dict get $conditions vdd]
    set ibias [dict get $conditions ibias]
    set corner [dict get $conditions table]
    set nodes [dict create VDD $vdd VSS 0.0]

    # Reference diode and the NMOS mirror gate
    set nb [root [list apply {{state ibias v} {
        expr {[vicsize::engine::current $state M1R $v $v 0] - $ibias}
    }} $state $ibias] 0.05 $vdd 1e-7 "the IBIAS diode"]
    dict set nodes IBIAS $nb
    dict set nodes NB $nb

    # PMOS mirror reference
    set pref [root [list apply {{state nb vdd v} {
        expr {[vicsize::engine::current $state MB $nb $v 0]
            - [vicsize::engine::current $state MP0 [expr {$vdd - $v}] [expr {$vdd - $v}] 0]}
    }} $state $nb $vdd] 0.0 $vdd 1e-7 "the PMOS mirror reference"]
    foreach net {PREF PB3 PB5} {
        dict set nodes $net $pref
    }

    # M7 gate leg, with R7 in the source of MC
    set r7 [vicsize::devices::rppd $corner [dict get $setup sizing R7]]
    set g7r [root [list apply {{state nb vdd r7 v} {
        set leg [vicsize::engine::root [list apply {{state vdd r7 v i} {
            set a7 [expr {$vdd - $i * $r7}]
            expr {$i - [vicsize::engine::current $state MC [expr {$a7 - $v}] [expr {$a7 - $v}] [expr {$vdd - $a7}]]}
        }} $state $vdd $r7 $v] 0.0 [expr {$vdd / $r7}] 1e-12 "the MC leg current"]
        expr {[vicsize::engine::current $state MN7 $nb $v 0] - $leg}
    }} $state $nb $vdd $r7] 0.0 $vdd 1e-7 "the M7 gate leg"]
    set i7r [current $state MN7 $nb $g7r 0]
    dict set nodes G7R $g7r
    dict set nodes G7 $g7r
    dict set nodes A7 [expr {$vdd - $i7r * $r7}]

    # Input stage: V1 by fixed point, B and IN nested inside
    set rb [vicsize::devices::rppd $corner [dict get $setup sizing RB]]
    set vsg3 [expr {$vdd - $pref}]
    set v1 [expr {0.75 * $vdd / 1.2}]
    set moved 1.0
    for {set pass 0} {$pass < 30 && $moved > 1e-6} {incr pass} {
        set base [root [list apply {{state nb vdd rb v1 iph b} {
            set in [vicsize::engine::emitter_level $state $nb $v1 $iph $b]
            set ib [lindex [vicsize::engine::npn_currents $state Q1 [expr {$b - $in}] [expr {$v1 - $in}]] 1]
            expr {($vdd - $b) / $rb - [vicsize::engine::current $state MBB $nb $b 0] - $ib}
        }} $state $nb $vdd $rb $v1 $iph] 0.6 $vdd 1e-7 "the Q1 base"]
        set in [emitter_level $state $nb $v1 $iph $base]
        set ic1 [lindex [npn_currents $state Q1 [expr {$base - $in}] [expr {$v1 - $in}]] 0]

        # Refuse a Q1 that M3 cannot feed even with V1 at ground, where the
        # collector node would fall until Q1 saturates
        set supply [current $state M3 $vsg3 $vdd 0]
        if {$supply <= $ic1} {
            refuse $conditions $iph [format "Q1 saturates, because M3 supplies %.1f uA, less than Ic1 of %.1f uA" \
                [expr {$supply * 1e6}] [expr {$ic1 * 1e6}]]
        }
        set next [root [list apply {{state vdd vsg3 ic1 v} {
            expr {[vicsize::engine::current $state M3 $vsg3 [expr {$vdd - $v}] 0] - $ic1
                - [vicsize::engine::current $state M4D $v $v 0]}
        }} $state $vdd $vsg3 $ic1] 0.0 $vdd 1e-7 "the collector node V1"]
        set moved [expr {abs($next - $v1)}]
        set v1 $next
    }
    if {$moved > 1e-6} {
        error "the input stage did not settle within 30 passes at $corner, iph $iph"
    }
    set base [root [list apply {{state nb vdd rb v1 iph b} {
        set in [vicsize::engine::emitter_level $state $nb $v1 $iph $b]
        set ib [lindex [vicsize::engine::npn_currents $state Q1 [expr {$b - $in}] [expr {$v1 - $in}]] 1]
        expr {($vdd - $b) / $rb - [vicsize::engine::current $state MBB $nb $b 0] - $ib}
    }} $state $nb $vdd $rb $v1 $iph] 0.6 $vdd 1e-7 "the Q1 base"]
    set in [emitter_level $state $nb $v1 $iph $base]
    dict set nodes B $base
    dict set nodes IN $in
    dict set nodes V1 $v1

    # Fold node X with OUT nested inside
    set vsg5 [expr {$vdd - $pref}]
    set x [root [list apply {{state vdd vsg5 v1 g7 x} {
        set out [vicsize::engine::output_level $state $vdd $g7 $x]
        set i7 [vicsize::engine::current $state M8 $out $out 0]
        expr {[vicsize::engine::current $state M5 $vsg5 [expr {$vdd - $x}] 0]
            - [vicsize::engine::current $state M4 $v1 $x 0] - $i7}
    }} $state $vdd $vsg5 $v1 $g7r] 0.0 $vdd 1e-7 "the fold node X"]
    set out [output_level $state $vdd $g7r $x]
    dict set nodes X $x
    dict set nodes OUT $out
    dict set nodes G8 $out

    # Evaluate every device at the solved levels
    set evaluated [dict create]
    foreach {name model role nets} $vicsize::tia::devices {
        lassign $nets d g s b
        switch -- $model {
            npn13G2 {
                dict set evaluated $name [device $state $name [expr {[dict get $nodes $g] - [dict get $nodes $s]}] \
                    [expr {[dict get $nodes $d] - [dict get $nodes $s]}]]
            }
            sg13_lv_nmos - sg13_lv_pmos {
                set sign [expr {$model eq "sg13_lv_pmos" ? -1.0 : 1.0}]
                set vgs [expr {$sign * ([dict get $nodes $g] - [dict get $nodes $s])}]
                set vds [expr {$sign * ([dict get $nodes $d] - [dict get $nodes $s])}]
                set vsb [expr {$sign * ([dict get $nodes $s] - [dict get $nodes $b])}]
                switch -- $role {
                    capacitor {
                        set clamped {}
                        set c [vicsize::devices::mos_capacitor $corner $model [dict get $setup sizing $name] \
                            $vgs clamped]
                        dict set evaluated $name [dict create c $c clamped $clamped]
                    }
                    filter {
                        set clamped {}
                        set r [vicsize::devices::mos_resistor $corner $model [dict get $setup sizing $name] \
                            $vgs clamped]
                        dict set evaluated $name [dict create r $r clamped $clamped]
                    }
                    default {
                        dict set evaluated $name [device $state $name $vgs $vds $vsb]
                    }
                }
            }
            rppd {
                dict set evaluated $name [dict create r [vicsize::devices::rppd $corner [dict get $setup sizing $name]]]
            }
        }
    }

    # Refuse a device whose solved bias lies past its table, the MOS
    # capacitors and resistors included
    foreach {name model role nets} $vicsize::tia::devices {
        if {$model eq "rppd"} {
            continue
        }
        set clamped [dict get $evaluated $name clamped]
        if {[llength $clamped]} {
            lassign $nets d g s b
            set sign [expr {$model eq "sg13_lv_pmos" ? -1.0 : 1.0}]
            set values [expr {$model eq "npn13G2"
                ? [dict create vbe [expr {[dict get $nodes $g] - [dict get $nodes $s]}] \
                    vce [expr {[dict get $nodes $d] - [dict get $nodes $s]}]]
                : [dict create vgs [expr {$sign * ([dict get $nodes $g] - [dict get $nodes $s])}] \
                    vds [expr {$sign * ([dict get $nodes $d] - [dict get $nodes $s])}] \
                    vsb [expr {$sign * ([dict get $nodes $s] - [dict get $nodes $b])}]]}]
            refuse $conditions $iph "$name leaves its table at [join [lmap terminal [lsort -unique $clamped] {
                format "%s %.3f V" $terminal [dict get $values $terminal]}] {, }]"
        }
    }

    # Refuse an npn bias where the table holds no clean AC reading
    foreach {name model role nets} $vicsize::tia::devices {
        if {$model eq "npn13G2" && [dict get $evaluated $name ladder_clean] < 1.0 - 1e-9} {
            lassign $nets c b e
            refuse $conditions $iph [format "%s lies where its table holds no clean AC reading, deep in saturation at vce %.3f V" \
                $name [expr {[dict get $nodes $c] - [dict get $nodes $e]}]]
        }
    }

    # Supply current, IBIAS included since it hangs from VDD
    set idd [expr {[dict get $evaluated M3 id] + [dict get $evaluated M5 id] + [dict get $evaluated MP0 id]
        + [dict get $evaluated MC id] + ($vdd - $base) / $rb + $ibias}]
    set vdsat1 [dict get $evaluated M1 vdsat]
    return [dict create nodes $nodes devices $evaluated iph $iph idd $idd \
        in_margin [expr {$in - $vdsat1}] vbc [expr {$base - $v1}] \
        currents [dict create Ic1 [dict get $evaluated Q1 ic] I3 [dict get $evaluated M3 id] \
            I4D [dict get $evaluated M4D id] I4 [dict get $evaluated M4 id] I5 [dict get $evaluated M5 id] \
            I7 [dict get $evaluated M7 id] I1 [dict get $evaluated M1 id]]]
}

# Solve IN for a base level: M1 takes the emitter current and the photocurrent
proc vicsize::engine::emitter_level {state nb v1 iph base} {
    return [root [list apply {{state nb v1 iph base v} {
        lassign [vicsize::engine::npn_currents $state Q1 [expr {$base - $v}] [expr {$v1 - $v}]] ic ib
        set emitter [expr {$ic + $ib}]
        expr {[vicsize::engine::current $state M1 $nb $v 0] - $emitter - $iph}
    }} $state $nb $v1 $iph $base] 0.0 [expr {$base - 0.3}] 1e-8 "the input node IN"]
}

# Solve OUT for a fold level: M7 and the diode-connected M8 carry one current
proc vicsize::engine::output_level {state vdd g7 x} {
    if {$x < 1e-3} {
        return 0.0
    }
    return [root [list apply {{state vdd g7 x v} {
        expr {[vicsize::engine::current $state M7 [expr {$x - $g7}] [expr {$x - $v}] [expr {$vdd - $x}]]
            - [vicsize::engine::current $state M8 $v $v 0]}
    }} $state $vdd $g7 $x] 0.0 $x 1e-8 "the output node OUT"]
}

# Build the small-signal network of one operating point: conductances,
# capacitances, controlled sources and noise sources between named nets
proc vicsize::engine::network {setup conditions op} {
    variable photodiode
    variable load
    variable grounds
    variable pi
    set kt [expr {$vicsize::devices::boltzmann * ([dict get $conditions temp] + 273.15)}]
    set charge $vicsize::devices::charge
    set devices [dict get $op devices]
    set elements {}
    set noise {}

    # Photodiode, load and the wiring of every signal net
    lappend elements [list c IN VSS $photodiode photodiode]
    lappend elements [list c OUT VSS $load load]
    dict for {net femtofarad} [dict get $setup wiring] {
        lappend elements [list c $net VSS [expr {$femtofarad * 1e-15}] wiring]
    }

    foreach {name model role nets} $vicsize::tia::devices {
        set values [dict get $devices $name]
        switch -- $model {
            npn13G2 {
                # Hybrid pi with the table's rb and re in series, so the
                # intrinsic gm is what remains of the table's terminal gm
                lassign $nets c b e sub
                set base $name.b
                set emitter $name.e
                set rb [dict get $values rb]
                set re [dict get $values re]
                set beta [dict get $values beta]
                set gm [expr {1.0 / (1.0 / [dict get $values gm] - $re - $rb / ($beta + 1.0))}]
                lappend elements [list g $b $base [expr {1.0 / $rb}] $name]
                lappend elements [list g $emitter $e [expr {1.0 / $re}] $name]
                lappend elements [list vccs $c $emitter $base $emitter $gm $name]
                lappend elements [list g $base $emitter [expr {$gm / $beta}] $name]
                lappend elements [list g $c $emitter [dict get $values go] $name]
                lappend elements [list c $base $emitter [dict get $values cpi] $name]
                lappend elements [list c $base $c [dict get $values cmu] $name]
                lappend elements [list c $c $sub [dict get $values ccs] $name]
                set ic [dict get $values ic]
                lappend noise [list $name $c $emitter [expr {2.0 * $charge * $ic}] 0.0 collector]
                lappend noise [list $name $base $emitter [expr {2.0 * $charge * [dict get $values ib]}] 0.0 base]
                lappend noise [list $name $b $base [expr {4.0 * $kt / $rb}] 0.0 rb]
                lappend noise [list $name $emitter $e [expr {4.0 * $kt / $re}] 0.0 re]
                dict set devices $name gm_intrinsic $gm
            }
            rppd {
                lassign $nets plus minus
                set r [dict get $values r]
                lappend elements [list g $plus $minus [expr {1.0 / $r}] $name]
                lappend noise [list $name $plus $minus [expr {4.0 * $kt / $r}] 0.0 thermal]
            }
            sg13_lv_nmos - sg13_lv_pmos {
                lassign $nets d g s b
                switch -- $role {
                    capacitor {
                        lappend elements [list c $g $s [dict get $values c] $name]
                    }
                    filter {
                        set r [dict get $values r]
                        lappend elements [list g $d $s [expr {1.0 / $r}] $name]
                        lappend noise [list $name $d $s [expr {4.0 * $kt / $r}] 0.0 channel]
                    }
                    default {
                        set gm [dict get $values gm]
                        lappend elements [list vccs $d $s $g $s $gm $name]
                        lappend elements [list vccs $d $s $b $s [dict get $values gmb] $name]
                        lappend elements [list g $d $s [dict get $values gds] $name]
                        lappend elements [list c $g $s [dict get $values cgs] $name]
                        lappend elements [list c $g $d [dict get $values cgd] $name]
                        lappend elements [list c $d $b [dict get $values cdb] $name]
                        lappend elements [list c $s $b [dict get $values csb] $name]
                        lassign [channel_noise $conditions $model [dict get $setup sizing $name] $values] white corner clamped
                        # Refuse a bias past the grid of the noise tables
                        if {[llength $clamped]} {
                            refuse $conditions [dict get $op iph] "$name leaves its noise table at [join [lmap terminal $clamped {
                                format "%s %.3f V" $terminal [dict get $values $terminal]}] {, }]"
                        }
                        lappend noise [list $name $d $s $white $corner channel]
                    }
                }
            }
        }
    }

    # Number the nets that are not at AC ground
    set index [dict create]
    foreach element $elements {
        set terminals [expr {[lindex $element 0] eq "vccs" ? [lrange $element 1 4] : [lrange $element 1 2]}]
        foreach net $terminals {
            if {$net ni $grounds && ![dict exists $index $net]} {
                dict set index $net [dict size $index]
            }
        }
    }
    return [dict create elements $elements noise $noise index $index devices $devices]
}

# White drain-current noise, flicker corner and the terminal values clamped
# into the noise tables of a MOS at its bias
proc vicsize::engine::channel_noise {conditions model size values} {
    set kt [expr {$vicsize::devices::boltzmann * ([dict get $conditions temp] + 273.15)}]
    lassign [vicsize::devices::mos_noise [dict get $conditions table] $model $size $values] gamma corner clamped
    return [list [expr {4.0 * $kt * $gamma * [dict get $values gm]}] $corner $clamped]
}

# Assemble the conductance and capacitance matrices, row major
proc vicsize::engine::matrices {network} {
    set index [dict get $network index]
    set size [dict size $index]
    set conductance [lrepeat [expr {$size * $size}] 0.0]
    set capacitance $conductance
    foreach element [dict get $network elements] {
        set kind [lindex $element 0]
        if {$kind eq "vccs"} {
            lassign $element - out_plus out_minus control_plus control_minus value
            foreach {row sign} [list $out_plus 1.0 $out_minus -1.0] {
                if {![dict exists $index $row]} {
                    continue
                }
                set r [dict get $index $row]
                foreach {column polarity} [list $control_plus 1.0 $control_minus -1.0] {
                    if {![dict exists $index $column]} {
                        continue
                    }
                    set position [expr {$r * $size + [dict get $index $column]}]
                    lset conductance $position [expr {[lindex $conductance $position] + $sign * $polarity * $value}]
                }
            }
            continue
        }
        lassign $element - plus minus value
        set matrix [expr {$kind eq "g" ? "conductance" : "capacitance"}]
        foreach {row column sign} [list $plus $plus 1.0 $minus $minus 1.0 $plus $minus -1.0 $minus $plus -1.0] {
            if {![dict exists $index $row] || ![dict exists $index $column]} {
                continue
            }
            set position [expr {[dict get $index $row] * $size + [dict get $index $column]}]
            lset $matrix $position [expr {[lindex [set $matrix] $position] + $sign * $value}]
        }
    }
    return [list $size $conductance $capacitance]
}

# Solve (G + jwC) x = b for complex x, by elimination with partial
# pivoting; transpose solves the adjoint system instead
proc vicsize::engine::solve {size conductance capacitance omega right {transpose 0}} {
    return [respond [prepare [list $size $conductance $capacitance] $transpose] $omega $right]
}

# Cut the matrices into rows, or columns for transpose, and find where
# G + jwC can be nonzero at any frequency
proc vicsize::engine::prepare {matrices {transpose 0}} {
    lassign $matrices size conductance capacitance
    set conductance [rows $size $conductance $transpose]
    set capacitance [rows $size $capacitance $transpose]
    set pattern [lmap row_conductance $conductance row_capacitance $capacitance {
        nonzero $row_conductance $row_capacitance 0
    }]
    return [list $conductance $capacitance $pattern]
}

# Cut a row-major matrix into a list of rows, or of columns for transpose
proc vicsize::engine::rows {size matrix {transpose 0}} {
    set rows {}
    if {$transpose} {
        for {set c 0} {$c < $size} {incr c} {
            set row {}
            for {set r $c} {$r < $size * $size} {incr r $size} {
                lappend row [lindex $matrix $r]
            }
            lappend rows $row
        }
    } else {
        for {set r 0} {$r < $size * $size} {incr r $size} {
            lappend rows [lrange $matrix $r [expr {$r + $size - 1}]]
        }
    }
    return $rows
}

# Columns from start on where a complex row is not zero, in order
proc vicsize::engine::nonzero {real imaginary start} {
    set columns [concat [lsearch -all -not -exact -real -start $start $real 0.0] \
        [lsearch -all -not -exact -real -start $start $imaginary 0.0]]
    return [lsort -integer -unique $columns]
}

# Solve a prepared system at one angular frequency. A compiled program of
# the pattern and a pivot order is tried first; when its pivots are not
# the ones that elimination would pick, elimination runs and its order is
# compiled for the next frequencies.
proc vicsize::engine::respond {system omega right} {
    variable programs
    lassign $system conductance capacitance pattern
    set key [list $pattern [lsearch -all -not -exact -real $right 0.0]]
    if {[info exists programs($key)]} {
        set tried 0
        foreach program $programs($key) {
            set solution [$program $conductance $capacitance $omega $right]
            if {[llength $solution]} {
                if {$tried} {
                    set programs($key) [linsert [lreplace $programs($key) $tried $tried] 0 $program]
                }
                return $solution
            }
            incr tried
        }
    }
    set imaginary [lmap row $capacitance {
        lmap value $row {expr {$omega * $value}}
    }]
    lassign [eliminate $conductance $imaginary $right] x_real x_imaginary pivots

    # Keep a few programs per pattern, and forget them all past a bound
    if {[array size programs] > 32} {
        forget_programs
    }
    if {![info exists programs($key)] || [llength $programs($key)] < 8} {
        set programs($key) [linsert [expr {[info exists programs($key)] ? $programs($key) : {}}] 0 \
            [compile $pattern [lindex $key 1] $pivots]]
    }
    return [list $x_real $x_imaginary]
}

# Delete every compiled program
proc vicsize::engine::forget_programs {} {
    variable programs
    foreach {key names} [array get programs] {
        foreach name $names {
            rename $name {}
        }
    }
    array unset programs
}

# Eliminate with partial pivoting on lists of rows of the real and
# imaginary parts, the right side real. Entries that are zero are passed
# over, because they change no other entry. Answers the solution and the
# pivot picked at each column.
proc vicsize::engine::eliminate {real imaginary right} {
    set size [llength $real]
    set b_real $right
    set b_imaginary [lrepeat $size 0.0]
    set pivots {}
    for {set k 0} {$k < $size} {incr k} {

        # Pick the largest pivot of the column, the first of equals
        set pivot $k
        set best -1.0
        set r $k
        foreach row_real [lrange $real $k end] row_imaginary [lrange $imaginary $k end] {
            set ar [lindex $row_real $k]
            set ai [lindex $row_imaginary $k]
            set magnitude [expr {($ar < 0.0 ? -$ar : $ar) + ($ai < 0.0 ? -$ai : $ai)}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $r
            }
            incr r
        }
        if {$best <= 0.0} {
            error "the small-signal network is singular at column $k"
        }
        lappend pivots $pivot
        if {$pivot != $k} {
            foreach name {real imaginary b_real b_imaginary} {
                set swap [lindex [set $name] $k]
                lset $name $k [lindex [set $name] $pivot]
                lset $name $pivot $swap
            }
        }

        # Eliminate below the pivot
        set source_real [lindex $real $k]
        set source_imaginary [lindex $imaginary $k]
        set pr [lindex $source_real $k]
        set pi [lindex $source_imaginary $k]
        set denominator [expr {$pr * $pr + $pi * $pi}]
        set columns [nonzero $source_real $source_imaginary $k]
        set br [lindex $b_real $k]
        set bi [lindex $b_imaginary $k]
        set right_zero [expr {$br == 0.0 && $bi == 0.0}]
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set target_real [lindex $real $r]
            set target_imaginary [lindex $imaginary $r]
            set ar [lindex $target_real $k]
            set ai [lindex $target_imaginary $k]
            if {$ar == 0.0 && $ai == 0.0} {
                continue
            }
            set fr [expr {($ar * $pr + $ai * $pi) / $denominator}]
            set fi [expr {($ai * $pr - $ar * $pi) / $denominator}]

            # Take the row out of the matrix, so that it is changed in place
            lset real $r {}
            lset imaginary $r {}
            foreach c $columns {
                set sr [lindex $source_real $c]
                set si [lindex $source_imaginary $c]
                lset target_real $c [expr {[lindex $target_real $c] - $fr * $sr + $fi * $si}]
                lset target_imaginary $c [expr {[lindex $target_imaginary $c] - $fr * $si - $fi * $sr}]
            }
            lset real $r $target_real
            lset imaginary $r $target_imaginary
            if {!$right_zero} {
                lset b_real $r [expr {[lindex $b_real $r] - $fr * $br + $fi * $bi}]
                lset b_imaginary $r [expr {[lindex $b_imaginary $r] - $fr * $bi - $fi * $br}]
            }
        }
    }

    # Substitute back
    set x_real [lrepeat $size 0.0]
    set x_imaginary [lrepeat $size 0.0]
    for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
        set row_real [lindex $real $r]
        set row_imaginary [lindex $imaginary $r]
        set sum_real [lindex $b_real $r]
        set sum_imaginary [lindex $b_imaginary $r]
        foreach c [nonzero $row_real $row_imaginary [expr {$r + 1}]] {
            set ar [lindex $row_real $c]
            set ai [lindex $row_imaginary $c]
            set xr [lindex $x_real $c]
            set xi [lindex $x_imaginary $c]
            set sum_real [expr {$sum_real - $ar * $xr + $ai * $xi}]
            set sum_imaginary [expr {$sum_imaginary - $ar * $xi - $ai * $xr}]
        }
        set pr [lindex $row_real $r]
        set pi [lindex $row_imaginary $r]
        set denominator [expr {$pr * $pr + $pi * $pi}]
        lset x_real $r [expr {($sum_real * $pr + $sum_imaginary * $pi) / $denominator}]
        lset x_imaginary $r [expr {($sum_imaginary * $pr - $sum_real * $pi) / $denominator}]
    }
    return [list $x_real $x_imaginary $pivots]
}

# Write the elimination of one pattern and pivot order out as a proc over
# scalar variables, so that a frequency costs only its arithmetic. The
# steps and their order of operations are those of eliminate, and entries
# that the pattern holds at zero are left out. Variable rP_C and iP_C hold
# the entry of physical row P and column C, uP and wP the right side, xC
# and yC the solution. The proc checks each pivot against the other rows
# of its column and answers an empty list when eliminate would pick
# another.
proc vicsize::engine::compile {pattern right_pattern pivots} {
    variable program_count
    set size [llength $pattern]
    set all {}
    for {set c 0} {$c < $size} {incr c} {
        lappend all $c
    }
    set lines {}

    # Load the rows, the imaginary part scaled by omega
    foreach p $all {
        set held($p) [lindex $pattern $p]
        set right_held($p) [expr {$p in $right_pattern}]
        lappend lines "lassign \[lindex \$conductance $p\] [join [lmap c $all {string cat r${p}_$c}]]"
        lappend lines "lassign \[lindex \$capacitance $p\] [join [lmap c $all {string cat i${p}_$c}]]"
        foreach c $held($p) {
            lappend lines [string map [list @P $p @C $c] {set i@P_@C [expr {$omega * $i@P_@C}]}]
        }
        lappend lines "set w$p 0.0"
    }
    lappend lines "lassign \$right [join [lmap c $all {string cat u$c}]]"

    set order $all
    foreach k $all pivot $pivots {

        # Check the pivot against the other rows of the column
        set p [lindex $order $pivot]
        set others {}
        for {set position $k} {$position < $size} {incr position} {
            set q [lindex $order $position]
            if {$k ni $held($q)} {
                continue
            }
            lappend lines [string map [list @Q $q @K $k] \
                {set m@Q [expr {($r@Q_@K < 0.0 ? -$r@Q_@K : $r@Q_@K) + ($i@Q_@K < 0.0 ? -$i@Q_@K : $i@Q_@K)}]}]
            if {$q != $p} {
                lappend others $q [expr {$position < $pivot ? ">" : ">="}]
            }
        }
        lappend lines "if {!(\$m$p > 0.0)} {return {}}"
        foreach {q test} $others {
            lappend lines "if {!(\$m$p $test \$m$q)} {return {}}"
        }
        lset order $pivot [lindex $order $k]
        lset order $k $p

        # Eliminate the other rows of the column
        lappend lines [string map [list @P $p @K $k] {set d [expr {$r@P_@K * $r@P_@K + $i@P_@K * $i@P_@K}]}]
        foreach {q test} $others {
            set names [list @P $p @Q $q @K $k]
            lappend lines [string map $names {set fr [expr {($r@Q_@K * $r@P_@K + $i@Q_@K * $i@P_@K) / $d}]}]
            lappend lines [string map $names {set fi [expr {($i@Q_@K * $r@P_@K - $r@Q_@K * $i@P_@K) / $d}]}]
            foreach c $held($p) {
                if {$c <= $k} {
                    continue
                }
                lappend names @C $c
                lappend lines [string map $names {set r@Q_@C [expr {$r@Q_@C - $fr * $r@P_@C + $fi * $i@P_@C}]}]
                lappend lines [string map $names {set i@Q_@C [expr {$i@Q_@C - $fr * $i@P_@C - $fi * $r@P_@C}]}]
                set names [lrange $names 0 end-2]
                if {$c ni $held($q)} {
                    lappend held($q) $c
                }
            }
            if {$right_held($p)} {
                lappend lines [string map $names {set u@Q [expr {$u@Q - $fr * $u@P + $fi * $w@P}]}]
                lappend lines [string map $names {set w@Q [expr {$w@Q - $fr * $w@P - $fi * $u@P}]}]
                set right_held($q) 1
            }
        }
    }

    # Substitute back
    foreach r [lreverse $all] {
        set p [lindex $order $r]
        lappend lines "set sr \$u$p" "set si \$w$p"
        foreach c [lsort -integer $held($p)] {
            if {$c <= $r} {
                continue
            }
            set names [list @P $p @C $c]
            lappend lines [string map $names {set sr [expr {$sr - $r@P_@C * $x@C + $i@P_@C * $y@C}]}]
            lappend lines [string map $names {set si [expr {$si - $r@P_@C * $y@C - $i@P_@C * $x@C}]}]
        }
        set names [list @P $p @R $r]
        lappend lines [string map $names {set d [expr {$r@P_@R * $r@P_@R + $i@P_@R * $i@P_@R}]}]
        lappend lines [string map $names {set x@R [expr {($sr * $r@P_@R + $si * $i@P_@R) / $d}]}]
        lappend lines [string map $names {set y@R [expr {($si * $r@P_@R - $sr * $i@P_@R) / $d}]}]
    }
    lappend lines "return \[list \[list [join [lmap c $all {string cat \$x$c}]]\]\
        \[list [join [lmap c $all {string cat \$y$c}]]\]\]"
    set name [namespace current]::program[incr program_count]
    proc $name {conductance capacitance omega right} [join $lines \n]
    return $name
}

# Forward response of every net to the photocurrent at one frequency
proc vicsize::engine::forward {network matrices frequency} {
    variable pi
    lassign $matrices size conductance capacitance
    set right [lrepeat $size 0.0]
    lset right [dict get $network index IN] 1.0
    return [solve $size $conductance $capacitance [expr {2.0 * $pi * $frequency}] $right]
}

# Transimpedance from a current into every net to OUT at one frequency
proc vicsize::engine::adjoint {network matrices frequency} {
    variable pi
    lassign $matrices size conductance capacitance
    set right [lrepeat $size 0.0]
    lset right [dict get $network index OUT] 1.0
    return [solve $size $conductance $capacitance [expr {2.0 * $pi * $frequency}] $right 1]
}

# Forward response at one frequency of a prepared system, kept for the
# evaluation being run because the sweeps come back to the same points.
# The text of a frequency names it exactly only at the default
# tcl_precision of 0.
proc vicsize::engine::response {system right frequency} {
    variable pi
    variable responses
    if {$::tcl_precision != 0} {
        return [respond $system [expr {2.0 * $pi * $frequency}] $right]
    }
    if {![info exists responses($frequency)]} {
        set responses($frequency) [respond $system [expr {2.0 * $pi * $frequency}] $right]
    }
    return $responses($frequency)
}

# Read one net of a solution as a complex pair
proc vicsize::engine::net_value {network parts net} {
    lassign $parts real imaginary
    if {![dict exists $network index $net]} {
        return {0.0 0.0}
    }
    set position [dict get $network index $net]
    return [list [lindex $real $position] [lindex $imaginary $position]]
}

proc vicsize::engine::abs2 {pair} {
    lassign $pair real imaginary
    return [expr {$real * $real + $imaginary * $imaginary}]
}

# Find where a magnitude first falls 3 dB under its value at the reference
# frequency: scan the sweep, then bisect in log frequency between the two
# points that bracket it. A curve that never falls gives the sweep end.
proc vicsize::engine::corner_frequency {magnitude_command reference grid} {
    set threshold [expr {$reference / sqrt(2.0)}]
    set previous ""
    foreach frequency $grid {
        set value [{*}$magnitude_command $frequency]
        if {$value < $threshold} {
            if {$previous eq ""} {
                return $frequency
            }
            set low $previous
            set high $frequency
            for {set step 0} {$step < 30} {incr step} {
                set middle [expr {sqrt($low * $high)}]
                if {[{*}$magnitude_command $middle] < $threshold} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            return [expr {sqrt($low * $high)}]
        }
        set previous $frequency
    }
    return [lindex $grid end]
}

# Add a value to a key of a dict that is a real sum
proc vicsize::engine::add {name key value} {
    upvar 1 $name sums
    if {[dict exists $sums $key]} {
        set value [expr {[dict get $sums $key] + $value}]
    }
    dict set sums $key $value
}

# Log-spaced frequencies from start to stop
proc vicsize::engine::grid {start stop per_decade} {
    set count [expr {int(ceil($per_decade * log10($stop / $start)))}]
    set frequencies {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$start * pow($stop / $start, double($i) / $count)}]
    }
    return $frequencies
}

# Predict every figure of one corner at one photocurrent
proc vicsize::engine::evaluate {setup conditions iph} {
    variable reference_frequency
    variable sweep_start
    variable sweep_stop
    variable sweep_points
    variable noise_start
    variable photodiode
    variable pi
    variable responses
    set op [operating_point $setup $conditions $iph]
    set network [network $setup $conditions $op]
    set matrices [matrices $network]
    set system [prepare $matrices]
    set right [lrepeat [lindex $matrices 0] 0.0]
    lset right [dict get $network index IN] 1.0
    array unset responses

    # Transimpedance over the sweep
    set grid [grid $sweep_start $sweep_stop $sweep_points]
    set zt_of [list apply {{network system right frequency} {
        expr {sqrt([vicsize::engine::abs2 [vicsize::engine::net_value $network \
            [vicsize::engine::response $system $right $frequency] OUT]])}
    }} $network $system $right]
    set in_of [list apply {{network system right frequency} {
        expr {sqrt([vicsize::engine::abs2 [vicsize::engine::net_value $network \
            [vicsize::engine::response $system $right $frequency] IN]])}
    }} $network $system $right]
    set reference [response $system $right $reference_frequency]
    set zt0 [expr {sqrt([abs2 [net_value $network $reference OUT]])}]
    set in0 [expr {sqrt([abs2 [net_value $network $reference IN]])}]
    set peak $zt0
    foreach frequency $grid {
        set peak [expr {max($peak, [{*}$zt_of $frequency])}]
    }
    set bandwidth [corner_frequency $zt_of $zt0 $grid]
    set input_pole [corner_frequency $in_of $in0 $grid]

    # Input impedance of the cell at the -3 dB frequency, photodiode removed
    lassign [net_value $network [response $system $right $bandwidth] IN] vr vi
    set omega [expr {2.0 * $pi * $bandwidth}]
    set ir [expr {1.0 + $omega * $photodiode * $vi}]
    set ii [expr {-$omega * $photodiode * $vr}]
    set zin [expr {hypot($vr, $vi) / hypot($ir, $ii)}]

    # Emitter input resistance of Q1 in the circuit
    set re [dict get $op devices Q1 re]
    set emitter_resistance {}
    foreach frequency [list $reference_frequency 3.5e9] {
        set solution [response $system $right $frequency]
        lassign [net_value $network $solution IN] vr vi
        lassign [net_value $network $solution Q1.e] er ei
        set cr [expr {($vr - $er) / $re}]
        set ci [expr {($vi - $ei) / $re}]
        lappend emitter_resistance [expr {($vr * $cr + $vi * $ci) / ($cr * $cr + $ci * $ci)}]
    }

    # Input-referred noise averaged from the start to the -3 dB frequency
    set shares [noise_shares $network $matrices $noise_start [expr {max($bandwidth, 2.0 * $noise_start)}]]
    set total 0.0
    dict for {name density} $shares {
        set total [expr {$total + $density}]
    }
    array unset responses

    return [dict create op $op network $network iph $iph \
        zt_dbohm [expr {20.0 * log10($zt0)}] bw_ghz [expr {$bandwidth / 1e9}] \
        peaking_db [expr {20.0 * log10($peak / $zt0)}] zin_ohm $zin \
        input_pole_ghz [expr {$input_pole / 1e9}] \
        q1_re_10meg [lindex $emitter_resistance 0] q1_re_3g5 [lindex $emitter_resistance 1] \
        irn_pa [expr {sqrt($total)}] shares $shares idd_ma [expr {[dict get $op idd] * 1e3}] \
        in_margin_v [dict get $op in_margin]]
}

# Average each device's input-referred noise density over a band, in
# (pA)^2/Hz: every source is carried to OUT by the adjoint solution and
# referred back through the transimpedance, then integrated by trapezoids
# on a log-spaced grid
proc vicsize::engine::noise_shares {network matrices start stop} {
    variable sweep_points
    variable pi
    set system [prepare $matrices 1]
    set index [dict get $network index]
    set right [lrepeat [lindex $matrices 0] 0.0]
    lset right [dict get $index OUT] 1.0
    set input [dict get $index IN]

    # Number the devices in the order of their first source, and find the
    # position of every source's nets, -1 at AC ground
    set names {}
    set sources {}
    foreach source [dict get $network noise] {
        lassign $source name plus minus white flicker
        set slot [lsearch -exact $names $name]
        if {$slot < 0} {
            set slot [llength $names]
            lappend names $name
        }
        set ends [lmap net [list $plus $minus] {
            expr {[dict exists $index $net] ? [dict get $index $net] : -1}
        }]
        lappend sources $slot {*}$ends $white $flicker
    }

    set shares {}
    set previous_frequency ""
    foreach frequency [grid $start $stop $sweep_points] {
        lassign [respond $system [expr {2.0 * $pi * $frequency}] $right] real imaginary
        set vr [lindex $real $input]
        set vi [lindex $imaginary $input]
        set gain [expr {$vr * $vr + $vi * $vi}]
        set densities {}
        foreach {slot plus minus white flicker} $sources {
            if {$plus < 0} {
                set ar 0.0
                set ai 0.0
            } else {
                set ar [lindex $real $plus]
                set ai [lindex $imaginary $plus]
            }
            if {$minus < 0} {
                set br 0.0
                set bi 0.0
            } else {
                set br [lindex $real $minus]
                set bi [lindex $imaginary $minus]
            }
            set transfer [expr {(($ar - $br) ** 2 + ($ai - $bi) ** 2) / $gain}]
            set density [expr {$white * (1.0 + $flicker / $frequency) * $transfer}]
            if {$slot < [llength $densities]} {
                lset densities $slot [expr {[lindex $densities $slot] + $density}]
            } else {
                lappend densities $density
            }
        }
        if {$previous_frequency ne ""} {
            set width [expr {$frequency - $previous_frequency}]
            set slot 0
            foreach density $densities earlier $previous {
                set share [expr {0.5 * $width * ($density + $earlier)}]
                if {$slot < [llength $shares]} {
                    lset shares $slot [expr {[lindex $shares $slot] + $share}]
                } else {
                    lappend shares $share
                }
                incr slot
            }
        }
        set previous $densities
        set previous_frequency $frequency
    }
    set result [dict create]
    foreach name $names integral $shares {
        if {$integral ne ""} {
            dict set result $name [expr {$integral / ($stop - $start) * 1e24}]
        }
    }
    return $result
}

# Closed-form stage figures after the reference paper's equations, with
# the npn's re, rb and beta, the base network and the fold node put in.
# They print beside the assembled response, which the figures come from.
proc vicsize::engine::stages {setup conditions evaluation} {
    variable photodiode
    variable load
    variable pi
    set devices [dict get $evaluation network devices]
    set wiring [dict get $setup wiring]
    foreach net {IN V1 X OUT G8} {
        set wire($net) [expr {[dict exists $wiring $net] ? [dict get $wiring $net] * 1e-15 : 0.0}]
    }
    foreach name {M1 M3 M4D M4 M5 M7 M8} {
        foreach key {gm gmb gds cgs cgd cdb csb} {
            set ${key}($name) [dict get $devices $name $key]
        }
    }
    set q1 [dict get $devices Q1]
    set beta [dict get $q1 beta]
    set alpha [expr {$beta / ($beta + 1.0)}]
    set rb [dict get $q1 rb]
    set re [dict get $q1 re]
    set gm_q1 [dict get $q1 gm_intrinsic]
    set r8 [dict get $devices R8 r]
    set c8 [dict get $devices C8 c]

    # Input resistance and input pole: equations 1 to 3 with the emitter
    # resistance, the base resistance over beta and the npn's Cpi
    set rin [expr {$re + 1.0 / $gm_q1 + $rb / ($beta + 1.0)}]
    set cin [expr {$photodiode + $cgd(M1) + $cdb(M1) + [dict get $q1 cpi] + $wire(IN)}]
    set input_pole [expr {1.0 / (2.0 * $pi * $rin * $cin)}]

    # Gain chain: equation 4 with M4D taking the collector current at V1
    # and M7's source seeing the fold node
    set g_v1 [expr {$gm(M4D) + $gds(M4D) + $gds(M3) + [dict get $q1 go]}]
    set g_x [expr {$gds(M4) + $gds(M5)}]
    set g_source7 [expr {$gm(M7) + $gmb(M7) + $gds(M7)}]
    set mirror [expr {$gm(M4) / $g_v1}]
    set fold [expr {$g_source7 / ($g_source7 + $g_x)}]

    # Output: equation 6 for the resistance into M7's drain, and the active
    # inductor of equation 5 with C8 and the G8 wiring beside Cgs8
    set r_up [expr {(1.0 + ($gm(M7) + $gmb(M7)) / $g_x) / $gds(M7)}]
    set r_out [expr {1.0 / ($gm(M8) + $gds(M8) + 1.0 / $r_up)}]
    set zt0 [expr {$alpha * $mirror * $fold * $r_out}]
    set c_gate8 [expr {$cgs(M8) + $c8 + $wire(G8)}]
    set zero [expr {1.0 / (2.0 * $pi * $r8 * $c_gate8)}]
    set pole8 [expr {$gm(M8) / (2.0 * $pi * $c_gate8)}]
    set c_out [expr {$cgd(M7) + $cdb(M7) + $cgd(M8) + $cdb(M8) + $load + $wire(OUT)}]
    set output_pole [expr {1.0 / (2.0 * $pi * $c_out * $r_out)}]
    set c_v1 [expr {$cgs(M4D) + $cdb(M4D) + $cgs(M4) + $cgd(M3) + $cdb(M3) + [dict get $q1 cmu]
        + [dict get $q1 ccs] + $cgd(M4) * (1.0 + $gm(M4) / ($g_source7 + $g_x)) + $wire(V1)}]
    set v1_pole [expr {$g_v1 / (2.0 * $pi * $c_v1)}]
    set c_x [expr {$cdb(M4) + $cgd(M4) + $cdb(M5) + $cgd(M5) + $cgs(M7) + $csb(M7) + $wire(X)}]
    set x_pole [expr {($g_source7 + $g_x) / (2.0 * $pi * $c_x)}]

    # Stage noise at low frequency: equations 10 to 15, every branch
    # current referred to the input through the gain before it
    set kt [expr {$vicsize::devices::boltzmann * ([dict get $conditions temp] + 273.15)}]
    set white [dict create]
    foreach source [dict get $evaluation network noise] {
        lassign $source name plus minus density
        add white $name $density
    }
    set first [expr {[dict get $white M1] + [dict get $white M3] + [dict get $white M4D]}]
    set second [expr {([dict get $white M4] + [dict get $white M5]) / ($alpha * $mirror) ** 2}]
    set third [expr {([dict get $white M8] + [dict get $white R8] * ($r8 * $gm(M8)) ** 2)
        / ($alpha * $mirror * $fold) ** 2}]
    return [dict create rin_ohm $rin cin_ff [expr {$cin * 1e15}] input_pole_ghz [expr {$input_pole / 1e9}] \
        v1_pole_ghz [expr {$v1_pole / 1e9}] x_pole_ghz [expr {$x_pole / 1e9}] \
        mirror_gain $mirror fold_share $fold rout_ohm $r_out \
        zt0_dbohm [expr {20.0 * log10($zt0)}] inductor_zero_ghz [expr {$zero / 1e9}] \
        inductor_pole_ghz [expr {$pole8 / 1e9}] output_pole_ghz [expr {$output_pole / 1e9}] \
        noise_first_pa2 [expr {$first * 1e24}] noise_second_pa2 [expr {$second * 1e24}] \
        noise_third_pa2 [expr {$third * 1e24}]]
}

# Refuse a corner whose upper photocurrent level starves a signal branch
proc vicsize::engine::starved {conditions per_level} {
    variable starvation
    variable branches
    lassign $per_level quiet_level quiet lit_level lit
    foreach branch $branches {
        set before [dict get $quiet op currents $branch]
        set after [dict get $lit op currents $branch]
        if {$after < $starvation * $before} {
            refuse $conditions $lit_level [format "%s is starved, %.1f uA against %.1f uA at %.0f uA" \
                $branch [expr {$after * 1e6}] [expr {$before * 1e6}] [expr {$quiet_level * 1e6}]]
        }
    }
}

# Evaluate one corner at both photocurrent levels, refusing a starved one
proc vicsize::engine::corner_levels {setup conditions} {
    variable levels
    set per_level {}
    foreach iph $levels {
        lappend per_level $iph [evaluate $setup $conditions $iph]
    }
    starved $conditions $per_level
    return $per_level
}

# Predict every corner at both photocurrent levels, and mark the worse
# level of each figure as the benches do. A refused corner gives its
# reason in place of figures.
proc vicsize::engine::predict {setup {only {}}} {
    set results {}
    set found 0
    foreach corner [dict get $setup corners] {
        set conditions [conditions $corner]
        if {$only ne "" && [dict get $conditions name] ne $only} {
            continue
        }
        incr found
        if {[catch {corner_levels $setup $conditions} per_level options]} {
            if {![string match "refused: *" $per_level]} {
                return -options $options $per_level
            }
            lappend results [dict get $conditions name] [dict create conditions $conditions refused $per_level]
            continue
        }
        set staged {}
        foreach {iph evaluation} $per_level {
            dict set evaluation stages [stages $setup $conditions $evaluation]
            lappend staged $iph $evaluation
        }
        lappend results [dict get $conditions name] [dict create conditions $conditions \
            levels $staged worse [worse $staged]]
    }
    if {!$found} {
        error "the corner $only is not listed in the configuration"
    }
    return $results
}

# Pick the worse level of each figure: the least transimpedance and
# bandwidth, the most peaking, input impedance and noise
proc vicsize::engine::worse {per_level} {
    set worse [dict create]
    foreach {figure sense} {zt_dbohm least bw_ghz least peaking_db most zin_ohm most irn_pa most
            idd_ma most in_margin_v least} {
        set best ""
        foreach {iph evaluation} $per_level {
            set value [dict get $evaluation $figure]
            if {$best eq "" || ($sense eq "least" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
                set best [list $value $iph]
            }
        }
        dict set worse $figure $best
    }
    return $worse
}

# Write the predictions as the report that vicsize predict prints
proc vicsize::engine::report {setup results} {
    set lines {}
    lappend lines "# vicsize predict tia: sizing [dict get $setup sizing_path], wiring\
        [expr {[dict get $setup wiring_path] eq "" ? "none" : [dict get $setup wiring_path]}]"
    lappend lines ""
    lappend lines "## Figures (the worse level is marked with *)"
    lappend lines [format "%-8s %-6s %9s %8s %10s %8s %10s %8s %7s %9s" corner iph_ua zt_dbohm bw_ghz \
        peaking_db zin_ohm pole_in_ghz irn_pa idd_ma margin_mv]
    foreach {name result} $results {
        if {[dict exists $result refused]} {
            lappend lines [format "%-8s %s" $name [dict get $result refused]]
            continue
        }
        set worse [dict get $result worse]
        foreach {iph evaluation} [dict get $result levels] {
            set cells {}
            foreach {figure format scale} {zt_dbohm %.2f 1 bw_ghz %.3f 1 peaking_db %.2f 1 zin_ohm %.1f 1
                    input_pole_ghz %.2f 1 irn_pa %.2f 1 idd_ma %.3f 1 in_margin_v %.0f 1000} {
                set text [format $format [expr {[dict get $evaluation $figure] * $scale}]]
                if {[dict exists $worse $figure] && [lindex [dict get $worse $figure] 1] == $iph} {
                    append text *
                }
                lappend cells $text
            }
            lappend lines [format "%-8s %-6s %9s %8s %10s %8s %10s %8s %7s %9s" $name \
                [format %.0f [expr {$iph * 1e6}]] {*}$cells]
        }
    }

    lappend lines ""
    lappend lines "## Stage equations"
    lappend lines [format "%-8s %-6s %7s %7s %8s %8s %8s %7s %7s %7s %8s %9s %9s %9s" corner iph_ua rin_ohm \
        cin_ff in_ghz v1_ghz x_ghz mirror fold rout zt0_dbohm zero_ghz out_ghz stage_pa2]
    foreach {name result} $results {
        if {[dict exists $result refused]} {
            continue
        }
        foreach {iph evaluation} [dict get $result levels] {
            set stage [dict get $evaluation stages]
            lappend lines [format "%-8s %-6.0f %7.1f %7.1f %8.2f %8.2f %8.2f %7.3f %7.3f %7.1f %8.2f %9.2f %9.2f %9s" \
                $name [expr {$iph * 1e6}] [dict get $stage rin_ohm] [dict get $stage cin_ff] \
                [dict get $stage input_pole_ghz] [dict get $stage v1_pole_ghz] [dict get $stage x_pole_ghz] \
                [dict get $stage mirror_gain] [dict get $stage fold_share] [dict get $stage rout_ohm] \
                [dict get $stage zt0_dbohm] [dict get $stage inductor_zero_ghz] [dict get $stage output_pole_ghz] \
                [format %.0f/%.0f/%.0f [dict get $stage noise_first_pa2] [dict get $stage noise_second_pa2] \
                    [dict get $stage noise_third_pa2]]]
        }
    }

    foreach {name result} $results {
        if {[dict exists $result refused]} {
            continue
        }
        foreach {iph evaluation} [dict get $result levels] {
            set op [dict get $evaluation op]
            lappend lines ""
            lappend lines "## Corner $name at [format %.0f [expr {$iph * 1e6}]] uA"
            lappend lines "levels (V): [join [lmap net {IN B V1 X OUT G8 G7 NB PREF} {
                format "%s %.3f" $net [dict get $op nodes $net]}] {, }]"
            lappend lines "currents (uA): [join [lmap {key value} [dict get $op currents] {
                format "%s %.1f" $key [expr {$value * 1e6}]}] {, }]"
            lappend lines [format "IN over the vdsat of M1: %.0f mV (%.3f V over %.3f V)" \
                [expr {[dict get $op in_margin] * 1e3}] [dict get $op nodes IN] [dict get $op devices M1 vdsat]]
            lappend lines [format "Q1 base-collector forward bias: %.0f mV" [expr {[dict get $op vbc] * 1e3}]]
            lappend lines [format "%-5s %9s %8s %8s %8s %8s %8s %8s %8s %9s" device id_ua gm_ms gmb_ms gds_us \
                cgs_ff cgd_ff cdb_ff csb_ff noise_pa2]
            set shares [dict get $evaluation shares]
            foreach {device model role nets} $vicsize::tia::devices {
                set values [dict get $evaluation network devices $device]
                set share [expr {[dict exists $shares $device] ? [format %.2f [dict get $shares $device]] : "-"}]
                if {[dict exists $values gds]} {
                    lappend lines [format "%-5s %9.1f %8.3f %8.3f %8.2f %8.2f %8.2f %8.2f %8.2f %9s" $device \
                        [expr {[dict get $values id] * 1e6}] [expr {[dict get $values gm] * 1e3}] \
                        [expr {[dict get $values gmb] * 1e3}] [expr {[dict get $values gds] * 1e6}] \
                        [expr {[dict get $values cgs] * 1e15}] [expr {[dict get $values cgd] * 1e15}] \
                        [expr {[dict get $values cdb] * 1e15}] [expr {[dict get $values csb] * 1e15}] $share]
                } elseif {[dict exists $values ic]} {
                    lappend lines [format "%-5s %9.1f %8.3f %8s %8.2f %8.2f %8.2f %8.2f %8s %9s  re %.1f rb %.1f beta %.0f" \
                        $device [expr {[dict get $values ic] * 1e6}] [expr {[dict get $values gm] * 1e3}] - \
                        [expr {[dict get $values go] * 1e6}] [expr {[dict get $values cpi] * 1e15}] \
                        [expr {[dict get $values cmu] * 1e15}] [expr {[dict get $values ccs] * 1e15}] - $share \
                        [dict get $values re] [dict get $values rb] [dict get $values beta]]
                } elseif {[dict exists $values r]} {
                    lappend lines [format "%-5s %9s %8s %8s %8s %8s %8s %8s %8s %9s  R %.4g Ohm" $device \
                        - - - - - - - - $share [dict get $values r]]
                } else {
                    lappend lines [format "%-5s %9s %8s %8s %8s %8s %8s %8s %8s %9s  C %.3f pF" $device \
                        - - - - - - - - $share [expr {[dict get $values c] * 1e12}]]
                }
            }
        }
    }
    return [join $lines \n]
}

package provide vicsize::engine 0.1
