# TIA reference figures from ngspice
namespace eval reference {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff rx.limits.toml]
    variable deck [file join $root benches tia_reference.spice]
    variable levels {0 100u}
    variable figures {zt_dbohm bw_ghz peaking_db zin_ohm input_pole_ghz q1_re_10meg q1_re_3g5 irn_pa idd_ma}
    variable nodes {IN B V1 X OUT G8 G7 NB PB3 PB5 PREF G7R A7 IBIAS}
    variable keys {mos {id gm gmb gds vdsat vds} npn {ic ib gm vbe vbc}}

    # Largest gap allowed between the summed shares and irn_pa squared
    variable share_tolerance 0.01
}
lappend auto_path [file join $reference::root lib]
package require vicsize::corners
package require vicsize::tia

proc reference::read_text {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc reference::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Find one corner of the specification
proc reference::corner {name} {
    variable limits
    variable root
    set config [vicsize::corners::read [file join signoff rx.limits.toml] $root]
    foreach corner [dict get $config corners] {
        if {[dict get $corner name] eq $name} {
            dict set corner kit [dict get $config kit]
            if {![dict exists $corner params ibias] || ![string is double -strict [dict get $corner params ibias]]} {
                error "$limits: corner $name has no number ibias"
            }
            return $corner
        }
    }
    error "$limits has no corner $name"
}

# Give the model libraries, temperature and parameters of a corner
proc reference::header {corner} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk_root [dict get $corner kit] libs.tech ngspice models]
    if {![file isdirectory $models]} {
        error "the kit's model folder $models does not exist"
    }

    # The diode corner follows the MOS corner, and the mixed corners take the typical diode.
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? "dio_$process" : "dio_tt"}]
    set lines [list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_[dict get $corner res]" \
        ".lib $models/cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib $models/cornerHBT.lib hbt_[dict get $corner hbt]" \
        ".lib $models/cornerDIO.lib $diode" \
        ".include $models/sg13g2_bondpad.lib" \
        ".option seed=1" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".param ibias=[dict get $corner params ibias]"]
    return [join $lines \n]
}

# Write the .spiceinit that loads the kit's compiled models on one thread
proc reference::spiceinit {corner folder} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set osdi [file join $pdk_root [dict get $corner kit] libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach name {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $name.osdi]
        if {![file readable $path]} {
            error "the kit's compiled model $path cannot be read"
        }
        lappend lines "osdi $path"
    }
    write_text [file join $folder .spiceinit] "[join $lines \n]\n"
}

# List the probes of every MOS but the capacitors, and of the npn
proc reference::topology_probes {} {
    set probes {}
    foreach {name model role nets} $vicsize::tia::devices {
        switch -- $model {
            sg13_lv_nmos - sg13_lv_pmos {
                if {$role ne "capacitor"} {
                    lappend probes $name mos n.xdut.x[string tolower $name].n$model
                }
            }
            npn13G2 {
                lappend probes $name npn q.xdut.x[string tolower $name].qnpn13g2
            }
        }
    }
    return $probes
}

# Write the control lines that print each probed device
proc reference::probe_text {probes} {
    set lines {}
    foreach {name kind path} $probes {
        switch -- $kind {
            mos {
                lappend lines \
                    "let id = abs(@$path\[ids\])" \
                    "let gm = abs(@$path\[gm\])" \
                    "let gmb = abs(@$path\[gmb\])" \
                    "let gds = abs(@$path\[gds\])" \
                    "let vdsat = abs(@$path\[vdss\])" \
                    "let vds = abs(@$path\[vds\])" \
                    "echo \"device \$level $name id \$&id gm \$&gm gmb \$&gmb gds \$&gds vdsat \$&vdsat vds \$&vds\"" \
                    "unlet id gm gmb gds vdsat vds"
            }
            npn {
                lappend lines \
                    "let ic = @$path\[ic\]" \
                    "let ib = @$path\[ib\]" \
                    "let gm = @$path\[gm\]" \
                    "let vbe = @$path\[vbe\]" \
                    "let vbc = @$path\[vbc\]" \
                    "echo \"device \$level $name ic \$&ic ib \$&ib gm \$&gm vbe \$&vbe vbc \$&vbc\"" \
                    "unlet ic ib gm vbe vbc"
            }
            default {
                error "unknown probe kind $kind of $name"
            }
        }
    }
    return "* Written by tests/reference.tcl: one line per probed device. Each\n* device's vectors are removed after its line, so that a probe that\n* fails prints no value of the device before it.\n[join $lines \n]\n"
}

