# Engine accuracy against ngspice
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests reference.tcl]
package require vicsize::engine

set work [file join $root build tests accuracy]
set cases [file join $root tests cases]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "accuracy.test: $text"
    flush stdout
}

# Bounds of the engine's error, as fractions of the ngspice figure
set bounds {
    gm 0.10 emitter_resistance 0.10 current 0.10 gmb7 0.30 input_pole 0.30
    zt 0.30 bw 0.30 noise 0.20 share 0.30 extracted 0.30 zin 0.30 idd 0.10
}

# Peaking is compared in dB, since it is near zero at some points
set peaking_bound_db 0.5

proc is_finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Keep the signed error of each figure that the solve holds with a margin,
# so that the margins can be checked against what was measured
set measured_errors [dict create]
proc record {name error} {
    global measured_errors
    foreach {pattern key} {
        {^(extracted )?transimpedance} zt_dbohm
        {^(extracted )?f-3dB} bw_ghz
        {^(extracted )?averaged noise} irn_pa
        {^supply current} idd_ma
        {^peaking at} peaking_db
    } {
        if {[regexp $pattern $name]} {
            dict lappend measured_errors $key $error
            return
        }
    }
}

# Give the largest error on the side that flatters a design: a figure with
# a lower limit read high, or one with an upper limit read low. An error on
# the other side counts as zero.
proc flattering {errors sense} {
    if {[llength $errors] == 0} {
        error "no error was measured"
    }
    set worst 0.0
    foreach error $errors {
        if {![is_finite $error]} {
            error "the error '$error' is not a finite number"
        }
        set side [expr {$sense eq "min" ? $error : -$error}]
        set worst [expr {max($worst, $side)}]
    }
    return $worst
}

# Compare one engine figure with ngspice. Print the row, and return a miss
# text when the error is past the bound. A figure that is missing, not a
# finite number or a zero reference is refused.
proc compare {name engine reference bound {source ngspice}} {
    foreach {what value} [list engine $engine $source $reference] {
        if {![is_finite $value]} {
            error "$name: the $what figure '$value' is not a finite number"
        }
    }
    if {$reference == 0} {
        error "$name: the $source figure is zero, so no error can be taken"
    }
    set error [expr {($engine - $reference) / double($reference)}]
    record $name $error
    set verdict [expr {abs($error) <= $bound ? "ok" : "MISS"}]
    step [format "%s %s: engine %.5g, %s %.5g, error %+.1f %% (bound %.0f %%)" \
        $verdict $name $engine $source $reference [expr {100.0 * $error}] [expr {100.0 * $bound}]]
    if {$verdict eq "MISS"} {
        return [list [format "%s off by %+.1f %%" $name [expr {100.0 * $error}]]]
    }
    return {}
}

proc compare_db {name engine reference bound} {
    foreach {what value} [list engine $engine ngspice $reference] {
        if {![is_finite $value]} {
            error "$name: the $what figure '$value' is not a finite number"
        }
    }
    set difference [expr {$engine - $reference}]
    record $name $difference
    set verdict [expr {abs($difference) <= $bound ? "ok" : "MISS"}]
    step [format "%s %s: engine %.3f dB, ngspice %.3f dB, difference %+.3f dB (bound %.1f dB)" \
        $verdict $name $engine $reference $difference $bound]
    if {$verdict eq "MISS"} {
        return [list [format "%s off by %+.3f dB" $name $difference]]
    }
    return {}
}

# Read a figure of one level of a result, or fail naming it
proc figure {result what level name} {
    if {![dict exists $result $level $name]} {
        error "the $what result has no $name at $level"
    }
    return [dict get $result $level $name]
}

step "checking the comparison itself"

foreach {case value ngspice bound expected} {
    1 1.101 1.0 0.10 1
    2 1.099 1.0 0.10 0
    3 0.899 1.0 0.10 1
    4 0.901 1.0 0.10 0
    5 1.201 1.0 0.20 1
    6 0.801 1.0 0.20 0
    7 1.301 1.0 0.30 1
    8 0.699 1.0 0.30 1
    9 1.299 1.0 0.30 0
} {
    test compare-1.$case "an error of [expr {round(1000 * ($value - $ngspice)) / 10.0}] % against a bound of [expr {round(100 * $bound)}] %" -body {
        llength [compare case-$case $value $ngspice $bound]
    } -result $expected
}

