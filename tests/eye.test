# Eye prediction tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests reference.tcl]
package require vicsize::eye

set work [file join $root build tests eye]
set cases [file join $root tests cases]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "eye.test: $text"
    flush stdout
}

proc within {value reference fraction} {
    return [expr {abs($value - $reference) <= $fraction * abs($reference)}]
}

# A small network in the engine's own form
proc network {elements} {
    set index [dict create]
    foreach element $elements {
        set terminals [expr {[lindex $element 0] eq "vccs" ? [lrange $element 1 4] : [lrange $element 1 2]}]
        foreach net $terminals {
            if {$net ni {VSS VDD} && ![dict exists $index $net]} {
                dict set index $net [dict size $index]
            }
        }
    }
    return [dict create elements $elements noise {} index $index devices {}]
}

# One pole at IN with the time constant tau, copied to OUT by a 1 mS
# transconductor into 1 mS: OUT falls for a positive photocurrent when
# sign is 1 and rises when it is -1
proc one_pole {tau zt0 sign} {
    set conductance [expr {1.0 / $zt0}]
    return [network [list [list g IN VSS $conductance input] [list c IN VSS [expr {$tau * $conductance}] input] \
        [list vccs OUT VSS IN VSS [expr {$sign * 1e-3}] copy] [list g OUT VSS 1e-3 load]]]
}

# An evaluation as the engine gives it, with only what the eye reads
proc evaluation {level out network irn {peaking 0.0}} {
    return [dict create iph $level op [dict create nodes [dict create OUT $out]] network $network irn_pa $irn \
        peaking_db $peaking]
}

# Compare a predicted figure with ngspice's, a transient's unless another
# source is named. Print the row, and return a miss text when the error is
# past the bound.
proc compare {name engine reference bound {source transient}} {
    foreach {what value} [list engine $engine $source $reference] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name: the $what figure '$value' is not a finite number"
        }
    }
    if {$reference == 0} {
        error "$name: the $source figure is zero, so no error can be taken"
    }
    set error [expr {($engine - $reference) / double($reference)}]
    set verdict [expr {abs($error) <= $bound ? "ok" : "MISS"}]
    step [format "%s %s: engine %.3f mV, %s %.3f mV, error %+.1f %% (bound %.0f %%)" \
        $verdict $name $engine $source $reference [expr {100.0 * $error}] [expr {100.0 * $bound}]]
    if {$verdict eq "MISS"} {
        return [list [format "%s off by %+.1f %%" $name [expr {100.0 * $error}]]]
    }
    return {}
}

# Hand figures of the one-pole eye with a linear edge of full length
# edge: after the edge a step of 1 reads 1 - K exp(-t/tau), with
# K = (tau/edge)(exp(edge/tau) - 1). At the end of the bit the worst '1',
# after the longest run of zeros, lacks K x of 1 with x = exp(-T/tau), and
# the worst '0' holds K x; the pattern's older edges change this by K x^7,
# which is below 1e-6 here.
set pi [expr {acos(-1)}]
set bit $vicsize::eye::bit_time
set edge [expr {$vicsize::eye::edge_time / 0.8}]
set tau 100e-12
set zt0 500.0
set k_edge [expr {$tau / $edge * (exp($edge / $tau) - 1.0)}]
set x [expr {exp(-$bit / $tau)}]
set hand_opening [expr {1.0 - 2.0 * $k_edge * $x}]
set swing 0.05

step "the PRBS7 pattern"

test pattern-1.1 {PRBS7 has period 127, 64 ones, runs of at most 7 ones and 6 zeros} -body {
    set bits [vicsize::eye::prbs7]
    set doubled [concat $bits $bits]
    set windows {}
    for {set i 0} {$i < 127} {incr i} {
        lappend windows [join [lrange $doubled $i [expr {$i + 6}]] ""]
    }
    set runs {0 0 1 0}
    foreach value {0 1} {
        set run 0
        foreach b $doubled {
            set run [expr {$b == $value ? $run + 1 : 0}]
            if {$run > [dict get $runs $value]} {
                dict set runs $value $run
            }
        }
    }
    list [llength $bits] [llength [lsort -unique $windows]] [llength [lsearch -all $bits 1]] \
        [dict get $runs 1] [dict get $runs 0]
} -result {127 127 64 7 6}

test pattern-1.2 {every bit is the sum modulo 2 of the bits 6 and 7 before it (x^7 + x^6 + 1)} -body {
    set bits [vicsize::eye::prbs7]
    set broken 0
    for {set n 0} {$n < 127} {incr n} {
        if {[lindex $bits $n] != ([lindex $bits [expr {($n - 6) % 127}]] ^ [lindex $bits [expr {($n - 7) % 127}]])} {
            incr broken
        }
    }
    set broken
} -result 0

test pattern-1.3 {another seed gives the same sequence from another start} -body {
    set one [vicsize::eye::prbs7 127]
    set other [vicsize::eye::prbs7 1]
    set found 0
    for {set shift 0} {$shift < 127} {incr shift} {
        if {[concat [lrange $one $shift end] [lrange $one 0 [expr {$shift - 1}]]] eq $other} {
            incr found
        }
    }
    list [expr {$one ne $other}] $found
} -result {1 1}

foreach {case seed} {1 0 2 128 3 seven} {
    test pattern-2.$case "the seed '$seed' is refused" -body {
        vicsize::eye::prbs7 $seed
    } -returnCodes error -result "the PRBS7 seed '$seed' is not a nonzero seven-bit number"
}

step "the best phase and the worse level"

