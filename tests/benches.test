# Bench deck tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vicsize::corners
set cases [file join $root tests cases]
set work [file join $root build tests benches]
set limits_file [file join $root signoff rx.limits.toml]

proc step {text} {
    puts "benches.test: $text"
    flush stdout
}

# thermal noise at 27 C
set four_kt [expr {4*1.380649e-23*300.15}]
set pi [expr {acos(-1)}]

# Name the kit's MOS model library and compiled models, which the op bench
# needs because it finds M7 in the kit's pmos
proc kit_models {} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set ngspice [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
    set library [file join $ngspice models cornerMOSlv.lib]
    set compiled [lmap name {mosvar psp103 psp103_nqs r3_cmc} {file join $ngspice osdi $name.osdi}]
    foreach path [list $library {*}$compiled] {
        if {![file readable $path]} {
            error "the kit's model file $path cannot be read"
        }
    }
    return [list $library $compiled]
}

# Write a bench deck around one case netlist
proc write_deck {bench case folder {garble {}}} {
    global root cases
    set channel [open [file join $root benches tia_$bench.spice]]
    set text [read $channel]
    close $channel

    # put the project's root where signoff puts it
    set text [string map [list {$ROOT} $root] $text]
    foreach {good bad} $garble {
        if {[string first $good $text] < 0} {
            error "text to garble not found in tia_$bench.spice: $good"
        }
        set text [string map [list $good $bad] $text]
    }
    # Point relative includes into benches/, where ngspice would look for
    # them next to the deck.
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*\.include\s+)(\S+)\s*$} $line -> head name] && [file pathtype $name] eq "relative"} {
            set line $head[file join $root benches $name]
        }
        lappend lines $line
    }

    # run one thread, with the kit's typical MOS models for the op bench
    set header {}
    set init [list "set num_threads=1"]
    if {$bench eq "op"} {
        lassign [kit_models] library compiled
        lappend header ".lib $library mos_tt"
        foreach path $compiled {
            lappend init "osdi $path"
        }
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $init \n]
    close $channel

    # keep the title line first
    set deck [file join $folder deck.spice]
    set channel [open $deck w]
    puts $channel [lindex $lines 0]
    foreach line $header {
        puts $channel $line
    }
    puts $channel ".param vdd=1.2 ibias=50u"
    puts $channel ".include [file join $cases bench_$case.spice]"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
}

# Run ngspice in the folder and read what it printed
proc simulate {folder} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.spice 2>@1} output]
    } finally {
        cd $here
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel

    # fail on a bad exit or any error line
    if {$status} {
        error "ngspice failed in $folder: [lrange [split $output \n] end-5 end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice failed in $folder: $line"
        }
    }

    # collect figures, level lines and notes
    set figures [dict create]
    set levels [dict create]
    set notes {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "figure $name is not a finite number: $value"
            }
            dict set figures $name $value
        } elseif {[regexp {^level (\S+): (.*)$} $line -> level rest]} {
            foreach part [split $rest ,] {
                if {[regexp {^\s*(\w+) (\S+)} $part -> name value]} {
                    dict set levels $level $name $value
                }
            }
            if {[regexp { to (\S+) Hz$} $rest -> edge]} {
                dict set levels $level edge $edge
            }
        } elseif {[string match note:* $line]} {
            lappend notes $line
        }
    }
    return [dict create figures $figures levels $levels notes $notes]
}

# Run one bench on one case in a fresh folder
proc run_bench {bench case {garble {}}} {
    global work
    step "running the $bench bench on bench_$case"
    set folder [file join $work ${case}_$bench]
    file delete -force $folder
    file mkdir $folder
    write_deck $bench $case $folder $garble
    return [simulate $folder]
}

# Compare a figure with its expected value
proc relative {name value expected fraction} {
    if {abs($value - $expected) > $fraction*abs($expected)} {
        return [list "$name is $value, expected $expected within [expr {100*$fraction}] %"]
    }
    return {}
}

proc absolute {name value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return [list "$name is $value, expected $expected within $tolerance"]
    }
    return {}
}

