# npn13G2 table tests
package require tcltest
namespace import ::tcltest::*

set root [pwd]
set cases [file join $root tests cases]
set work [file join $root build tests char_npn]
source [file join $root lib vicsize char_npn.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
set spiceinit [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]
set pi [expr {acos(-1)}]

proc step {text} {
    puts "char_npn.test: $text"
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

# Run ngspice on a deck in its own folder and return what it printed
proc simulate {folder text} {
    global spiceinit env
    file mkdir $folder
    write_text [file join $folder deck.spice] $text
    file copy -force $spiceinit [file join $folder .spiceinit]
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.spice 2>@1} output]
    } finally {
        cd $here
    }
    write_text [file join $folder run.log] $output
    if {$status} {
        error "ngspice failed in $folder, see run.log"
    }
    foreach line [split $output \n] {
        if {[regexp {^Error|[Ee]rror:|no such vector} $line]} {
            error "ngspice reported '$line' in $folder"
        }
    }
    return $output
}

# Fill a test deck from tests/cases
proc case_deck {name bias} {
    global cases models
    set text [read_text [file join $cases $name]]
    set text [string map [concat [list @MODELS_DIR@ $models @MODEL@ hbt_typ @TEMPERATURE@ 27] $bias] $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "$name keeps the placeholder $placeholder"
    }
    return $text
}

# Read the 'name = value' lines of a print
proc printed {output name} {
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value] && $key eq $name} {
            return $value
        }
    }
    error "ngspice printed no value of $name"
}

proc read_rows {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    return $rows
}

# Find an AC row by frequency
proc row_at {rows frequency} {
    foreach row $rows {
        if {abs([lindex $row 0] - $frequency) <= 1e-6 * $frequency} {
            return $row
        }
    }
    error "no row at $frequency Hz"
}

proc complex_inverse {re im} {
    set magnitude [expr {$re * $re + $im * $im}]
    return [list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]]
}

# Extrapolate fT from the frequency where |h21| falls through 20
proc h21_transit {rows} {
    set previous {}
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$previous eq "" && $magnitude < 20} {
            error "|h21| starts below 20 at $frequency Hz"
        }
        if {$previous ne "" && $magnitude < 20} {
            lassign $previous low_frequency low_magnitude
            set fraction [expr {log(20.0 / $low_magnitude) / log($magnitude / $low_magnitude)}]
            set crossing [expr {$low_frequency * pow($frequency / $low_frequency, $fraction)}]
            return [expr {20.0 * $crossing}]
        }
        set previous [list $frequency $magnitude]
    }
    error "|h21| never falls below 20 in the sweep"
}

# Find the frequency where |h21| falls through 1, log-linear between points
proc h21_unity {rows} {
    set previous {}
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$previous ne "" && $magnitude < 1} {
            lassign $previous low_frequency low_magnitude
            set fraction [expr {log($low_magnitude) / log($low_magnitude / $magnitude)}]
            return [expr {$low_frequency * pow($frequency / $low_frequency, $fraction)}]
        }
        set previous [list $frequency $magnitude]
    }
    error "|h21| never falls below 1 in the sweep"
}

proc relative {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

# Look up a table value at a grid point
proc cell {column nx vce vbe} {
    global table_cells table_columns
    set key [format "%d %.4f %.4f" $nx $vce $vbe]
    if {![dict exists $table_cells $key]} {
        error "the table has no point $key"
    }
    return [lindex [dict get $table_cells $key] [lsearch -exact $table_columns $column]]
}

# Find the VBE of a collector current along one VCE, log-linear in IC
proc vbe_for_current {nx vce current} {
    set values [vicsize::char::npn::axis_values {0.6 1.0 0.005}]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set low [lindex $values $i-1]
        set high [lindex $values $i]
        set ic_low [cell ic $nx $vce $low]
        set ic_high [cell ic $nx $vce $high]
        if {$ic_low <= $current && $current <= $ic_high} {
            set fraction [expr {log($current / $ic_low) / log($ic_high / $ic_low)}]
            return [list [expr {$low + $fraction * ($high - $low)}] $low $high $fraction]
        }
    }
    error "no VBE gives $current A at Nx = $nx and VCE = $vce"
}