foreach {case openings expected} {
    1 {0.1 0.5 0.4} {1 0.5}
    2 {0.4 0.5 0.1} {1 0.5}
    3 {0.3 0.2} {0 0.3}
    4 {0.2 0.3} {1 0.3}
    5 {0.2 0.3 0.3} {1 0.3}
} {
    test best-1.$case "the widest of {$openings} is picked, the earlier of equal ones" -body {
        vicsize::eye::best $openings
    } -result $expected
}

test best-1.6 {an empty list of openings is refused} -body {
    vicsize::eye::best {}
} -returnCodes error -result {no phase to pick from}

# A slow pole at one level and a fast one at the other, in both orders:
# the slow pole's eye and the fast pole's |Zt|^2 integral must be kept,
# with the larger noise density whichever level carries it
set slow [one_pole 100e-12 $zt0 1]
set fast [one_pole 60e-12 $zt0 1]
set slow_alone [vicsize::eye::figures [list 0 [evaluation 0 0.70 $slow 0.0] \
    100e-6 [evaluation 100e-6 0.65 $slow 0.0]]]
set fast_sigma_mv [expr {20e-12 * $zt0 * sqrt($pi / 2.0 / (2.0 * $pi * 60e-12)) * 1e3}]
foreach {case first second level} {
    1 {0 0.70 slow 10} {100e-6 0.65 fast 20} 0
    2 {0 0.70 fast 10} {100e-6 0.65 slow 20} 100e-6
    3 {0 0.70 slow 20} {100e-6 0.65 fast 10} 0
} {
    test worse-1.$case "the narrower eye and the larger noise are kept (levels $first and $second)" -body {
        set per_level {}
        foreach pair [list $first $second] {
            lassign $pair iph out which irn
            lappend per_level $iph [evaluation $iph $out [set $which] $irn]
        }
        set figures [vicsize::eye::figures $per_level]
        list [expr {abs([dict get $figures noiseless_mv] - [dict get $slow_alone noiseless_mv]) < 1e-9}] \
            [dict get $figures level] [within [dict get $figures sigma_mv] $fast_sigma_mv 1e-3]
    } -result [list 1 $level 1]
}

test worse-1.4 {the evaluations may come in either order} -body {
    set dark [evaluation 0 0.70 $slow 20]
    set lit [evaluation 100e-6 0.65 $fast 20]
    expr {[vicsize::eye::figures [list 0 $dark 100e-6 $lit]] eq [vicsize::eye::figures [list 100e-6 $lit 0 $dark]]}
} -result 1

step "a one-pole network against the hand figures"

set one [one_pole $tau $zt0 1]
set one_pole_figures [vicsize::eye::figures [list 0 [evaluation 0 0.70 $one 20] 100e-6 [evaluation 100e-6 0.65 $one 20]]]
step [format "one pole of %.0f ps: hand opening at the end of the bit %.3f mV, predicted %.3f mV at phase %.4f" \
    [expr {$tau * 1e12}] [expr {$swing * $hand_opening * 1e3}] [dict get $one_pole_figures noiseless_mv] \
    [dict get $one_pole_figures phase]]

test one-pole-1.1 {the opening at the end of the bit is the hand figure within 0.5 %} -body {
    set response [vicsize::eye::response $one]
    set openings [vicsize::eye::openings [dict get $response ramp] [vicsize::eye::prbs7]]
    within [lindex $openings $vicsize::eye::steps_per_bit] $hand_opening 0.005
} -result 1

test one-pole-1.2 {the noiseless opening and the ISI at the best phase are the hand figures within 5 %} -body {
    list [within [dict get $one_pole_figures noiseless_mv] [expr {$swing * $hand_opening * 1e3}] 0.05] \
        [within [dict get $one_pole_figures isi_mv] [expr {$swing * 2.0 * $k_edge * $x * 1e3}] 0.05] \
        [within [dict get $one_pole_figures swing_mv] [expr {$swing * 1e3}] 1e-9]
} -result {1 1 1}

# After the bit's end the next edge starts as a parabola while the
# remainder of the last one still falls, so the best phase lies just past 1
test one-pole-1.3 {the best phase lies within two steps after the end of the bit} -body {
    set phase [dict get $one_pole_figures phase]
    expr {$phase > 1.0 && $phase <= 1.0 + 2.0 / $vicsize::eye::steps_per_bit}
} -result 1

test one-pole-1.4 {halving the time step moves the eye by less than 0.2 %} -body {
    set kept $vicsize::eye::steps_per_bit
    set vicsize::eye::steps_per_bit [expr {2 * $kept}]
    try {
        set fine [vicsize::eye::figures [list 0 [evaluation 0 0.70 $one 20] 100e-6 [evaluation 100e-6 0.65 $one 20]]]
    } finally {
        set vicsize::eye::steps_per_bit $kept
    }
    within [dict get $fine noiseless_mv] [dict get $one_pole_figures noiseless_mv] 0.002
} -result 1

# The integral of |Zt|^2 of one pole is pi/2 f3dB Zt0^2 = 6.25e14 Ohm^2 Hz
# at 500 Ohm and 100 ps, so 20 pA/sqrt(Hz) gives 0.5 mV rms at OUT
test noise-1.1 {the |Zt|^2 integral of one pole is pi/2 f3dB Zt0^2 within 0.1 %} -body {
    set f3db [expr {1.0 / (2.0 * $pi * $tau)}]
    within [dict get [vicsize::eye::response $one] energy] [expr {$pi / 2.0 * $f3db * $zt0 * $zt0}] 0.001
} -result 1