# Check that a figure comes from the expected level and that it is worse there
proc picked {result figure key level sense} {
    set value [dict get $result figures $figure]
    set chosen [dict get $result levels $level $key]
    set other [dict get $result levels [expr {$level eq "0" ? "100u" : "0"}] $key]
    set misses [relative "$figure against level $level" $value $chosen 1e-4]
    set margin [expr {abs($chosen - $other)}]
    if {$margin < 0.01*abs($other)} {
        lappend misses "$key of the two levels is too close to tell ($chosen, $other)"
    } elseif {($sense eq "lower") != ($chosen < $other)} {
        lappend misses "$key of level $level is not the $sense one ($chosen, $other)"
    }
    return $misses
}

proc names {result} {
    return [lsort [dict keys [dict get $result figures]]]
}

set ac_names {bw_ghz gain_bw_met peaking_db zin_ohm zt_dbohm}

# Read the [[spec]] rows of a limits file as name -> keys
proc read_limits {path} {
    if {![file readable $path]} {
        error "limits file $path cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # close the last row with one more header
    lappend lines {[[end]]}
    set rows [dict create]
    set row {}
    set section ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_]+)\]\]$} $text -> name] || [regexp {^\[([A-Za-z_.]+)\]$} $text -> name]} {
            if {$section eq "spec"} {
                if {![dict exists $row name]} {
                    error "$path: a \[\[spec\]\] row before line $number has no name"
                }
                if {[dict exists $rows [dict get $row name]]} {
                    error "$path: the spec row [dict get $row name] is listed twice"
                }
                dict set rows [dict get $row name] $row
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
    return $rows
}

# Give the number under one key of one spec row
proc limit {path rows name key} {
    if {![dict exists $rows $name]} {
        error "$path has no spec row $name"
    }
    if {![dict exists $rows $name $key] || ![string is double -strict [dict get $rows $name $key]]} {
        error "the spec row $name of $path has no number $key"
    }
    return [dict get $rows $name $key]
}

# Read the value of one "set NAME = VALUE" line of a bench
proc bench_setting {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line "^\\s*set $name = (\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "$path sets $name [expr {[llength $found]/2}] times, not once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$path sets $name to $value, which is no number"
    }
    return $value
}

# List where the limits of gain_bw_met differ from the transimpedance and bandwidth rows
proc gain_bw_limits {limits_path bench_path} {
    set rows [read_limits $limits_path]
    set misses {}
    foreach {setting row figure} {zt_limit transimpedance ac.zt_dbohm bw_limit bandwidth ac.bw_ghz} {
        set wanted [limit $limits_path $rows $row min]
        if {![dict exists $rows $row figure] || [dict get $rows $row figure] ne $figure} {
            lappend misses "the spec row $row of $limits_path does not judge $figure"
        }
        set typed [bench_setting $bench_path $setting]
        if {$typed != $wanted} {
            lappend misses "$setting is $typed in $bench_path, $row asks $wanted"
        }
    }
    return $misses
}

# one-pole transimpedance
test ac-1.1 {one pole of 500 Ohm at 4 GHz matches the hand values} -body {
    set result [run_bench ac one_pole]
    set figures [dict get $result figures]
    set misses {}
    if {[names $result] ne $ac_names} {
        lappend misses "figures are [names $result]"
    }
    lappend misses {*}[absolute zt_dbohm [dict get $figures zt_dbohm] [expr {20*log10(500)}] 0.01]
    lappend misses {*}[relative bw_ghz [dict get $figures bw_ghz] 4.0 0.01]
    lappend misses {*}[absolute peaking_db [dict get $figures peaking_db] 0 0.01]
    lappend misses {*}[relative zin_ohm [dict get $figures zin_ohm] [expr {1.0*50/51}] 0.01]
    lappend misses {*}[absolute gain_bw_met [dict get $figures gain_bw_met] 1 0]
    set misses
} -result {}

