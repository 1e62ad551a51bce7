# Device finger tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require vicsize::fingers

set cases [file join $root tests cases]
set schematic [file join $cases fingers_schematic.listing]
set extracted [file join $cases fingers_extracted.listing]
set vicsize [file join $root bin vicsize]
set work [file join $root build tests fingers]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "fingers.test: $text"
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

# Copy a listing with whole lines replaced, a line of {} removing one
proc edited {source name args} {
    global work
    set lines [split [read_text $source] \n]
    foreach {line replacement} $args {
        set index [lsearch -exact $lines $line]
        if {$index < 0 || [lsearch -exact -start [expr {$index + 1}] $lines $line] >= 0} {
            error "the line '$line' is not in $source exactly once"
        }
        if {$replacement eq {}} {
            set lines [lreplace $lines $index $index]
        } else {
            set lines [lreplace $lines $index $index {*}$replacement]
        }
    }
    set copy [file join $work $name]
    write_text $copy [join $lines \n]
    return $copy
}

# found fingers
test fingers-1.1 {the schematic holds M7 as one instance, and its gate capacitor is left out} -body {
    step "finding M7 in the schematic listing"
    vicsize::fingers::find $schematic M7
} -result {{@n.xdut.xm7.nsg13_lv_pmos[ids]}}

test fingers-1.2 {the extracted fingers of M7 are found in both orientations} -body {
    step "finding M7 in the extracted listing"
    vicsize::fingers::find $extracted M7
} -result {{@n.xdut.x0.nsg13_lv_pmos[ids]} {@n.xdut.x19.nsg13_lv_pmos[ids]} {@n.xdut.x115.nsg13_lv_pmos[ids]}}

# The decoys of the extracted listing each miss one rule: x7 joins VDD to
# VDD under G7, x9 and x40 have their gate on PB5, x28 on G7R, x41 is an
# NMOS and x22 a resistor.
test fingers-1.3 {M8 is found apart from its gate capacitor and R8} -body {
    vicsize::fingers::find $extracted M8
} -result {{@n.xdut.x59.nsg13_lv_nmos[ids]}}

test fingers-1.4 {a device named in lower case, as ngspice passes it, is found} -body {
    vicsize::fingers::find $extracted m7
} -result {{@n.xdut.x0.nsg13_lv_pmos[ids]} {@n.xdut.x19.nsg13_lv_pmos[ids]} {@n.xdut.x115.nsg13_lv_pmos[ids]}}

test fingers-1.5 {a finger with its bulk on X is left out} -body {
    set copy [edited $extracted bulk.listing \
        {  1988 : x19 out__label1xt11 g7__a_6660_236t12 x__a_5638_7262t18 vdd__label3xt0 sg13_lv_pmos 2u 0.13u 1 1 1 0.38p 0.38p 2.38u 2.38u 0 0.34e-6 0.38e-6 0.15e-6 0 0} \
        {{  1988 : x19 out__label1xt11 g7__a_6660_236t12 x__a_5638_7262t18 x__a_5638_7262t18 sg13_lv_pmos 2u 0.13u 1 1 1 0.38p 0.38p 2.38u 2.38u 0 0.34e-6 0.38e-6 0.15e-6 0 0}}]
    vicsize::fingers::find $copy M7
} -result {{@n.xdut.x0.nsg13_lv_pmos[ids]} {@n.xdut.x115.nsg13_lv_pmos[ids]}}

# command line
test fingers-2.1 {vicsize fingers prints one vector a line} -body {
    step "running vicsize fingers on the extracted listing"
    exec tclsh $vicsize fingers tia -device M7 -listing $extracted
} -result "@n.xdut.x0.nsg13_lv_pmos\[ids\]\n@n.xdut.x19.nsg13_lv_pmos\[ids\]\n@n.xdut.x115.nsg13_lv_pmos\[ids\]"

test fingers-2.2 {vicsize fingers on a missing listing exits with an error that names it} -body {
    exec tclsh $vicsize fingers tia -device M7 -listing [file join $work absent.listing]
} -returnCodes error -match glob -result {vicsize fingers: listing */absent.listing cannot be read}

