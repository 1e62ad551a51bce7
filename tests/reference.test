# Reference figure tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests reference.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests reference]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "reference.test: $text"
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

# Print every figure of a result
proc print_figures {label result} {
    dict for {level figures} [dict get $result levels] {
        set line {}
        foreach name $reference::figures {
            lappend line "$name [format %.5g [dict get $figures $name]]"
        }
        step "$label at $level: [join $line {, }]"
        set line {}
        dict for {name value} [dict get $figures nodes] {
            lappend line "$name [format %.4f $value]"
        }
        step "$label at $level, nodes (V): [join $line {, }]"
        dict for {name keys} [dict get $figures devices] {
            set line {}
            dict for {key value} $keys {
                lappend line "$key [format %.4g $value]"
            }
            step "$label at $level, $name: [join $line {, }]"
        }
        set line {}
        dict for {name value} [dict get $figures shares] {
            lappend line "$name [format %.3g $value]"
        }
        step "$label at $level, shares ((pA)^2/Hz): [join $line {, }]"
    }
}

# thermal noise at 27 C
set four_kt [expr {4*1.380649e-23*300.15}]
set pi [expr {acos(-1)}]

# stand-in values
set emitter_resistance 1000.0
set emitter_capacitance 100e-15
set sink_resistance 4000.0
set gain 2.0
set output_resistance 2000.0
set input_resistance [expr {$emitter_resistance*$sink_resistance/($emitter_resistance + $sink_resistance)}]
set input_capacitance [expr {160e-15 + $emitter_capacitance}]
set input_pole [expr {1/(2*$pi*$input_resistance*$input_capacitance)}]
set output_pole [expr {1/(2*$pi*$output_resistance*50e-15)}]

# Two real poles fall 3 dB where (1 + x/p^2)(1 + x/q^2) = 2, with x = f^2.
set a [expr {1/($input_pole**2*$output_pole**2)}]
set b [expr {1/$input_pole**2 + 1/$output_pole**2}]
set hand_bw [expr {sqrt((-$b + sqrt($b*$b + 4*$a))/(2*$a))}]

# Real part of the stand-in emitter, 1 kOhm with 100 fF
proc emitter_real {frequency} {
    global pi emitter_resistance emitter_capacitance
    set x [expr {2*$pi*$frequency*$emitter_resistance*$emitter_capacitance}]
    return [expr {$emitter_resistance/(1 + $x*$x)}]
}

# Give the element lines and the named settings of a deck
proc deck_lines {path names} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^[VICx]\S* } $line] || [regexp {^\.param iph=} $line]} {
            lappend lines $line
        } elseif {[regexp {^\s*set (\w+) = (\S+)\s*$} $line -> name value] && $name in $names} {
            lappend lines "set $name = $value"
        }
    }
    return $lines
}

test deck-1.1 {the reference deck has the fixture and sweep of the ac bench} -body {
    set names {points fstart fstop fref dead_below}
    set reference [deck_lines [file join $root benches tia_reference.spice] $names]
    set ac [deck_lines [file join $root benches tia_ac.spice] $names]
    list [llength $reference] [expr {$reference eq $ac}]
} -result {13 1}

test deck-1.2 {the reference deck averages the noise as the noise bench does} -body {
    set names {fstart fmin noise_points}
    set reference [deck_lines [file join $root benches tia_reference.spice] $names]
    set noise [deck_lines [file join $root benches tia_noise.spice] $names]
    list [llength $reference] [expr {$reference eq $noise}]
} -result {11 1}

# The kit MOS diodes of the stand-in
set linear_probes {M1R mos n.xdut.xm1r.nsg13_lv_nmos MP0 mos n.xdut.xmp0.nsg13_lv_pmos MB mos n.xdut.xmb.nsg13_lv_nmos}
set linear_netlist [file join $cases reference_linear.spice]

step "running the reference deck on the linear stand-in"
set start [clock milliseconds]
set linear [reference::run $linear_netlist tt [file join $work linear] $linear_probes]
step "the stand-in ran in [expr {([clock milliseconds] - $start)/1000.0}] s"
print_figures "linear stand-in" $linear