test noise-1.1 {one pole: noise of the 50 Ohm input and 20 kOhm output resistors} -body {
    set result [run_bench noise one_pole]
    set gain [expr {500*2*$pi*4e9*10e-15}]
    set expected [expr {1e12*sqrt($four_kt/50 + $four_kt/20e3/($gain*$gain))}]
    set misses {}
    if {[names $result] ne {irn_band_pa irn_pa}} {
        lappend misses "figures are [names $result]"
    }
    lappend misses {*}[relative irn_pa [dict get $result figures irn_pa] $expected 0.01]
    set misses
} -result {}

# Average the noise of a series RC branch from 1 MHz to the band edge
proc branch_noise {resistance capacitance edge} {
    global four_kt pi
    set a [expr {2*$pi*$resistance*$capacitance}]
    set start 1e6
    set mean [expr {$four_kt/$resistance*(1 - (atan($a*$edge) - atan($a*$start))/($a*($edge - $start)))}]
    return [expr {1e12*sqrt($mean)}]
}

test noise-1.2 {rising noise is averaged up to each level's own bandwidth} -body {
    set result [run_bench noise rising_noise]
    set misses [relative irn_pa [dict get $result figures irn_pa] [branch_noise 100 200e-15 5e9] 0.01]
    lappend misses {*}[relative "dark level" [dict get $result levels 0 irn] [branch_noise 100 200e-15 3e9] 0.01]
    lappend misses {*}[relative "band edge" [dict get $result levels 100u edge] 5e9 0.01]

    # The fixed band ends at the 3.5 GHz of the bandwidth row for both levels.
    lappend misses {*}[relative irn_band_pa [dict get $result figures irn_band_pa] [branch_noise 100 200e-15 3.5e9] 0.01]
    set misses
} -result {}

# second-order response
test ac-2.1 {quality factor 1 at 3 GHz gives 1.25 dB of peaking} -body {
    set result [run_bench ac peaking]
    set figures [dict get $result figures]
    set q 1.0
    set expected_peaking [expr {20*log10($q/sqrt(1 - 1/(4*$q*$q)))}]
    set b [expr {2 - 1/($q*$q)}]
    set expected_bw [expr {3.0*sqrt(($b + sqrt($b*$b + 4))/2)}]
    set misses [absolute peaking_db [dict get $figures peaking_db] $expected_peaking 0.02]
    lappend misses {*}[relative bw_ghz [dict get $figures bw_ghz] $expected_bw 0.01]
    set misses
} -result {}

# input impedance
test ac-3.1 {input impedance leaves out the photodiode and reads the 1 kOhm input} -body {
    set result [run_bench ac input_resistor]
    relative zin_ohm [dict get $result figures zin_ohm] 1000 0.01
} -result {}

# Input impedance of 200 Ohm and 10 nH in series, and 1 kOhm from the current
# in that branch to the output. With the 160 fF photodiode the transimpedance
# is 1 kOhm/(1 - w^2 L Cd + j w R Cd), a second-order response with
# f0 = 1/(2 pi sqrt(10 nH 160 fF)) = 3.979 GHz and Q = sqrt(L/Cd)/R = 250/200 = 1.25.
# With b = 2 - 1/Q^2 = 1.36 the -3 dB frequency is f0 sqrt((b + sqrt(b^2 + 4))/2)
# = 5.469 GHz. There w L = 343.6 Ohm and |Zin| = sqrt(200^2 + 343.6^2) = 397.6 Ohm,
# while at 10 MHz |Zin| = 200.0 Ohm.
test ac-3.2 {input impedance is read at the -3 dB frequency, twice its 10 MHz value} -body {
    set result [run_bench ac rising_zin]
    set figures [dict get $result figures]
    set f0 [expr {1/(2*$pi*sqrt(10e-9*160e-15))}]
    set q [expr {sqrt(10e-9/160e-15)/200}]
    set b [expr {2 - 1/($q*$q)}]
    set edge [expr {$f0*sqrt(($b + sqrt($b*$b + 4))/2)}]
    set expected_zin [expr {hypot(200, 2*$pi*$edge*10e-9)}]
    set misses [relative bw_ghz [dict get $figures bw_ghz] [expr {$edge/1e9}] 0.01]
    lappend misses {*}[relative zin_ohm [dict get $figures zin_ohm] $expected_zin 0.01]
    set printed_edge [expr {[dict get $figures bw_ghz]*1e9}]
    lappend misses {*}[relative "zin_ohm at the printed bw_ghz" [dict get $figures zin_ohm] \
        [expr {hypot(200, 2*$pi*$printed_edge*10e-9)}] 0.005]
    set misses
} -result {}