# broken inputs
test fingers-3.1 {a listing without any finger of M7 fails and names the listing} -body {
    set copy [edited $schematic no_m7.listing \
        {  1993 : xm7 out g7 x vdd sg13_lv_pmos 32u 0.13u 16 1 1 0 0 0 0 0 0.34e-6 0.38e-6 0.15e-6 0 1} {}]
    vicsize::fingers::find $copy M7
} -returnCodes error -match glob -result {listing */no_m7.listing holds no sg13_lv_pmos of M7 with its gate on G7 between OUT and X}

test fingers-3.2 {an unnumbered line inside the listing fails with its line number} -body {
    set copy [edited $schematic unnumbered.listing \
        {  1994 : xm8 out g8 vss vss sg13_lv_nmos 10u 0.13u 5 1 1 0 0 0 0 0 0.34e-6 0.38e-6 0.15e-6 0 1} \
        {{xm8 out g8 vss vss sg13_lv_nmos 10u 0.13u 5 1 1 0 0 0 0 0 0.34e-6 0.38e-6 0.15e-6 0 1}}]
    vicsize::fingers::find $copy M7
} -returnCodes error -match glob -result {listing */unnumbered.listing line 20: cannot read 'xm8 out g8 *'}

test fingers-3.3 {a listing cut short inside .subckt tia fails} -body {
    set lines [split [read_text $schematic] \n]
    set cut [file join $work cut.listing]
    write_text $cut [join [lrange $lines 0 [lsearch $lines "*: xm8 *"]] \n]
    vicsize::fingers::find $cut M7
} -returnCodes error -match glob -result {listing */cut.listing: .subckt tia has no .ends, so the listing may be cut short}

test fingers-3.4 {a listing without .subckt tia fails} -body {
    set copy [edited $schematic no_cell.listing {  1985 : .subckt tia in out ibias vdd vss} \
        {{  1985 : .subckt tia_copy in out ibias vdd vss}}]
    vicsize::fingers::find $copy M7
} -returnCodes error -match glob -result {listing */no_cell.listing has no .subckt tia}

test fingers-3.5 {a listing without the kit's pmos subcircuit fails} -body {
    set copy [edited $schematic no_model.listing \
        {   404 : .subckt sg13_lv_pmos d g s b params: w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0} \
        {{   404 : .subckt sg13_lv_pmos_copy d g s b params: w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0}}]
    vicsize::fingers::find $copy M7
} -returnCodes error -match glob -result {listing */no_model.listing has no .subckt sg13_lv_pmos}

test fingers-3.6 {a pmos subcircuit with two elements fails, since the vector would be ambiguous} -body {
    set copy [edited $schematic two_elements.listing \
        {   522 : nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp_rf w={w} l={l} nf={ng} mult={m}} \
        {{   522 : nsg13_lv_pmos_rf d g s b sg13g2_lv_pmos_psp_rf w={w} l={l} nf={ng} mult={m}}}]
    vicsize::fingers::find $copy M7
} -returnCodes error -match glob -result {listing */two_elements.listing: .subckt sg13_lv_pmos holds the elements 'nsg13_lv_pmos nsg13_lv_pmos_rf', not one}

test fingers-3.7 {two top-level instances of the cell fail} -body {
    set copy [edited $schematic two_cells.listing {  2076 : xdut in out ibias vdd vss tia} \
        {{  2076 : xdut in out ibias vdd vss tia} {  2077 : xdut2 in out2 ibias vdd vss tia}}]
    vicsize::fingers::find $copy M7
} -returnCodes error -match glob -result {listing */two_cells.listing holds 2 top-level instances of tia, not one}

test fingers-3.8 {a listing without an instance of the cell fails} -body {
    set copy [edited $schematic no_instance.listing {  2076 : xdut in out ibias vdd vss tia} {}]
    vicsize::fingers::find $copy M7
} -returnCodes error -match glob -result {listing */no_instance.listing holds 0 top-level instances of tia, not one}

test fingers-3.9 {a device that the topology lacks fails} -body {
    vicsize::fingers::find $schematic M9
} -returnCodes error -result {the tia topology has no device M9}

test fingers-3.10 {a resistor of the topology is refused} -body {
    vicsize::fingers::find $schematic R8
} -returnCodes error -result {device R8 is a rppd, not a MOS}

test fingers-3.11 {an empty listing fails and names the file} -body {
    set empty [file join $work empty.listing]
    write_text $empty "\t* run at tt\n\n"
    vicsize::fingers::find $empty M7
} -returnCodes error -match glob -result {listing */empty.listing holds no numbered card}

cleanupTests