test linear-1.1 {input resistors have the shares 4kT/R, the output resistor its hand share} -body {
    set misses {}
    foreach level {0 100u} {
        set shares [dict get $linear levels $level shares]
        lappend misses {*}[relative "Q1 share at $level" [dict get $shares Q1] [expr {1e24*$four_kt/$emitter_resistance}] 0.02]
        lappend misses {*}[relative "M1 share at $level" [dict get $shares M1] [expr {1e24*$four_kt/$sink_resistance}] 0.02]

        # The output resistor's noise comes back over the input impedance, so
        # its density rises as 1 + (f/fp)^2 over the band.
        set edge [expr {1e9*[dict get $linear levels $level bw_ghz]}]
        set rise [expr {1 + ($hand_bw**3 - 1e18)/(3*$input_pole**2*($hand_bw - 1e6))}]
        set expected [expr {1e24*$four_kt*$output_resistance/($gain*$input_resistance)**2*$rise}]
        lappend misses {*}[relative "R8 share at $level" [dict get $shares R8] $expected 0.02]
        dict for {name share} $shares {
            if {$name ni {Q1 M1 R8} && $share > 1e-6} {
                lappend misses "$name at $level has the share $share, away from the signal path"
            }
        }
    }
    set misses
} -result {}

test linear-1.2 {irn_pa is the root of the summed hand shares} -body {
    set rise [expr {1 + ($hand_bw**3 - 1e18)/(3*$input_pole**2*($hand_bw - 1e6))}]
    set power [expr {$four_kt/$emitter_resistance + $four_kt/$sink_resistance \
        + $four_kt*$output_resistance/($gain*$input_resistance)**2*$rise}]
    relative irn_pa [dict get $linear levels 0 irn_pa] [expr {1e12*sqrt($power)}] 0.01
} -result {}

test linear-1.3 {the input pole is 1/(2 pi R C) of 800 Ohm and 260 fF} -body {
    set misses {}
    foreach level {0 100u} {
        lappend misses {*}[relative "input_pole_ghz at $level" [dict get $linear levels $level input_pole_ghz] [expr {$input_pole/1e9}] 0.02]
    }
    set misses
} -result {}

test linear-1.4 {bandwidth of the input and output poles, zt and peaking} -body {
    set misses {}
    foreach level {0 100u} {
        set figures [dict get $linear levels $level]
        lappend misses {*}[relative "bw_ghz at $level" [dict get $figures bw_ghz] [expr {$hand_bw/1e9}] 0.02]
        set zt [expr {$gain*$input_resistance/sqrt((1 + (1e7/$input_pole)**2)*(1 + (1e7/$output_pole)**2))}]
        lappend misses {*}[absolute "zt_dbohm at $level" [dict get $figures zt_dbohm] [expr {20*log10($zt)}] 0.1]
        lappend misses {*}[absolute "peaking_db at $level" [dict get $figures peaking_db] 0 0.01]
    }
    set misses
} -result {}

# The cell without the photodiode is 800 Ohm beside the 100 fF of the
# stand-in Q1, so at the -3 dB frequency |Zin| = 800/sqrt(1 + (w 800 100f)^2)
test linear-1.7 {zin at the -3 dB frequency is 800 Ohm beside 100 fF} -body {
    set misses {}
    foreach level {0 100u} {
        set figures [dict get $linear levels $level]
        set omega [expr {2*acos(-1)*[dict get $figures bw_ghz]*1e9}]
        set zin [expr {$input_resistance/sqrt(1 + ($omega*$input_resistance*100e-15)**2)}]
        lappend misses {*}[relative "zin_ohm at $level" [dict get $figures zin_ohm] $zin 0.01]
    }
    set misses
} -result {}

test linear-1.5 {the emitter impedance is the real part of 1 kOhm with 100 fF} -body {
    set misses {}
    foreach level {0 100u} {
        lappend misses {*}[relative "q1_re_10meg at $level" [dict get $linear levels $level q1_re_10meg] [emitter_real 10e6] 0.01]
        lappend misses {*}[relative "q1_re_3g5 at $level" [dict get $linear levels $level q1_re_3g5] [emitter_real 3.5e9] 0.01]
    }
    set misses
} -result {}