# Deliberate test bug: the copy of the bench reads zin at 10 MHz.
test ac-3.3 {a bench that reads zin at 10 MHz prints half the hand value at the -3 dB frequency} -body {
    set result [run_bench ac rising_zin \
        {{zin[lower] + weight*(zin[upper] - zin[lower])} {zin[iref]}}]
    relative zin_ohm [dict get $result figures zin_ohm] [expr {hypot(200, 2*$pi*10e6*10e-9)}] 0.001
} -result {}

# worse of the two levels
test ac-4.1 {every ac figure is taken from the dark level} -body {
    set result [run_bench ac dark_worse]
    concat [picked $result zt_dbohm zt 0 lower] [picked $result bw_ghz bw 0 lower] \
        [picked $result peaking_db peaking 0 higher] [picked $result zin_ohm zin 0 higher]
} -result {}

test ac-4.2 {every ac figure is taken from the 100 uA level} -body {
    set result [run_bench ac light_worse]
    concat [picked $result zt_dbohm zt 100u lower] [picked $result bw_ghz bw 100u lower] \
        [picked $result peaking_db peaking 100u higher] [picked $result zin_ohm zin 100u higher]
} -result {}

test ac-4.3 {each ac figure picks its own worse level} -body {
    set result [run_bench ac mixed]
    concat [picked $result zt_dbohm zt 0 lower] [picked $result bw_ghz bw 100u lower] \
        [picked $result peaking_db peaking 0 higher] [picked $result zin_ohm zin 100u higher] \
        [absolute gain_bw_met [dict get $result figures gain_bw_met] 0 0]
} -result {}

test noise-4.1 {noise is taken from the dark level} -body {
    picked [run_bench noise dark_worse] irn_pa irn 0 higher
} -result {}

test noise-4.2 {noise is taken from the 100 uA level} -body {
    picked [run_bench noise light_worse] irn_pa irn 100u higher
} -result {}

# limits of gain_bw_met
test ac-5.1 {49.9 dBOhm at 100 uA fails the gain and bandwidth check} -body {
    set figures [dict get [run_bench ac zt_under] figures]
    concat [absolute zt_dbohm [dict get $figures zt_dbohm] 49.9 0.01] \
        [absolute gain_bw_met [dict get $figures gain_bw_met] 0 0]
} -result {}

test ac-5.2 {50.1 dBOhm in the dark meets the gain and bandwidth check} -body {
    set figures [dict get [run_bench ac zt_over] figures]
    concat [absolute zt_dbohm [dict get $figures zt_dbohm] 50.1 0.01] \
        [absolute gain_bw_met [dict get $figures gain_bw_met] 1 0]
} -result {}

test ac-5.3 {3.45 GHz in the dark fails the gain and bandwidth check} -body {
    set figures [dict get [run_bench ac bw_under] figures]
    concat [relative bw_ghz [dict get $figures bw_ghz] 3.45 0.005] \
        [absolute gain_bw_met [dict get $figures gain_bw_met] 0 0]
} -result {}

test ac-5.4 {3.55 GHz at 100 uA meets the gain and bandwidth check} -body {
    set figures [dict get [run_bench ac bw_over] figures]
    concat [relative bw_ghz [dict get $figures bw_ghz] 3.55 0.005] \
        [absolute gain_bw_met [dict get $figures gain_bw_met] 1 0]
} -result {}

# limits of gain_bw_met against the specification
set tia_ac [file join $root benches tia_ac.spice]