test compare-1.10 {a difference of 0.51 dB misses a 0.5 dB bound in both senses} -body {
    list [llength [compare_db peaking 1.01 0.5 0.5]] [llength [compare_db peaking 0.5 1.01 0.5]] \
        [llength [compare_db peaking 0.99 0.5 0.5]]
} -result {1 1 0}

test compare-1.11 {a garbled engine figure is refused} -body {
    compare garbled 1.0x 1.0 0.1
} -returnCodes error -result {garbled: the engine figure '1.0x' is not a finite number}

test compare-1.12 {a NaN ngspice figure is refused} -body {
    compare nan 1.0 NaN 0.1
} -returnCodes error -result {nan: the ngspice figure 'NaN' is not a finite number}

test compare-1.13 {a zero ngspice figure is refused} -body {
    compare zero 1.0 0.0 0.1
} -returnCodes error -result {zero: the ngspice figure is zero, so no error can be taken}

test compare-1.14 {a figure missing from a result is refused with its name} -body {
    figure {0 {zt_dbohm 53}} ngspice 0 bw_ghz
} -returnCodes error -result {the ngspice result has no bw_ghz at 0}

test flattering-1.1 {a lower-limit figure: the largest error read high, in both orders} -body {
    list [flattering {-0.05 0.02 0.01} min] [flattering {0.01 0.02 -0.05} min]
} -result {0.02 0.02}

test flattering-1.2 {an upper-limit figure: the largest error read low, in both orders} -body {
    list [flattering {-0.05 0.02 -0.03} max] [flattering {-0.03 0.02 -0.05} max]
} -result {0.05 0.05}

test flattering-1.3 {errors only on the safe side count as zero} -body {
    list [flattering {-0.01 -0.04} min] [flattering {0.01 0.04} max]
} -result {0.0 0.0}

test flattering-1.4 {no measured error, or a garbled one, is refused} -body {
    list [catch {flattering {} min}] [catch {flattering {0.01 nan} min}]
} -result {1 1}

# Run ngspice and the engine at the three points
set points {low nominal high}
set levels {0 100u}
set currents {0 0 100u 100e-6}
foreach point $points {
    set sizing [file join $cases accuracy_$point.sizing.tcl]
    step "running ngspice on the $point sizing at tt"
    set spice($point) [reference::measure $sizing tt [file join $work $point]]
    step "evaluating the $point sizing in the engine at tt, without wiring"
    set setup($point) [vicsize::engine::setup $sizing "" signoff/rx.toml]
    set conditions [vicsize::engine::conditions [lindex [dict get $setup($point) corners] 0]]
    if {[dict get $conditions name] ne "tt"} {
        error "the first corner of signoff/rx.toml is [dict get $conditions name], not tt"
    }
    set predicted($point) [dict create]
    foreach {level iph} $currents {
        set evaluation [vicsize::engine::evaluate $setup($point) $conditions $iph]
        dict set evaluation stages [vicsize::engine::stages $setup($point) $conditions $evaluation]
        dict set predicted($point) $level $evaluation
    }
}