test linear-1.6 {node levels and supply current of the dividers and photocurrent} -body {
    set misses {}
    foreach level {0 100u} photocurrent {0 100e-6} {
        set nodes [dict get $linear levels $level nodes]
        set in [expr {$photocurrent*$input_resistance}]
        foreach {name value} [list IN $in X [expr {$gain*$in}] OUT [expr {$gain*$in}] \
                A7 1.08 PB3 0.96 PB5 0.84 G7R 0.72 G7 0.6 B 0.48 V1 0.36 NB 0.24 G8 0.12] {
            lappend misses {*}[absolute "$name at $level" [dict get $nodes $name] $value 1e-4]
        }

        # 100 uA in the divider, 50 uA of reference, 20 uA in MP0 and 50.5 uA in MB
        lappend misses {*}[relative "idd_ma at $level" [dict get $linear levels $level idd_ma] 0.2205 1e-3]
    }
    set misses
} -result {}

test linear-1.9 {the kit MOS diodes carry the reference current and 20 uA} -body {
    set misses {}
    foreach level {0 100u} {
        set devices [dict get $linear levels $level devices]
        lappend misses {*}[relative "M1R id at $level" [dict get $devices M1R id] 50e-6 1e-3]
        lappend misses {*}[relative "MP0 id at $level" [dict get $devices MP0 id] 20e-6 1e-3]
        lappend misses {*}[absolute "M1R vds at $level" [dict get $devices M1R vds] [dict get $linear levels $level nodes IBIAS] 1e-4]
        lappend misses {*}[absolute "MP0 vds at $level" [dict get $devices MP0 vds] [expr {1.2 - [dict get $linear levels $level nodes PREF]}] 1e-4]
        lappend misses {*}[relative "MB id at $level" [dict get $devices MB id] 50.5e-6 1e-3]
    }
    set misses
} -result {}

test linear-1.8 {gm + gds of the NMOS diode equals the slope between it and its twin} -body {
    set devices [dict get $linear levels 0 devices]
    set slope [expr {([dict get $devices MB id] - [dict get $devices M1R id])/([dict get $devices MB vds] - [dict get $devices M1R vds])}]
    set conductance [expr {([dict get $devices M1R gm] + [dict get $devices M1R gds] + [dict get $devices MB gm] + [dict get $devices MB gds])/2}]
    relative "gm + gds" $conductance $slope 0.01
} -result {}

# Copy the stand-in's run folder
proc copied_folder {name} {
    global work
    set copy [file join $work $name]
    file delete -force $copy
    file copy [file join $work linear] $copy
    return $copy
}

# Copy the stand-in's run folder with one line of a file edited
proc edited_folder {name file pattern replacement} {
    set copy [copied_folder $name]
    set path [file join $copy $file]
    set text [read_text $path]
    set count [regsub -line $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern $pattern matched $count lines of $path"
    }
    write_text $path $text
    return $copy
}

test fail-1.1 {a figure with a garbled number fails and names the log} -body {
    step "reading a log whose zt_dbohm reads 6.4e+0x1"
    set copy [edited_folder garbled_number run.log {^(figure 0 zt_dbohm) \S+$} {\1 6.4e+0x1}]
    reference::parse $copy $linear_probes
} -returnCodes error -match glob -result {*/garbled_number/run.log: '6.4e+0x1' is not a finite number*}

test fail-1.2 {a figure that is nan fails and names the log} -body {
    step "reading a log whose bw_ghz reads nan"
    set copy [edited_folder nan_figure run.log {^(figure 100u bw_ghz) \S+$} {\1 nan}]
    reference::parse $copy $linear_probes
} -returnCodes error -match glob -result {*/nan_figure/run.log: 'nan' is not a finite number*}

test fail-1.3 {a missing figure fails and names the log} -body {
    step "reading a log without the bw_ghz of level 100u"
    set copy [edited_folder missing_figure run.log {^figure 100u bw_ghz \S+\n} {}]
    reference::parse $copy $linear_probes
} -returnCodes error -match glob -result {*/missing_figure/run.log: figure bw_ghz of level 100u is missing}