# Copy a netlist with a 0 V source in series with the emitter lead of XQ1
proc reference::emitter_copy {netlist copy} {
    set lines [split [read_text $netlist] \n]
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\s*xq1\s} $line]} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "$netlist holds [llength $found] instances XQ1, not one"
    }
    if {[regexp -nocase {\mq1emitter\M} [join $lines \n]]} {
        error "$netlist already has a net or device named q1emitter"
    }
    set out [list "* Written by tests/reference.tcl from $netlist with the emitter of XQ1 through vq1emitter"]
    foreach line $lines {
        if {$line eq [lindex $found 0]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 5} {
                error "$netlist: XQ1 has fewer than four nets: $line"
            }
            set emitter [lindex $words 3]
            lappend out [join [lreplace $words 3 3 q1emitter]] "vq1emitter $emitter q1emitter 0"
        } else {
            lappend out $line
        }
    }
    write_text $copy [join $out \n]
}

# Write the deck behind the corner's header
proc reference::write_deck {corner folder} {
    variable root
    variable deck
    set lines [split [read_text $deck] \n]

    # Point relative includes into benches/, except the probes written next to the deck.
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^(\s*\.include\s+)(\S+)\s*$} $line -> head name] \
                && [file pathtype $name] eq "relative" && $name ne "probes.control"} {
            set line $head[file join $root benches $name]
        }
        lappend body $line
    }
    set text [list [lindex $lines 0] \
        "* Written by tests/reference.tcl from benches/tia_reference.spice for corner [dict get $corner name]" \
        [header $corner] \
        ".include cell.spice" \
        {*}$body]
    write_text [file join $folder deck.spice] [join $text \n]
}

# Run the deck on a cell netlist in a fresh folder and read every figure
proc reference::run {netlist corner_name folder probes} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set corner [corner $corner_name]
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    emitter_copy $netlist [file join $folder cell.spice]
    write_text [file join $folder probes.control] [probe_text $probes]
    spiceinit $corner $folder
    write_deck $corner $folder

    ngspice $folder
    return [parse $folder $probes]
}

# Run deck.spice of a folder in ngspice on one thread, and return its log.
# Keep the messages apart from the printed lines, because ngspice writes its
# notes unbuffered and they can land in the middle of a line.
proc reference::ngspice {folder} {
    global env
    set env(OMP_NUM_THREADS) 1
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.spice > $log 2> [file join $folder run.err]}]
    } finally {
        cd $here
    }
    write_text [file join $folder run.log.cmd] "cd $folder && ngspice -b deck.spice > run.log 2> run.err\n"
    if {$status} {
        set errors [file join $folder run.err]
        set first [lindex [regexp -all -inline -line -nocase {^.*error.*$} [read_text $errors]] 0]
        error "ngspice failed in $folder with '$first', see $errors"
    }
    return $log
}

# Check that a printed value is a finite number
proc reference::number {path line value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$path: '$value' is not a finite number in the line '$line'"
    }
    return $value
}