test noise-1.2 {the noise closes the eye by 2 x 2.9 sigma, with sigma 0.5 mV within 0.1 %} -body {
    set figures $one_pole_figures
    list [within [dict get $figures sigma_mv] 0.5 0.001] \
        [expr {abs([dict get $figures noiseless_mv] - [dict get $figures opening_mv] - 5.8 * [dict get $figures sigma_mv]) < 1e-9}]
} -result {1 1}

test noise-1.3 {a sigma of twice the density doubles, and the closure with it} -body {
    set figures [vicsize::eye::figures [list 0 [evaluation 0 0.70 $one 40] 100e-6 [evaluation 100e-6 0.65 $one 40]]]
    list [within [dict get $figures sigma_mv] 1.0 0.001] \
        [within [expr {[dict get $figures noiseless_mv] - [dict get $figures opening_mv]}] 5.8 0.001]
} -result {1 1}

step "both signs of the output"

test sign-1.1 {an inverting and a non-inverting output give the same figures} -body {
    set inverting [vicsize::eye::figures [list 0 [evaluation 0 0.70 $one 20] 100e-6 [evaluation 100e-6 0.65 $one 20]]]
    set rising [one_pole $tau $zt0 -1]
    set noninverting [vicsize::eye::figures [list 0 [evaluation 0 0.65 $rising 20] 100e-6 [evaluation 100e-6 0.70 $rising 20]]]
    set same 1
    dict for {key value} $inverting {
        if {abs($value - [dict get $noninverting $key]) > 1e-9 * max(1.0, abs($value))} {
            set same 0
        }
    }
    list $same [within [dict get $inverting noiseless_mv] [dict get $one_pole_figures noiseless_mv] 1e-9]
} -result {1 1}

test sign-1.2 {DC levels that move against the small-signal transimpedance are refused} -body {
    vicsize::eye::figures [list 0 [evaluation 0 0.65 $one 20] 100e-6 [evaluation 100e-6 0.70 $one 20]]
} -returnCodes error -match glob -result {OUT moves +50.0 mV from the DC levels but the small-signal transimpedance at 0 uA is -500 Ohm}

step "the waveform measurement"

# An ideal NRZ waveform of the pattern on a 1 ps grid: linear edges of
# the full edge length, delayed by 40 ps, between the levels zero and one
proc nrz {zero one bits} {
    global bit edge
    set pattern [vicsize::eye::prbs7]
    set times {}
    set values {}
    set delay 40e-12
    for {set step 0} {$step <= round($bits * $bit / 1e-12)} {incr step} {
        set time [expr {$step * 1e-12}]
        set k [expr {int(floor(($time - $delay) / $bit))}]
        set into [expr {$time - $delay - $k * $bit}]
        set now [lindex $pattern [expr {$k % 127}]]
        set before [lindex $pattern [expr {($k - 1) % 127}]]
        set level [expr {$into >= $edge ? $now : $before + ($now - $before) * $into / $edge}]
        lappend times $time
        lappend values [expr {$zero + ($one - $zero) * $level}]
    }
    return [list $times $values]
}

# The flat tops open fully from the delay plus the edge, 77.5 ps, so the
# first phase of the full opening is 13/32 of a bit (81.25 ps)
test measure-1.1 {an ideal falling NRZ waveform opens by its full swing from the end of its edge} -body {
    lassign [nrz 0.70 0.65 150] times values
    set measured [vicsize::eye::measure $times $values [vicsize::eye::prbs7] 20]
    list [format %.6f [dict get $measured opening]] [dict get $measured phase] [dict get $measured sense]
} -result {0.050000 0.40625 -1.0}

test measure-1.2 {the rising waveform of the same pattern gives the same eye} -body {
    lassign [nrz 0.65 0.70 150] times values
    set measured [vicsize::eye::measure $times $values [vicsize::eye::prbs7] 20]
    list [format %.6f [dict get $measured opening]] [dict get $measured phase] [dict get $measured sense]
} -result {0.050000 0.40625 1.0}

# The one-pole response to the pattern in closed form, from rest at 0 s,
# sampled on a 1 ps grid. Each bit's level is its settled value less what
# the last 20 edges still lack, since older edges lack under exp(-40).
test measure-1.3 {the measured eye of the closed-form one-pole waveform is the prediction within 0.5 %} -body {
    set pattern [vicsize::eye::prbs7]
    set times {}
    set values {}
    for {set step 0} {$step <= 150 * round($bit / 1e-12)} {incr step} {
        set time [expr {$step * 1e-12}]
        set last [expr {int(floor($time / $bit))}]
        set level [lindex $pattern [expr {$last % 127}]]
        for {set k [expr {max(0, $last - 20)}]} {$k <= $last} {incr k} {
            set change [expr {[lindex $pattern [expr {$k % 127}]] - ($k == 0 ? 0 : [lindex $pattern [expr {($k - 1) % 127}]])}]
            if {$change == 0} {
                continue
            }
            set since [expr {$time - $k * $bit}]
            if {$since < $edge} {
                set rise [expr {($since - $tau * (1.0 - exp(-$since / $tau))) / $edge}]
            } else {
                set rise [expr {1.0 - $k_edge * exp(-$since / $tau)}]
            }
            set level [expr {$level + $change * ($rise - 1.0)}]
        }
        lappend times $time
        lappend values [expr {0.70 - $swing * $level}]
    }
    set measured [vicsize::eye::measure $times $values $pattern 20]
    step [format "closed-form one pole: measured %.3f mV at phase %.4f, predicted %.3f mV at phase %.4f" \
        [expr {[dict get $measured opening] * 1e3}] [dict get $measured phase] \
        [dict get $one_pole_figures noiseless_mv] [dict get $one_pole_figures phase]]
    list [within [expr {[dict get $measured opening] * 1e3}] [dict get $one_pole_figures noiseless_mv] 0.005] \
        [expr {[dict get $measured phase] == [dict get $one_pole_figures phase]}]
} -result {1 1}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test measure-2.1 {a missing waveform file is refused with its name} -body {
    vicsize::eye::read_waveform $work/absent.txt
} -returnCodes error -result "waveform $work/absent.txt cannot be read"