test fail-1.4 {a device line cut short fails and names the log} -body {
    step "reading a log whose M1R line has no vds"
    set copy [edited_folder short_device run.log {^(device 0 M1R .*) vds \S+$} {\1}]
    reference::parse $copy $linear_probes
} -returnCodes error -match glob -result {*/short_device/run.log: cannot read the line 'device 0 M1R *'}

test fail-1.5 {a figure line that ngspice left empty fails and names the log} -body {
    step "reading a log whose q1_re_3g5 has no value"
    set copy [edited_folder empty_figure run.log {^(figure 0 q1_re_3g5) \S+$} {\1 }]
    reference::parse $copy $linear_probes
} -returnCodes error -match glob -result {*/empty_figure/run.log: cannot read the line 'figure 0 q1_re_3g5'}

test fail-1.6 {an error message of ngspice fails and names its file} -body {
    step "reading a run whose messages hold an error"
    set copy [edited_folder error_message run.err {\A} "Error: no such vector zt\n"]
    reference::parse $copy $linear_probes
} -returnCodes error -match glob -result {*/error_message/run.err: ngspice reported 'Error: no such vector zt'}

test fail-1.7 {a noise spectrum cut short fails and names the file} -body {
    step "reading a noise spectrum without its last value"
    set copy [copied_folder short_raw]
    set path [file join $copy noise_0.raw]
    set lines [split [string trimright [read_text $path]] \n]
    write_text $path [join [lrange $lines 0 end-1] \n]\n
    reference::parse $copy $linear_probes
} -returnCodes error -match glob -result {*/short_raw/noise_0.raw: cannot read the value line*}

test fail-1.8 {a missing noise spectrum fails and names the file} -body {
    step "reading a run without the noise spectrum of level 100u"
    set copy [copied_folder missing_raw]
    file delete [file join $copy noise_100u.raw]
    reference::parse $copy $linear_probes
} -returnCodes error -match glob -result {*/missing_raw/noise_100u.raw cannot be read}

test fail-1.9 {a figure printed twice fails and names the log} -body {
    step "reading a log that prints idd_ma of level 0 twice"
    set copy [edited_folder twice run.log {^figure 0 idd_ma \S+$} "&\n&"]
    reference::parse $copy $linear_probes
} -returnCodes error -match glob -result {*/twice/run.log: figure idd_ma of level 0 is printed twice}

# Scale the printed irn_pa of level 0 to move the summed shares off it
proc scaled_irn {name factor} {
    global linear
    set value [format %.6g [expr {$factor*[dict get $linear levels 0 irn_pa]}]]
    return [edited_folder $name run.log {^figure 0 irn_pa \S+$} "figure 0 irn_pa $value"]
}

test shares-1.1 {irn_pa 0.4 % over the shares passes, 0.6 % over fails} -body {
    step "reading irn_pa 0.4 % and 0.6 % over the root of the summed shares"
    set inside [reference::parse [scaled_irn irn_over_inside 1.004] $linear_probes]
    set inside [dict get $inside levels 0 irn_pa]
    catch {reference::parse [scaled_irn irn_over_outside 1.006] $linear_probes} outside
    list [expr {$inside > 0}] $outside
} -match glob -result {1 {*/irn_over_outside/noise_0.raw: the shares add up to * (pA)^2/Hz, but irn_pa squared is *}}

test shares-1.2 {irn_pa 0.4 % under the shares passes, 0.6 % under fails} -body {
    step "reading irn_pa 0.4 % and 0.6 % under the root of the summed shares"
    set inside [reference::parse [scaled_irn irn_under_inside 0.996] $linear_probes]
    set inside [dict get $inside levels 0 irn_pa]
    catch {reference::parse [scaled_irn irn_under_outside 0.994] $linear_probes} outside
    list [expr {$inside > 0}] $outside
} -match glob -result {1 {*/irn_under_outside/noise_0.raw: the shares add up to * (pA)^2/Hz, but irn_pa squared is *}}