# Compare every figure at each point, both levels together
set signal_devices {Q1 M1 M3 M4D M4 M5 M7 M8}
set number 0
foreach point $points {
    incr number
    set e $predicted($point)
    set s [dict get $spice($point) levels]

    # The npn's gm is the intrinsic one on both sides, so the table's
    # terminal gm with re and rb in series is compared through Q1's
    # emitter resistance instead
    test accuracy-1.$number "gm of every signal device within 10 % ($point)" -body {
        set misses {}
        foreach level $levels {
            foreach device $signal_devices {
                set key [expr {$device eq "Q1" ? "gm_intrinsic" : "gm"}]
                lappend misses {*}[compare "gm of $device at $point $level" \
                    [dict get $e $level network devices $device $key] \
                    [dict get $s $level devices $device gm] [dict get $bounds gm]]
            }
        }
        set misses
    } -result {}

    test accuracy-2.$number "Q1's emitter input resistance within 10 % ($point)" -body {
        set misses {}
        foreach level $levels {
            foreach name {q1_re_10meg q1_re_3g5} {
                lappend misses {*}[compare "$name of Q1 at $point $level" [figure $e engine $level $name] \
                    [figure $s ngspice $level $name] [dict get $bounds emitter_resistance]]
            }
        }
        set misses
    } -result {}

    test accuracy-3.$number "Ic1, I4 and I7 within 10 % ($point)" -body {
        set misses {}
        foreach level $levels {
            foreach {name device key} {Ic1 Q1 ic I4 M4 id I7 M7 id} {
                lappend misses {*}[compare "$name at $point $level" \
                    [dict get $e $level network devices $device $key] \
                    [dict get $s $level devices $device $key] [dict get $bounds current]]
            }
        }
        set misses
    } -result {}

    test accuracy-4.$number "gmb of M7 on its own within 30 % ($point)" -body {
        set misses {}
        foreach level $levels {
            lappend misses {*}[compare "gmb of M7 at $point $level" [dict get $e $level network devices M7 gmb] \
                [dict get $s $level devices M7 gmb] [dict get $bounds gmb7]]
        }
        set misses
    } -result {}

    test accuracy-5.$number "pole of v(IN)/Iph within 30 % ($point)" -body {
        set misses {}
        foreach level $levels {
            lappend misses {*}[compare "input pole at $point $level" [figure $e engine $level input_pole_ghz] \
                [figure $s ngspice $level input_pole_ghz] [dict get $bounds input_pole]]
        }
        set misses
    } -result {}

    test accuracy-6.$number "transimpedance and f-3dB within 30 % ($point)" -body {
        set misses {}
        foreach level $levels {
            lappend misses {*}[compare "transimpedance (Ohm) at $point $level" \
                [expr {pow(10, [figure $e engine $level zt_dbohm] / 20.0)}] \
                [expr {pow(10, [figure $s ngspice $level zt_dbohm] / 20.0)}] [dict get $bounds zt]]
            lappend misses {*}[compare "f-3dB at $point $level" [figure $e engine $level bw_ghz] \
                [figure $s ngspice $level bw_ghz] [dict get $bounds bw]]
        }
        set misses
    } -result {}

    test accuracy-7.$number "noise averaged to f-3dB within 20 % ($point)" -body {
        set misses {}
        foreach level $levels {
            lappend misses {*}[compare "averaged noise at $point $level" [figure $e engine $level irn_pa] \
                [figure $s ngspice $level irn_pa] [dict get $bounds noise]]
        }
        set misses
    } -result {}

    # Rank the shares by ngspice's own per-device contributions
    test accuracy-8.$number "the three largest device shares within 30 % ($point)" -body {
        set misses {}
        foreach level $levels {
            set ranked [lsort -stride 2 -index 1 -real -decreasing [dict get $s $level shares]]
            foreach {device share} [lrange $ranked 0 5] {
                if {![dict exists $e $level shares $device]} {
                    lappend misses "the engine has no noise share of $device"
                    continue
                }
                lappend misses {*}[compare "noise share of $device at $point $level" \
                    [dict get $e $level shares $device] $share [dict get $bounds share]]
            }
        }
        set misses
    } -result {}

    test accuracy-9.$number "zin at f-3dB, peaking and supply current ($point)" -body {
        set misses {}
        foreach level $levels {
            lappend misses {*}[compare "zin at f-3dB at $point $level" [figure $e engine $level zin_ohm] \
                [figure $s ngspice $level zin_ohm] [dict get $bounds zin]]
            lappend misses {*}[compare_db "peaking at $point $level" [figure $e engine $level peaking_db] \
                [figure $s ngspice $level peaking_db] $peaking_bound_db]
            lappend misses {*}[compare "supply current at $point $level" [figure $e engine $level idd_ma] \
                [figure $s ngspice $level idd_ma] [dict get $bounds idd]]
        }
        set misses
    } -result {}
}

# The engine with the wiring table against the ac bench on the netlist that
# signoff extract wrote, both at tt and at the worse of the two levels
test accuracy-10.1 {transimpedance and f-3dB of the extracted netlist within 30 %} -body {
    step "running the ac bench on build/extracted/tia.spice at tt"
    set bench [reference::ac_bench [file join $root build extracted tia.spice] tt [file join $work extracted]]
    step "evaluating design/tia.sizing.tcl with design/tia.wiring.tcl at tt"
    set wired [vicsize::engine::setup design/tia.sizing.tcl design/tia.wiring.tcl signoff/rx.toml]
    set result [lindex [vicsize::engine::predict $wired tt] 1]
    set worse [dict get $result worse]
    set misses {}
    lappend misses {*}[compare "extracted transimpedance (Ohm) at tt" \
        [expr {pow(10, [lindex [dict get $worse zt_dbohm] 0] / 20.0)}] \
        [expr {pow(10, [dict get $bench zt_dbohm] / 20.0)}] [dict get $bounds extracted]]
    lappend misses {*}[compare "extracted f-3dB at tt" [lindex [dict get $worse bw_ghz] 0] \
        [dict get $bench bw_ghz] [dict get $bounds extracted]]
    set misses
} -result {}

