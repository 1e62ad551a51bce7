# Device-model interpolation tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require vicsize::corners
package require vicsize::table
package require vicsize::devices

set work [file join $root build tests interpolation]
set lut [file join $root build lut]
file delete -force $work
file mkdir $work
vicsize::devices::use $lut

proc step {text} {
    puts "interpolation.test: $text"
    flush stdout
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set npn_columns {ic gm_ic beta go ft cpi cmu ccs rb re ye1g_re ye1g_im ye3g5_re ye3g5_im ye7g_re ye7g_im
    ladder_clean}

# Hold Nx 3 to the mean of the Nx 2 and Nx 4 rows at every VCE and VBE of a
# corner, ic in its logarithm and every other column linearly. Answers the
# count of columns off by more than 1e-9 of the larger row value and the
# largest such error.
proc nx_mean_check {corner} {
    global npn_columns
    set table [vicsize::devices::table npn13G2 $corner]
    set misses 0
    set worst 0.0
    foreach vce [dict get $table axis_values vce_v] {
        foreach vbe [dict get $table axis_values vbe_v] {
            set two [vicsize::devices::interpolate_at $table [list 2 $vce $vbe] $npn_columns ic]
            set four [vicsize::devices::interpolate_at $table [list 4 $vce $vbe] $npn_columns ic]
            set three [vicsize::devices::interpolate_at $table [list 3 $vce $vbe] $npn_columns ic]
            foreach column $npn_columns {
                set a [dict get $two $column]
                set b [dict get $four $column]
                if {$column eq "ic"} {
                    set mean [expr {sqrt($a * $b)}]
                } else {
                    set mean [expr {($a + $b) / 2.0}]
                }
                set scale [expr {max(abs($a), abs($b))}]
                set error [expr {$scale > 0 ? abs([dict get $three $column] - $mean) / $scale : 0.0}]
                set worst [expr {max($worst, $error)}]
                if {$error > 1e-9} {
                    incr misses
                }
            }
        }
    }
    return [list $misses $worst]
}

# Copy a table with its data rows filtered by a script over the row's values
proc filtered_table {source target keep} {
    set lines [split [string trim [read_text $source]] \n]
    set start [lsearch -exact $lines data]
    set end [lsearch -exact $lines end]
    set rows [lmap line [lrange $lines $start+1 $end-1] {
        if {![apply [list values $keep] $line]} {
            continue
        }
        set line
    }]
    set header [lmap line [lrange $lines 0 $start] {
        regsub {^rows \d+$} $line "rows [llength $rows]"
    }]
    write_text $target [join [concat $header $rows [list end]] \n]\n
}

set corners [lmap corner [dict get [vicsize::corners::read signoff/rx-crossings.toml $root] corners] {dict get $corner name}]

step "finding the axes with neighbouring integer grid values"
test integer-1.1 {of all tables at every corner only the Nx axis of npn13G2 has two neighbouring integer grid values} -body {
    set found {}
    foreach path [lsort [glob -directory $lut *.tbl]] {
        set table [vicsize::table::read $path ihp-sg13g2]
        foreach axis [dict get $table axes] {
            set grid [dict get $table axis_values $axis]
            foreach left [lrange $grid 0 end-1] right [lrange $grid 1 end] {
                if {[string is integer -strict $left] && [string is integer -strict $right]} {
                    lappend found "[vicsize::table::field $table device] $axis"
                    break
                }
            }
        }
    }
    step "read [llength [glob -directory $lut *.tbl]] tables, integer neighbours on: [lsort -unique $found]"
    list [llength $found] [lsort -unique $found]
} -result [list [llength $corners] {{npn13G2 nx}}]

step "interpolating Nx 3 between the Nx 2 and Nx 4 rows"
foreach corner $corners {
    test mean-1.$corner "Nx 3 of npn13G2 at $corner is the mean of Nx 2 and Nx 4 at every VCE and VBE" -body {
        lassign [nx_mean_check $corner] misses worst
        step [format "%s: %d columns off, largest error %.2g of the row value" $corner $misses $worst]
        set misses
    } -result 0
}

test mean-2.1 {the npn model at Nx 3 between grid points gives the mean of Nx 2 and Nx 4} -body {
    set results {}
    foreach nx {2 3 4} {
        dict set results $nx [vicsize::devices::npn tt $nx 0.8025 0.45]
    }
    set ic [expr {sqrt([dict get $results 2 ic] * [dict get $results 4 ic])}]
    set cpi [expr {([dict get $results 2 cpi] + [dict get $results 4 cpi]) / 2.0}]
    step [format "Nx 3 at VBE 0.8025 V, VCE 0.45 V: ic %.5g A against %.5g A, cpi %.5g F against %.5g F" \
        [dict get $results 3 ic] $ic [dict get $results 3 cpi] $cpi]
    list [expr {abs([dict get $results 3 ic] / $ic - 1) < 1e-9}] [expr {abs([dict get $results 3 cpi] / $cpi - 1) < 1e-9}] \
        [dict get $results 3 clamped] [dict get $results 3 ladder_clean]
} -result {1 1 {} 1.0}

test mean-2.2 {the table reader's lookup at Nx 3 is the mean of Nx 2 and Nx 4} -body {
    set table [vicsize::table::read [file join $lut npn13G2_tt.tbl]]
    set values [lmap nx {2 3 4} {vicsize::table::lookup $table cpi [dict create nx $nx vce_v 0.5 vbe_v 0.8]}]
    lassign $values two three four
    expr {abs($three / (($two + $four) / 2.0) - 1) < 1e-12}
} -result 1

test mean-2.3 {a copy whose fraction is an integer quotient reads Nx 3 as Nx 2 and fails the mean check} -body {
    set copy [file join $work patched]
    file mkdir $copy
    file copy -force [file join $root lib] $copy
    exec patch -s -d $copy -p1 < [file join $root tests cases interpolation_integer_fraction.patch]
    set probe [interp create]
    try {
        $probe eval [list set auto_path [concat [list [file join $copy lib]] $auto_path]]
        $probe eval {package require vicsize::devices}
        $probe eval [list vicsize::devices::use $lut]
        set three [$probe eval {dict get [vicsize::devices::npn tt 3 0.8 0.5] cpi}]
        set two [$probe eval {dict get [vicsize::devices::npn tt 2 0.8 0.5] cpi}]
    } finally {
        interp delete $probe
    }
    set four [dict get [vicsize::devices::npn tt 4 0.8 0.5] cpi]
    step [format "patched copy: cpi at Nx 3 %.5g F, Nx 2 %.5g F, mean of Nx 2 and Nx 4 %.5g F" $three $two \
        [expr {($two + $four) / 2.0}]]
    list [expr {$three == $two}] [expr {abs($three / (($two + $four) / 2.0) - 1) < 1e-9}]
} -result {1 0}

step "refusing an Nx past either end of the grid"
foreach {case nx} {1 0.999 2 4.001 3 0 4 5} {
    test refuse-1.$case "Nx $nx is refused with the table named" -body {
        vicsize::devices::npn tt $nx 0.8 0.5
    } -returnCodes error -result "the point nx = $nx lies outside the grid of [file join $lut npn13G2_tt.tbl] (1 to 4)"
}

test refuse-1.5 {Nx 1 and Nx 4, the ends themselves, are answered} -body {
    lmap nx {1 4} {expr {[dict get [vicsize::devices::npn tt $nx 0.8 0.5] ic] > 0}}
} -result {1 1}

step "reading missing, garbled and older npn tables"
test table-1.1 {a missing npn table is refused with its name} -body {
    file mkdir [file join $work empty]
    vicsize::devices::use [file join $work empty]
    try {
        vicsize::devices::npn tt 2 0.8 0.5
    } finally {
        vicsize::devices::use $lut
    }
} -returnCodes error -result "table [file join $work empty npn13G2_tt.tbl] cannot be read"

set lines [split [read_text [file join $lut npn13G2_tt.tbl]] \n]
set at [expr {[lsearch -exact $lines data] + 100}]

test table-1.2 {a garbled npn table is refused with its file and line} -body {
    set folder [file join $work garbled]
    file mkdir $folder
    lset lines $at [lreplace [lindex $lines $at] 5 5 4.2x]
    write_text [file join $folder npn13G2_tt.tbl] [join $lines \n]
    vicsize::devices::use $folder
    try {
        vicsize::devices::npn tt 2 0.8 0.5
    } finally {
        vicsize::devices::use $lut
    }
} -returnCodes error -result "table [file join $work garbled npn13G2_tt.tbl]:[expr {$at + 1}]: '4.2x' is no number"

test table-1.3 {an npn table without the ladder_clean column is refused with its name} -body {
    set folder [file join $work older]
    file mkdir $folder
    set lines [lmap line [split [string trim [read_text [file join $lut npn13G2_tt.tbl]]] \n] {
        if {[regexp {^(columns|units) } $line] || [regexp {^[-0-9.e+ ]+$} $line]} {
            set line [join [lrange $line 0 end-1] " "]
        }
        set line
    }]
    write_text [file join $folder npn13G2_tt.tbl] [join $lines \n]\n
    vicsize::devices::use $folder
    try {
        vicsize::devices::npn tt 2 0.8 0.5
    } finally {
        vicsize::devices::use $lut
    }
} -returnCodes error -result "table [file join $work older npn13G2_tt.tbl] has no column ladder_clean"

step "marking an npn point read from a row without a clean ladder rung"
test ladder-1.1 {at ss_hot the saturated corner of VCE 0.1 V and VBE 1 V is marked, halfway to a clean row half marked, and the Q1 region is clean} -body {
    list [dict get [vicsize::devices::npn ss_hot 2 1.0 0.1] ladder_clean] \
        [expr {abs([dict get [vicsize::devices::npn ss_hot 2 0.9425 0.1] ladder_clean] - 0.5) < 1e-9}] \
        [dict get [vicsize::devices::npn ss_hot 3 0.8 0.5] ladder_clean]
} -result {0.0 1 1.0}

test ladder-1.2 {in every built npn table a row without a clean rung lies at VCE 0.2 V or below and has gm_ic at or below zero} -body {
    set marked 0
    set problems {}
    foreach corner $corners {
        set table [vicsize::table::read [file join $lut npn13G2_$corner.tbl] ihp-sg13g2]
        set columns [dict get $table columns]
        set clean [lsearch -exact $columns ladder_clean]
        set gm_ic [lsearch -exact $columns gm_ic]
        dict for {key row} [dict get $table cells] {
            if {[lindex $row $clean] == 1} {
                if {[lindex $row $gm_ic] <= 0} {
                    lappend problems "$corner [lrange $row 0 2] is clean with gm_ic [lindex $row $gm_ic]"
                }
                continue
            }
            incr marked
            if {[lindex $row 1] > 0.2 + 1e-9 || [lindex $row $gm_ic] > 0} {
                lappend problems "$corner [lrange $row 0 2] is marked with gm_ic [lindex $row $gm_ic]"
            }
        }
    }
    step "$marked rows without a clean rung over [llength $corners] npn tables"
    list [expr {$marked > 0}] $problems
} -result {1 {}}

step "clamping MOS biases at the edges of each table's own grid"
set nmos {nf 4 wf 1 l 0.13}
foreach {case vgs vds vsb expected} {
    1 1.3201 0.6 0.2 vgs   2 1.3199 0.6 0.2 {}
    3 -0.0001 0.6 0.2 vgs  4 0.0001 0.6 0.2 {}
    5 0.6 1.3501 0.2 vds   6 0.6 1.3499 0.2 {}
    7 0.6 0.6 0.6001 vsb   8 0.6 0.6 0.5999 {}
    9 0.6 0.6 -0.0001 vsb  10 0.6 0.6 0.0001 {}
} {
    test clamp-1.$case "VGS $vgs V, VDS $vds V, VSB $vsb V clamps '$expected'" -body {
        dict get [vicsize::devices::mos tt sg13_lv_nmos $nmos $vgs $vds $vsb] clamped
    } -result $expected
}

test clamp-1.11 {a VDS just under the grid scales the current and is named} -body {
    set low [vicsize::devices::mos tt sg13_lv_nmos $nmos 0.6 0.0499 0]
    set edge [vicsize::devices::mos tt sg13_lv_nmos $nmos 0.6 0.05 0]
    list [dict get $low clamped] [dict get $edge clamped] \
        [expr {abs([dict get $low id] / [dict get $edge id] - 0.998) < 1e-9}]
} -result {vds {} 1}

test clamp-2.1 {in tables whose VGS grid stops at 1 V, VGS 1.0001 V is clamped to 1 V and 0.9999 V is not} -body {
    set folder [file join $work trimmed]
    file mkdir $folder
    foreach width {1 2} {
        filtered_table [file join $lut sg13_lv_nmos_wf${width}_tt.tbl] [file join $folder sg13_lv_nmos_wf${width}_tt.tbl] \
            {expr {[lindex $values 2] <= 1.0}}
    }
    vicsize::devices::use $folder
    try {
        set above [vicsize::devices::mos tt sg13_lv_nmos $nmos 1.0001 0.6 0]
        set below [vicsize::devices::mos tt sg13_lv_nmos $nmos 0.9999 0.6 0]
        set capacitor {}
        vicsize::devices::mos_capacitor tt sg13_lv_nmos {nf 1 wf 2 l 2} 1.1 capacitor
    } finally {
        vicsize::devices::use $lut
    }
    list [dict get $above clamped] [dict get $above vgs] [dict get $below clamped] $capacitor
} -result {vgs 1 {} vgs}

step "naming the values clamped into the noise tables"
foreach {case size vgs vds vsb expected} {
    1 {nf 4 wf 1 l 0.13} 0.2999 0.6 0.2 vgs   2 {nf 4 wf 1 l 0.13} 0.3001 0.6 0.2 {}
    3 {nf 4 wf 1 l 0.13} 0.6 1.3501 0.2 vds   4 {nf 4 wf 1 l 0.13} 0.6 1.3499 0.2 {}
    5 {nf 4 wf 1 l 0.13} 0.6 0.0499 0.2 vds   6 {nf 4 wf 1 l 0.13} 0.6 0.0501 0.2 {}
    7 {nf 4 wf 1 l 0.13} 0.6 0.6 0.6001 vsb   8 {nf 4 wf 1 l 0.13} 0.6 0.6 0.5999 {}
    9 {nf 4 wf 1.5 l 0.2} 1.4 1.4 0.7 {vsb vgs vds}
} {
    test noise-1.$case "the noise model at VGS $vgs V, VDS $vds V, VSB $vsb V names '$expected'" -body {
        lindex [vicsize::devices::mos_noise tt sg13_lv_nmos $size [dict create vgs $vgs vds $vds vsb $vsb]] 2
    } -result $expected
}

test noise-1.10 {a clamped noise point answers the values at the edge of the grid} -body {
    set size {nf 4 wf 1 l 0.13}
    set outside [vicsize::devices::mos_noise tt sg13_lv_nmos $size {vgs 0.2 vds 0.6 vsb 0.2}]
    set edge [vicsize::devices::mos_noise tt sg13_lv_nmos $size {vgs 0.3 vds 0.6 vsb 0.2}]
    list [expr {[lindex $outside 0] == [lindex $edge 0]}] [expr {[lindex $outside 1] == [lindex $edge 1]}] [lindex $edge 2]
} -result {1 1 {}}

step "clamping the gate of MOS capacitors and resistors"
foreach {case vgs expected} {1 1.3201 vgs 2 1.3199 {} 3 -0.0001 vgs 4 0.0001 {}} {
    test gate-1.$case "a MOS capacitor and resistor at VGS $vgs V name '$expected'" -body {
        set capacitor {}
        set resistor {}
        vicsize::devices::mos_capacitor tt sg13_lv_nmos {nf 1 wf 2 l 2} $vgs capacitor
        vicsize::devices::mos_resistor tt sg13_lv_nmos {nf 1 wf 1 l 4} $vgs resistor
        list $capacitor $resistor
    } -result [list $expected $expected]
}

test gate-1.5 {a clamped capacitor and resistor answer their values at the edge, and no variable is needed} -body {
    list [expr {[vicsize::devices::mos_capacitor tt sg13_lv_nmos {nf 1 wf 2 l 2} 1.4]
            == [vicsize::devices::mos_capacitor tt sg13_lv_nmos {nf 1 wf 2 l 2} 1.32]}] \
        [expr {[vicsize::devices::mos_resistor tt sg13_lv_nmos {nf 1 wf 1 l 4} 1.4]
            == [vicsize::devices::mos_resistor tt sg13_lv_nmos {nf 1 wf 1 l 4} 1.32]}]
} -result {1 1}

file delete -force $work
cleanupTests