test measure-2.2 {a garbled waveform line is refused with the file and line} -body {
    write_text $work/garbled.txt " 0.0 0.7\n 1e-12 0.7 0.1\n"
    vicsize::eye::read_waveform $work/garbled.txt
} -returnCodes error -result "$work/garbled.txt:2: cannot read the line ' 1e-12 0.7 0.1'"

test measure-2.3 {a value that is not a number is refused} -body {
    write_text $work/nan.txt " 0.0 0.7\n 1e-12 nan\n"
    vicsize::eye::read_waveform $work/nan.txt
} -returnCodes error -result "$work/nan.txt:2: 'nan' is not a finite number"

test measure-2.4 {times that do not rise are refused} -body {
    write_text $work/backwards.txt " 0.0 0.7\n 2e-12 0.7\n 1e-12 0.7\n"
    vicsize::eye::read_waveform $work/backwards.txt
} -returnCodes error -result "$work/backwards.txt:3: the time 1e-12 does not follow 2e-12"

test measure-2.5 {an empty waveform is refused} -body {
    write_text $work/empty.txt ""
    vicsize::eye::read_waveform $work/empty.txt
} -returnCodes error -result "waveform $work/empty.txt holds fewer than two points"

test measure-2.6 {a waveform that ends before the last sample is refused} -body {
    lassign [nrz 0.70 0.65 147] times values
    vicsize::eye::measure $times $values [vicsize::eye::prbs7] 20
} -returnCodes error -match glob -result {the waveform spans 0.0 s to 2.94e-8 s, not 2.94*e-8 s}

step "missing and garbled evaluations"

# Give a copy of a dict with one value set
proc altered {dictionary args} {
    dict set dictionary {*}$args
    return $dictionary
}

set good_dark [evaluation 0 0.70 $one 20]
set good_lit [evaluation 100e-6 0.65 $one 20]
foreach {case per_level message} [list \
    1 [list 0 $good_dark] {0 evaluations are given at 100 uA, not one} \
    2 [list 0 $good_dark 0 $good_dark 100e-6 $good_lit] {2 evaluations are given at 0 uA, not one} \
    3 [list 0 $good_dark 100e-6 $good_lit 50e-6 $good_lit] {evaluations at levels other than 0 uA and 100 uA are given} \
    4 [list 0 $good_dark 100e-6] {the evaluations are not pairs of a level and an evaluation} \
    5 [list dark $good_dark 100e-6 $good_lit] {the evaluation level 'dark' is not a number} \
    6 [list 0 [dict remove $good_dark op] 100e-6 $good_lit] {the evaluation at 0 uA has no DC level of OUT} \
    7 [list 0 $good_dark 100e-6 [altered $good_lit op nodes OUT 0.6x]] \
        {the evaluation at 100 uA gives DC level of OUT as '0.6x', not a finite number} \
    8 [list 0 [altered $good_dark irn_pa NaN] 100e-6 $good_lit] {the evaluation at 0 uA gives irn_pa as 'NaN', not a finite number} \
    9 [list 0 [altered $good_dark irn_pa -1] 100e-6 $good_lit] {the evaluation at 0 uA gives a negative irn_pa} \
    10 [list 0 [dict remove $good_dark network] 100e-6 $good_lit] {the evaluation at 0 uA has no small-signal network} \
    11 [list 0 $good_dark 100e-6 [altered $good_lit network index [dict remove [dict get $one index] OUT]]] \
        {the small-signal network has no net OUT} \
    16 [list 0 $good_dark 100e-6 [dict remove $good_lit peaking_db]] {the evaluation at 100 uA has no peaking_db} \
    17 [list 0 [altered $good_dark peaking_db 3dB] 100e-6 $good_lit] \
        {the evaluation at 0 uA gives peaking_db as '3dB', not a finite number} \
] {
    test garbled-1.$case "a broken set of evaluations is refused: $message" -body {
        vicsize::eye::figures $per_level
    } -returnCodes error -result $message
}

test garbled-1.12 {a network without a DC path from IN is refused} -body {
    set floating [network {{c IN VSS 1e-13 input} {vccs OUT VSS IN VSS 1e-3 copy} {g OUT VSS 1e-3 load}}]
    vicsize::eye::figures [list 0 [evaluation 0 0.70 $floating 20] 100e-6 [evaluation 100e-6 0.65 $floating 20]]
} -returnCodes error -result {the small-signal network has no DC solution: the matrix is singular at column 1}

# A pole of 1.6 ns settles within 1e-4 over two bits at 64 bits, 1.62 ns at 65
test garbled-1.13 {a response that settles at the bit limit is taken} -body {
    dict get [vicsize::eye::response [one_pole 1.6e-9 $zt0 1]] bits
} -result 64

test garbled-1.14 {a response that settles one bit past the limit is refused} -body {
    set long [one_pole 1.62e-9 $zt0 1]
    vicsize::eye::figures [list 0 [evaluation 0 0.70 $long 20] 100e-6 [evaluation 100e-6 0.65 $long 20]]
} -returnCodes error -result {refused: the response at OUT does not settle within 64 bits}