# The same at ss_hot, where the bandwidth and noise rows bind, and the noise
# bench at tt and ss_hot, which counts wire resistance and the channel noise
# of the MOS capacitors that the engine leaves out
test accuracy-10.2 {extracted transimpedance, f-3dB and noise at tt and ss_hot} -body {
    set wired [vicsize::engine::setup design/tia.sizing.tcl design/tia.wiring.tcl signoff/rx.toml]
    set netlist [file join $root build extracted tia.spice]
    set misses {}
    foreach corner {ss_hot tt} {
        set result [lindex [vicsize::engine::predict $wired $corner] 1]
        set worse [dict get $result worse]
        if {$corner eq "ss_hot"} {
            step "running the ac bench on build/extracted/tia.spice at ss_hot"
            set bench [reference::ac_bench $netlist ss_hot [file join $work extracted_ac_ss_hot]]
            lappend misses {*}[compare "extracted transimpedance (Ohm) at ss_hot" \
                [expr {pow(10, [lindex [dict get $worse zt_dbohm] 0] / 20.0)}] \
                [expr {pow(10, [dict get $bench zt_dbohm] / 20.0)}] [dict get $bounds extracted]]
            lappend misses {*}[compare "extracted f-3dB at ss_hot" [lindex [dict get $worse bw_ghz] 0] \
                [dict get $bench bw_ghz] [dict get $bounds extracted]]
        }
        step "running the noise bench on build/extracted/tia.spice at $corner"
        set noise [reference::noise_bench $netlist $corner [file join $work extracted_noise_$corner]]
        lappend misses {*}[compare "extracted averaged noise at $corner" [lindex [dict get $worse irn_pa] 0] \
            [dict get $noise irn_pa] [dict get $bounds noise]]
    }
    set misses
} -result {}

# The solve holds each row with the engine's error as margin; every margin
# must cover the error measured above on the side that flatters a design
package require vicsize::size
foreach {key sense margin} [list zt_dbohm min [dict get $vicsize::size::errors zt_dbohm] \
        bw_ghz min [dict get $vicsize::size::errors bw_ghz] \
        irn_pa max [dict get $vicsize::size::errors irn_pa] \
        idd_ma max [dict get $vicsize::size::errors idd_ma] \
        peaking_db max $vicsize::size::peaking_error] {
    test margin-1.[incr margin_case] "the solve's margin on $key covers the measured error" -body {
        if {![dict exists $measured_errors $key]} {
            error "no error of $key was measured"
        }
        set worst [flattering [dict get $measured_errors $key] $sense]
        set unit [expr {$key eq "peaking_db" ? "dB" : "as a fraction"}]
        step [format "margin of %s: %.4g %s against a measured flattering error of %.4g over %d comparisons" \
            $key $margin $unit $worst [llength [dict get $measured_errors $key]]]
        expr {$worst <= $margin}
    } -result 1
}