# Write a test-side copy of the stand-in netlist with one line edited
proc edited_netlist {name pattern replacement} {
    global work linear_netlist
    set text [read_text $linear_netlist]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "pattern $pattern matched no single line of $linear_netlist"
    }
    set copy [file join $work $name.spice]
    write_text $copy $text
    return $copy
}

test fail-2.1 {a netlist that ngspice cannot read fails and names the messages} -body {
    step "running a stand-in whose M1 names an absent subcircuit"
    set copy [edited_netlist absent_subcircuit {^XM1 IN NB VSS VSS reference_sink$} {XM1 IN NB VSS VSS reference_absent}]
    reference::run $copy tt [file join $work absent_subcircuit] $linear_probes
} -returnCodes error -match glob -result {ngspice failed in */absent_subcircuit with 'Error: unknown subckt*', see */absent_subcircuit/run.err}

test fail-2.2 {a netlist without XQ1 fails and names the netlist} -body {
    step "running a stand-in without XQ1"
    set copy [edited_netlist no_q1 {^XQ1 V1 B IN VSS reference_emitter$} {RQ1 IN VSS 1k}]
    reference::run $copy tt [file join $work no_q1] $linear_probes
} -returnCodes error -match glob -result {*/no_q1.spice holds 0 instances XQ1, not one}

test fail-2.3 {a probe of a device that is not there fails and names the log} -body {
    step "running the stand-in with a probe of an absent M9"
    set probes [concat $linear_probes {M9 mos n.xdut.xm9.nsg13_lv_nmos}]
    reference::run $linear_netlist tt [file join $work absent_probe] $probes
} -returnCodes error -match glob -result {*/absent_probe/run.err: ngspice reported 'Error: no such device or model name n.xdut.xm9.nsg13_lv_nmos'}

test fail-2.4 {a corner that the specification lacks fails and names the limits file} -body {
    reference::run $linear_netlist nocorner [file join $work nocorner] $linear_probes
} -returnCodes error -match glob -result {*/signoff/rx.limits.toml has no corner nocorner}

test fail-2.5 {a missing netlist fails and names it} -body {
    reference::run [file join $cases reference_absent.spice] tt [file join $work absent_netlist] $linear_probes
} -returnCodes error -match glob -result {*/reference_absent.spice cannot be read}

# the three sizings
test sizing-1.1 {the nominal sizing holds the values of the solve's start point, the first hand sizing} -body {
    package require vicsize::size
    set nominal [vicsize::tia::read_sizing [file join $cases accuracy_nominal.sizing.tcl]]
    set hand [vicsize::size::sizing [vicsize::size::point [vicsize::size::start]]]
    set misses {}
    dict for {name size} $nominal {
        dict for {key value} $size {
            if {![dict exists $hand $name $key] || [dict get $hand $name $key] != $value} {
                lappend misses "$name is $size, the start point has [dict get $hand $name]"
                break
            }
        }
    }
    list [dict size $hand] $misses
} -result [list [expr {[llength $vicsize::tia::devices] / 4}] {}]

set sizings {low nominal high}
set measured [dict create]
foreach name $sizings {
    step "emitting, netlisting and running the $name sizing at tt"
    set start [clock milliseconds]
    if {[catch {reference::measure [file join $cases accuracy_$name.sizing.tcl] tt [file join $work $name]} result]} {
        step "the $name sizing failed: $result"
        continue
    }
    step "the $name sizing ran in [expr {([clock milliseconds] - $start)/1000.0}] s"
    dict set measured $name $result
    print_figures $name $result
}

# Give the result of a sizing, or fail when it did not run
proc measured {name} {
    global measured
    if {![dict exists $measured $name]} {
        error "the $name sizing did not run"
    }
    return [dict get $measured $name]
}