test garbled-1.15 {a missing sizing file stops the prediction with its name} -body {
    vicsize::engine::setup $work/absent.sizing.tcl "" signoff/rx.toml
} -returnCodes error -result "sizing file $work/absent.sizing.tcl cannot be read"

step "the peaking range"

# Unequal peakings just past and just under the limit, in both orders of
# the levels, and the limit itself at both levels
set limit_db $vicsize::eye::peaking_limit
set past [expr {$limit_db + 0.01}]
set under [expr {$limit_db - 0.01}]
foreach {case dark_peaking lit_peaking refused_level} [list \
    1 $past $under 0 \
    2 $under $past 100 \
    3 $under 0.0 {} \
    4 0.0 $under {} \
    5 $limit_db $limit_db {} \
] {
    set expected [expr {$refused_level eq "" ? "accepted" : "refused"}]
    test range-1.$case [format "peaking of %.2f dB at 0 uA and %.2f dB at 100 uA against %.2f dB is %s" \
            $dark_peaking $lit_peaking $limit_db $expected] -body {
        set status [catch {vicsize::eye::figures [list 0 [evaluation 0 0.70 $one 20 $dark_peaking] \
            100e-6 [evaluation 100e-6 0.65 $one 20 $lit_peaking]]} result]
        if {$status} {
            set result
        } else {
            expr {abs([dict get $result noiseless_mv] - [dict get $one_pole_figures noiseless_mv]) < 1e-9}
        }
    } -result [expr {$refused_level eq "" ? 1 : [format "refused: the predicted peaking of %.3f dB at %s uA is past %.2f dB, the largest at which the eye prediction was compared with ngspice" $past $refused_level $limit_db]}]
}

step "the limit and the report"

test limit-1.1 {the limit is the eye_opening row of the specification, 40 mV} -body {
    vicsize::eye::limit signoff/rx.limits.toml
} -result 40

test limit-1.2 {a missing limits file is refused with its name} -body {
    vicsize::eye::limit $work/absent.limits.toml
} -returnCodes error -result "limits file $work/absent.limits.toml cannot be read"

# Copy the limits file with one line replaced
proc edited_limits {name pattern replacement} {
    global work
    set channel [open signoff/rx.limits.toml]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "signoff/rx.limits.toml has no line matching $pattern"
    }
    write_text [file join $work $name] $text
    return [file join $work $name]
}

test limit-1.3 {an eye_opening row without a number min is refused} -body {
    set path [edited_limits garbled_min.limits.toml {^figure = "eye.opening_mv"$} "figure = \"eye.opening_mv\"\nmin = 40mV"]
    vicsize::eye::limit $path
} -returnCodes error -match glob -result {*garbled_min.limits.toml:*: cannot read the value '40mV'}

test limit-1.4 {a limits file without an eye_opening row is refused} -body {
    set path [edited_limits no_row.limits.toml {^name = "eye_opening"$} {name = "eye"}]
    vicsize::eye::limit $path
} -returnCodes error -result "$work/no_row.limits.toml has 0 spec rows named eye_opening, not one"

test limit-1.5 {an eye_opening row in another unit is refused} -body {
    set path [edited_limits volts.limits.toml {^unit = "mV"$} {unit = "V"}]
    vicsize::eye::limit $path
} -returnCodes error -result "the spec row eye_opening of $work/volts.limits.toml is not given in mV"

foreach {case opening verdict} {1 40.01 met 2 39.99 MISSED 3 40.0 met} {
    test report-1.$case "an opening of $opening mV against 40 mV is $verdict" -body {
        set figures [dict replace $one_pole_figures opening_mv $opening]
        set lines [split [vicsize::eye::report [list tt $figures] 40] \n]
        list [llength $lines] [lindex [lindex $lines 1] 0] [lindex [lindex $lines 1] end]
    } -result [list 2 tt $verdict]
}

step "the committed sizing at tt and ff_cold"

# Check that the netlist holds the committed sizing
set netlist [file join $root build netlist tia.spice]
set sizing [file join $root design tia.sizing.tcl]
step [exec tclsh bin/vicsize compare tia -sizing $sizing -netlist $netlist]

# Give the larger engine peaking of the two levels
proc worse_peaking {per_level} {
    set peaking -Inf
    foreach {level evaluation} $per_level {
        set peaking [expr {max($peaking, [dict get $evaluation peaking_db])}]
    }
    return $peaking
}

# Evaluate a sizing at tt and ff_cold and predict its eye, timing the eye
# alone, since the caller already holds the evaluations
proc predict_corners {sizing} {
    set setup [vicsize::engine::setup $sizing "" signoff/rx.toml]
    set predicted {}
    foreach corner [dict get $setup corners] {
        set conditions [vicsize::engine::conditions $corner]
        set name [dict get $conditions name]
        if {$name ni {tt ff_cold}} {
            continue
        }
        step "evaluating the engine on [file tail $sizing] at $name, both levels"
        set per_level {}
        foreach level {0 100e-6} {
            lappend per_level $level [vicsize::engine::evaluate $setup $conditions $level]
        }
        set calls 5
        set start [clock microseconds]
        for {set call 0} {$call < $calls} {incr call} {
            set figures [vicsize::eye::predict $setup $conditions $per_level]
        }
        step [format "the eye prediction at %s took %.1f ms a call over %d calls, engine peaking %.3f dB" \
            $name [expr {([clock microseconds] - $start) / 1e3 / $calls}] $calls [worse_peaking $per_level]]
        lappend predicted $name [dict create figures $figures peaking [worse_peaking $per_level] per_level $per_level]
    }
    set rows [dict map {name corner} $predicted {dict get $corner figures}]
    foreach line [split [vicsize::eye::report $rows [vicsize::eye::limit signoff/rx.limits.toml]] \n] {
        step $line
    }
    return $predicted
}