# One point worked out here: the nominal sizing at tt and 0 uA, from the table
# values that the engine used (its device report, in mS, uS, fF and Ohm).
#
# Transimpedance, equation 4 rewritten for the circuit:
#   g_V1  = gm4D + gds4D + gds3 + go1 = 0.71671 + 0.037875 + 0.12851 + 0.0015912 = 0.88469 mS
#   mirror = gm4 / g_V1 = 1.8697 / 0.88469 = 2.1134
#   alpha = beta / (beta + 1) = 792.09 / 793.09 = 0.99874
#   g_X   = gds4 + gds5 = 0.085198 + 0.64014 = 0.72534 mS
#   g_S7  = gm7 + gmb7 + gds7 = 3.3374 + 0.4783 + 0.77537 = 4.5911 mS
#   fold  = g_S7 / (g_S7 + g_X) = 4.5911 / 5.3164 = 0.86357
#   r_up  = (1 + (gm7 + gmb7) / g_X) / gds7 = (1 + 3.8157 / 0.72534) / 0.77537 mS = 8074.4 Ohm
#   Rout  = 1 / (gm8 + gds8 + 1 / r_up) = 1 / (3.3935 + 0.17476 + 0.12385) mS = 270.85 Ohm
#   Zt    = alpha mirror fold Rout = 0.99874 x 2.1134 x 0.86357 x 270.85 = 493.7 Ohm
#
# V1 pole:
#   C_V1 = cgs4D + cdb4D + cgs4 + cgd3 + cdb3 + cmu + ccs + cgd4 (1 + gm4 / (g_S7 + g_X))
#        = 1.7471 + 0.37093 + 4.3309 + 10.915 + 4.0732 + 4.1276 + 2.2504 + 2.2669 x 1.35168
#        = 30.879 fF
#   f_V1 = g_V1 / (2 pi C_V1) = 0.88469 mS / (2 pi 30.879 fF) = 4.5598 GHz
#
# Q1's emitter input resistance at 10 MHz, with the base network RB (4202.5
# Ohm) beside CB (1.2543 pF, 12689 Ohm at 10 MHz) and MBB (4.94 uS):
#   Z_B   = 1 / (2.3796e-4 + 4.94e-6 + j 7.881e-5) S = 3724.8 - j 1208.5 Ohm
#   1/gm_i = 1/gm - re - rb/(beta + 1) = 83.815 - 14.238 - 0.0595 = 69.518 Ohm
#   Rin   = re + 1/gm_i + (rb + Re Z_B) / (beta + 1) = 14.238 + 69.518 + 3772.0 / 793.09 = 88.51 Ohm
#
# Fold node, active inductor and output of the stage table:
#   C_X    = cdb4 + cgd4 + cdb5 + cgd5 + cgs7 + csb7
#          = 0.89242 + 2.2669 + 6.5642 + 20.461 + 26.414 + 9.5949 = 66.193 fF
#   f_X    = (g_S7 + g_X) / (2 pi C_X) = 5.3164 mS / (2 pi 66.193 fF) = 12.783 GHz
#   f_zero = 1 / (2 pi R8 (Cgs8 + C8)) = 1 / (2 pi 994.90 Ohm x (8.6434 + 35.450) fF) = 3.628 GHz
#   C_OUT  = cgd7 + cdb7 + cgd8 + cdb8 + 50 fF load = 15.105 + 5.5816 + 4.6189 + 1.8231 + 50 = 77.129 fF
#   f_OUT  = 1 / (2 pi Rout C_OUT) = 1 / (2 pi 270.85 Ohm 77.129 fF) = 7.618 GHz
set hand {zt_ohm 493.7 v1_pole_ghz 4.5598 q1_re_10meg 88.51 x_pole_ghz 12.783 inductor_zero_ghz 3.628
    output_pole_ghz 7.618}
set hand_values {
    M4D gm 0.71671e-3 M4D gds 0.037875e-3 M3 gds 0.12851e-3 Q1 go 1.5912e-6 M4 gm 1.8697e-3
    Q1 beta 792.09 M4 gds 0.085198e-3 M5 gds 0.64014e-3 M7 gm 3.3374e-3 M7 gmb 0.4783e-3
    M7 gds 0.77537e-3 M8 gm 3.3935e-3 M8 gds 0.17476e-3 M4D cgs 1.7471e-15 M4D cdb 0.37093e-15
    M4 cgs 4.3309e-15 M3 cgd 10.915e-15 M3 cdb 4.0732e-15 Q1 cmu 4.1276e-15 Q1 ccs 2.2504e-15
    M4 cgd 2.2669e-15 Q1 gm 11.931e-3 Q1 re 14.238 Q1 rb 47.172 RB r 4202.5 CB c 1.2543e-12
    MBB gds 4.9366e-6 M5 cdb 6.5642e-15 M5 cgd 20.461e-15 M7 cgs 26.414e-15 M7 csb 9.5949e-15
    M4 cdb 0.89242e-15 R8 r 994.90 M8 cgs 8.6434e-15 C8 c 35.450e-15 M7 cgd 15.105e-15 M7 cdb 5.5816e-15
    M8 cgd 4.6189e-15 M8 cdb 1.8231e-15
}

test hand-1.1 {the hand calculation uses the table values that the engine used, within 0.5 %} -body {
    set misses {}
    set devices [dict get $predicted(nominal) 0 network devices]
    foreach {device key value} $hand_values {
        set used [dict get $devices $device $key]
        if {abs($used - $value) > 0.005 * abs($value)} {
            lappend misses "$device $key is $used in the engine, $value in the hand calculation"
        }
    }
    set misses
} -result {}

