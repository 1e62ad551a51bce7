# Characterisation tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vicsize::corners
package require vicsize::table
package require vicsize::runner
package require vicsize::char
package require vicsize::char::mos
package require vicsize::char::rppd

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vicsize_char_[pid]]
file delete -force $work
file mkdir $work
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set models_dir [vicsize::char::models_dir ihp-sg13g2]
set lut [file join $root build lut]

proc step {text} {
    puts "char.test: $text"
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

# Run one ngspice deck in its own folder and return its printed values
proc simulate {name text} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    write_text [file join $folder deck.spice] $text
    vicsize::runner::run [list [file join $folder deck.spice]] 1
    set values [dict create]
    foreach line [split [read_text [file join $folder run.log]] \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

# Characterise one device and finger width of one model corner into the work folder
proc characterise {device width {module_dir ""}} {
    global work models_dir
    set saved [list $vicsize::char::mos::devices $vicsize::char::mos::finger_widths]
    set vicsize::char::mos::devices [list $device]
    set vicsize::char::mos::finger_widths [list $width]
    try {
        set folder [file join $work mos_${device}_$width]
        foreach deck [vicsize::char::mos::plan mos_tt 27 $models_dir] {
            lassign $deck name text
            file mkdir [file join $folder $name]
            write_text [file join $folder $name deck.spice] $text
            vicsize::runner::run [list [file join $folder $name deck.spice]] 2
        }
        set table [lindex [vicsize::char::mos::collect $folder] 0]
    } finally {
        lassign $saved vicsize::char::mos::devices vicsize::char::mos::finger_widths
    }
    set path [file join $work ${device}_wf$width.tbl]
    set header [dict create kit "ihp-sg13g2 test" device [dict get $table name] corner tt \
        model mos_tt temperature 27 axes [dict get $table axes] columns [dict get $table columns] \
        units [dict get $table units]]
    vicsize::table::write $path $header [vicsize::table::format_rows [dict get $table columns] [dict get $table rows]]
    return [list $folder [vicsize::table::read $path ihp-sg13g2]]
}

# Direct op and AC run of one MOS at VGS = VDS = 0.6 V
proc direct_mos {name device width fingers length} {
    global models_dir
    set sign [expr {$device eq "sg13_lv_pmos" ? "-" : ""}]
    return [simulate $name "* direct MOS point
.lib $models_dir/cornerMOSlv.lib mos_tt
.temp 27
Vgate gate 0 ${sign}0.6 AC 1
Vdrain drain 0 ${sign}0.6
X1 drain gate 0 0 $device w=[expr {$fingers * $width}]u l=${length}u ng=$fingers
.control
op
let id = abs(@n.x1.n$device\[ids\])
let gm = abs(@n.x1.n$device\[gm\])
let cgg_alone = @n.x1.n$device\[cgg\]
print id gm cgg_alone
ac lin 1 1e6 1e6
let cgate = abs(imag(i(vgate))) / (2 * 3.14159265358979 * 1e6)
print cgate
.endc
.end
"]
}

# Direct op run of four fingers of one MOS at a bias given as magnitudes, at
# the model corner and temperature of a table
proc direct_bias {name table vgs vds vsb length} {
    global models_dir
    set device [vicsize::table::field $table device]
    set width [vicsize::table::field $table finger_width_um]
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    return [simulate $name "* direct MOS bias point
.lib $models_dir/cornerMOSlv.lib [vicsize::table::field $table model]
.temp [vicsize::table::field $table temperature]
Vgate gate 0 [expr {$sign * $vgs}]
Vdrain drain 0 [expr {$sign * $vds}]
Vbody body 0 [expr {-$sign * $vsb}]
X1 drain gate 0 body $device w=[expr {4 * $width}]u l=${length}u ng=4
.control
op
let id = abs(@n.x1.n$device\[ids\])
let gm = abs(@n.x1.n$device\[gm\])
print id gm
.endc
.end
"]
}

# Find the gm/ID peak along VGS by stepping the grid of a table
proc gm_id_peak {table length vds vsb} {
    set best {}
    foreach vgs [dict get $table axis_values vgs_v] {
        set value [vicsize::table::lookup $table gm_id [dict create l_um $length vsb_v $vsb vgs_v $vgs vds_v $vds]]
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $vgs $value]
        }
    }
    return $best
}

# Size one point of a built table and hold it to the table and to a direct op,
# with a sane width between 0.1 um and 1 mm
proc check_width {name table current gm_id length vds vsb} {
    set answer [vicsize::table::mos_width $table $current $gm_id $length $vds $vsb]
    set vgs [dict get $answer vgs_v]
    set width [dict get $answer width_um]
    set point [dict create l_um $length vsb_v $vsb vgs_v $vgs vds_v $vds]
    set table_gm_id [vicsize::table::lookup $table gm_id $point]
    set table_id [expr {$width * [vicsize::table::lookup $table id_w $point]}]
    lassign [gm_id_peak $table $length $vds $vsb] peak_vgs peak
    set direct [direct_bias $name $table $vgs $vds $vsb $length]
    set scale [expr {$width / (4.0 * [vicsize::table::field $table finger_width_um])}]
    set direct_id [expr {$scale * [dict get $direct id]}]
    set direct_gm_id [expr {[dict get $direct gm] / [dict get $direct id]}]
    step [format "%s: VGS %.4f V above the peak of %.2f at %.2f V, W %.4g um, table %.4g A at gm/ID %.3f, direct op %.4g A at gm/ID %.3f" \
        $name $vgs $peak $peak_vgs $width $table_id $table_gm_id $direct_id $direct_gm_id]
    list [expr {$vgs > $peak_vgs}] [expr {$width > 0.1 && $width < 1000}] [within $table_gm_id $gm_id 0.01] [within $table_id $current 0.01] \
        [within $direct_gm_id $gm_id 0.01] [within $direct_id $current 0.01]
}

cd $root

step "reading the corners"
test corners-1.1 {the crossings configuration holds the five locked corners and the seven crossings} -body {
    set setup [vicsize::corners::read signoff/rx-crossings.toml $root]
    list [dict get $setup kit] [llength [dict get $setup corners]] \
        [lmap corner [lrange [dict get $setup corners] 0 4] {dict get $corner name}]
} -result {ihp-sg13g2 12 {tt ss_hot ff_cold sf fs}}

test corners-1.2 {a missing configuration is refused with its name} -body {
    vicsize::corners::read signoff/absent.toml $root
} -returnCodes error -result {corner file signoff/absent.toml cannot be read}

test corners-1.3 {a garbled line is refused with its file and line} -body {
    write_text $work/garbled.toml "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"
    vicsize::corners::read $work/garbled.toml /
} -returnCodes error -match glob -result {*garbled.toml:4: cannot read the line 'process tt'}

test corners-1.4 {a corner listed twice is refused} -body {
    set corner "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"
    write_text $work/twice.toml "kit = \"ihp-sg13g2\"\n$corner$corner"
    vicsize::corners::read $work/twice.toml /
} -returnCodes error -match glob -result {*corner tt is listed twice}

test corners-1.5 {a corner without a temperature is refused} -body {
    write_text $work/notemp.toml "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n"
    vicsize::corners::read $work/notemp.toml /
} -returnCodes error -match glob -result {*the corner has no temp}

test corners-1.6 {the made-up kit nokit is refused with its name} -body {
    write_text $work/nokit.toml "kit = \"nokit\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"
    lassign [list [catch {exec tclsh bin/vicsize char -config $work/nokit.toml -out $work/nokit} message]] status
    list $status [string match "*the kit nokit is not installed*" $message]
} -result {1 1}

step "characterising sg13_lv_nmos with 1 um fingers at tt"
lassign [characterise sg13_lv_nmos 1] nmos_folder nmos_table
set point {l_um 0.13 vsb_v 0 vgs_v 0.6 vds_v 0.6}
set direct [direct_mos nmos_direct sg13_lv_nmos 1 10 0.13]

test mos-1.1 {ID of ten 1 um fingers against the table within 1 %} -body {
    set table_id [expr {10 * [vicsize::table::lookup $nmos_table id_w $point]}]
    step [format "ID: table %.4g A, direct op %.4g A" $table_id [dict get $direct id]]
    within $table_id [dict get $direct id] 0.01
} -result 1

test mos-1.2 {gm of ten 1 um fingers against the table within 1 %} -body {
    set table_id [expr {10 * [vicsize::table::lookup $nmos_table id_w $point]}]
    set table_gm [expr {$table_id * [vicsize::table::lookup $nmos_table gm_id $point]}]
    step [format "gm: table %.4g S, direct op %.4g S" $table_gm [dict get $direct gm]]
    within $table_gm [dict get $direct gm] 0.01
} -result 1

test mos-1.3 {the whole gate capacitance against an AC run within 5 %} -body {
    set ac [direct_mos nmos_ac sg13_lv_nmos 1 4 0.13]
    set table_cgg [expr {4 * [vicsize::table::lookup $nmos_table cgg_w $point]}]
    step [format "Cgg: table %.4g F, AC %.4g F, operating-point cgg alone %.4g F" \
        $table_cgg [dict get $ac cgate] [dict get $ac cgg_alone]]
    within $table_cgg [dict get $ac cgate] 0.05
} -result 1

test mos-1.4 {a copy that drops the overlap terms fails the gate capacitance check} -body {
    set copy [file join $work patched]
    file mkdir $copy
    file copy -force [file join $root lib] $copy
    exec patch -s -d $copy -p1 < [file join $root tests cases char_drop_overlap.patch]
    set probe [interp create]
    $probe eval [list set auto_path [concat [list [file join $copy lib]] $auto_path]]
    $probe eval {package require vicsize::char::mos}
    $probe eval [list set vicsize::char::mos::devices sg13_lv_nmos]
    $probe eval [list set vicsize::char::mos::finger_widths 1]
    set table [lindex [$probe eval [list vicsize::char::mos::collect $nmos_folder]] 0]
    interp delete $probe
    set columns [dict get $table columns]
    set row {}
    foreach candidate [dict get $table rows] {
        lassign $candidate length vsb vgs vds
        if {abs($length - 0.13) < 1e-6 && abs($vsb) < 1e-6 && abs($vgs - 0.6) < 1e-6 && abs($vds - 0.6) < 1e-6} {
            set row $candidate
        }
    }
    set table_cgg [expr {4 * [lindex $row [lsearch $columns cgg_w]]}]
    set ac [direct_mos nmos_ac_copy sg13_lv_nmos 1 4 0.13]
    step [format "Cgg of the patched copy: %.4g F against AC %.4g F" $table_cgg [dict get $ac cgate]]
    within $table_cgg [dict get $ac cgate] 0.05
} -result 0

test sweep-1.1 {a sweep one row short of the 67 by 27 grid is refused with its name} -body {
    set sweep [file join $nmos_folder sg13_lv_nmos_wf1 sweep_0.13_0.6.txt]
    set lines [split [string trim [read_text $sweep]] \n]
    write_text $work/short_sweep.txt [join [lrange $lines 0 end-1] \n]
    list [llength $lines] [catch {vicsize::char::mos::read_sweep $work/short_sweep.txt} message] $message
} -result [list 1809 1 "$work/short_sweep.txt: 1808 rows where the sweep has 1809"]

test sweep-1.2 {a gate value off its grid step is refused with the file and line} -body {
    set sweep [file join $nmos_folder sg13_lv_nmos_wf1 sweep_0.13_0.6.txt]
    set lines [split [string trim [read_text $sweep]] \n]
    lset lines 1 [lreplace [lindex $lines 1] 0 0 0.021]
    write_text $work/off_step.txt [join $lines \n]
    vicsize::char::mos::read_sweep $work/off_step.txt
} -returnCodes error -result "$work/off_step.txt:2: the gate sweep reads 0.021 where 0.02 is expected"

step "characterising sg13_lv_pmos with 2 um fingers at tt"
lassign [characterise sg13_lv_pmos 2] pmos_folder pmos_table
set pmos_direct [direct_mos pmos_direct sg13_lv_pmos 2 5 0.13]

test mos-2.1 {ID and gm of five 2 um PMOS fingers against the table within 1 %} -body {
    set table_id [expr {10 * [vicsize::table::lookup $pmos_table id_w $point]}]
    set table_gm [expr {$table_id * [vicsize::table::lookup $pmos_table gm_id $point]}]
    step [format "PMOS ID: table %.4g A, direct %.4g A; gm: table %.4g S, direct %.4g S" \
        $table_id [dict get $pmos_direct id] $table_gm [dict get $pmos_direct gm]]
    list [within $table_id [dict get $pmos_direct id] 0.01] [within $table_gm [dict get $pmos_direct gm] 0.01]
} -result {1 1}

step "interpolating and refusing points off the grid"
test grid-1.1 {a point halfway between grid points is the mean of its neighbours} -body {
    set low [vicsize::table::lookup $nmos_table id_w {l_um 0.13 vsb_v 0 vgs_v 0.6 vds_v 0.6}]
    set high [vicsize::table::lookup $nmos_table id_w {l_um 0.13 vsb_v 0 vgs_v 0.62 vds_v 0.6}]
    set middle [vicsize::table::lookup $nmos_table id_w {l_um 0.13 vsb_v 0 vgs_v 0.61 vds_v 0.6}]
    within $middle [expr {($low + $high) / 2.0}] 1e-9
} -result 1

foreach {axis outside inside} {
    l_um 0.1299 0.1301   l_um 1.0001 0.9999
    vsb_v -0.0001 0.0001  vsb_v 0.6001 0.5999
    vgs_v -0.0001 0.0001  vgs_v 1.3201 1.3199
    vds_v 0.0499 0.0501   vds_v 1.3501 1.3499
} {
    test grid-2.$axis.$outside "$axis = $outside is refused and $inside is answered" -body {
        set base {l_um 0.2 vsb_v 0.2 vgs_v 0.6 vds_v 0.6}
        set refused [catch {vicsize::table::lookup $nmos_table id_w [dict replace $base $axis $outside]} message]
        set answered [expr {[vicsize::table::lookup $nmos_table id_w [dict replace $base $axis $inside]] > 0}]
        list $refused [string match "*outside the grid*" $message] $answered
    } -result {1 1 1}
}

test grid-3.1 {the width for a current at a gm/ID reproduces that current} -body {
    set answer [vicsize::table::mos_width $nmos_table 100e-6 10 0.2 0.6 0]
    set point [dict create l_um 0.2 vsb_v 0 vgs_v [dict get $answer vgs_v] vds_v 0.6]
    list [within [vicsize::table::lookup $nmos_table gm_id $point] 10 1e-3] \
        [within [expr {[dict get $answer width_um] * [vicsize::table::lookup $nmos_table id_w $point]}] 100e-6 1e-6]
} -result {1 1}

test grid-3.2 {a gm/ID that the device never reaches is refused} -body {
    vicsize::table::mos_width $nmos_table 100e-6 45 0.2 0.6 0
} -returnCodes error -match glob -result {gm_id = 45 is not reached*}

step "sizing on the strong-inversion side of the cold tables"
set cold_pmos [vicsize::table::read [file join $lut sg13_lv_pmos_wf1_ss_cold.tbl] ihp-sg13g2]

test grid-3.3 {10 uA at gm/ID 10 from the ss_cold PMOS table lies above the peak and reproduces} -body {
    check_width sg13_lv_pmos_wf1_ss_cold $cold_pmos 10e-6 10 0.2 0.5 0.2
} -result {1 1 1 1 1 1}

foreach {case file current gm_id length vds vsb} {
    ss_cold.nmos sg13_lv_nmos_wf1_ss_cold 50e-6 12 0.13 0.6 0.2
    ff_cold.nmos sg13_lv_nmos_wf2_ff_cold 100e-6 15 0.5 0.3 0
    ss_cold.pmos sg13_lv_pmos_wf2_ss_cold 20e-6 10 0.2 0.4 0.2
    ff_cold.pmos sg13_lv_pmos_wf1_ff_cold 20e-6 10 1 0.5 0.2
} {
    test grid-3.4.$case "$file: [expr {$current * 1e6}] uA at gm/ID $gm_id, L $length um, VDS $vds V, VSB $vsb V lies above the peak and reproduces" -body {
        set table [vicsize::table::read [file join $lut $file.tbl] ihp-sg13g2]
        check_width $file $table $current $gm_id $length $vds $vsb
    } -result {1 1 1 1 1 1}
}

test grid-3.5 {a gm/ID just above the peak is refused with the table and the point, and one just below is answered} -body {
    lassign [gm_id_peak $cold_pmos 0.2 0.5 0.2] peak_vgs peak
    set refused [catch {vicsize::table::mos_width $cold_pmos 10e-6 [expr {$peak * 1.001}] 0.2 0.5 0.2} message]
    set answer [vicsize::table::mos_width $cold_pmos 10e-6 [expr {$peak * 0.999}] 0.2 0.5 0.2]
    list $refused [string match "gm_id = * is not reached in *sg13_lv_pmos_wf1_ss_cold.tbl at l_um = 0.2, vds_v = 0.5, vsb_v = 0.2, because it lies above the peak of *" $message] \
        [expr {[dict get $answer vgs_v] >= $peak_vgs}]
} -result {1 1 1}

test grid-3.6 {a gm/ID just below the strong-inversion end of the grid is refused with the table and the point, and one just above is answered} -body {
    set floor [vicsize::table::lookup $cold_pmos gm_id {l_um 0.2 vsb_v 0.2 vgs_v 1.32 vds_v 0.5}]
    set refused [catch {vicsize::table::mos_width $cold_pmos 10e-6 [expr {$floor * 0.999}] 0.2 0.5 0.2} message]
    set answer [vicsize::table::mos_width $cold_pmos 10e-6 [expr {$floor * 1.001}] 0.2 0.5 0.2]
    list $refused [string match "gm_id = * is not reached in *sg13_lv_pmos_wf1_ss_cold.tbl at l_um = 0.2, vds_v = 0.5, vsb_v = 0.2 on the strong-inversion side, where gm_id falls from its peak of * at vgs_v = 0.38 to 1.75* at vgs_v = 1.32" $message] \
        [expr {[dict get $answer vgs_v] > 1.30}]
} -result {1 1 1}

step "sizing on a small table of four gm/ID shapes"
set shapes [vicsize::table::read [file join $root tests cases char_gm_id_peaks.tbl]]

test grid-3.7 {with the peak at the first grid point the answer lies on the falling side} -body {
    set answer [vicsize::table::mos_width $shapes 10e-6 12 0.1 0.5 0]
    format "%.4f %.4f" [dict get $answer vgs_v] [dict get $answer width_um]
} -result {0.7200 2.1739}

test grid-3.8 {with the peak at the last grid point a lower gm/ID is refused and the peak value is answered there} -body {
    set refused [catch {vicsize::table::mos_width $shapes 10e-6 12 0.2 0.5 0} message]
    set answer [vicsize::table::mos_width $shapes 10e-6 30 0.2 0.5 0]
    list $refused $message [format "%.4f %.4f" [dict get $answer vgs_v] [dict get $answer width_um]]
} -result [list 1 "gm_id = 12 is not reached in [file join $root tests cases char_gm_id_peaks.tbl] at l_um = 0.2, vds_v = 0.5, vsb_v = 0 on the strong-inversion side, because the peak of 30 lies at the end of the grid (vgs_v = 1)" {1.0000 1.6667}]

test grid-3.9 {of two humps with the first higher, the answer lies above the first} -body {
    set answer [vicsize::table::mos_width $shapes 10e-6 22 0.3 0.5 0]
    format "%.4f %.4f" [dict get $answer vgs_v] [dict get $answer width_um]
} -result {0.3600 3.5714}

test grid-3.10 {of two humps with the second higher, the answer lies above the second} -body {
    set answer [vicsize::table::mos_width $shapes 10e-6 22 0.4 0.5 0]
    format "%.4f %.4f" [dict get $answer vgs_v] [dict get $answer width_um]
} -result {0.7067 2.2059}

test grid-3.11 {a table without a gm_id column is refused with its name} -body {
    write_text $work/no_gm_id.tbl [string map {"id_w gm_id" "id_w gm_x"} [read_text [file join $root tests cases char_gm_id_peaks.tbl]]]
    vicsize::table::mos_width [vicsize::table::read $work/no_gm_id.tbl] 10e-6 12 0.1 0.5 0
} -returnCodes error -result "table $work/no_gm_id.tbl has no column gm_id"

test grid-3.12 {a copy that solves from the bottom of the grid lands below the peak} -body {
    set copy [file join $work patched_solve]
    file mkdir $copy
    file copy -force [file join $root lib] $copy
    exec patch -s -d $copy -p1 < [file join $root tests cases char_solve_from_bottom.patch]
    set probe [interp create]
    $probe eval [list set auto_path [concat [list [file join $copy lib]] $auto_path]]
    $probe eval {package require vicsize::table}
    set answer [$probe eval [list vicsize::table::mos_width [vicsize::table::read [file join $lut sg13_lv_pmos_wf1_ss_cold.tbl]] 10e-6 10 0.2 0.5 0.2]]
    interp delete $probe
    set peak_vgs [lindex [gm_id_peak $cold_pmos 0.2 0.5 0.2] 0]
    step [format "patched copy: VGS %.4f V and W %.3g um against the peak at %.2f V" [dict get $answer vgs_v] [dict get $answer width_um] $peak_vgs]
    expr {[dict get $answer vgs_v] > $peak_vgs}
} -result 0

step "reading broken tables"
set good [file join $work sg13_lv_nmos_wf1.tbl]
set lines [split [read_text $good] \n]

test read-1.1 {a missing table is refused with its name} -body {
    vicsize::table::read $work/absent.tbl
} -returnCodes error -result "table $work/absent.tbl cannot be read"

test read-1.2 {a garbled value is refused with its file and line} -body {
    set broken [lreplace $lines 40 40 [string map {e- x-} [lindex $lines 40]]]
    write_text $work/garbled.tbl [join $broken \n]
    vicsize::table::read $work/garbled.tbl
} -returnCodes error -match glob -result "table $work/garbled.tbl:41: *is no number"

test read-1.3 {a truncated table is refused} -body {
    write_text $work/truncated.tbl [join [lrange $lines 0 end-200] \n]
    vicsize::table::read $work/truncated.tbl
} -returnCodes error -match glob -result "table $work/truncated.tbl: no end line, the file is truncated"

test read-1.4 {a table with rows missing but an end line is refused} -body {
    write_text $work/short.tbl [join [concat [lrange $lines 0 end-200] [list end]] \n]
    vicsize::table::read $work/short.tbl
} -returnCodes error -match glob -result "table $work/short.tbl: * rows where the header says *"

test read-1.5 {a table of another kit is refused with the kit's name} -body {
    write_text $work/nokit.tbl [string map {"kit ihp-sg13g2" "kit nokit"} [read_text $good]]
    vicsize::table::read $work/nokit.tbl ihp-sg13g2
} -returnCodes error -result "table $work/nokit.tbl was made for the kit nokit, not ihp-sg13g2"

step "characterising rppd at typ"
test rppd-1.1 {the sheet resistance per drawn square matches the kit's formula within 3 %} -body {
    set folder [file join $work rppd]
    foreach deck [vicsize::char::rppd::plan res_typ 27 $models_dir] {
        lassign $deck name text
        file mkdir [file join $folder $name]
        write_text [file join $folder $name deck.spice] $text
        vicsize::runner::run [list [file join $folder $name deck.spice]] 1
    }
    set table [lindex [vicsize::char::rppd::collect $folder] 0]
    set results {}
    foreach row [dict get $table rows] {
        lassign $row width sheet slope

        # The symbol's formula: 260 Ohm per square of w + 6 nm
        set expected [expr {260.0 * $width / ($width + 0.006)}]
        step [format "rppd w %.1f um: %.1f Ohm/sq against %.1f by the formula, slope %.3g /K" $width $sheet $expected $slope]
        lappend results [within $sheet $expected 0.03]
    }
    set results
} -result {1 1}

test rppd-1.2 {a missing resistance file is refused with its name} -body {
    vicsize::char::rppd::collect $work/absent
} -returnCodes error -result "the resistance file $work/absent/rppd/resistance_-5.txt cannot be read"

test template-1.1 {a template with a placeholder left over is refused} -body {
    vicsize::char::fill_template rppd.spice {@MODEL@ res_typ}
} -returnCodes error -match glob -result {*rppd.spice has the unfilled placeholder @*@}

test template-1.2 {a missing template is refused with its name} -body {
    vicsize::char::fill_template absent.spice {}
} -returnCodes error -match glob -result {the deck template */char/absent.spice cannot be read}

step "reading every table that make char built"
test built-1.1 {every device has a table at every corner of the crossings configuration, and each reads back} -body {
    set corners [lmap corner [dict get [vicsize::corners::read signoff/rx-crossings.toml $root] corners] {dict get $corner name}]
    set devices {sg13_lv_nmos_wf1 sg13_lv_nmos_wf2 sg13_lv_pmos_wf1 sg13_lv_pmos_wf2 npn13G2 rppd}
    set problems {}
    foreach device $devices {
        foreach corner $corners {
            set path [file join $lut ${device}_$corner.tbl]
            if {[catch {vicsize::table::read $path ihp-sg13g2} table]} {
                lappend problems $table
            } elseif {[vicsize::table::field $table corner] ne $corner} {
                lappend problems "$path names the corner [vicsize::table::field $table corner]"
            }
        }
    }
    step "read [expr {[llength $devices] * [llength $corners]}] tables from $lut"
    set problems
} -result {}

test built-1.3 {the tt MOS tables reach the 1.32 V supply of ff_cold_high on the gate and drain, and 0.6 V on the body} -body {
    set result {}
    foreach device {sg13_lv_nmos_wf1 sg13_lv_nmos_wf2 sg13_lv_pmos_wf1 sg13_lv_pmos_wf2} {
        set table [vicsize::table::read [file join $lut ${device}_tt.tbl] ihp-sg13g2]
        set grids [dict get $table axis_values]
        lappend result [llength [dict get $grids vgs_v]] [lindex [dict get $grids vgs_v] end] \
            [llength [dict get $grids vds_v]] [lindex [dict get $grids vds_v] end] [dict get $grids vsb_v]
    }
    step "MOS grids at tt: $result"
    set result
} -result [lrepeat 4 67 1.32 27 1.35 {0 0.2 0.4 0.6}]

test built-1.2 {a header value written over several lines reads back as one line} -body {
    set header [dict create kit "ihp-sg13g2 test" device example corner tt model none temperature 27 \
        axes x columns "x\n    y" units "1 1"]
    vicsize::table::write $work/lines.tbl $header [vicsize::table::format_rows {x y} {{0 1} {1 2}}]
    vicsize::table::lookup [vicsize::table::read $work/lines.tbl] y {x 0.5}
} -result 1.5

file delete -force $work
cleanupTests