set predicted [dict create committed [predict_corners $sizing]]

step "the high-peaking sizing at tt and ff_cold"

# Emit and netlist the high-peaking sizing as make netlist does
set peaking_sizing [file join $cases eye_peaking.sizing.tcl]
set peaking_folder [file join $work peaking]
file mkdir [file join $peaking_folder xschem] [file join $peaking_folder netlist]
exec tclsh bin/vicsize emit tia -sizing $peaking_sizing -out [file join $peaking_folder xschem]
exec -ignorestderr xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl {set undo_type memory; set top_is_subckt 1} \
    -o [file join $peaking_folder netlist] -N tia.spice [file join $peaking_folder xschem tia.sch] \
    > [file join $peaking_folder xschem.log] 2>@1
set peaking_netlist [file join $peaking_folder netlist tia.spice]
step [exec tclsh bin/vicsize compare tia -sizing $peaking_sizing -netlist $peaking_netlist]

# Predict with the peaking limit lifted, because this comparison is what
# sets the limit
set kept_limit $vicsize::eye::peaking_limit
set vicsize::eye::peaking_limit Inf
try {
    dict set predicted peaking [predict_corners $peaking_sizing]
} finally {
    set vicsize::eye::peaking_limit $kept_limit
}

test peaking-1.1 {the high-peaking sizing peaks by 5 dB or more at ff_cold in the engine} -body {
    expr {[dict get $predicted peaking ff_cold peaking] >= 5.0}
} -result 1

test peaking-1.2 {the engine refuses the high-peaking sizing at ff_cold with the limit in place} -body {
    set figures [dict get $predicted peaking ff_cold]
    set peaking [dict get $figures peaking]
    set status [catch {vicsize::eye::figures [dict get $figures per_level]} message]
    step [format "ff_cold: the high-peaking sizing at %.4f dB against the limit of %.2f dB: %s" \
        $peaking $vicsize::eye::peaking_limit $message]
    list $status [expr {$peaking > $vicsize::eye::peaking_limit}] [string match "refused: *" $message]
} -result {1 1 1}

test peaking-1.3 {an allowance that takes the committed sizing's ff_cold peaking just past the limit is refused, just under is answered} -body {
    set figures [dict get $predicted committed ff_cold]
    set gap [expr {$vicsize::eye::peaking_limit - [dict get $figures peaking]}]
    list [catch {vicsize::eye::figures [dict get $figures per_level] [expr {$gap + 0.001}]} message] \
        [string match "refused: *with * dB of the engine's error added, is past *" $message] \
        [catch {vicsize::eye::figures [dict get $figures per_level] [expr {$gap - 0.001}]}]
} -result {1 1 0}

# Write the transient deck of one corner on a netlist, with its PWL photocurrent
proc write_transient {corner_name folder netlist} {
    global root cases
    set corner [reference::corner $corner_name]
    file delete -force $folder
    file mkdir $folder
    reference::spiceinit $corner $folder
    set lines [split [reference::read_text [file join $cases eye_transient.spice]] \n]
    reference::write_text [file join $folder deck.spice] [join [list [lindex $lines 0] \
        "* Written by tests/eye.test from tests/cases/eye_transient.spice for corner $corner_name" \
        [reference::header $corner] ".include $netlist" {*}[lrange $lines 1 end]] \n]

    # Bit k holds its level from k bit times, after a linear edge
    set pattern [vicsize::eye::prbs7]
    set high [lindex $vicsize::eye::levels 1]
    set bit $vicsize::eye::bit_time
    set edge [expr {$vicsize::eye::edge_time / 0.8}]
    set text "* Written by tests/eye.test: PRBS7 seed $vicsize::eye::seed, 150 bits\nIphoto vss in PWL(0 [expr {[lindex $pattern 0] * $high}]"
    for {set k 1} {$k < 150} {incr k} {
        set before [lindex $pattern [expr {($k - 1) % 127}]]
        set now [lindex $pattern [expr {$k % 127}]]
        if {$before != $now} {
            append text [format "\n+ %.6g %.6g %.6g %.6g" [expr {$k * $bit}] [expr {$before * $high}] \
                [expr {$k * $bit + $edge}] [expr {$now * $high}]]
        }
    }
    reference::write_text [file join $folder pattern.spice] "$text)\n"
}

# Fail on any error that ngspice printed
proc check_log {folder} {
    foreach name {run.log run.err} {
        set path [file join $folder $name]
        foreach line [split [reference::read_text $path] \n] {
            if {[regexp -nocase {^\s*error\M|\merror:|no such vector|simulation interrupted|aborted|timestep too small} $line]} {
                error "$path: ngspice reported '[string trim $line]'"
            }
        }
    }
}

test deck-1.1 {the transient deck places the supplies, photodiode, load and cell as the ac bench does} -body {
    set fixture {}
    foreach path [list [file join $cases eye_transient.spice] [file join $root benches tia_ac.spice]] {
        lappend fixture [lsearch -all -inline -regexp [split [reference::read_text $path] \n] {^(V|Ireference|C|x)\S* }]
    }
    list [llength [lindex $fixture 0]] [expr {[lindex $fixture 0] eq [lindex $fixture 1]}]
} -result {6 1}