# Copy a file with one line replaced
proc edited_copy {path name pattern replacement} {
    global work
    set channel [open $path]
    set text [read $channel]
    close $channel
    set count [regsub -line $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern $pattern matched $count lines of $path"
    }
    file mkdir [file join $work limits]
    set copy [file join $work limits $name]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

test limits-1.1 {the bench holds the transimpedance and bandwidth limits of the specification} -body {
    step "comparing the limits of gain_bw_met with $limits_file"
    gain_bw_limits $limits_file $tia_ac
} -result {}

test limits-2.1 {the noise bench averages its fixed band up to the bandwidth row} -body {
    set tia_noise [file join $root benches tia_noise.spice]
    set rows [read_limits $limits_file]
    list [bench_setting $tia_noise bw_limit] [limit $limits_file $rows bandwidth min]
} -result {3.5 3.5}

test limits-1.2 {a specification of 50.1 dBOhm and 3.4 GHz differs from the bench} -body {
    step "comparing the limits of gain_bw_met with a specification of 50.1 dBOhm and 3.4 GHz"
    set copy [edited_copy $limits_file over_under.limits.toml {^min = 50$} {min = 50.1}]
    set copy [edited_copy $copy over_under.limits.toml {^min = 3.5$} {min = 3.4}]
    gain_bw_limits $copy $tia_ac
} -match glob -result {{zt_limit is 50 in * transimpedance asks 50.1} {bw_limit is 3.5 in * bandwidth asks 3.4}}

test limits-1.3 {a specification of 49.9 dBOhm and 3.6 GHz differs from the bench} -body {
    step "comparing the limits of gain_bw_met with a specification of 49.9 dBOhm and 3.6 GHz"
    set copy [edited_copy $limits_file under_over.limits.toml {^min = 50$} {min = 49.9}]
    set copy [edited_copy $copy under_over.limits.toml {^min = 3.5$} {min = 3.6}]
    gain_bw_limits $copy $tia_ac
} -match glob -result {{zt_limit is 50 in * transimpedance asks 49.9} {bw_limit is 3.5 in * bandwidth asks 3.6}}

test limits-1.4 {a limits file with an unreadable line fails and names the file} -body {
    step "reading a limits file whose bandwidth limit lacks its equals sign"
    set copy [edited_copy $limits_file garbled_line.limits.toml {^min = 3.5$} {min 3.5}]
    gain_bw_limits $copy $tia_ac
} -returnCodes error -match glob -result {*garbled_line.limits.toml:*: cannot read the line 'min 3.5'}

test limits-1.5 {a limits file with a unit in a number fails and names the file} -body {
    step "reading a limits file whose transimpedance limit reads 50dB"
    set copy [edited_copy $limits_file garbled_value.limits.toml {^min = 50$} {min = 50dB}]
    gain_bw_limits $copy $tia_ac
} -returnCodes error -match glob -result {*garbled_value.limits.toml:*: cannot read the value '50dB'}

test limits-1.6 {a missing limits file fails and names the file} -body {
    step "reading a missing limits file"
    gain_bw_limits [file join $work limits absent.limits.toml] $tia_ac
} -returnCodes error -match glob -result {limits file */absent.limits.toml cannot be read}

test limits-1.7 {a limits file without the bandwidth row fails and names the file} -body {
    step "reading a limits file whose bandwidth row has another name"
    set copy [edited_copy $limits_file no_bandwidth.limits.toml {^name = "bandwidth"$} {name = "bandwidth_3db"}]
    gain_bw_limits $copy $tia_ac
} -returnCodes error -match glob -result {*no_bandwidth.limits.toml has no spec row bandwidth}

test limits-1.8 {a bench without its bandwidth limit fails and names the bench} -body {
    step "reading a bench that does not set bw_limit"
    set copy [edited_copy $tia_ac no_limit.spice {^set bw_limit = .*$} {}]
    gain_bw_limits $limits_file $copy
} -returnCodes error -match glob -result {*no_limit.spice sets bw_limit 0 times, not once}

test limits-1.9 {a transimpedance row that judges another figure is reported} -body {
    step "comparing the limits of gain_bw_met with a transimpedance row on ac.zt_db"
    set copy [edited_copy $limits_file other_figure.limits.toml {^figure = "ac.zt_dbohm"$} {figure = "ac.zt_db"}]
    gain_bw_limits $copy $tia_ac
} -match glob -result {{the spec row transimpedance of * does not judge ac.zt_dbohm}}

# dead and out-of-range responses
test ac-6.1 {a dead output prints the sweep start with a note} -body {
    set result [run_bench ac dead]
    set figures [dict get $result figures]
    set misses {}
    if {[names $result] ne $ac_names} {
        lappend misses "figures are [names $result]"
    }
    lappend misses {*}[relative bw_ghz [dict get $figures bw_ghz] 0.001 1e-6]
    lappend misses {*}[absolute gain_bw_met [dict get $figures gain_bw_met] 0 0]
    if {[dict get $figures zt_dbohm] > 0} {
        lappend misses "zt_dbohm of a dead output is [dict get $figures zt_dbohm]"
    }
    if {[llength [lsearch -all [dict get $result notes] *dead*]] != 2} {
        lappend misses "notes are [dict get $result notes]"
    }
    set misses
} -result {}

# Check that a dead output fails the noise row of the specification
proc dead_noise {case} {
    global limits_file
    set noise_limit [limit $limits_file [read_limits $limits_file] noise max]
    set result [run_bench noise $case]
    set misses [relative "band edge" [dict get $result levels 0 edge] 1e7 1e-6]
    if {[names $result] ne {irn_band_pa irn_pa}} {
        lappend misses "figures are [names $result]"
    }
    set irn [dict get $result figures irn_pa]
    if {!($irn > $noise_limit)} {
        lappend misses "irn_pa of a dead output is $irn, not above the noise limit of $noise_limit"
    }
    foreach pattern {"*noise band ends at 10 MHz" "*dead*irn is set*"} {
        if {[llength [lsearch -all [dict get $result notes] $pattern]] != 2} {
            lappend misses "notes are [dict get $result notes]"
        }
    }
    return $misses
}

test noise-6.1 {a dead output averages the noise up to 10 MHz and fails the noise limit} -body {
    dead_noise dead
} -result {}

test noise-6.2 {a dead and noiseless output fails the noise limit} -body {
    dead_noise dead_quiet
} -result {}

test ac-6.2 {a response already 3 dB down at 1 MHz prints the sweep start} -body {
    set result [run_bench ac highpass]
    set misses [relative bw_ghz [dict get $result figures bw_ghz] 0.001 1e-6]
    if {[llength [lsearch -all [dict get $result notes] "*sweep start*"]] != 2} {
        lappend misses "notes are [dict get $result notes]"
    }
    set misses
} -result {}

test ac-6.3 {a response flat to 100 GHz prints the sweep end} -body {
    set result [run_bench ac wideband]
    set misses [relative bw_ghz [dict get $result figures bw_ghz] 100 1e-6]
    if {[llength [lsearch -all [dict get $result notes] "*sweep end*"]] != 2} {
        lappend misses "notes are [dict get $result notes]"
    }
    set misses
} -result {}

# operating point
set op_names {b_v g7_v g8_v i7_ratio_100 i7_ua_0 i7_ua_100 i7_ua_150 ibias_v idd_ma in_v nb_v
    out_v out_v_0 out_v_100 out_v_150 pb3_v pb5_v v1_v x_v x_v_0 x_v_100 x_v_150}

# IN sits at 0.24 V behind 2 kOhm, so the photocurrent raises it 0.2 V per 100 uA
proc in_level {level} {
    return [expr {0.24 + 2e3*$level*1e-6}]
}

# Check the supply current of every level and the one that idd_ma takes
proc supply_pick {result expected level} {
    set misses [relative idd_ma [dict get $result figures idd_ma] [dict get $expected $level] 0.001]
    foreach {other value} $expected {
        lappend misses {*}[relative "idd of level $other" [dict get $result levels $other idd] $value 0.001]
    }
    return $misses
}

test op-1.1 {node levels of resistor dividers, and I(M7) summed over its two fingers} -body {
    global op_names
    set result [run_bench op resistor_load]
    set figures [dict get $result figures]
    set misses {}
    if {[names $result] ne [lsort $op_names]} {
        lappend misses "figures are [names $result]"
    }

    # pins and inner nets without photocurrent
    foreach {name level} {v1_v 0.7 x_v 0.9 b_v 1.1 nb_v 0.5 pb3_v 0.4 pb5_v 0.3 g7_v 0.2 g8_v 0.65} {
        lappend misses {*}[relative $name [dict get $figures $name] $level 0.001]
    }
    lappend misses {*}[relative in_v [dict get $figures in_v] 0.24 0.001]
    lappend misses {*}[relative ibias_v [dict get $figures ibias_v] 0.2 0.001]
    lappend misses {*}[relative out_v [dict get $figures out_v] [dict get $figures out_v_0] 1e-6]

    # X follows IN as 1.02 V - V(IN)/2, and all of I(M7) leaves OUT through 2 kOhm
    foreach level {0 100 150} {
        set out [dict get $figures out_v_$level]
        lappend misses {*}[relative x_v_$level [dict get $figures x_v_$level] \
            [expr {1.02 - 0.5*[in_level $level]}] 0.001]
        lappend misses {*}[relative i7_ua_$level [dict get $figures i7_ua_$level] [expr {1e6*$out/2e3}] 0.001]
        if {!($out > 0.01)} {
            lappend misses "out_v_$level is $out, too low to hold I(M7) to OUT"
        }
    }
    lappend misses {*}[relative i7_ratio_100 [dict get $figures i7_ratio_100] \
        [expr {[dict get $figures i7_ua_100]/[dict get $figures i7_ua_0]}] 1e-5]
    set misses
} -result {}

# 1 mA in Rsupply, (1.2 V - IN)/10 kOhm, 7 x 50 uA in the inner dividers and the 50 uA reference
test op-1.2 {idd_ma is the dark supply current when the dark level draws more} -body {
    set expected [dict create]
    foreach level {0 100 150} {
        dict set expected $level [expr {1e3*(1e-3 + (1.2 - [in_level $level])/10e3 + 7*50e-6 + 50e-6)}]
    }
    supply_pick [run_bench op resistor_load] $expected 0
} -result {}

# 2 mA/V of IN in place of Rsupply, so 150 uA draws the most but is not counted
test op-1.3 {idd_ma is the 100 uA supply current when 100 uA draws more, and 150 uA is left out} -body {
    set expected [dict create]
    foreach level {0 100 150} {
        set in [in_level $level]
        dict set expected $level [expr {1e3*(2e-3*$in + (1.2 - $in)/10e3 + 7*50e-6 + 50e-6)}]
    }
    supply_pick [run_bench op supply_light_worse] $expected 100
} -result {}

test op-1.4 {a netlist without M7 makes the run fail, and the log names the listing} -body {
    set folder [file join $work one_pole_op]
    set failed [catch {run_bench op one_pole} message]
    set log [read [set channel [open [file join $folder run.log]]]][close $channel]
    list $failed [string match "ngspice failed*" $message] \
        [string match "*vicsize fingers: listing tia_op.listing holds no sg13_lv_pmos of M7*" $log]
} -result {1 1 1}

# Read the op figures of one corner from the output of signoff sim
proc read_sim {output corner} {
    global op_names
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^op [string map {. \\.} $corner]: (.*)$" [string trim $line] -> rest]} {
            lappend found $rest
        }
    }
    if {[llength $found] != 1} {
        error "signoff sim printed [llength $found] op lines for corner $corner"
    }
    set figures [dict create]
    foreach part [split [lindex $found 0] ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $part -> name value]} {
            error "corner $corner: cannot read '$part'"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "corner $corner: figure $name is not a finite number: $value"
        }
        dict set figures $name $value
    }
    foreach name $op_names {
        if {![dict exists $figures $name]} {
            error "corner $corner: figure $name is missing"
        }
    }
    return $figures
}