proc between {column nx vce bracket} {
    lassign $bracket - low high fraction
    set a [cell $column $nx $vce $low]
    set b [cell $column $nx $vce $high]
    return [expr {$a + $fraction * ($b - $a)}]
}

# Copy the typical runs and edit one file of the copy
proc edited_runs {name file edit} {
    global work
    set folder [file join $work edited $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $work runs] $folder
    if {$file ne ""} {
        set path [file join $folder $file]
        {*}$edit $path
    }
    return $folder
}

proc replace_line {number text path} {
    set lines [split [read_text $path] \n]
    lset lines [expr {$number - 1}] [string trimright $text \n]
    write_text $path [join $lines \n]
}

# Turn gm (the real part of y21) negative at every frequency of the point
# VBE = 0.805 V, VCE = 0.7 V of one AC file
proc negative_gm {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 16 && abs([lindex $fields 1] - 0.805) < 1e-6 && abs([lindex $fields 2] - 0.7) < 1e-6} {
            lset fields 6 [format %.8e [expr {-abs([lindex $fields 6])}]]
            set line " [join $fields "  "]"
        }
        lappend lines $line
    }
    write_text $path [join $lines \n]
}

proc collect_error {folder} {
    if {![catch {vicsize::char::npn::collect $folder} message]} {
        return "collect passed"
    }
    return $message
}

# Check the tools and the kit
if {[auto_execok ngspice] eq ""} {
    error "ngspice is not on PATH"
}
foreach path [list [file join $models cornerHBT.lib] $spiceinit] {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
}
file delete -force $work
file mkdir $work