test hand-1.2 {transimpedance, V1 pole and Q1's input resistance within 5 % of the hand calculation} -body {
    set evaluation [dict get $predicted(nominal) 0]
    set misses {}
    lappend misses {*}[compare "hand transimpedance (Ohm)" [expr {pow(10, [dict get $evaluation zt_dbohm] / 20.0)}] \
        [dict get $hand zt_ohm] 0.05 hand]
    lappend misses {*}[compare "hand V1 pole" [dict get $evaluation stages v1_pole_ghz] [dict get $hand v1_pole_ghz] 0.05 hand]
    lappend misses {*}[compare "hand Q1 input resistance" [dict get $evaluation q1_re_10meg] \
        [dict get $hand q1_re_10meg] 0.05 hand]
    set misses
} -result {}

test hand-1.3 {the fold node pole, inductor zero and output pole of the stage table within 5 % of the hand calculation} -body {
    set stages [dict get $predicted(nominal) 0 stages]
    set misses {}
    foreach name {x_pole_ghz inductor_zero_ghz output_pole_ghz} {
        lappend misses {*}[compare "hand $name" [dict get $stages $name] [dict get $hand $name] 0.05 hand]
    }
    set misses
} -result {}

# The stage table's closed forms against the assembled response and
# ngspice, at the nominal point and both levels
test stage-1.1 {the stage table's transimpedance, input resistance and input pole against the assembled response and ngspice} -body {
    set misses {}
    foreach level $levels {
        set evaluation [dict get $predicted(nominal) $level]
        set stages [dict get $evaluation stages]
        lappend misses {*}[compare "stage transimpedance (Ohm) at $level" \
            [expr {pow(10, [dict get $stages zt0_dbohm] / 20.0)}] \
            [expr {pow(10, [dict get $evaluation zt_dbohm] / 20.0)}] 0.10 assembled]
        lappend misses {*}[compare "stage input resistance at $level" [dict get $stages rin_ohm] \
            [dict get $evaluation q1_re_10meg] 0.10 assembled]
        lappend misses {*}[compare "stage input pole against ngspice at $level" [dict get $stages input_pole_ghz] \
            [dict get $spice(nominal) levels $level input_pole_ghz] [dict get $bounds input_pole]]
    }
    set misses
} -result {}

# The stage table's noise sums the white noise of M1, M3, M4D, M4, M5, M8
# and R8 at low frequency. The assembled density from 200 to 300 MHz,
# above the flicker corners and below the poles, holds those and Q1 too.
test stage-1.2 {the stage table's noise sum within 20 % of the assembled density at 200 to 300 MHz} -body {
    set misses {}
    foreach level $levels {
        set evaluation [dict get $predicted(nominal) $level]
        set stages [dict get $evaluation stages]
        set network [dict get $evaluation network]
        set total 0.0
        dict for {device share} [vicsize::engine::noise_shares $network [vicsize::engine::matrices $network] 200e6 300e6] {
            set total [expr {$total + $share}]
        }
        lappend misses {*}[compare "stage noise sum at $level" [expr {[dict get $stages noise_first_pa2] \
            + [dict get $stages noise_second_pa2] + [dict get $stages noise_third_pa2]}] $total 0.20 assembled]
    }
    set misses
} -result {}

# The planted engine faults, worked from the nominal point at 0 uA:
#
# engine_no_body_effect sets every gmb to zero. gmb of M7 is 0.4783 mS in
# the engine against about 0.48 mS in ngspice, so its error goes from
# about 0 % to -100 %, more than three times the 30 % bound. The end
# figures hardly move: gm + gmb of M7 falls by 0.4783 / 3.8157 = 12.5 %,
# and f-3dB moves by about 2 %.
#
# engine_double_cap counts every capacitance at IN twice: the 160 fF
# photodiode, M1's Cgd of 24.9 fF and Cdb of 8.0 fF, 192.9 fF in all. The
# input sees about Rin || ro1 = 88.4 || 4322 = 86.6 Ohm, so the pole of
# v(IN)/Iph is near 1 / (2 pi 86.6 Ohm 192.9 fF) = 9.5 GHz and falls to
# half of that, 4.8 GHz. With the engine's own error of about +3 % the
# patched error is about -49 %, past the 30 % bound by 19 points (1.6
# times the bound, not twice). f-3dB falls by only about 19 %, inside its
# 30 % bound, which is why the pole is compared on its own.

cleanupTests