# Read the log and the noise spectra of a run folder
proc reference::parse {folder probes} {
    variable levels
    variable figures
    variable nodes
    variable keys
    variable share_tolerance
    set log [file join $folder run.log]
    set text [read_text $log]

    # fail on any error line
    foreach path [list $log [file join $folder run.err]] {
        foreach line [split [read_text $path] \n] {
            if {[regexp -nocase {^\s*error\M|\merror:|no such vector|simulation interrupted|aborted} $line]} {
                error "$path: ngspice reported '[string trim $line]'"
            }
        }
    }

    # read the printed lines
    set kinds [dict create]
    foreach {name kind path} $probes {
        dict set kinds $name $kind
    }
    set result [dict create]
    set notes {}
    set bands [dict create]
    foreach line [split $text \n] {
        set line [string trimright $line]
        set word [lindex [split [string trim $line]] 0]
        if {$word eq "note:"} {
            lappend notes $line
            continue
        }
        if {$word ni {figure node device band}} {
            continue
        }
        if {$word eq "band"} {
            if {![regexp {^band (\S+) (\S+) (\S+)$} $line -> level start edge]} {
                error "$log: cannot read the line '$line'"
            }
            dict set bands $level [list [number $log $line $start] [number $log $line $edge]]
            continue
        }
        if {![regexp {^(figure|node|device) (\S+) (\w+) (.+)$} $line -> kind level name rest]} {
            error "$log: cannot read the line '$line'"
        }
        if {$level ni $levels} {
            error "$log: unknown level $level in the line '$line'"
        }
        switch -- $kind {
            figure {
                if {$name ni $figures || [llength $rest] != 1} {
                    error "$log: cannot read the line '$line'"
                }
                set path [list $level $name]
            }
            node {
                set name [string toupper $name]
                if {$name ni $nodes || [llength $rest] != 1} {
                    error "$log: cannot read the line '$line'"
                }
                set path [list $level nodes $name]
            }
            device {
                if {![dict exists $kinds $name]} {
                    error "$log: device $name is not probed in the line '$line'"
                }
                set wanted [dict get $keys [dict get $kinds $name]]
                if {[llength $rest] != 2*[llength $wanted] || [dict keys $rest] ne $wanted} {
                    error "$log: cannot read the line '$line'"
                }
                set path [list $level devices $name]
            }
        }
        if {[dict exists $result {*}$path]} {
            error "$log: $kind $name of level $level is printed twice"
        }
        if {$kind eq "device"} {
            dict for {key value} $rest {
                dict set result {*}$path $key [number $log $line $value]
            }
        } else {
            dict set result {*}$path [number $log $line $rest]
        }
    }

    # check that every figure is there
    foreach level $levels {
        foreach name $figures {
            if {![dict exists $result $level $name]} {
                error "$log: figure $name of level $level is missing"
            }
        }
        foreach name $nodes {
            if {![dict exists $result $level nodes $name]} {
                error "$log: node $name of level $level is missing"
            }
        }
        foreach {name kind path} $probes {
            if {![dict exists $result $level devices $name]} {
                error "$log: device $name of level $level is missing"
            }
        }
        if {![dict exists $bands $level]} {
            error "$log: the noise band of level $level is missing"
        }

        # average each device's share of the input-referred noise
        lassign [dict get $bands $level] start edge
        set raw [file join $folder noise_$level.raw]
        set shares [shares $raw $start $edge]
        set total 0.0
        dict for {name share} $shares {
            set total [expr {$total + $share}]
        }
        set irn [dict get $result $level irn_pa]
        if {abs($total - $irn*$irn) > $share_tolerance*$irn*$irn} {
            error "$raw: the shares add up to $total (pA)^2/Hz, but irn_pa squared is [expr {$irn*$irn}]"
        }
        dict set result $level shares $shares
    }
    return [dict create levels $result notes $notes folder $folder]
}