# I(M7) of the engine at tt, from the tables of the build
proc engine_i7 {iph} {
    global root
    package require vicsize::engine
    set setup [vicsize::engine::setup [file join $root design tia.sizing.tcl] "" \
        [file join $root signoff rx.toml] [file join $root build lut]]
    set conditions [vicsize::engine::conditions [lindex [dict get $setup corners] 0]]
    if {[dict get $conditions name] ne "tt"} {
        error "the first corner of signoff/rx.toml is [dict get $conditions name], not tt"
    }
    return [expr {1e6*[dict get [vicsize::engine::operating_point $setup $conditions $iph] currents I7]}]
}

# The 0 uA figures are printed twice, and the engine computes I(M7) apart
# from ngspice, so a bench that sums the wrong fingers or halves them shows.
test op-2.1 {the schematic at tt prints X, OUT and I(M7) at all three levels, I(M7) within 10 % of the engine} -body {
    step "running signoff sim op --schematic at tt"
    set here [pwd]
    cd $root
    try {
        set output [exec signoff sim signoff/rx.toml op --schematic --corner tt 2>@1]
    } finally {
        cd $here
    }
    set channel [open [file join $work schematic_op_tt.log] w]
    puts $channel $output
    close $channel
    set figures [read_sim $output tt]
    step "tt: [join [lmap name {x_v_0 x_v_100 x_v_150 out_v_0 out_v_100 out_v_150 i7_ua_0 i7_ua_100 i7_ua_150} {
        format "%s %s" $name [dict get $figures $name]}] {, }]"
    set misses {}
    foreach name {x_v out_v} {
        lappend misses {*}[relative ${name}_0 [dict get $figures ${name}_0] [dict get $figures $name] 1e-4]
    }
    lappend misses {*}[relative i7_ratio_100 [dict get $figures i7_ratio_100] \
        [expr {[dict get $figures i7_ua_100]/[dict get $figures i7_ua_0]}] 1e-3]
    set engine [engine_i7 0]
    step "I(M7) at 0 uA: [format %.1f $engine] uA in the engine, [dict get $figures i7_ua_0] uA in ngspice"
    lappend misses {*}[relative i7_ua_0 [dict get $figures i7_ua_0] $engine 0.1]
    set misses
} -result {}

