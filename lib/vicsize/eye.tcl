# TIA eye prediction
package require vicsize::engine
package require vicsize::corners

namespace eval vicsize::eye {
    variable levels {0 100e-6}
    variable bit_time 200e-12
    variable steps_per_bit 32
    variable seed 127

    # Linear edges, timed from 10 % to 90 %
    variable edge_time 30e-12

    # Phases are scanned over this many bits from the start of each bit,
    # because the TIA's delay can carry the best phase past the bit's end
    variable span 2

    # Noise closure on each side of the eye, in rms output noise
    variable sigmas 2.9

    # The response counts as settled when it stays within this fraction of
    # its DC value for two whole bits, and must settle within the limit
    variable settle_tolerance 1e-4
    variable memory_limit 64

    # Largest peaking, in dB at the worse level, at which tests/eye.test
    # compared the eye with a PRBS7 transient in ngspice. It is the engine's
    # 7.809 dB of tests/cases/eye_peaking.sizing.tcl at ff_cold, rounded
    # down to 0.01 dB, and a sizing past it is refused as one that leaves a
    # table.
    variable peaking_limit 7.80
}

# Give one period of PRBS7 (x^7 + x^6 + 1) from a nonzero seven-bit seed
proc vicsize::eye::prbs7 {{seed ""}} {
    if {$seed eq ""} {
        set seed $vicsize::eye::seed
    }
    if {![string is integer -strict $seed] || $seed < 1 || $seed > 127} {
        error "the PRBS7 seed '$seed' is not a nonzero seven-bit number"
    }
    set state $seed
    set bits {}
    for {set i 0} {$i < 127} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 127}]
        lappend bits $bit
    }
    return $bits
}

# Give the time step and the full 0 to 100 % edge in steps
proc vicsize::eye::timing {} {
    variable bit_time
    variable steps_per_bit
    variable edge_time
    set step [expr {$bit_time / $steps_per_bit}]
    set ramp [expr {$edge_time / 0.8 / $step}]
    if {$ramp < 1 || abs($ramp - round($ramp)) > 1e-6} {
        error "an edge of $edge_time s from 10 % to 90 % is not a whole number of $step s steps"
    }
    return [list $step [expr {int(round($ramp))}]]
}

# Factor a square matrix, given as rows, with partial pivoting
proc vicsize::eye::factor {rows} {
    set size [llength $rows]
    set swaps {}
    for {set k 0} {$k < $size} {incr k} {

        # Pick the largest pivot of the column
        set pivot $k
        set best 0.0
        for {set r $k} {$r < $size} {incr r} {
            set magnitude [expr {abs([lindex $rows $r $k])}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $r
            }
        }
        if {$best == 0.0} {
            error "the matrix is singular at column $k"
        }
        lappend swaps $pivot
        if {$pivot != $k} {
            set swap [lindex $rows $k]
            lset rows $k [lindex $rows $pivot]
            lset rows $pivot $swap
        }

        # Eliminate below the pivot, keeping the factors in place
        set top [lindex $rows $k]
        set diagonal [lindex $top $k]
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set row [lindex $rows $r]
            set factor [expr {[lindex $row $k] / $diagonal}]
            if {$factor == 0.0} {
                continue
            }
            lset row $k $factor
            for {set c [expr {$k + 1}]} {$c < $size} {incr c} {
                lset row $c [expr {[lindex $row $c] - $factor * [lindex $top $c]}]
            }
            lset rows $r $row
        }
    }
    return [list $rows $swaps]
}

# Solve with a factored matrix
proc vicsize::eye::substitute {factored right} {
    lassign $factored rows swaps
    set size [llength $rows]
    set k 0
    foreach pivot $swaps {
        if {$pivot != $k} {
            set swap [lindex $right $k]
            lset right $k [lindex $right $pivot]
            lset right $pivot $swap
        }
        incr k
    }
    for {set r 1} {$r < $size} {incr r} {
        set sum [lindex $right $r]
        set row [lindex $rows $r]
        for {set c 0} {$c < $r} {incr c} {
            set sum [expr {$sum - [lindex $row $c] * [lindex $right $c]}]
        }
        lset right $r $sum
    }
    for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $right $r]
        set row [lindex $rows $r]
        for {set c [expr {$r + 1}]} {$c < $size} {incr c} {
            set sum [expr {$sum - [lindex $row $c] * [lindex $right $c]}]
        }
        lset right $r [expr {$sum / [lindex $row $r]}]
    }
    return $right
}

