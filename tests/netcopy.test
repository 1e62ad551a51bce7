# Netlist copy and bench rerun tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vicsize_netcopy_[pid]]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1)}]

proc step {text} {
    puts "netcopy.test: $text"
    flush stdout
}

# Run a script from the repository root and return its status and output
proc run {script args} {
    global root
    set code [catch {exec -ignorestderr tclsh [file join $root layout $script] {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 1
        }
    } else {
        set status 0
    }
    return [list $status $output]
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

# Return the lines of a netlist that are not comments
proc body_lines {path} {
    lmap line [split [string trim [read_text $path]] \n] {
        if {[string match "\\**" $line]} { continue }
        set line
    }
}

# Read a figure from the output of rerun_bench.tcl
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Tell whether a value lies within a fraction of a hand figure
proc near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

cd $root

step "shorting the wiring of a hand-written cell"
test short-1.1 {four wiring resistors are shorted and nine nodes become five} -body {
    lassign [run short_wiring.tcl $cases/netcopy_wiring.spice $work/wiring_short.spice] status output
    list $status [regexp {shorted 4 wiring resistors, 9 nodes became 5} $output] \
        [regexp {dropped 1 capacitors} $output]
} -result {0 1 1}

test short-1.2 {device, capacitor and Rfloat lines land on the merged nodes} -body {
    body_lines $work/wiring_short.spice
} -result {{.subckt rc IN OUT VSS} {X0 IN mid devres r=500} {X1 mid OUT devres r=500} {Cw1 OUT VSS 1p} {Cw2 net_float VSS 1f} {Rfloat0 net_float 0 1e15} {.ends rc}}

test short-1.3 {the copy names the command that wrote it} -body {
    string match "* Written by layout/short_wiring.tcl from *netcopy_wiring.spice*" [read_text $work/wiring_short.spice]
} -result 1

test short-1.4 {a single wiring resistor is enough} -body {
    lassign [run short_wiring.tcl $cases/netcopy_one_wire.spice $work/one_short.spice] status output
    list $status [regexp {shorted 1 wiring resistors, 4 nodes became 3} $output] [body_lines $work/one_short.spice]
} -result {0 1 {{.subckt rc IN OUT VSS} {X0 IN OUT devres r=1k} {Cw0 OUT VSS 1p} {.ends rc}}}

test short-1.5 {a netlist without wiring resistors is refused} -body {
    lassign [run short_wiring.tcl $cases/netcopy_no_wiring.spice $work/none.spice] status output
    list $status [regexp {netcopy_no_wiring.spice has no wiring resistors} $output] [file exists $work/none.spice]
} -result {1 1 0}

test short-1.6 {a wiring resistor without a value is refused with its line} -body {
    lassign [run short_wiring.tcl $cases/netcopy_garbled.spice $work/garbled.spice] status output
    list $status [regexp {netcopy_garbled.spice:4: two-terminal line} $output] [file exists $work/garbled.spice]
} -result {1 1 0}

test short-1.7 {a value that is not a number is refused with its line} -body {
    lassign [run short_wiring.tcl $cases/netcopy_bad_value.spice $work/bad_value.spice] status output
    list $status [regexp {netcopy_bad_value.spice:3: '3o0' is not a number} $output]
} -result {1 1}

test short-1.8 {wiring between two ports is refused} -body {
    lassign [run short_wiring.tcl $cases/netcopy_port_short.spice $work/ports.spice] status output
    list $status [regexp {join the ports IN and OUT} $output]
} -result {1 1}

test short-1.9 {a missing netlist is refused with its name} -body {
    lassign [run short_wiring.tcl $cases/netcopy_missing.spice $work/missing.spice] status output
    list $status [regexp {netcopy_missing.spice does not exist} $output]
} -result {1 1}

test short-1.10 {the copy never replaces its input} -body {
    file copy -force $cases/netcopy_wiring.spice $work/same.spice
    lassign [run short_wiring.tcl $work/same.spice $work/same.spice] status output
    list $status [regexp {would overwrite its own input} $output] \
        [string equal [read_text $work/same.spice] [read_text $cases/netcopy_wiring.spice]]
} -result {1 1 1}

test short-1.11 {a netlist with two .subckt blocks is refused} -body {
    set text [read_text $cases/netcopy_wiring.spice]
    write_text $work/two.spice "$text\n[string map {{.subckt rc} {.subckt rc2} {.ends rc} {.ends rc2}} $text]"
    lassign [run short_wiring.tcl $work/two.spice $work/two_short.spice] status output
    list $status [regexp {holds 2 .subckt blocks} $output]
} -result {1 1}

test short-2.1 {with -net only the wiring of that net is shorted} -body {
    lassign [run short_wiring.tcl $cases/netcopy_wiring.spice $work/mid_short.spice -net mid] status output
    list $status [regexp {shorted 1 wiring resistors, 9 nodes became 8} $output] [body_lines $work/mid_short.spice]
} -result {0 1 {{.subckt rc IN OUT VSS} {Rw0 IN IN__p1 300} {Rw1 IN__p1 IN__p2 200} {X0 IN__p2 mid devres r=500} {X1 mid OUT__p1 devres r=500} {Rw3 OUT__p1 OUT 1000} {Cw0 OUT OUT__p1 2f} {Cw1 OUT__p1 VSS 1p} {Cw2 net_float VSS 1f} {Rfloat0 net_float 0 1e15} {.ends rc}}}

test short-2.2 {the net is matched in either case and its pieces meet its port} -body {
    lassign [run short_wiring.tcl $cases/netcopy_wiring.spice $work/in_short.spice -net in] status output
    list $status [regexp {shorted 2 wiring resistors, 9 nodes became 7} $output] [lrange [body_lines $work/in_short.spice] 1 2]
} -result {0 1 {{X0 IN mid__a1 devres r=500} {Rw2 mid__a1 mid__a2 500}}}

test short-2.3 {a net without wiring resistors is refused} -body {
    lassign [run short_wiring.tcl $cases/netcopy_wiring.spice $work/vss_short.spice -net VSS] status output
    list $status [regexp {no wiring resistors \(Rw lines\) within the net VSS} $output] [file exists $work/vss_short.spice]
} -result {1 1 0}

step "adding wire resistors at the npn"
test npn-1.1 {collector and emitter move onto inner nodes behind resistors} -body {
    lassign [run npn_wires.tcl $cases/netcopy_npn.spice $work/npn.spice -collector 1000 -emitter 2000] status output
    list $status [lrange [body_lines $work/npn.spice] 0 3]
} -result {0 {{.subckt rc IN OUT VSS} {XQ1 OUT__c__npn_collector B IN__npn_emitter VSS npn13g2 nx=2} {Rnpn_collector OUT__c__npn_collector OUT__c 1000} {Rnpn_emitter IN__npn_emitter IN 2000}}}

test npn-1.2 {the base gets its resistor only when asked} -body {
    lassign [run npn_wires.tcl $cases/netcopy_npn.spice $work/npn_base.spice -collector 1 -emitter 2 -base 3] status output
    list $status [lrange [body_lines $work/npn_base.spice] 1 4]
} -result {0 {{XQ1 OUT__c__npn_collector B__npn_base IN__npn_emitter VSS npn13g2 nx=2} {Rnpn_collector OUT__c__npn_collector OUT__c 1} {Rnpn_base B__npn_base B 3} {Rnpn_emitter IN__npn_emitter IN 2}}}

test npn-1.3 {a resistor can end on another node of the same net} -body {
    lassign [run npn_wires.tcl $cases/netcopy_npn.spice $work/npn_node.spice -collector 5 -emitter 5 -collector-node OUT] status output
    list $status [lindex [body_lines $work/npn_node.spice] 2]
} -result {0 {Rnpn_collector OUT__c__npn_collector OUT 5}}

test npn-1.4 {a node on another net is refused} -body {
    lassign [run npn_wires.tcl $cases/netcopy_npn.spice $work/npn_off.spice -collector 5 -emitter 5 -collector-node B__p] status output
    list $status [regexp {B__p is not wired to the collector node OUT__c} $output]
} -result {1 1}

test npn-1.5 {the wires survive a later short of the wiring} -body {
    lassign [run short_wiring.tcl $work/npn.spice $work/npn_short.spice] status output
    list $status [lsearch -all -inline [body_lines $work/npn_short.spice] Rnpn*]
} -result {0 {{Rnpn_collector OUT__c__npn_collector OUT 1000} {Rnpn_emitter IN__npn_emitter IN 2000}}}

test npn-1.6 {a netlist without an npn is refused} -body {
    lassign [run npn_wires.tcl $cases/netcopy_wiring.spice $work/no_npn.spice -collector 1 -emitter 1] status output
    list $status [regexp {has 0 npn13g2 lines, not exactly one} $output] [file exists $work/no_npn.spice]
} -result {1 1 0}

test npn-1.7 {a netlist with two npn lines is refused} -body {
    lassign [run npn_wires.tcl $cases/netcopy_two_npn.spice $work/two_npn.spice -collector 1 -emitter 1] status output
    list $status [regexp {has 2 npn13g2 lines, not exactly one} $output]
} -result {1 1}

test npn-1.8 {an npn line with three nodes is refused with its line} -body {
    lassign [run npn_wires.tcl $cases/netcopy_npn_garbled.spice $work/npn_garbled.spice -collector 1 -emitter 1] status output
    list $status [regexp {netcopy_npn_garbled.spice:3: the npn13g2 line has 3 nodes} $output]
} -result {1 1}

test npn-1.9 {a garbled line elsewhere is refused with its line} -body {
    write_text $work/npn_bad_line.spice [string map {{Rw1 B B__p 10} {Rw1 B B__p}} [read_text $cases/netcopy_npn.spice]]
    lassign [run npn_wires.tcl $work/npn_bad_line.spice $work/npn_bad_out.spice -collector 1 -emitter 1] status output
    list $status [regexp {npn_bad_line.spice:6: two-terminal line} $output]
} -result {1 1}

test npn-1.10 {a missing netlist is refused with its name} -body {
    lassign [run npn_wires.tcl $cases/netcopy_missing.spice $work/npn_missing.spice -collector 1 -emitter 1] status output
    list $status [regexp {netcopy_missing.spice does not exist} $output]
} -result {1 1}

test npn-1.11 {a resistance of zero is refused and a milliohm is taken} -body {
    lassign [run npn_wires.tcl $cases/netcopy_npn.spice $work/npn_zero.spice -collector 1 -emitter 0] zero_status zero_output
    lassign [run npn_wires.tcl $cases/netcopy_npn.spice $work/npn_milli.spice -collector 1 -emitter 1m] milli_status milli_output
    list $zero_status [regexp {\-emitter needs a positive resistance} $zero_output] $milli_status
} -result {1 1 0}

test npn-1.12 {the emitter resistance is required} -body {
    lassign [run npn_wires.tcl $cases/netcopy_npn.spice $work/npn_no_emitter.spice -collector 1] status output
    list $status [regexp {\-emitter is required} $output]
} -result {1 1}

step "rerunning a bench folder"
test rerun-1.1 {the wired cell reaches its hand-calculated bandwidth} -body {
    lassign [run rerun_bench.tcl $cases/netcopy_run $cases/netcopy_wiring.spice $work/rerun_wired] status output
    set expected [expr {1.0 / (2 * $pi * 2000 * 1e-12) / 1e9}]
    list $status [near [figure $output bw_ghz] $expected 0.01]
} -result {0 1}

test rerun-1.2 {the shorted cell doubles it} -body {
    lassign [run rerun_bench.tcl $cases/netcopy_run $work/wiring_short.spice $work/rerun_short] status output
    set expected [expr {1.0 / (2 * $pi * 1000 * 1e-12) / 1e9}]
    list $status [near [figure $output bw_ghz] $expected 0.01]
} -result {0 1}

test rerun-1.3 {npn wires of 1 and 2 kOhm add to the 1 kOhm of the npn stand-in} -body {
    lassign [run rerun_bench.tcl $cases/netcopy_run $work/npn.spice $work/rerun_npn] status output
    set expected [expr {1.0 / (2 * $pi * 4000 * 1e-12) / 1e9}]
    list $status [near [figure $output bw_ghz] $expected 0.01]
} -result {0 1}

test rerun-1.4 {the copy keeps the old first comments and runs on one thread} -body {
    set cells [split [read_text $work/rerun_short/cells.spice] \n]
    set init [split [string trim [read_text $work/rerun_short/.spiceinit]] \n]
    list [string match "* Written by layout/rerun_bench.tcl from *wiring_short.spice" [lindex $cells 0]] \
        [lrange $cells 1 2] [lsearch -all -inline -regexp $init num_threads] [file exists $work/rerun_short/run.log]
} -result {1 {{* The cells of bench rc} {* rc, written for the netcopy tests}} {{set num_threads=1}} 1}

test rerun-1.5 {a .spiceinit in a spice folder above the run is found and held to one thread} -body {
    file mkdir $work/signoff/spice $work/signoff/spec/rc/tt
    write_text $work/signoff/spice/.spiceinit "set num_threads=4\nset numdgt=10\n"
    foreach name {run.sp cells.spice} {
        file copy $cases/netcopy_run/$name $work/signoff/spec/rc/tt/$name
    }
    lassign [run rerun_bench.tcl $work/signoff/spec/rc/tt $cases/netcopy_wiring.spice $work/rerun_above] status output
    set init [split [string trim [read_text $work/rerun_above/.spiceinit]] \n]
    list $status [lsearch -all -inline -regexp $init num_threads] [lsearch -inline $init {set numdgt=10}]
} -result {0 {{set num_threads=1}} {set numdgt=10}}

test rerun-1.6 {a run without any .spiceinit is refused} -body {
    file mkdir $work/bare
    foreach name {run.sp cells.spice} {
        file copy -force $cases/netcopy_run/$name $work/bare/$name
    }
    lassign [run rerun_bench.tcl $work/bare $cases/netcopy_wiring.spice $work/rerun_bare] status output
    list $status [regexp {no .spiceinit in} $output]
} -result {1 1}

test rerun-1.7 {an ngspice error fails the rerun} -body {
    write_text $work/unknown_model.spice [string map {devres nomodel} [read_text $cases/netcopy_wiring.spice]]
    lassign [run rerun_bench.tcl $cases/netcopy_run $work/unknown_model.spice $work/rerun_error] status output
    list $status [regexp {ngspice (failed|reported an error)} $output]
} -result {1 1}

test rerun-1.8 {a run that prints no figure fails} -body {
    file mkdir $work/silent
    file copy -force $cases/netcopy_run/.spiceinit $work/silent/.spiceinit
    file copy -force $cases/netcopy_run/cells.spice $work/silent/cells.spice
    set deck [read_text $cases/netcopy_run/run.sp]
    write_text $work/silent/run.sp [regsub -all -line {^(meas|let|print) .*$} $deck ""]
    lassign [run rerun_bench.tcl $work/silent $cases/netcopy_wiring.spice $work/rerun_silent] status output
    list $status [regexp {printed no figure} $output]
} -result {1 1}

test rerun-1.9 {missing inputs are refused with their names} -body {
    lassign [run rerun_bench.tcl $work/nowhere $cases/netcopy_wiring.spice $work/rerun_nowhere] run_status run_output
    lassign [run rerun_bench.tcl $cases/netcopy_run $cases/netcopy_missing.spice $work/rerun_missing] cells_status cells_output
    list $run_status [regexp {nowhere/run.sp does not exist} $run_output] \
        $cells_status [regexp {netcopy_missing.spice cannot be read} $cells_output]
} -result {1 1 1 1}

test rerun-1.10 {a folder that the script did not make is never emptied} -body {
    file mkdir $work/keep
    write_text $work/keep/notes.txt "kept\n"
    lassign [run rerun_bench.tcl $cases/netcopy_run $cases/netcopy_wiring.spice $work/keep] status output
    list $status [regexp {was not made by rerun_bench.tcl} $output] [file exists $work/keep/notes.txt]
} -result {1 1 1}

test rerun-1.11 {a folder that the script made is run again} -body {
    lassign [run rerun_bench.tcl $cases/netcopy_run $cases/netcopy_wiring.spice $work/rerun_wired] status output
    set status
} -result 0

# Hold the bandwidth gain of the shorted copy to 0.1 GHz
proc wiring_gain_ok {real shorted} {
    foreach value [list $real $shorted] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "bandwidth $value is not a finite number"
        }
    }
    expr {$shorted - $real <= 0.1 + 1e-9}
}