foreach {case a b expected} {1 1.151 1.0 1 2 0.849 1.0 1 3 1.149 1.0 0 4 0.851 1.0 0} {
    test compare-1.$case "an error of [expr {round(1000 * ($a - $b)) / 10.0}] % against 15 % misses: $expected" -body {
        llength [compare case-$case $a $b 0.15]
    } -result $expected
}


test deck-1.2 {the noise deck places the fixture and the photocurrent source as the ac bench does} -body {
    set fixture {}
    foreach path [list [file join $cases eye_noise.spice] [file join $root benches tia_ac.spice]] {
        lappend fixture [lsearch -all -inline -regexp [split [reference::read_text $path] \n] {^(V|I|C|x)\S* |^\.param }]
    }
    list [llength [lindex $fixture 0]] [expr {[lindex $fixture 0] eq [lindex $fixture 1]}]
} -result {8 1}

# Compare one run's transient eye with the engine's, and keep the peaking
# of each comparison that holds
set compared {}
foreach {case label name} {1 committed tt 2 committed ff_cold 3 peaking tt 4 peaking ff_cold} {
    set source [expr {$label eq "committed" ? $netlist : $peaking_netlist}]
    set title [expr {$label eq "committed" ? $name : "$name on the high-peaking sizing"}]
    set described [expr {$label eq "committed" ? "the committed sizing" : "the high-peaking sizing"}]
    step "running the PRBS7 transient of $described at $name"
    set folder [file join $work transient_${label}_$name]
    write_transient $name $folder $source
    set start [clock seconds]
    reference::ngspice $folder
    check_log $folder
    step "the transient at $name ran in [expr {[clock seconds] - $start}] s: cd $folder && ngspice -b deck.spice"
    lassign [vicsize::eye::read_waveform [file join $folder out.txt]] times values
    set measured [vicsize::eye::measure $times $values [vicsize::eye::prbs7] 20]
    set figures [dict get $predicted $label $name figures]
    set peaking [dict get $predicted $label $name peaking]
    step [format "%s: transient opening %.3f mV at phase %.4f, engine noiseless %.3f mV at phase %.4f, engine peaking %.3f dB" \
        $title [expr {[dict get $measured opening] * 1e3}] [dict get $measured phase] \
        [dict get $figures noiseless_mv] [dict get $figures phase] $peaking]

    # Relate the eye to the ac bench's transimpedance on the same netlist
    set bench [reference::ac_bench $source $name [file join $work ac_${label}_$name]]
    set zt [expr {pow(10.0, [dict get $bench zt_dbohm] / 20.0)}]
    step [format "%s: the ac bench gives %.1f Ohm, so the transient's eye is %.3f and the engine's %.3f times 100 uA times it" \
        $title $zt [expr {[dict get $measured opening] / (100e-6 * $zt)}] \
        [expr {[dict get $figures noiseless_mv] * 1e-3 / (100e-6 * $zt)}]]

    set miss [compare "noiseless opening at $title" [dict get $figures noiseless_mv] \
        [expr {[dict get $measured opening] * 1e3}] 0.15]
    if {[llength $miss] == 0} {
        lappend compared [list $described $name $peaking]
    }
    test transient-1.$case "the engine's noiseless opening at $title is the transient's within 15 %" -body {
        set miss
    } -result {}

    # The solve holds the eye row with a margin that must cover this error
    # when the engine reads the eye wider than the transient
    test transient-2.$case "the solve's eye margin covers the engine's error at $title" -body {
        package require vicsize::size
        set error [expr {[dict get $figures noiseless_mv] / ([dict get $measured opening] * 1e3) - 1.0}]
        set margin [dict get $vicsize::size::errors opening_mv]
        step [format "%s: eye margin of the solve %.3f against an error of %+.4f" $title $margin $error]
        expr {$error <= $margin}
    } -result 1
}

test range-2.1 {the peaking limit is at or under the largest peaking whose eye held within 15 % in this run} -body {
    set largest -Inf
    set where none
    foreach record $compared {
        lassign $record described name peaking
        if {$peaking > $largest} {
            set largest $peaking
            set where "$described at $name"
        }
    }
    step [format "the largest peaking compared within 15 %% is %.3f dB (%s), the limit %.2f dB" \
        $largest $where $vicsize::eye::peaking_limit]
    expr {$vicsize::eye::peaking_limit <= $largest}
} -result 1

step "the noise sigma at tt against ngspice's integrated output noise"

# Integrate the output noise spectrum of an ascii raw file to its rms, as
# ngspice does, as a power of the frequency over each interval
proc integrated_noise {path} {
    lassign [reference::read_raw $path] names columns
    foreach name {frequency onoise_spectrum} {
        if {[lsearch -exact $names $name] < 0} {
            error "$path has no vector $name"
        }
    }
    set frequency [lindex $columns [lsearch -exact $names frequency]]
    set density [lindex $columns [lsearch -exact $names onoise_spectrum]]
    set sum 0.0
    for {set k 1} {$k < [llength $frequency]} {incr k} {
        set sum [expr {$sum + [reference::interval [lindex $frequency $k-1] [expr {[lindex $density $k-1]**2}] \
            [lindex $frequency $k] [expr {[lindex $density $k]**2}]]}]
    }
    return [expr {sqrt($sum)}]
}