test op-2.2 {an op line without x_v_150 fails} -body {
    read_sim "op tt: x_v_0=0.893, out_v_0=0.67909, i7_ua_0=441.33, idd_ma=1.3253\n" tt
} -returnCodes error -match glob -result {corner tt: figure * is missing}

test op-2.3 {a garbled op figure fails} -body {
    read_sim "op tt: x_v_0=0.893, out_v_0=nan, i7_ua_0=441.33\n" tt
} -returnCodes error -result {corner tt: figure out_v_0 is not a finite number: nan}

test op-2.4 {an op line cut short fails} -body {
    read_sim "op tt: x_v_0=0.893, out_v_0\n" tt
} -returnCodes error -result {corner tt: cannot read ' out_v_0'}

test op-2.5 {output whose op line is an error fails} -body {
    read_sim "op tt: ngspice: Error: RHS \"i7_level + abs()\" invalid\n" tt
} -returnCodes error -match glob -result {corner tt: cannot read 'ngspice: Error: *'}

test op-2.6 {output without the corner's line fails} -body {
    read_sim "op tt: x_v_0=0.893\n" ss_hot
} -returnCodes error -result {signoff sim printed 0 op lines for corner ss_hot}

# broken inputs
test fail-1.1 {a missing cell netlist makes the run fail} -body {
    if {[file exists [file join $cases bench_absent.spice]]} {
        error "bench_absent.spice must not exist"
    }
    run_bench ac absent
} -returnCodes error -match glob -result {ngspice failed*}

test fail-1.2 {a gain source with an unclosed expression makes the run fail} -body {
    run_bench op garbled_source
} -returnCodes error -match glob -result {ngspice failed*}

test fail-1.3 {a resistor with a missing node makes the run fail} -body {
    run_bench noise garbled_line
} -returnCodes error -match glob -result {ngspice failed*}

test fail-1.4 {a deck whose cell instance lacks two ports makes the run fail} -body {
    run_bench op resistor_load {{xdut in out ibias vdd vss tia} {xdut in out ibias tia}}
} -returnCodes error -match glob -result {ngspice failed*}

test fail-1.5 {a bench whose include is missing makes the run fail} -body {
    run_bench noise rising_noise {{.include crossing.control} {.include absent.control}}
} -returnCodes error -match glob -result {ngspice failed*absent.control*}

cleanupTests