# Run the trapezoidal recursion (2C/h + G) x(n+1) = (2C/h - G) x(n) from
# x(0) = 2 (2C/h + G)^-1 b, with b = 1 A into IN, and read OUT. The
# sequence gives both figures of the network. Its sum of squares over 2h
# is the integral of |Zt(f)|^2 from 0 to infinity, exactly for any step,
# since the kick is the bilinear map of an impulse. The response to the
# trapezoidal input u(n) + u(n-1) is its convolution with the input, so
# the ramp response is formed from its running sum.
proc vicsize::eye::response {network} {
    variable steps_per_bit
    variable settle_tolerance
    variable memory_limit
    lassign [timing] step ramp
    foreach net {IN OUT} {
        if {![dict exists $network index $net]} {
            error "the small-signal network has no net $net"
        }
    }
    set in [dict get $network index IN]
    set out [dict get $network index OUT]
    lassign [vicsize::engine::matrices $network] size conductance capacitance

    # Split the matrices into rows
    set scale [expr {2.0 / $step}]
    set g_rows {}
    set a_rows {}
    set b_rows {}
    for {set r 0} {$r < $size} {incr r} {
        set g_row {}
        set a_row {}
        set b_row {}
        foreach g [lrange $conductance [expr {$r * $size}] [expr {($r + 1) * $size - 1}]] \
                c [lrange $capacitance [expr {$r * $size}] [expr {($r + 1) * $size - 1}]] {
            lappend g_row $g
            lappend a_row [expr {$g + $scale * $c}]
            lappend b_row [expr {$scale * $c - $g}]
        }
        lappend g_rows $g_row
        lappend a_rows $a_row
        lappend b_rows $b_row
    }
    set right [lrepeat $size 0.0]
    lset right $in 1.0

    # Take the DC transimpedance
    if {[catch {factor $g_rows} g_factored]} {
        error "the small-signal network has no DC solution: $g_factored"
    }
    set dc [lindex [substitute $g_factored $right] $out]
    if {$dc == 0.0} {
        error "the DC transimpedance from IN to OUT is zero"
    }

    # Form the propagator column by column, then as rows
    set a_factored [factor $a_rows]
    set columns {}
    for {set c 0} {$c < $size} {incr c} {
        lappend columns [substitute $a_factored [lmap row $b_rows {lindex $row $c}]]
    }
    set propagator {}
    for {set r 0} {$r < $size} {incr r} {
        lappend propagator [lmap column $columns {lindex $column $r}]
    }
    set state [lmap value [substitute $a_factored $right] {expr {2.0 * $value}}]

    # Run until the ramp response stays flat for two bits
    set limit [expr {$memory_limit * $steps_per_bit}]
    set window [expr {2 * $steps_per_bit}]
    set energy 0.0
    set running 0.0
    set previous_step 0.0
    set steps {}
    set response {}
    set settled 0
    for {set n 0} {$n < $limit} {incr n} {
        set kick [lindex $state $out]
        set energy [expr {$energy + $kick * $kick}]
        set running [expr {$running + $kick}]
        lappend steps [expr {0.5 * ($running + ($running - $kick))}]

        # The ramp reaches 1 at step ramp, as the mean of delayed steps
        set sum 0.0
        foreach value [lrange $steps [expr {$n - $ramp}] [expr {$n - 1}]] {
            set sum [expr {$sum + $value}]
        }
        lappend response [expr {$sum / $ramp / $dc}]

        if {($n + 1) % $steps_per_bit == 0 && $n + 1 >= $ramp + 2 * $window} {
            set recent [lrange $response end-[expr {$window - 1}] end]
            set spread [expr {[tcl::mathfunc::max {*}$recent] - [tcl::mathfunc::min {*}$recent]}]
            if {$spread < $settle_tolerance} {
                set settled 1
                break
            }
        }

        set next {}
        foreach row $propagator {
            set sum 0.0
            foreach a $row x $state {
                set sum [expr {$sum + $a * $x}]
            }
            lappend next $sum
        }
        set state $next
    }
    if {!$settled} {
        error "refused: the response at OUT does not settle within $memory_limit bits"
    }
    return [dict create dc $dc ramp $response energy [expr {$energy / (2.0 * $step)}] \
        bits [expr {[llength $response] / $steps_per_bit}]]
}