test wiring-r-0.1 {a gain of 0.1 GHz passes and one just past it fails} -body {
    list [wiring_gain_ok 3.0 3.1] [wiring_gain_ok 3.0 3.1002] [wiring_gain_ok 3.1002 3.0]
} -result {1 0 1}

test wiring-r-0.2 {a bandwidth that is no number fails} -body {
    wiring_gain_ok 3.0 nan
} -returnCodes error -result {bandwidth nan is not a finite number}

# The extracted TIA of this build, after make signoff and make wiring
set ac_ss_hot [file join $root build signoff rx-ci spec ac ss_hot]
set extracted [file join $root build extracted tia.spice]

test wiring-r-1.1 {shorting every wiring resistor gains at most 0.1 GHz at ss_hot} -body {
    foreach path [list [file join $ac_ss_hot run.sp] $extracted] {
        if {![file readable $path]} {
            error "$path is missing: run make signoff first"
        }
    }
    step "rerunning the ac bench at ss_hot on the extracted TIA"
    lassign [run rerun_bench.tcl $ac_ss_hot $extracted [file join $work real_ss_hot]] status output
    if {$status} {
        error "the rerun of the extracted TIA failed: $output"
    }
    set real [figure $output bw_ghz]
    step "rerunning it with every wiring resistor shorted"
    lassign [run short_wiring.tcl $extracted [file join $work tia_shorted.spice]] status output
    if {$status} {
        error "the shorted copy was not written: $output"
    }
    lassign [run rerun_bench.tcl $ac_ss_hot [file join $work tia_shorted.spice] [file join $work shorted_ss_hot]] status output
    if {$status} {
        error "the rerun of the shorted copy failed: $output"
    }
    set shorted [figure $output bw_ghz]
    step [format "bw_ghz %.4f extracted, %.4f shorted, gain %.4f GHz" $real $shorted [expr {$shorted - $real}]]
    wiring_gain_ok $real $shorted
} -result 1

file delete -force $work
cleanupTests