# Read an ascii raw file into names and columns
proc reference::read_raw {path} {
    set lines [split [read_text $path] \n]
    set names {}
    set count -1
    set points -1
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables: (\d+)$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points: (\d+)$} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            break
        }
    }
    if {$count < 2 || $points < 2} {
        error "$path: no variable or point count"
    }

    # names are tab separated, since some hold spaces
    for {set number 0} {$number < $count} {incr number} {
        set fields [split [lindex $lines $index] \t]
        incr index
        if {[llength $fields] != 4 || [lindex $fields 1] ne $number} {
            error "$path: cannot read the variable line '[lindex $lines $index-1]'"
        }
        lappend names [lindex $fields 2]
    }
    if {[lindex $lines $index] ne "Values:"} {
        error "$path: no Values: line after the variables"
    }
    incr index

    # read the values, one point after another, with a blank line between points
    set columns [lrepeat $count {}]
    for {set point 0} {$point < $points} {incr point} {
        while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
            incr index
        }
        for {set number 0} {$number < $count} {incr number} {
            set line [lindex $lines $index]
            incr index
            set fields [regexp -all -inline {\S+} $line]
            if {$number == 0} {
                if {[llength $fields] != 2 || [lindex $fields 0] ne $point} {
                    error "$path: cannot read the value line '$line' of point $point"
                }
                set value [lindex $fields 1]
            } else {
                if {[llength $fields] != 1} {
                    error "$path: cannot read the value line '$line' of point $point"
                }
                set value [lindex $fields 0]
            }
            lset columns $number end+1 [number $path $line $value]
        }
    }
    foreach line [lrange $lines $index end] {
        if {[string trim $line] ne ""} {
            error "$path: unread line '$line' after the last point"
        }
    }
    return [list $names $columns]
}

# Integrate a density between two points as ngspice does, as a power of
# the frequency over each interval
proc reference::interval {f1 d1 f2 d2} {
    if {$d1 <= 0 || $d2 <= 0} {
        return [expr {0.5*($d1 + $d2)*($f2 - $f1)}]
    }
    set exponent [expr {log($d2/$d1)/log($f2/$f1) + 1}]
    if {abs($exponent) < 1e-9} {
        return [expr {$d1*$f1*log($f2/$f1)}]
    }

    # Take the power of a ratio under one, so that steep slopes do not overflow.
    if {$exponent > 0} {
        return [expr {$d2*$f2*(1 - ($f1/$f2)**$exponent)/$exponent}]
    }
    return [expr {$d1*$f1*(($f2/$f1)**$exponent - 1)/$exponent}]
}

# Average each device's input-referred noise power over the band, in (pA)^2/Hz
proc reference::shares {path start edge} {
    lassign [read_raw $path] names columns
    set frequency [lindex $columns [lsearch -exact $names frequency]]
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        if {[lsearch -exact $names $name] < 0} {
            error "$path has no vector $name"
        }
    }
    set input [lindex $columns [lsearch -exact $names inoise_spectrum]]
    set output [lindex $columns [lsearch -exact $names onoise_spectrum]]
    if {abs([lindex $frequency 0] - $start) > 1e-6*$start || abs([lindex $frequency end] - $edge) > 1e-6*$edge} {
        error "$path spans [lindex $frequency 0] to [lindex $frequency end] Hz, not the band $start to $edge Hz"
    }

    # squared transimpedance at each point
    set gain {}
    foreach i $input o $output f $frequency {
        if {$i <= 0 || $o <= 0} {
            error "$path has no noise at $f Hz, so the transimpedance cannot be read"
        }
        lappend gain [expr {($o/$i)**2}]
    }

    # Keep the device totals. Every noise source of a device is named after
    # the device with a suffix, and ngspice adds them up into the total.
    set vectors [lsearch -all -inline -glob $names onoise_*]
    set vectors [lsearch -all -inline -exact -not $vectors onoise_spectrum]
    set totals {}
    foreach vector $vectors {
        set source 0
        foreach other $vectors {
            if {$other ne $vector && [string first ${other}_ $vector] == 0} {
                set source 1
                break
            }
        }
        if {!$source} {
            lappend totals $vector
        }
    }

    # integrate each total referred to the input
    set shares [dict create]
    foreach total $totals {
        if {![regexp {^onoise_[a-z]+\.xdut\.([^.]+)(\..*)?$} $total -> instance inner]} {
            error "$path: the noise source $total is not inside xdut"
        }

        # An instance of a subcircuit is named after its X line, a device
        # directly in the cell after its own line.
        if {$inner ne ""} {
            set device [string toupper [string range $instance 1 end]]
        } else {
            set device [string toupper $instance]
        }
        set column [lindex $columns [lsearch -exact $names $total]]
        set sum 0.0
        for {set k 1} {$k < [llength $frequency]} {incr k} {
            set d1 [expr {[lindex $column $k-1]**2/[lindex $gain $k-1]}]
            set d2 [expr {[lindex $column $k]**2/[lindex $gain $k]}]
            set sum [expr {$sum + [interval [lindex $frequency $k-1] $d1 [lindex $frequency $k] $d2]}]
        }
        set share [expr {1e24*$sum/($edge - $start)}]
        if {[dict exists $shares $device]} {
            set share [expr {$share + [dict get $shares $device]}]
        }
        dict set shares $device $share
    }
    return $shares
}