# Open the eye of a ramp response, normalised to its DC value, over a
# periodic pattern: for each phase, in steps from the start of the bit,
# the lowest '1' sample minus the highest '0' sample. The response past
# its end is taken as its last value. What is left to the DC value lies in
# modes far slower than the pattern, which see its mean and move every
# sample alike, so it is left out.
proc vicsize::eye::openings {ramp pattern} {
    variable steps_per_bit
    variable span
    set count [llength $pattern]
    set length [llength $ramp]
    set last [lindex $ramp end]
    set memory [expr {($length + $steps_per_bit - 1) / $steps_per_bit}]
    if {$memory + $span > $count} {
        error "a response of $length steps is longer than the pattern period"
    }

    # List the edges that reach each bit, by bits back and sign
    set histories {}
    for {set k 0} {$k < $count} {incr k} {
        set history {}
        for {set back [expr {1 - $span}]} {$back < $memory} {incr back} {
            set bit [expr {($k - $back) % $count}]
            set change [expr {[lindex $pattern $bit] - [lindex $pattern [expr {($bit - 1) % $count}]]}]
            if {$change != 0} {
                lappend history [expr {$back + $span - 1}] $change
            }
        }
        lappend histories $history
    }

    set openings {}
    for {set phase 0} {$phase < $span * $steps_per_bit} {incr phase} {

        # Take what each edge still lacks of its settled value
        set latest [expr {$phase / $steps_per_bit}]
        set remainders {}
        for {set back [expr {1 - $span}]} {$back < $memory} {incr back} {
            set time [expr {$phase + $back * $steps_per_bit}]
            lappend remainders [expr {$time < 0 || $time >= $length ? 0.0 : [lindex $ramp $time] - $last}]
        }

        # Sample every bit: the settled level of its latest edge, then the remainders
        set lowest_one Inf
        set highest_zero -Inf
        set k 0
        foreach history $histories bit $pattern {
            set sample [expr {[lindex $pattern [expr {($k + $latest) % $count}]] * $last}]
            foreach {back change} $history {
                set sample [expr {$sample + $change * [lindex $remainders $back]}]
            }
            if {$bit} {
                if {$sample < $lowest_one} {
                    set lowest_one $sample
                }
            } elseif {$sample > $highest_zero} {
                set highest_zero $sample
            }
            incr k
        }
        lappend openings [expr {$lowest_one - $highest_zero}]
    }
    return $openings
}

# Pick the widest opening; the earliest phase wins a tie
proc vicsize::eye::best {openings} {
    if {[llength $openings] == 0} {
        error "no phase to pick from"
    }
    set best 0
    set index 0
    foreach opening $openings {
        if {$opening > [lindex $openings $best]} {
            set best $index
        }
        incr index
    }
    return [list $best [lindex $openings $best]]
}

# Check a figure of an evaluation and give its value
proc vicsize::eye::number {evaluation level what keys} {
    if {![dict exists $evaluation {*}$keys]} {
        error "the evaluation at [format %g [expr {$level * 1e6}]] uA has no $what"
    }
    set value [dict get $evaluation {*}$keys]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "the evaluation at [format %g [expr {$level * 1e6}]] uA gives $what as '$value', not a finite number"
    }
    return $value
}

# Find the evaluations of the two photocurrent levels, in level order
proc vicsize::eye::sort_levels {per_level} {
    variable levels
    if {[llength $per_level] % 2} {
        error "the evaluations are not pairs of a level and an evaluation"
    }
    set found {}
    foreach level $levels {
        set match {}
        foreach {iph evaluation} $per_level {
            if {![string is double -strict $iph]} {
                error "the evaluation level '$iph' is not a number"
            }
            if {abs($iph - $level) <= 1e-12} {
                lappend match $evaluation
            }
        }
        if {[llength $match] != 1} {
            error "[llength $match] evaluations are given at [format %g [expr {$level * 1e6}]] uA, not one"
        }
        lappend found $level [lindex $match 0]
    }
    if {[llength $per_level] != 2 * [llength $levels]} {
        error "evaluations at levels other than [join [lmap level $levels {format "%g uA" [expr {$level * 1e6}]}] { and }] are given"
    }
    return $found
}

# Predict the eye of one corner. The caller can pass the evaluations at
# 0 and 100 uA that it already holds, as level and evaluation pairs.
proc vicsize::eye::predict {setup conditions {per_level {}} {allowance 0.0}} {
    variable levels
    if {[llength $per_level] == 0} {
        foreach level $levels {
            lappend per_level $level [vicsize::engine::evaluate $setup $conditions $level]
        }
    }
    return [figures $per_level $allowance]
}