# Plan, run and collect hbt_typ at 27 C on the full grid
step "planning hbt_typ at 27 C"
set decks [vicsize::char::npn::plan hbt_typ 27 $models]
set started [clock milliseconds]
foreach deck $decks {
    lassign $deck name text
    step "running $name"
    simulate [file join $work runs $name] $text
}
step "collecting"
set tables [vicsize::char::npn::collect [file join $work runs]]
step [format "plan, ngspice and collect took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
set table [lindex $tables 0]
set table_columns [dict get $table columns]
set table_cells [dict create]
foreach row [dict get $table rows] {
    dict set table_cells [format "%d %.4f %.4f" {*}[lrange $row 0 2]] $row
}

test char_npn-plan-1 {one deck per Nx, title first, placeholders filled} -body {
    step "checking the decks"
    set result {}
    foreach deck $decks {
        lassign $deck name text
        set lines [split $text \n]
        lappend result $name [lindex $lines 0] \
            [regexp {@[A-Z_]+@} $text] \
            [regexp -line "^\\.lib [file join $models cornerHBT.lib] hbt_typ\$" $text] \
            [regexp -line {^\.temp 27$} $text]
    }
    set result
} -result {nx1 {npn13G2 small-signal characterisation} 0 1 1 nx2 {npn13G2 small-signal characterisation} 0 1 1 nx4 {npn13G2 small-signal characterisation} 0 1 1}

test char_npn-plan-2 {a corner that the kit lacks is refused} -body {
    step "planning the corner nokit"
    vicsize::char::npn::plan nokit 27 $models
} -returnCodes error -match glob -result "*cornerHBT.lib has no section nokit"

test char_npn-plan-3 {a missing models folder is refused with the file named} -body {
    step "planning from a missing models folder"
    vicsize::char::npn::plan hbt_typ 27 [file join $work nomodels]
} -returnCodes error -match glob -result "*[file join $work nomodels cornerHBT.lib] cannot be read"

test char_npn-plan-4 {a garbled temperature is refused} -body {
    step "planning at a garbled temperature"
    vicsize::char::npn::plan hbt_typ 27C $models
} -returnCodes error -match glob -result "*'27C' is no number"

test char_npn-grid-1 {a 1 mV step passes and a step just below fails} -body {
    step "checking the grid step limit"
    set result [dict get [vicsize::char::npn::check_grid {nx {2} vbe {0.8 0.81 0.001} vce {0.7 0.7 0.1}}] vbe]
    lappend result [catch {vicsize::char::npn::check_grid {nx {2} vbe {0.8 0.81 0.00099} vce {0.7 0.7 0.1}}}]
} -result {0.8 0.81 0.001 1}

test char_npn-grid-2 {a range that does not end on a step fails} -body {
    step "checking a range off its step"
    vicsize::char::npn::check_grid {nx {2} vbe {0.6 1.0 0.007} vce {0.3 1.2 0.1}}
} -returnCodes error -match glob -result "*does not end on a step"

test char_npn-table-1 {the table is the full grid with the axes first} -body {
    step "checking the table shape"
    set rows [dict get $table rows]
    set widths [lsort -unique [lmap row $rows {llength $row}]]
    set numbers 1
    foreach row $rows {
        foreach value $row {
            if {![string is double -strict $value]} {
                set numbers 0
            }
        }
    }
    list [llength $rows] $widths [dict get $table axes] [lrange $table_columns 0 2] \
        [llength [dict get $table units]] $numbers [dict get $table name]
} -result {3159 20 {nx vce_v vbe_v} {nx vce_v vbe_v} 20 1 npn13G2}

# Bias of the design review's Q1 point, 0.35 mA at Nx = 2 and VCE = 0.7 V
set q1_bracket [vbe_for_current 2 0.7 0.35e-3]
set q1_vbe [lindex $q1_bracket 0]
step [format "0.35 mA at Nx = 2 and VCE = 0.7 V needs VBE = %.4f V" $q1_vbe]
set q1_bias [list @VBE@ [format %.6f $q1_vbe] @VCE@ 0.7 @NX@ 2]
set q1_output [simulate [file join $work q1_op] [case_deck char_npn_op.spice $q1_bias]]
simulate [file join $work q1_ac] [case_deck char_npn_ac.spice $q1_bias]
set q1_sweep [read_rows [file join $work q1_ac sweep.txt]]
set q1_spot [read_rows [file join $work q1_ac spot.txt]]

test char_npn-q1-1 {the interpolated VBE gives 0.35 mA in a direct run} -body {
    set current [printed $q1_output -i(vca)]
    step [format "direct run at that VBE carries %.4f mA" [expr {$current * 1e3}]]
    expr {[relative $current 0.35e-3] < 0.02}
} -result 1

# The emitter input resistance is 1/Re(ye), since Im(ye) stays below 1 % of
# Re(ye) at this bias.
test char_npn-q1-2 {Q1's emitter input resistance at 3.5 GHz is about 95 Ohm} -body {
    set resistance [expr {1.0 / [between ye3g5_re 2 0.7 $q1_bracket]}]
    step [format "table 1/Re(ye) at 3.5 GHz is %.1f Ohm against 95 Ohm" $resistance]
    expr {[relative $resistance 95.0] < 0.10}
} -result 1

test char_npn-q1-3 {the table's input resistance matches a current-driven run} -body {
    set table_resistance [expr {1.0 / [between ye3g5_re 2 0.7 $q1_bracket]}]
    lassign [row_at $q1_spot 3.5e9] - z_re z_im
    set admittance [complex_inverse $z_re $z_im]
    set resistance [expr {1.0 / [lindex $admittance 0]}]
    step [format "second run gives %.1f Ohm, table %.1f Ohm" $resistance $table_resistance]
    expr {[relative $table_resistance $resistance] < 0.10}
} -result 1

test char_npn-q1-4 {the table's fT matches an h21 extrapolation} -body {
    set table_ft [between ft 2 0.7 $q1_bracket]
    set ft [h21_transit [lmap row $q1_sweep {lrange $row 0 2}]]
    step [format "fT: table %.1f GHz, h21 run %.1f GHz" [expr {$table_ft / 1e9}] [expr {$ft / 1e9}]]
    expr {[relative $table_ft $ft] < 0.10}
} -result 1

# Second runs at the grid point VBE = 0.805 V, VCE = 0.7 V, Nx = 2
set grid_bias {@VBE@ 0.805 @VCE@ 0.7 @NX@ 2}
set grid_output [simulate [file join $work grid_op] [case_deck char_npn_op.spice $grid_bias]]
simulate [file join $work grid_ac] [case_deck char_npn_ac.spice $grid_bias]
set grid_sweep [read_rows [file join $work grid_ac sweep.txt]]
set grid_spot [read_rows [file join $work grid_ac spot.txt]]

test char_npn-grid-ye {the emitter admittance matches a current-driven run at all three frequencies} -body {
    set result {}
    foreach {frequency name} {1e9 ye1g 3.5e9 ye3g5 7e9 ye7g} {
        lassign [row_at $grid_spot $frequency] - z_re z_im
        lassign [complex_inverse $z_re $z_im] re im
        set table_re [cell ${name}_re 2 0.7 0.805]
        set table_im [cell ${name}_im 2 0.7 0.805]
        step [format "%s: table %.4g%+.4gj S, second run %.4g%+.4gj S" $name $table_re $table_im $re $im]
        lappend result [expr {[relative $table_re $re] < 0.02}] [expr {[relative $table_im $im] < 0.02}]
    }
    set result
} -result {1 1 1 1 1 1}

test char_npn-grid-dc {IC and beta match a direct operating point} -body {
    set current [printed $grid_output -i(vca)]
    set base [printed $grid_output -i(vba)]
    set beta [expr {$current / $base}]
    step [format "IC: table %.4g A, run %.4g A; beta: table %.1f, run %.1f" \
        [cell ic 2 0.7 0.805] $current [cell beta 2 0.7 0.805] $beta]
    list [expr {[relative [cell ic 2 0.7 0.805] $current] < 0.01}] \
        [expr {[relative [cell beta 2 0.7 0.805] $beta] < 0.01}]
} -result {1 1}

# The table's gm and go lie above the self-heating corner, so they are set
# against the isothermal DC slopes of copies with selft=0.
test char_npn-grid-gm {gm/IC matches the isothermal DC slope} -body {
    set low [printed $grid_output -i(vcbl)]
    set high [printed $grid_output -i(vcbh)]
    set ratio [expr {($high - $low) / 2e-3 / sqrt($high * $low)}]
    step [format "gm/IC: table %.2f /V, DC slope %.2f /V" [cell gm_ic 2 0.7 0.805] $ratio]
    expr {[relative [cell gm_ic 2 0.7 0.805] $ratio] < 0.05}
} -result 1

test char_npn-grid-go {go matches the isothermal DC slope} -body {
    set low [printed $grid_output -i(vccl)]
    set high [printed $grid_output -i(vcch)]
    set slope [expr {($high - $low) / 0.1}]
    step [format "go: table %.4g S, DC slope %.4g S" [cell go 2 0.7 0.805] $slope]
    expr {[relative [cell go 2 0.7 0.805] $slope] < 0.15}
} -result 1

test char_npn-grid-cin {cpi plus cmu matches the base input capacitance} -body {
    lassign [row_at $grid_sweep 1e9] - - - - z_re z_im
    lassign [complex_inverse $z_re $z_im] - im
    set capacitance [expr {$im / (2 * $pi * 1e9)}]
    set sum [expr {[cell cpi 2 0.7 0.805] + [cell cmu 2 0.7 0.805]}]
    step [format "cpi + cmu: table %.4g F, current-driven input %.4g F" $sum $capacitance]
    expr {[relative $sum $capacitance] < 0.02}
} -result 1

test char_npn-grid-cmu {cmu and ccs match the capacitances VBIC reports} -body {
    set cmu [expr {[printed $grid_output @q.xheated.qnpn13g2\[cbc\]] \
        + [printed $grid_output @q.xheated.qnpn13g2\[cbep\]] \
        + [printed $grid_output @xheated:npn13g2_nx_vbic\[cbco\]]}]
    set ccs [printed $grid_output @q.xheated.qnpn13g2\[cbcp\]]
    step [format "cmu: table %.4g F, cbc + cbep + cbco %.4g F; ccs: table %.4g F, cbcp %.4g F" \
        [cell cmu 2 0.7 0.805] $cmu [cell ccs 2 0.7 0.805] $ccs]
    list [expr {[relative [cell cmu 2 0.7 0.805] $cmu] < 0.03}] \
        [expr {[relative [cell ccs 2 0.7 0.805] $ccs] < 0.03}]
} -result {1 1}

# At 1.7e-7 A the device does not heat and qb equals q1 = 1 + qje/VER +
# qjc/VEF, so rb = rbx + rbi/q1 and re is the card value 7.13 Ohm x 4/Nx.
test char_npn-card-rb {rb at VBE = 0.6 V, VCE = 1.2 V matches the hand figure} -body {
    set qje [expr {0.92 * (1 - pow(1 - 0.6 / 0.92, 0.88)) / 0.88}]
    set qjc [expr {0.558 * (1 - pow(1 + 0.6 / 0.558, 0.88)) / 0.88}]
    set q1 [expr {1 + $qje / 5.3 + $qjc / 189}]
    set result {}
    foreach nx {1 2 4} {
        set hand [expr {(6.93 + 22.0 / $q1) * pow(4.0 / $nx, 0.95)}]
        step [format "rb at Nx = %d: table %.2f Ohm, hand %.2f Ohm" $nx [cell rb $nx 1.2 0.6] $hand]
        lappend result [expr {[relative [cell rb $nx 1.2 0.6] $hand] < 0.02}]
    }
    set result
} -result {1 1 1}

test char_npn-card-re {re matches the card at 27 C} -body {
    set result {}
    foreach nx {1 2 4} {
        set hand [expr {7.13 * 4.0 / $nx}]
        step [format "re at Nx = %d: table %.3f Ohm, card %.3f Ohm" $nx [cell re $nx 1.2 0.6] $hand]
        lappend result [expr {[relative [cell re $nx 1.2 0.6] $hand] < 0.01}]
    }
    set result
} -result {1 1 1}

# At 1.1 uA fT is below 1 GHz, so the table reads it at a low rung
test char_npn-low-ft {fT at VBE = 0.65 V matches an h21 extrapolation} -body {
    simulate [file join $work low_ac] [case_deck char_npn_ac.spice {@VBE@ 0.65 @VCE@ 0.7 @NX@ 2}]
    set rows [read_rows [file join $work low_ac sweep.txt]]
    set ft [h21_transit [lmap row $rows {lrange $row 0 2}]]
    step [format "fT at 0.65 V: table %.1f MHz, h21 run %.1f MHz" [expr {[cell ft 2 0.7 0.65] / 1e6}] [expr {$ft / 1e6}]]
    expr {[relative [cell ft 2 0.7 0.65] $ft] < 0.10}
} -result 1

# At VCE = 0.1 V and 0.2 V the device saturates as VBE rises. At hbt_typ
# every ladder reading stays clean, and the table is held to second runs at
# three saturated grid points with the bounds of the VCE = 0.7 V point.
test char_npn-saturated-clean {every row of the hbt_typ table has a clean ladder rung} -body {
    step "checking ladder_clean over the hbt_typ table"
    set column [lsearch -exact $table_columns ladder_clean]
    lsort -unique [lmap row [dict get $table rows] {lindex $row $column}]
} -result 1

foreach {case vbe vce} {1 0.9 0.1 2 0.95 0.1 3 0.95 0.2} {
    set bias [list @VBE@ $vbe @VCE@ $vce @NX@ 2]
    set output [simulate [file join $work saturated_op_$case] [case_deck char_npn_op.spice $bias]]
    simulate [file join $work saturated_ac_$case] [case_deck char_npn_ac.spice $bias]
    set sweep [read_rows [file join $work saturated_ac_$case sweep.txt]]
    set spot [read_rows [file join $work saturated_ac_$case spot.txt]]

    test char_npn-saturated-dc-$case "IC and beta at VBE = $vbe V, VCE = $vce V match a direct operating point" -body {
        set current [printed $output -i(vca)]
        set beta [expr {$current / [printed $output -i(vba)]}]
        step [format "VBE %s V, VCE %s V: IC table %.4g A, run %.4g A; beta table %.2f, run %.2f" $vbe $vce \
            [cell ic 2 $vce $vbe] $current [cell beta 2 $vce $vbe] $beta]
        list [expr {[relative [cell ic 2 $vce $vbe] $current] < 0.01}] \
            [expr {[relative [cell beta 2 $vce $vbe] $beta] < 0.01}]
    } -result {1 1}

    test char_npn-saturated-gm-$case "gm/IC at VBE = $vbe V, VCE = $vce V matches the isothermal DC slope" -body {
        set low [printed $output -i(vcbl)]
        set high [printed $output -i(vcbh)]
        set ratio [expr {($high - $low) / 2e-3 / sqrt($high * $low)}]
        step [format "VBE %s V, VCE %s V: gm/IC table %.3f /V, DC slope %.3f /V" $vbe $vce [cell gm_ic 2 $vce $vbe] $ratio]
        expr {[relative [cell gm_ic 2 $vce $vbe] $ratio] < 0.05}
    } -result 1

    test char_npn-saturated-go-$case "go at VBE = $vbe V, VCE = $vce V matches the isothermal DC slope" -body {
        set slope [expr {([printed $output -i(vcch)] - [printed $output -i(vccl)]) / 0.1}]
        step [format "VBE %s V, VCE %s V: go table %.4g S, DC slope %.4g S" $vbe $vce [cell go 2 $vce $vbe] $slope]
        expr {[relative [cell go 2 $vce $vbe] $slope] < 0.15}
    } -result 1

    test char_npn-saturated-cin-$case "cpi plus cmu at VBE = $vbe V, VCE = $vce V matches the base input capacitance" -body {
        lassign [row_at $sweep 1e9] - - - - z_re z_im
        lassign [complex_inverse $z_re $z_im] - im
        set capacitance [expr {$im / (2 * $pi * 1e9)}]
        set sum [expr {[cell cpi 2 $vce $vbe] + [cell cmu 2 $vce $vbe]}]
        step [format "VBE %s V, VCE %s V: cpi + cmu table %.4g F, current-driven input %.4g F" $vbe $vce $sum $capacitance]
        expr {[relative $sum $capacitance] < 0.02}
    } -result 1

    test char_npn-saturated-ye-$case "the emitter admittance at VBE = $vbe V, VCE = $vce V matches a current-driven run" -body {
        set result {}
        foreach {frequency name} {1e9 ye1g 3.5e9 ye3g5 7e9 ye7g} {
            lassign [row_at $spot $frequency] - z_re z_im
            lassign [complex_inverse $z_re $z_im] re im
            set table_re [cell ${name}_re 2 $vce $vbe]
            set table_im [cell ${name}_im 2 $vce $vbe]
            step [format "VBE %s V, VCE %s V: %s table %.4g%+.4gj S, second run %.4g%+.4gj S" $vbe $vce $name \
                $table_re $table_im $re $im]
            lappend result [expr {[relative $table_re $re] < 0.02}] [expr {[relative $table_im $im] < 0.02}]
        }
        set result
    } -result {1 1 1 1 1 1}

    # Saturation bends h21 away from one pole, so fT is read where |h21|
    # reaches 1 rather than extrapolated from where it falls through 20
    test char_npn-saturated-ft-$case "fT at VBE = $vbe V, VCE = $vce V matches the unity crossing of h21" -body {
        set ft [h21_unity [lmap row $sweep {lrange $row 0 2}]]
        step [format "VBE %s V, VCE %s V: fT table %.3g GHz, |h21| = 1 at %.3g GHz" $vbe $vce \
            [expr {[cell ft 2 $vce $vbe] / 1e9}] [expr {$ft / 1e9}]]
        expr {[relative [cell ft 2 $vce $vbe] $ft] < 0.10}
    } -result 1
}

test char_npn-collect-7 {a point without a clean rung takes gm from the top rung and is marked} -body {
    step "collecting with gm turned negative at every rung of one point"
    set folder [edited_runs unclean nx2/ac.txt negative_gm]
    set rows [dict get [lindex [vicsize::char::npn::collect $folder] 0] rows]
    set marked [lmap row $rows {
        if {[lindex $row end] != 0} {
            continue
        }
        lrange $row 0 2
    }]
    set row [lsearch -exact -inline -index 2 -real [lsearch -exact -all -inline -index 1 -real \
        [lsearch -exact -all -inline -index 0 -integer $rows 2] 0.7] 0.805]
    set top [row_at [lsearch -exact -all -inline -index 2 -real [lsearch -exact -all -inline -index 1 -real \
        [read_rows [file join $folder nx2 ac.txt]] 0.805] 0.7] 1e9]
    set gm_ic [lindex $row [lsearch -exact $table_columns gm_ic]]
    list $marked [expr {abs($gm_ic * [lindex $row 3] - [lindex $top 6]) <= 1e-9 * abs([lindex $top 6])}]
} -result {{{2 0.7000 0.8050}} 1}

test char_npn-pick-1 {a rung just inside both margins is taken, one just outside is not} -body {
    step "checking the rung margins"
    list [lindex [vicsize::char::npn::pick_rung {{1e8 1.001e9 1.0 0.0999} {1e9 0.999e10 1.0 0.0999}} here] 0] \
        [lindex [vicsize::char::npn::pick_rung {{1e8 1.001e9 1.0 0.0999} {1e9 1.001e10 1.0 0.1001}} here] 0] \
        [lindex [vicsize::char::npn::pick_rung {{1e8 1.001e9 1.0 0.0999} {1e9 1.001e10 1.0 0.0999}} here] 0]
} -result {1e8 1e8 1e9}

test char_npn-pick-2 {the pick does not depend on the rung order} -body {
    step "checking the rung order"
    set rungs {{1e6 5e8 1.0 0.01} {1e7 5e8 1.0 0.01} {1e8 5e8 1.0 0.01}}
    list [lindex [vicsize::char::npn::pick_rung $rungs here] 0] \
        [lindex [vicsize::char::npn::pick_rung [lreverse $rungs] here] 0]
} -result {1e7 1e7}

test char_npn-pick-3 {a rung without fT is passed over} -body {
    step "checking a rung without fT"
    lindex [vicsize::char::npn::pick_rung {{1e6 5e8 1.0 0.01} {1e7 {} 1.0 0.01}} here] 0
} -result 1e6

test char_npn-pick-4 {no clean rung is an error} -body {
    step "checking a point without a clean rung"
    vicsize::char::npn::pick_rung {{1e6 5e6 1.0 0.01} {1e7 {} 1.0 0.01}} somewhere
} -returnCodes error -match glob -result "*somewhere: no ladder frequency*"

test char_npn-pick-5 {without a clean rung the answer is empty when none is required, and one just inside is taken} -body {
    step "checking a point without a clean rung when none is required"
    list [vicsize::char::npn::pick_rung {{1e6 9.99e6 1.0 0.01} {1e7 {} 1.0 0.01}} somewhere 0] \
        [lindex [vicsize::char::npn::pick_rung {{1e6 1.001e7 1.0 0.01} {1e7 {} 1.0 0.01}} somewhere 0] 0]
} -result {{} 1e6}

test char_npn-collect-1 {a garbled AC line fails with the file and line named} -body {
    step "collecting a garbled run output"
    set row [read_text [file join $cases char_npn_garbled_row.txt]]
    set folder [edited_runs garbled nx2/ac.txt [list replace_line 1000 $row]]
    collect_error $folder
} -match glob -result "*[file join $work edited garbled nx2 ac.txt]:1000: 6 values where 16 are expected"

test char_npn-collect-2 {a number that is not finite fails with the file named} -body {
    step "collecting a run output with nan"
    set row [read_text [file join $cases char_npn_nan_row.txt]]
    set folder [edited_runs nan nx2/ac.txt [list replace_line 1000 $row]]
    collect_error $folder
} -match glob -result "*[file join $work edited nan nx2 ac.txt]:1000: 'nan' is no finite number"

test char_npn-collect-3 {a missing run folder fails with the folder named} -body {
    step "collecting without the nx4 run"
    set folder [edited_runs missing_run "" {}]
    file delete -force [file join $folder nx4]
    collect_error $folder
} -match glob -result "*the run folder [file join $work edited missing_run nx4] is missing"

test char_npn-collect-4 {a missing run output fails with the file named} -body {
    step "collecting without dc.txt"
    set folder [edited_runs missing_dc nx1/dc.txt {file delete}]
    collect_error $folder
} -match glob -result "*[file join $work edited missing_dc nx1 dc.txt] cannot be read"

test char_npn-collect-5 {a dropped AC line fails with the file and point named} -body {
    step "collecting with one AC line dropped"
    set folder [edited_runs dropped nx1/ac.txt [list replace_line 1000 ""]]
    collect_error $folder
} -match glob -result "*[file join $work edited dropped nx1 ac.txt] has no 1e3 Hz at vbe=0.7500 vce=0.2000"

test char_npn-collect-6 {a collector current just below zero fails} -body {
    step "collecting with IC just below zero"
    set folder [edited_runs negative nx1/dc.txt [list replace_line 1 " 6.00000000e-01  6.00000000e-01  1.00000000e-01  1.00000000e-18 -1.48741000e-10  1.00000000e-06"]]
    collect_error $folder
} -match glob -result "*at vbe=0.6000 vce=0.1000: the DC currents IC = -1e-18 A*"

cleanupTests