# Hold the probed currents to the currents of each node
proc node_currents {name} {
    set result [measured $name]
    set misses {}
    foreach level {0 100u} photocurrent {0 100e-6} {
        set devices [dict get $result levels $level devices]
        set ic [dict get $devices Q1 ic]
        set ib [dict get $devices Q1 ib]
        set i1 [dict get $devices M1 id]
        set i3 [dict get $devices M3 id]
        set i4d [dict get $devices M4D id]
        set i4 [dict get $devices M4 id]
        set i5 [dict get $devices M5 id]
        set i7 [dict get $devices M7 id]
        set i8 [dict get $devices M8 id]
        lappend misses {*}[relative "IN: M1 against Q1 and the photocurrent at $level" $i1 [expr {$ic + $ib + $photocurrent}] 1e-3]
        lappend misses {*}[relative "V1: M3 against Q1 and M4D at $level" $i3 [expr {$ic + $i4d}] 1e-3]
        lappend misses {*}[relative "X: M5 against M4 and M7 at $level" $i5 [expr {$i4 + $i7}] 1e-3]
        lappend misses {*}[relative "OUT: M7 against M8 at $level" $i7 $i8 1e-3]
    }
    return $misses
}

# Check that every signal device works in saturation, or forward active
proc dc_point {name} {
    set result [measured $name]
    set misses {}
    foreach level {0 100u} {
        set devices [dict get $result levels $level devices]
        foreach device {M1 M3 M4D M4 M5 M7 M8} {
            set vds [dict get $devices $device vds]
            set vdsat [dict get $devices $device vdsat]
            if {$vds < $vdsat} {
                lappend misses [format "%s at %s: vds %.3f V under vdsat %.3f V" $device $level $vds $vdsat]
            }
        }

        # The base-collector junction of Q1 conducts nothing to speak of under 0.5 V.
        if {[dict get $devices Q1 vbc] >= 0.5} {
            lappend misses "Q1 at $level: vbc [dict get $devices Q1 vbc] V"
        }
        set headroom [expr {[dict get $result levels $level nodes IN] - [dict get $devices M1 vdsat]}]
        if {$headroom < 0.030} {
            lappend misses [format "IN at %s is %.1f mV above the vdsat of M1" $level [expr {1e3*$headroom}]]
        }
    }
    set i7 [dict get $result levels 100u devices M7 id]
    if {$i7 < 10e-6} {
        lappend misses "M7 carries $i7 A at 100 uA"
    }
    return $misses
}

set number 0
foreach name $sizings {
    incr number
    test sizing-2.$number "the $name sizing runs at tt and prints every figure" -body {
        dict size [measured $name]
    } -result 3

    test sizing-3.$number "the probed currents of the $name sizing add up at every node" -body {
        node_currents $name
    } -result {}

    test sizing-4.$number "every signal device of the $name sizing works in saturation" -body {
        dc_point $name
    } -result {}
}

test sizing-5.1 {the low and high sizings run at about 0.7 and 1.3 times the currents} -body {
    set misses {}
    foreach {name low high} {low 0.6 0.8 high 1.2 1.4} {
        foreach {device key} {Q1 ic M3 id M5 id} {
            set ratio [expr {[dict get [measured $name] levels 0 devices $device $key]/[dict get [measured nominal] levels 0 devices $device $key]}]
            if {$ratio < $low || $ratio > $high} {
                lappend misses [format "%s of %s is %.2f times the nominal" $device $name $ratio]
            }
        }
    }
    set misses
} -result {}

# The ac bench of benches/ on the nominal schematic netlist is a second
# simulation of the reference deck's zt and bw at the worse level
test bench-1.1 {the ac bench on the nominal netlist gives the reference deck's worse zt and bw within 0.1 %} -body {
    set bench [reference::ac_bench [file join $work nominal schematic tia.spice] tt [file join $work nominal_ac]]
    set levels [dict get [measured nominal] levels]
    set zt [expr {min([dict get $levels 0 zt_dbohm], [dict get $levels 100u zt_dbohm])}]
    set bw [expr {min([dict get $levels 0 bw_ghz], [dict get $levels 100u bw_ghz])}]
    concat [relative zt_dbohm [dict get $bench zt_dbohm] $zt 0.001] [relative bw_ghz [dict get $bench bw_ghz] $bw 0.001]
} -result {}

test bench-1.2 {a missing netlist stops the ac bench with its name} -body {
    reference::ac_bench [file join $work absent.spice] tt [file join $work absent_ac]
} -returnCodes error -result "[file join $work absent.spice] cannot be read"

cleanupTests
