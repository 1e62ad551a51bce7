# Extracted netlist with its wiring shorted
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

proc fail {message} {
    puts stderr "short_wiring.tcl: $message"
    exit 1
}

set net ""
if {[llength $argv] == 4 && [lindex $argv 2] eq "-net" && [lindex $argv 3] ne ""} {
    set net [lindex $argv 3]
} elseif {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/short_wiring.tcl IN OUT \[-net NET\]"
    exit 2
}
lassign $argv input output
if {[file normalize $input] eq [file normalize $output]} {
    fail "$output would overwrite its own input"
}

# Read the netlist
if {[catch {netlist::read $input} records]} {
    fail $records
}
puts "short_wiring.tcl: read [llength $records] lines of $input"

# Group the nodes that wiring resistors join
set groups [netlist::wiring_groups $records $net]
set wiring [llength [lmap record $records {
    if {![netlist::is_wiring $record $net]} { continue }
    set record
}]]
if {$wiring == 0 && $net eq ""} {
    fail "$input has no wiring resistors (Rw lines)"
}
if {$wiring == 0} {
    fail "$input has no wiring resistors (Rw lines) within the net $net"
}

# Collect the members of each group in their written spelling
set members [dict create]
set spelling [dict create]
foreach record $records {
    if {[lindex $record 1] ni {subckt element}} {
        continue
    }
    foreach node [lindex $record 3] {
        set key [string tolower $node]
        if {![dict exists $spelling $key]} {
            dict set spelling $key $node
            dict lappend members [dict get $groups $key] $key
        }
    }
}

# Name each group after its port, else its net, else its first member
set keep [lmap port [concat [netlist::ports $records] 0] {string tolower $port}]
set names [dict create]
dict for {root group} $members {
    set kept [lmap key $group {
        if {$key ni $keep} { continue }
        set key
    }]
    if {[llength $kept] > 1} {
        fail "$input: wiring resistors join the ports [join [lmap key $kept {dict get $spelling $key}] { and }]"
    }
    if {[llength $kept] == 1} {
        set name [dict get $spelling [lindex $kept 0]]
    } elseif {$net ne "" && [llength $group] == 1} {
        # Keep a piece of another net as it is, since its wiring stays
        set name [dict get $spelling [lindex $group 0]]
    } else {
        set prefixes [lsort -unique [lmap key $group {lindex [split [string map {__ \x01} $key] \x01] 0}]]
        set prefix [lindex $prefixes 0]
        if {[llength $prefixes] == 1 && (![dict exists $groups $prefix] || [dict get $groups $prefix] eq $root)} {
            set first [dict get $spelling [lindex $group 0]]
            set name [string range $first 0 [string length $prefix]-1]
        } else {
            set name [dict get $spelling [lindex [lsort $group] 0]]
        }
    }
    foreach key $group {
        dict set names $key $name
    }
}

# Rewrite every line on the merged nodes and drop the wiring resistors
set result {}
set shorted 0
set dropped 0
set remaining [dict create]
foreach record $records {
    lassign $record number kind name nodes rest
    if {[netlist::is_wiring $record $net]} {
        incr shorted
        continue
    }
    if {$kind in {subckt element}} {
        set nodes [lmap node $nodes {dict get $names [string tolower $node]}]
        if {$kind eq "element" && [string match -nocase c* $name] && [llength $nodes] == 2
                && [string equal -nocase {*}$nodes]} {
            incr dropped
            continue
        }
        foreach node $nodes {
            if {$node ne "0"} {
                dict set remaining [string tolower $node] 1
            }
        }
        set record [list $number $kind $name $nodes $rest]
    }
    lappend result $record
}
set before [llength [lmap key [dict keys $spelling] { if {$key eq "0"} { continue }; set key }]]

# Write the copy
if {[catch {
    file mkdir [file dirname $output]
    set shorted_text [expr {$net eq "" ? "every wiring resistor (Rw)" : "every wiring resistor (Rw) of $net"}]
    netlist::write $output [list "Written by layout/short_wiring.tcl from $input" \
        "$shorted_text shorted, device and Rfloat lines kept"] $result
} message]} {
    fail "cannot write $output: $message"
}
puts "short_wiring.tcl: shorted $shorted wiring resistors, $before nodes became [dict size $remaining]"
if {$dropped} {
    puts "short_wiring.tcl: dropped $dropped capacitors whose two ends merged"
}
puts "short_wiring.tcl: wrote $output"
