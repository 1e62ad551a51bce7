# Extracted netlist with wire resistors at the npn
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

proc fail {message} {
    puts stderr "npn_wires.tcl: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh layout/npn_wires.tcl IN OUT -collector OHMS -emitter OHMS \[-base OHMS\]"
    puts stderr "       \[-collector-node NODE\] \[-emitter-node NODE\] \[-base-node NODE\]"
    exit 2
}

# Read the arguments
if {[llength $argv] < 2 || [llength $argv] % 2} {
    usage
}
lassign $argv input output
set terminals {collector 0 base 1 emitter 2}
set ohms [dict create]
set targets [dict create]
foreach {option text} [lrange $argv 2 end] {
    if {[regexp {^-(collector|base|emitter)$} $option -> terminal]} {
        if {[catch {netlist::value $text} resistance] || $resistance <= 0} {
            fail "$option needs a positive resistance in ohms, not '$text'"
        }
        dict set ohms $terminal $text
    } elseif {[regexp {^-(collector|base|emitter)-node$} $option -> terminal]} {
        dict set targets $terminal $text
    } else {
        puts stderr "npn_wires.tcl: unknown option $option"
        usage
    }
}
foreach terminal {collector emitter} {
    if {![dict exists $ohms $terminal]} {
        fail "-$terminal is required"
    }
}
foreach terminal [dict keys $targets] {
    if {![dict exists $ohms $terminal]} {
        fail "-$terminal-node needs -$terminal"
    }
}
if {[file normalize $input] eq [file normalize $output]} {
    fail "$output would overwrite its own input"
}

# Read the netlist and find the one npn
if {[catch {netlist::read $input} records]} {
    fail $records
}
set found {}
set index 0
foreach record $records {
    lassign $record number kind name nodes rest
    if {$kind eq "element" && [string match -nocase x* $name]
            && [string equal -nocase [lindex $rest 0] npn13g2]} {
        lappend found $index
    }
    incr index
}
if {[llength $found] != 1} {
    fail "$input has [llength $found] npn13g2 lines, not exactly one"
}
set npn_index [lindex $found 0]
lassign [lindex $records $npn_index] npn_number kind npn_name npn_nodes npn_rest
if {[llength $npn_nodes] != 4} {
    fail "$input:$npn_number: the npn13g2 line has [llength $npn_nodes] nodes, not collector base emitter substrate"
}
puts "npn_wires.tcl: found $npn_name ([join $npn_nodes { }]) in $input"

# Collect the names in use
set used_nodes [dict create]
set used_names [dict create]
foreach record $records {
    if {[lindex $record 1] in {subckt element}} {
        foreach node [lindex $record 3] {
            dict set used_nodes [string tolower $node] 1
        }
    }
    if {[lindex $record 1] eq "element"} {
        dict set used_names [string tolower [lindex $record 2]] 1
    }
}
set groups [netlist::wiring_groups $records]

# Move each terminal onto an inner node behind a resistor
set added {}
foreach terminal {collector base emitter} {
    if {![dict exists $ohms $terminal]} {
        continue
    }
    set position [dict get $terminals $terminal]
    set outer [lindex $npn_nodes $position]
    set inner "${outer}__npn_$terminal"
    set resistor "Rnpn_$terminal"
    if {[dict exists $used_nodes [string tolower $inner]]} {
        fail "$input already has a node $inner"
    }
    if {[dict exists $used_names [string tolower $resistor]]} {
        fail "$input already has an element $resistor"
    }
    if {[dict exists $targets $terminal]} {
        set target [dict get $targets $terminal]
        set key [string tolower $target]
        if {![dict exists $groups $key]} {
            fail "$input has no node $target"
        }
        if {[dict get $groups $key] ne [dict get $groups [string tolower $outer]]} {
            fail "$target is not wired to the $terminal node $outer in $input"
        }
        set outer $target
    }
    lset npn_nodes $position $inner
    lappend added [list $npn_number element $resistor [list $inner $outer] [list [dict get $ohms $terminal]]]
    puts "npn_wires.tcl: $resistor of [dict get $ohms $terminal] ohm from $inner to $outer"
}
lset records $npn_index [list $npn_number element $npn_name $npn_nodes $npn_rest]
set records [linsert $records [expr {$npn_index + 1}] {*}$added]

# Write the copy
set options [join [lrange $argv 2 end] " "]
if {[catch {
    file mkdir [file dirname $output]
    netlist::write $output [list "Written by layout/npn_wires.tcl $options from $input"] $records
} message]} {
    fail "cannot write $output: $message"
}
puts "npn_wires.tcl: wrote $output"