# Emit, netlist and measure a sizing, and check that every device is there
proc reference::measure {sizing corner_name workdir} {
    variable root
    global env
    foreach tool {xschem ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set workdir [file normalize $workdir]
    set sizing [file normalize $sizing]
    set schematic [file join $workdir schematic]
    file delete -force $schematic
    file mkdir $schematic

    # emit and netlist as xschem/xschem.mk does
    set here [pwd]
    cd $root
    try {
        exec tclsh bin/vicsize emit tia -sizing $sizing -out $schematic
        file mkdir [file join $env(HOME) .xschem]
        exec -ignorestderr xschem -n -s -q -x -r --rcfile xschem/xschemrc \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $schematic -N tia.spice [file join $schematic tia.sch] \
            > [file join $schematic xschem.log] 2>@1
        set netlist [file join $schematic tia.spice]
        if {![file exists $netlist]} {
            error "xschem wrote no netlist from [file join $schematic tia.sch], see [file join $schematic xschem.log]"
        }
        exec tclsh bin/vicsize compare tia -sizing $sizing -netlist $netlist
    } finally {
        cd $here
    }

    set probes [topology_probes]
    set result [run $netlist $corner_name [file join $workdir spice] $probes]

    # every device of the topology must have a share, and nothing else
    set log [file join $workdir spice run.log]
    set topology [lmap {name model role nets} $vicsize::tia::devices {set name}]
    foreach level [dict keys [dict get $result levels]] {
        set shared [dict keys [dict get $result levels $level shares]]
        foreach name $topology {
            if {$name ni $shared} {
                error "[file join $workdir spice noise_$level.raw] has no noise of $name"
            }
        }
        foreach name $shared {
            if {$name ni $topology} {
                error "[file join $workdir spice noise_$level.raw] has noise of $name, which is not in the topology"
            }
        }
    }
    return $result
}

# Run the ac bench of benches/ on any TIA netlist (the extracted one too)
# at one corner, and read the worse zt_dbohm and bw_ghz that it prints
proc reference::ac_bench {netlist corner_name folder} {
    return [bench $netlist $corner_name $folder tia_ac.spice {zt_dbohm bw_ghz}]
}

# Run the noise bench of the project on a netlist at one corner and read
# the averaged input-referred noise
proc reference::noise_bench {netlist corner_name folder} {
    return [bench $netlist $corner_name $folder tia_noise.spice {irn_pa}]
}

# Run one bench deck of benches/ on a netlist and read the named figures,
# each printed exactly once
proc reference::bench {netlist corner_name folder deck names} {
    variable root
    if {![file readable $netlist]} {
        error "$netlist cannot be read"
    }
    set corner [corner $corner_name]
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    spiceinit $corner $folder
    set bench [file join $root benches $deck]
    set lines [split [read_text $bench] \n]
    set body [lmap line [lrange $lines 1 end] {
        if {[regexp {^(\s*\.include\s+)(\S+)\s*$} $line -> head name] && [file pathtype $name] eq "relative"} {
            set line $head[file join $root benches $name]
        }
        set line
    }]
    write_text [file join $folder deck.spice] [join [list [lindex $lines 0] [header $corner] \
        ".include [file normalize $netlist]" {*}$body] \n]

    set log [ngspice $folder]
    set result [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value] && $name in $names} {
            if {[dict exists $result $name]} {
                error "$log prints $name twice"
            }
            dict set result $name [number $log $line $value]
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$log prints no $name"
        }
    }
    return $result
}