# Give the eye figures of the evaluations at the two levels. Each level's
# small-signal dynamics are mapped onto the two DC output levels, and the
# narrower of the two eyes is kept. The PRBS7 transients in ngspice at tt
# and ff_cold open 0.6 % to 3.4 % wider than that, so no blend of the two
# levels is needed. The ISI figure is the swing less the noiseless eye, so
# it also holds the share of the DC transimpedance that the slow bias
# filters carry (about 1.7 % of the swing at tt). An allowance in dB is
# added to the predicted peaking before it is held to the compared range,
# as the solve adds the engine's own peaking error.
proc vicsize::eye::figures {per_level {allowance 0.0}} {
    variable steps_per_bit
    variable sigmas
    variable peaking_limit
    set pattern [prbs7]

    # Check the evaluations
    set outputs {}
    set densities {}
    set peakings {}
    foreach {level evaluation} [sort_levels $per_level] {
        lappend outputs [number $evaluation $level "DC level of OUT" {op nodes OUT}]
        set density [number $evaluation $level "irn_pa" irn_pa]
        if {$density < 0} {
            error "the evaluation at [format %g [expr {$level * 1e6}]] uA gives a negative irn_pa"
        }
        lappend densities $density
        lappend peakings $level [number $evaluation $level "peaking_db" peaking_db]
        if {![dict exists $evaluation network]} {
            error "the evaluation at [format %g [expr {$level * 1e6}]] uA has no small-signal network"
        }
    }

    # Refuse peaking past the compared range
    lassign $peakings worst_level worst_peaking
    foreach {level peaking} [lrange $peakings 2 end] {
        if {$peaking > $worst_peaking} {
            set worst_level $level
            set worst_peaking $peaking
        }
    }
    if {$worst_peaking + $allowance > $peaking_limit} {
        error [format "refused: the predicted peaking of %.3f dB at %g uA%s is past %.2f dB, the largest at which the eye prediction was compared with ngspice" \
            $worst_peaking [expr {$worst_level * 1e6}] \
            [expr {$allowance > 0 ? [format ", with %.2f dB of the engine's error added," $allowance] : ""}] $peaking_limit]
    }

    lassign $outputs dark lit
    set swing [expr {abs($lit - $dark)}]

    # Open the eye of each level's dynamics
    set eyes {}
    foreach {level evaluation} [sort_levels $per_level] {
        set response [response [dict get $evaluation network]]
        set dc [dict get $response dc]
        if {$swing > 0 && ($lit - $dark) * $dc < 0} {
            error [format "OUT moves %+.1f mV from the DC levels but the small-signal transimpedance at %g uA is %.4g Ohm" \
                [expr {($lit - $dark) * 1e3}] [expr {$level * 1e6}] $dc]
        }
        lassign [best [openings [dict get $response ramp] $pattern]] phase opening
        lappend eyes [dict create level $level phase $phase opening $opening energy [dict get $response energy]]
    }

    # Keep the narrower eye
    set worse [lindex $eyes 0]
    foreach eye [lrange $eyes 1 end] {
        if {[dict get $eye opening] < [dict get $worse opening]} {
            set worse $eye
        }
    }

    # Output noise: the worse input density over the larger |Zt|^2 integral
    set density [expr {[tcl::mathfunc::max {*}$densities] * 1e-12}]
    set energy [tcl::mathfunc::max {*}[lmap eye $eyes {dict get $eye energy}]]
    set sigma [expr {$density * sqrt($energy)}]

    set noiseless [expr {$swing * [dict get $worse opening]}]
    return [dict create \
        opening_mv [expr {($noiseless - 2.0 * $sigmas * $sigma) * 1e3}] \
        noiseless_mv [expr {$noiseless * 1e3}] \
        swing_mv [expr {$swing * 1e3}] \
        isi_mv [expr {($swing - $noiseless) * 1e3}] \
        sigma_mv [expr {$sigma * 1e3}] \
        phase [expr {double([dict get $worse phase]) / $steps_per_bit}] \
        level [dict get $worse level]]
}