# Read the integrated output noise that a noise deck printed, one line a level
proc noise_totals {folder levels} {
    set log [file join $folder run.log]
    set totals [dict create]
    foreach line [split [reference::read_text $log] \n] {
        if {[regexp {^total (\S+) (\S+)$} [string trim $line] -> level value]} {
            if {[dict exists $totals $level]} {
                error "$log prints the total of level $level twice"
            }
            dict set totals $level [reference::number $log $line $value]
        }
    }
    foreach level $levels {
        if {![dict exists $totals $level]} {
            error "$log prints no total of level $level"
        }
    }
    return $totals
}

set boltzmann 1.380649e-23
set rc_folder [file join $work noise_rc]
file delete -force $rc_folder
file mkdir $rc_folder
file copy [file join $cases eye_noise_rc.spice] [file join $rc_folder deck.spice]
step "running the one-pole RC noise deck: cd $rc_folder && ngspice -b deck.spice"
reference::ngspice $rc_folder
check_log $rc_folder

# The band from 1 MHz to 50 GHz holds (2/pi)(atan(f2/fp) - atan(f1/fp)) of kT/C
test noise-2.1 {the integrated RC spectrum is kT/C over the band within 1 %, and ngspice's total within 0.1 %} -body {
    set pole [expr {1.0 / (2.0 * $pi * 1e3 * 1e-12)}]
    set hand [expr {sqrt($boltzmann * 300.15 / 1e-12 * 2.0 / $pi * (atan(50e9 / $pole) - atan(1e6 / $pole)))}]
    set rms [integrated_noise [file join $rc_folder noise_rc.raw]]
    set total [dict get [noise_totals $rc_folder rc] rc]
    step [format "one-pole RC: integrated %.4f uV rms, ngspice's total %.4f uV, kT/C over the band %.4f uV, kT/C %.4f uV" \
        [expr {$rms * 1e6}] [expr {$total * 1e6}] [expr {$hand * 1e6}] [expr {sqrt($boltzmann * 300.15 / 1e-12) * 1e6}]]
    list [within $rms $hand 0.01] [within $rms $total 0.001]
} -result {1 1}

test noise-2.2 {a missing noise spectrum file is refused with its name} -body {
    integrated_noise [file join $work absent.raw]
} -returnCodes error -result "[file join $work absent.raw] cannot be read"

test noise-2.3 {a spectrum file without onoise_spectrum is refused} -body {
    set text [reference::read_text [file join $rc_folder noise_rc.raw]]
    reference::write_text [file join $work renamed.raw] [string map {onoise_spectrum onoise_other} $text]
    integrated_noise [file join $work renamed.raw]
} -returnCodes error -result "[file join $work renamed.raw] has no vector onoise_spectrum"

test noise-2.4 {a spectrum file with a garbled value is refused} -body {
    set text [reference::read_text [file join $rc_folder noise_rc.raw]]
    regsub {\n\t[0-9.e+-]+\n} $text "\n\t4.0e-09x\n" text
    reference::write_text [file join $work garbled.raw] $text
    integrated_noise [file join $work garbled.raw]
} -returnCodes error -match glob -result "[file join $work garbled.raw]: '4.0e-09x' is not a finite number*"

test noise-2.5 {a noise log without the total of a level is refused} -body {
    noise_totals $rc_folder {rc 0}
} -returnCodes error -result "[file join $rc_folder run.log] prints no total of level 0"

# Write the noise deck of one corner on a netlist
proc write_noise {corner_name folder netlist} {
    global cases
    set corner [reference::corner $corner_name]
    file delete -force $folder
    file mkdir $folder
    reference::spiceinit $corner $folder
    set lines [split [reference::read_text [file join $cases eye_noise.spice]] \n]
    reference::write_text [file join $folder deck.spice] [join [list [lindex $lines 0] \
        "* Written by tests/eye.test from tests/cases/eye_noise.spice for corner $corner_name" \
        [reference::header $corner] ".include $netlist" {*}[lrange $lines 1 end]] \n]
}

set noise_folder [file join $work noise_tt]
write_noise tt $noise_folder $netlist
set start [clock seconds]
reference::ngspice $noise_folder
check_log $noise_folder
step "the noise deck at tt ran in [expr {[clock seconds] - $start}] s: cd $noise_folder && ngspice -b deck.spice"
set noise_totals [noise_totals $noise_folder {0 100u}]
set noise_rms [dict create]
foreach level {0 100u} {
    dict set noise_rms $level [integrated_noise [file join $noise_folder noise_$level.raw]]
    step [format "tt at %s: integrated output noise %.4f mV rms from 1 MHz to 50 GHz, ngspice's total %.4f mV" \
        $level [expr {[dict get $noise_rms $level] * 1e3}] [expr {[dict get $noise_totals $level] * 1e3}]]
}

test noise-2.6 {the integrated TIA spectra are ngspice's totals within 0.1 % at both levels} -body {
    lmap level {0 100u} {within [dict get $noise_rms $level] [dict get $noise_totals $level] 0.001}
} -result {1 1}

test noise-2.7 {the engine's sigma at tt is ngspice's rms output noise at the worse level within 20 %} -body {
    set worse [tcl::mathfunc::max {*}[dict values $noise_rms]]
    set figures [dict get $predicted committed tt figures]
    foreach {level evaluation} [dict get $predicted committed tt per_level] {
        step [format "tt at %g uA: engine irn_pa %.3f pA/sqrt(Hz)" [expr {$level * 1e6}] [dict get $evaluation irn_pa]]
    }
    compare "sigma at tt" [dict get $figures sigma_mv] [expr {$worse * 1e3}] 0.20 ".noise"
} -result {}

cleanupTests
