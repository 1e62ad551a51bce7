# MOS noise table tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vicsize::corners
package require vicsize::table
package require vicsize::runner
package require vicsize::char
package require vicsize::char::mos_noise

set work [file join $root build tests noise_table]
file delete -force $work
file mkdir $work
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set models_dir [vicsize::char::models_dir ihp-sg13g2]
set lut [file join $root build lut]
set boltzmann 1.380649e-23

proc step {text} {
    puts "noise_table.test: $text"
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

proc within {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# Run the direct noise deck of tests/cases at one bias and return its printed values
proc direct_noise {name device model temperature fingers width length vgs vds vsb} {
    global root work models_dir
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set text [string map [list @MODELS@ $models_dir @MODEL@ $model @TEMPERATURE@ $temperature \
        @DEVICE@ $device @FINGERS@ $fingers @FINGER_WIDTH@ $width @LENGTH@ $length \
        @GATE@ [expr {$sign * $vgs}] @DRAIN@ [expr {$sign * $vds}] @BODY@ [expr {-$sign * $vsb}]] \
        [read_text [file join $root tests cases noise_direct.spice]]]
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "noise_direct.spice keeps the placeholder $placeholder"
    }
    set folder [file join $work $name]
    file mkdir $folder
    write_text [file join $folder deck.spice] $text
    vicsize::runner::run [list [file join $folder deck.spice]] 1
    set values [dict create]
    foreach line [split [read_text [file join $folder run.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    foreach key {low high gm id} {
        if {![dict exists $values $key]} {
            error "the direct run $name printed no $key"
        }
    }

    # Split the two densities at 10 kHz and 100 MHz into white and flicker
    set flicker [expr {([dict get $values low] - [dict get $values high]) / (1.0 / 1e4 - 1.0 / 1e8)}]
    set white [expr {[dict get $values high] - $flicker / 1e8}]
    dict set values white $white
    dict set values flicker_hz [expr {$flicker / $white}]
    dict set values gamma [expr {$white / (4.0 * $::boltzmann * ($temperature + 273.15) * [dict get $values gm])}]
    return $values
}

# Characterise one device and finger width at mos_tt and 27 C into the work folder
proc characterise {device width} {
    global work models_dir
    set saved [list $vicsize::char::mos_noise::devices $vicsize::char::mos_noise::finger_widths]
    set vicsize::char::mos_noise::devices [list $device]
    set vicsize::char::mos_noise::finger_widths [list $width]
    try {
        set folder [file join $work noise_${device}_$width mos_tt_27]
        foreach deck [vicsize::char::mos_noise::plan mos_tt 27 $models_dir] {
            lassign $deck name text
            file mkdir [file join $folder $name]
            write_text [file join $folder $name deck.spice] $text
            vicsize::runner::run [list [file join $folder $name deck.spice]] 1
        }
        set table [lindex [vicsize::char::mos_noise::collect $folder] 0]
    } finally {
        lassign $saved vicsize::char::mos_noise::devices vicsize::char::mos_noise::finger_widths
    }
    set path [file join $work [dict get $table name].tbl]
    set header [dict create kit "ihp-sg13g2 test" device [dict get $table name] corner tt \
        model mos_tt temperature 27 axes [dict get $table axes] columns [dict get $table columns] \
        units [dict get $table units]]
    vicsize::table::write $path $header [vicsize::table::format_rows [dict get $table columns] [dict get $table rows]]
    return [list $folder [vicsize::table::read $path ihp-sg13g2]]
}

# Collect one device of a run folder with a module loaded in a fresh interpreter
proc collect_with {lib folder device width {grid {}}} {
    set probe [interp create]
    try {
        $probe eval [list set auto_path [concat [list $lib] $::auto_path]]
        $probe eval {package require vicsize::char}
        $probe eval {package require vicsize::char::mos_noise}
        $probe eval [list set vicsize::char::mos_noise::devices $device]
        $probe eval [list set vicsize::char::mos_noise::finger_widths $width]
        dict for {name values} $grid {
            $probe eval [list set vicsize::char::mos_noise::$name $values]
        }
        return [lindex [$probe eval [list vicsize::char::mos_noise::collect $folder]] 0]
    } finally {
        interp delete $probe
    }
}

# Find one row of a collected table by its four axes
proc table_row {table point} {
    foreach row [dict get $table rows] {
        set found 1
        foreach axis {l_um vsb_v vgs_v vds_v} value [lrange $row 0 3] {
            if {abs($value - [dict get $point $axis]) > 1e-6} {
                set found 0
                break
            }
        }
        if {$found} {
            return $row
        }
    }
    error "the table has no row at $point"
}

# Write a run folder of one grid point with the given amplitude densities at 1 kHz and 10 MHz
proc synthetic_run {name low high ids gm temperature} {
    global work
    set folder [file join $work $name]
    set run [file join $folder sg13_lv_nmos_wf1]
    file mkdir $run
    write_text [file join $run noise.txt] \
        [format "1e3 0.6 %.12e %.6e %.6e\n1e7 0.6 %.12e %.6e %.6e\n" $low $ids $gm $high $ids $gm]
    write_text [file join $run run.log] \
        [format "Doing analysis at TEMP = %.6f and TNOM = 27.000000\n" $temperature]
    return $folder
}

set one_point {lengths 0.13 source_body 0 drain 0.6 gate 0.6}

cd $root

step "characterising sg13_lv_nmos with 1 um fingers at tt"
lassign [characterise sg13_lv_nmos 1] nmos_folder nmos_table
set point {l_um 0.13 vsb_v 0 vgs_v 0.6 vds_v 0.6}
set direct [direct_noise nmos_direct sg13_lv_nmos mos_tt 27 10 1 0.13 0.6 0.6 0]

test noise-1.1 {gamma of ten 1 um NMOS fingers against the table within 3 %} -body {
    set table_gamma [vicsize::table::lookup $nmos_table gamma $point]
    step [format "NMOS gamma: table %.4f, direct .noise %.4f" $table_gamma [dict get $direct gamma]]
    within $table_gamma [dict get $direct gamma] 0.03
} -result 1

test noise-1.2 {the flicker corner of ten 1 um NMOS fingers against the table within 3 %} -body {
    set table_corner [vicsize::table::lookup $nmos_table flicker_hz $point]
    step [format "NMOS flicker corner: table %.4g Hz, direct .noise %.4g Hz" $table_corner [dict get $direct flicker_hz]]
    within $table_corner [dict get $direct flicker_hz] 0.03
} -result 1

test noise-1.3 {a copy that takes 2kT for 4kT fails the gamma check} -body {
    set copy [file join $work patched]
    file mkdir $copy
    file copy -force [file join $root lib] $copy
    exec patch -s -d $copy -p1 < [file join $root tests cases noise_half_thermal.patch]
    set table [collect_with [file join $copy lib] $nmos_folder sg13_lv_nmos 1]
    set gamma [lindex [table_row $table $point] [lsearch [dict get $table columns] gamma]]
    step [format "gamma of the patched copy: %.4f against direct .noise %.4f" $gamma [dict get $direct gamma]]
    within $gamma [dict get $direct gamma] 0.03
} -result 0

step "characterising sg13_lv_pmos with 2 um fingers at tt"
lassign [characterise sg13_lv_pmos 2] pmos_folder pmos_table
set pmos_point {l_um 0.3 vsb_v 0.2 vgs_v 0.7 vds_v 0.6}
set pmos_direct [direct_noise pmos_direct sg13_lv_pmos mos_tt 27 5 2 0.3 0.7 0.6 0.2]

test noise-2.1 {gamma and flicker corner of five 2 um PMOS fingers against the table within 3 %} -body {
    set table_gamma [vicsize::table::lookup $pmos_table gamma $pmos_point]
    set table_corner [vicsize::table::lookup $pmos_table flicker_hz $pmos_point]
    step [format "PMOS gamma: table %.4f, direct %.4f; flicker corner: table %.4g Hz, direct %.4g Hz" \
        $table_gamma [dict get $pmos_direct gamma] $table_corner [dict get $pmos_direct flicker_hz]]
    list [within $table_gamma [dict get $pmos_direct gamma] 0.03] \
        [within $table_corner [dict get $pmos_direct flicker_hz] 0.03]
} -result {1 1}

step "reading every noise table that make char built"
set corners [lmap corner [dict get [vicsize::corners::read signoff/rx-crossings.toml $root] corners] {dict get $corner name}]
set names {sg13_lv_nmos_wf1 sg13_lv_nmos_wf2 sg13_lv_pmos_wf1 sg13_lv_pmos_wf2}

test built-1.1 {every device and finger width has a noise table at every corner, and each reads back} -body {
    set problems {}
    foreach name $names {
        foreach corner $corners {
            set path [file join $lut ${name}_noise_$corner.tbl]
            if {[catch {vicsize::table::read $path ihp-sg13g2} table]} {
                lappend problems $table
                continue
            }
            foreach {field expected} [list corner $corner noise_frequencies_hz {1e3 1e7} \
                    columns {l_um vsb_v vgs_v vds_v id_w gm_id gamma flicker_hz}] {
                if {[vicsize::table::field $table $field] ne $expected} {
                    lappend problems "$path has the $field '[vicsize::table::field $table $field]'"
                }
            }
        }
    }
    step "read [expr {[llength $names] * [llength $corners]}] noise tables from $lut"
    set problems
} -result {}

test built-1.2 {id_w and gm_id of the noise tables match the main MOS tables at every shared point of tt and ss_hot} -body {
    set worst {0 0}
    foreach name $names {
        foreach corner {tt ss_hot} {
            set noise [vicsize::table::read [file join $lut ${name}_noise_$corner.tbl] ihp-sg13g2]
            set main [vicsize::table::read [file join $lut ${name}_$corner.tbl] ihp-sg13g2]
            dict for {key row} [dict get $noise cells] {
                lassign $row length vsb vgs vds id_w gm_id
                if {abs($vgs * 10 - round($vgs * 10)) > 1e-6} {
                    continue
                }
                set at [dict create l_um $length vsb_v $vsb vgs_v $vgs vds_v $vds]
                set main_id [vicsize::table::lookup $main id_w $at]
                set main_gm_id [vicsize::table::lookup $main gm_id $at]
                set worst [list [expr {max([lindex $worst 0], abs($id_w / $main_id - 1))}] \
                    [expr {max([lindex $worst 1], abs($gm_id / $main_gm_id - 1))}]]
            }
        }
    }
    step [format "largest difference to the main tables: id_w %.2g, gm_id %.2g" {*}$worst]
    list [expr {[lindex $worst 0] < 1e-3}] [expr {[lindex $worst 1] < 1e-3}]
} -result {1 1}

test built-1.3 {the white density at ss_hot against 4kT gamma gm with gm from the main table within 5 %} -body {
    set noise [vicsize::table::read [file join $lut sg13_lv_nmos_wf1_noise_ss_hot.tbl] ihp-sg13g2]
    set main [vicsize::table::read [file join $lut sg13_lv_nmos_wf1_ss_hot.tbl] ihp-sg13g2]
    set at {l_um 0.2 vsb_v 0 vgs_v 0.7 vds_v 0.6}
    set gm [expr {10.0 * [vicsize::table::lookup $main id_w $at] * [vicsize::table::lookup $main gm_id $at]}]

    # Four kT gamma gm at 125 C for ten 1 um fingers
    set hand [expr {4.0 * $boltzmann * (125 + 273.15) * [vicsize::table::lookup $noise gamma $at] * $gm}]
    set hot [direct_noise nmos_hot sg13_lv_nmos mos_ss 125 10 1 0.2 0.7 0.6 0]
    step [format "white density at ss_hot: hand %.4g A^2/Hz, direct .noise %.4g A^2/Hz" $hand [dict get $hot white]]
    within $hand [dict get $hot white] 0.05
} -result 1

test built-1.4 {the tt noise tables hold the grid of the module, up to the 1.32 V supply of ff_cold_high} -body {
    set result {}
    foreach name $names {
        set table [vicsize::table::read [file join $lut ${name}_noise_tt.tbl] ihp-sg13g2]
        foreach {axis expected} [list l_um $vicsize::char::mos_noise::lengths \
                vsb_v $vicsize::char::mos_noise::source_body vgs_v $vicsize::char::mos_noise::gate \
                vds_v $vicsize::char::mos_noise::drain] {
            set values [dict get $table axis_values $axis]
            if {[llength $values] != [llength $expected]} {
                lappend result "$name $axis has [llength $values] values"
                continue
            }
            foreach value $values reference $expected {
                if {abs($value - $reference) > 1e-9} {
                    lappend result "$name $axis holds $value where $reference is expected"
                }
            }
        }
        lappend result [expr {[lindex [dict get $table axis_values vgs_v] end] >= 1.32}] \
            [expr {[lindex [dict get $table axis_values vds_v] end] >= 1.32}] \
            [lindex [dict get $table axis_values vsb_v] end]
    }
    step "noise grids of $names at tt: $result"
    set result
} -result {1 1 0.6 1 1 0.6 1 1 0.6 1 1 0.6}

step "reading broken noise tables"
set good [file join $work sg13_lv_nmos_wf1_noise.tbl]
set lines [split [read_text $good] \n]

test read-1.1 {a garbled value is refused with its file and line} -body {
    set broken [lreplace $lines 40 40 [lreplace [lindex $lines 40] 6 6 0.8x3]]
    write_text $work/garbled.tbl [join $broken \n]
    vicsize::table::read $work/garbled.tbl
} -returnCodes error -result "table $work/garbled.tbl:41: '0.8x3' is no number"

test read-1.2 {a truncated table is refused with its name} -body {
    write_text $work/truncated.tbl [join [lrange $lines 0 end-100] \n]
    vicsize::table::read $work/truncated.tbl
} -returnCodes error -result "table $work/truncated.tbl: no end line, the file is truncated"

test read-1.3 {a table with rows missing but an end line is refused with its name} -body {
    write_text $work/short.tbl [join [concat [lrange $lines 0 end-100] [list end]] \n]
    vicsize::table::read $work/short.tbl
} -returnCodes error -match glob -result "table $work/short.tbl: * rows where the header says *"

foreach {axis outside inside} {
    l_um 0.1299 0.1301   l_um 1.0001 0.9999
    vsb_v -0.0001 0.0001  vsb_v 0.6001 0.5999
    vgs_v 0.2999 0.3001   vgs_v 1.3501 1.3499
    vds_v 0.0499 0.0501   vds_v 1.3501 1.3499
} {
    test grid-1.$axis.$outside "$axis = $outside is refused and $inside is answered" -body {
        set base {l_um 0.2 vsb_v 0.2 vgs_v 0.6 vds_v 0.6}
        set refused [catch {vicsize::table::lookup $nmos_table gamma [dict replace $base $axis $outside]} message]
        set answered [expr {[vicsize::table::lookup $nmos_table gamma [dict replace $base $axis $inside]] > 0}]
        list $refused [string match "*outside the grid of $good*" $message] $answered
    } -result {1 1 1}
}

step "collecting broken noise runs"
set noise_file [file join $nmos_folder sg13_lv_nmos_wf1 noise.txt]
set noise_lines [split [string trim [read_text $noise_file]] \n]

# Copy the NMOS run folder with its noise file replaced
proc broken_run {name lines {log ""}} {
    global work nmos_folder
    set folder [file join $work $name mos_tt_27]
    file mkdir [file join $folder sg13_lv_nmos_wf1]
    write_text [file join $folder sg13_lv_nmos_wf1 noise.txt] [join $lines \n]
    set source [file join $nmos_folder sg13_lv_nmos_wf1 run.log]
    write_text [file join $folder sg13_lv_nmos_wf1 run.log] [expr {$log eq "" ? [read_text $source] : $log}]
    return $folder
}

test collect-1.1 {a missing noise file is refused with its name} -body {
    file mkdir $work/empty/sg13_lv_nmos_wf1
    write_text $work/empty/sg13_lv_nmos_wf1/run.log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    collect_with [file join $root lib] $work/empty sg13_lv_nmos 1
} -returnCodes error -result "the noise file $work/empty/sg13_lv_nmos_wf1/noise.txt cannot be read"

test collect-1.2 {a garbled value is refused with its file and line} -body {
    set folder [broken_run garbled [lreplace $noise_lines 40 40 [lreplace [lindex $noise_lines 40] 2 2 1.2x-12]]]
    collect_with [file join $root lib] $folder sg13_lv_nmos 1
} -returnCodes error -result "$work/garbled/mos_tt_27/sg13_lv_nmos_wf1/noise.txt:41: '1.2x-12' is no finite number"

test collect-1.3 {a nan density is refused with its file and line} -body {
    set line [lindex $noise_lines 10]
    set folder [broken_run nan [lreplace $noise_lines 10 10 [lreplace $line 2 2 nan]]]
    collect_with [file join $root lib] $folder sg13_lv_nmos 1
} -returnCodes error -result "$work/nan/mos_tt_27/sg13_lv_nmos_wf1/noise.txt:11: 'nan' is no finite number"

test collect-1.4 {a truncated noise file is refused with its name} -body {
    set folder [broken_run truncated [lrange $noise_lines 0 end-2]]
    collect_with [file join $root lib] $folder sg13_lv_nmos 1
} -returnCodes error -result "$work/truncated/mos_tt_27/sg13_lv_nmos_wf1/noise.txt: [expr {[llength $noise_lines] - 2}] rows where the run writes [llength $noise_lines]"

test collect-1.5 {two points written in the wrong order are refused} -body {
    set folder [broken_run order [concat [lrange $noise_lines 2 3] [lrange $noise_lines 0 1] [lrange $noise_lines 4 end]]]
    collect_with [file join $root lib] $folder sg13_lv_nmos 1
} -returnCodes error -match glob -result "$work/order/mos_tt_27/sg13_lv_nmos_wf1/noise.txt:1: the gate reads * where 0.3 is expected"

test collect-1.6 {a run log that reports no temperature is refused with its name} -body {
    set folder [broken_run notemp $noise_lines "no analysis\n"]
    collect_with [file join $root lib] $folder sg13_lv_nmos 1
} -returnCodes error -result "$work/notemp/mos_tt_27/sg13_lv_nmos_wf1/run.log: the run reports the temperatures '' where one is expected"

foreach {case first second} {1 27 125 2 125 27} {
    test collect-2.$case "a run log that reports $first C and then $second C is refused" -body {
        set folder [broken_run twotemp$case $noise_lines \
            "Doing analysis at TEMP = $first.000000 and TNOM = 27.000000\nDoing analysis at TEMP = $second.000000 and TNOM = 27.000000\n"]
        collect_with [file join $root lib] $folder sg13_lv_nmos 1
    } -returnCodes error -result "$work/twotemp$case/mos_tt_27/sg13_lv_nmos_wf1/run.log: the run reports the temperatures '27.000000 125.000000' where one is expected"
}

step "solving white and flicker densities of one written point"
foreach {case temperature} {1 27 2 125} {
    test solve-1.$case "white and flicker terms of a written point at $temperature C against a hand calculation" -body {
        # White 1e-23 A^2/Hz and a 10 MHz corner, gm 1 mS
        set low [expr {sqrt(1e-23 + 1e-16 / 1e3)}]
        set high [expr {sqrt(1e-23 + 1e-16 / 1e7)}]
        set folder [synthetic_run solve$case $low $high 1e-4 1e-3 $temperature]
        set row [lindex [dict get [collect_with [file join $root lib] $folder sg13_lv_nmos 1 $one_point] rows] 0]
        set gamma [expr {1e-23 / (4.0 * $boltzmann * ($temperature + 273.15) * 1e-3)}]
        step [format "gamma %.5f against %.5f from the formula, flicker corner %.6g Hz" [lindex $row 6] $gamma [lindex $row 7]]
        list [within [lindex $row 6] $gamma 1e-6] [within [lindex $row 7] 1e7 1e-6] \
            [within [lindex $row 4] 2.5e-5 1e-9] [within [lindex $row 5] 10 1e-9]
    } -result {1 1 1 1}
}

test solve-2.1 {a flicker coefficient just above zero is written} -body {
    set high [expr {sqrt(1e-23)}]
    set folder [synthetic_run above [expr {$high * (1 + 1e-9)}] $high 1e-4 1e-3 27]
    set row [lindex [dict get [collect_with [file join $root lib] $folder sg13_lv_nmos 1 $one_point] rows] 0]
    expr {[lindex $row 7] > 0 && [lindex $row 7] < 1}
} -result 1

test solve-2.2 {a flicker coefficient just below zero is refused with the file and point} -body {
    set high [expr {sqrt(1e-23)}]
    set folder [synthetic_run below [expr {$high * (1 - 1e-9)}] $high 1e-4 1e-3 27]
    collect_with [file join $root lib] $folder sg13_lv_nmos 1 $one_point
} -returnCodes error -match glob -result "$work/below/sg13_lv_nmos_wf1/noise.txt: at l 0.13 vsb 0 vgs 0.6 vds 0.6 the white density * and the flicker coefficient -* are not both positive"

test solve-2.3 {a zero gm is refused with the file and point} -body {
    set folder [synthetic_run nogm 4e-12 3e-12 1e-4 0 27]
    collect_with [file join $root lib] $folder sg13_lv_nmos 1 $one_point
} -returnCodes error -match glob -result "$work/nogm/sg13_lv_nmos_wf1/noise.txt: at l 0.13 vsb 0 vgs 0.6 vds 0.6 the drain current * and gm 0.0 S are not both positive"

file delete -force $work
cleanupTests