# Read a waveform that ngspice's wrdata wrote: a time and a value a line
proc vicsize::eye::read_waveform {path} {
    if {![file readable $path]} {
        error "waveform $path cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set times {}
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$number: cannot read the line '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path:$number: '$field' is not a finite number"
            }
        }
        lassign $fields time value
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "$path:$number: the time $time does not follow [lindex $times end]"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "waveform $path holds fewer than two points"
    }
    return [list $times $values]
}

# Interpolate a waveform linearly at one time
proc vicsize::eye::sample {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "the waveform spans [lindex $times $low] s to [lindex $times $high] s, not $time s"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Open the eye of a transient waveform whose bit k carries pattern bit k
# from time k times the bit time. One pattern period is sampled after the
# skipped bits, at the phases that predict scans. The '1' side is the one
# where the '1' samples lie on average, so either sign of output is read.
proc vicsize::eye::measure {times values pattern skip} {
    variable bit_time
    variable steps_per_bit
    variable span
    set count [llength $pattern]
    set phases [expr {$span * $steps_per_bit}]
    array set total {0 0.0 1 0.0}
    array set number {0 0 1 0}
    set samples {}
    for {set phase 0} {$phase < $phases} {incr phase} {
        set row {}
        for {set k $skip} {$k < $skip + $count} {incr k} {
            set value [sample $times $values [expr {($k + double($phase) / $steps_per_bit) * $bit_time}]]
            set bit [lindex $pattern [expr {$k % $count}]]
            set total($bit) [expr {$total($bit) + $value}]
            incr number($bit)
            lappend row $value
        }
        lappend samples $row
    }
    if {$number(0) == 0 || $number(1) == 0} {
        error "the pattern needs both ones and zeros"
    }
    set sense [expr {$total(1) / $number(1) >= $total(0) / $number(0) ? 1.0 : -1.0}]

    set openings {}
    foreach row $samples {
        set lowest_one Inf
        set highest_zero -Inf
        set k $skip
        foreach value $row {
            set value [expr {$sense * $value}]
            if {[lindex $pattern [expr {$k % $count}]]} {
                set lowest_one [expr {min($lowest_one, $value)}]
            } else {
                set highest_zero [expr {max($highest_zero, $value)}]
            }
            incr k
        }
        lappend openings [expr {$lowest_one - $highest_zero}]
    }
    lassign [best $openings] phase opening
    return [dict create opening $opening phase [expr {double($phase) / $steps_per_bit}] \
        sense $sense openings $openings]
}

# Read the minimum of the eye_opening row of a limits file
proc vicsize::eye::limit {path} {
    if {![file readable $path]} {
        error "limits file $path cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lappend lines {[[end]]}
    set section ""
    set row {}
    set found {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $text -> name]} {
            if {$section eq "spec" && [dict exists $row name] && [dict get $row name] eq "eye_opening"} {
                lappend found $row
            }
            set section $name
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+?)\s*(#.*)?$} $text -> key value]} {
            error "$path:$number: cannot read the line '$text'"
        }
        dict set row $key [vicsize::corners::parse_value $path $number $value]
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] spec rows named eye_opening, not one"
    }
    set row [lindex $found 0]
    if {![dict exists $row min] || ![string is double -strict [dict get $row min]]} {
        error "the spec row eye_opening of $path has no number min"
    }
    if {![dict exists $row unit] || [dict get $row unit] ne "mV"} {
        error "the spec row eye_opening of $path is not given in mV"
    }
    return [dict get $row min]
}

# Write one line per corner, from corner name and figures pairs
proc vicsize::eye::report {results limit_mv} {
    set lines [list [format "%-8s %10s %12s %8s %7s %8s %6s %6s  %s" corner opening_mv noiseless_mv swing_mv \
        isi_mv sigma_mv phase iph_ua "limit $limit_mv mV"]]
    foreach {name figures} $results {
        if {[dict exists $figures refused]} {
            lappend lines [format "%-8s %s" $name [dict get $figures refused]]
            continue
        }
        set opening [dict get $figures opening_mv]
        lappend lines [format "%-8s %10.2f %12.2f %8.2f %7.2f %8.3f %6.3f %6.0f  %s" $name $opening \
            [dict get $figures noiseless_mv] [dict get $figures swing_mv] [dict get $figures isi_mv] \
            [dict get $figures sigma_mv] [dict get $figures phase] [expr {[dict get $figures level] * 1e6}] \
            [expr {$opening >= $limit_mv ? "met" : "MISSED"}]]
    }
    return [join $lines \n]
}

package provide vicsize::eye 0.1
