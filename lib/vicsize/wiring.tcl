# TIA wiring capacitance
package require vicsize::tia

namespace eval vicsize::wiring {
    variable title "# TIA wiring capacitance"
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}

    # A capacitor of 1 nF or more cannot be wiring, so such a value is taken
    # as one written in another unit than farads.
    variable largest 1e-9
}

# Name every net of the topology, keyed by its upper-case name
proc vicsize::wiring::topology_nets {} {
    set nets [dict create]
    foreach pin $vicsize::tia::pins {
        dict set nets [string toupper $pin] $pin
    }
    foreach {name model role connections} $vicsize::tia::devices {
        foreach net $connections {
            dict set nets [string toupper $net] $net
        }
    }
    return $nets
}

# List the signal nets, every net but the supplies
proc vicsize::wiring::signal_nets {} {
    set nets {}
    foreach net [dict values [topology_nets]] {
        if {$net ni {VDD VSS}} {
            lappend nets $net
        }
    }
    return [lsort $nets]
}

# Read a text file whole
proc vicsize::wiring::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path cannot be read"
    }
    if {[catch {open $path} channel]} {
        error "$what $path cannot be read: $channel"
    }
    try {
        return [::read $channel]
    } finally {
        close $channel
    }
}

# Split a netlist into cards of line number and text
proc vicsize::wiring::cards {path text} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }

        # Join continuation lines to their card
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $cards]} {
                error "netlist $path line $number: continuation line with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend cards [list $number $trimmed]
    }
    return $cards
}

# Give the net of a node: its topology net, ground 0 or a floating piece
proc vicsize::wiring::net_of {node topology floating} {
    if {$node eq "0"} {
        return 0
    }
    set split [string first __ $node]
    set base [expr {$split < 0 ? $node : [string range $node 0 [expr {$split - 1}]]}]
    set key [string toupper $base]
    if {[dict exists $topology $key]} {
        return [dict get $topology $key]
    }
    if {[dict exists $floating [string tolower $node]]} {
        return [dict get $floating [string tolower $node]]
    }
    return ""
}

# Read the capacitors of the extracted TIA and sum them for each signal net
proc vicsize::wiring::extract {path} {
    variable number
    variable largest
    set text [read_text $path netlist]
    set topology [topology_nets]

    # Collect the cards of .subckt tia
    set found 0
    set inside 0
    set ports {}
    set capacitors {}
    set nodes {}
    set floating [dict create]
    set names [dict create]
    foreach card [cards $path $text] {
        lassign $card line text
        set fields [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $fields 0]]
        set where "netlist $path line $line"
        if {$keyword eq ".subckt"} {
            if {$inside} {
                error "$where: .subckt inside .subckt tia, but the extracted netlist must be flat"
            }
            if {[string tolower [lindex $fields 1]] eq "tia"} {
                if {$found} {
                    error "$where: a second .subckt tia"
                }
                set found 1
                set inside 1
                set ports [lrange $fields 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[dict exists $names $keyword]} {
            error "$where: [lindex $fields 0] was already defined on line [dict get $names $keyword]"
        }
        dict set names $keyword $line
        switch -- [string index $keyword 0] {
            c {
                if {[llength $fields] != 4} {
                    error "$where: a capacitor needs a name, two nodes and a value, not '$text'"
                }
                lassign $fields name first second value
                if {![regexp $number $value]} {
                    error "$where: capacitor $name has the value '$value', which is not a number in farads"
                }
                if {[string index $value 0] eq "-"} {
                    error "$where: capacitor $name has the negative value $value"
                }
                if {$value >= $largest} {
                    error "$where: capacitor $name has the value $value, which is no wiring capacitance in farads"
                }
                lappend capacitors [list $line $name $first $second [expr {double($value)}]]
                lappend nodes $first $second
            }
            r {
                if {[llength $fields] < 4} {
                    error "$where: a resistor needs a name, two nodes and a value, not '$text'"
                }
                lassign $fields name first second
                lappend nodes $first $second

                # Mark a piece that is tied to ground by a resistor as floating
                if {$first eq "0"} {
                    dict set floating [string tolower $second] $second
                } elseif {$second eq "0"} {
                    dict set floating [string tolower $first] $first
                }
            }
            x {
                set last [llength $fields]
                for {set index 1} {$index < [llength $fields]} {incr index} {
                    if {[string first = [lindex $fields $index]] >= 0} {
                        set last $index
                        break
                    }
                }
                if {$last < 3} {
                    error "$where: a device needs a name, its nodes and a model, not '$text'"
                }
                lappend nodes {*}[lrange $fields 1 [expr {$last - 2}]]
            }
            default {
                error "$where: cannot read the card '$text'"
            }
        }
    }
    if {!$found} {
        error "netlist $path has no .subckt tia"
    }
    if {$inside} {
        error "netlist $path: .subckt tia has no .ends, so the file may be cut short"
    }

    # Hold the ports to the topology
    set expected [lsort [lmap pin $vicsize::tia::pins {string toupper $pin}]]
    if {[lsort [lmap port $ports {string toupper $port}]] ne $expected} {
        error "netlist $path: .subckt tia has the ports '$ports', not '$vicsize::tia::pins'"
    }
    if {![llength $capacitors]} {
        error "netlist $path holds no capacitor, so it was extracted without parasitics"
    }

    # Sum each capacitor into both of its nets
    set totals [dict create]
    set partners [dict create]
    set same 0
    foreach capacitor $capacitors {
        lassign $capacitor line name first second value
        set pair {}
        foreach node [list $first $second] {
            set net [net_of $node $topology $floating]
            if {$net eq ""} {
                error "netlist $path line $line: node $node of $name is no piece of a net of the topology and is not floating"
            }
            lappend pair $net
        }
        lassign $pair one other
        if {$one eq $other} {
            incr same
            continue
        }
        foreach {net partner} [list $one $other $other $one] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            if {![dict exists $partners $net $partner]} {
                dict set partners $net $partner 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
            dict set partners $net $partner [expr {[dict get $partners $net $partner] + $value}]
        }
    }

    # Gather every signal net with its partners, largest first
    set seen [dict create]
    foreach node $nodes {
        dict set seen [net_of $node $topology $floating] 1
    }
    set result [dict create]
    foreach net [signal_nets] {
        if {![dict exists $seen $net]} {
            error "netlist $path contains no net $net"
        }
        if {![dict exists $totals $net]} {
            error "netlist $path has no capacitor on net $net"
        }
        set total [expr {[dict get $totals $net] * 1e15}]
        if {[format %.2f $total] <= 0} {
            error "netlist $path has only [format %.4f $total] fF on net $net"
        }
        set ranked {}
        dict for {partner value} [dict get $partners $net] {
            lappend ranked $partner [expr {$value * 1e15}]
        }
        set ranked [lsort -stride 2 -index 0 $ranked]
        set ranked [lsort -stride 2 -index 1 -real -decreasing $ranked]
        dict set result $net [dict create total $total partners $ranked]
    }
    return [dict create nets $result capacitors [llength $capacitors] same $same]
}

# Format the table of totals, partners and targets
proc vicsize::wiring::report {extraction} {
    set targets $vicsize::tia::wiring_targets
    set lines {}
    lappend lines [format "%-6s %9s  %-54s %9s  %s" Net "Total fF" \
        "Largest partners (fF, share of total)" "Target fF" Verdict]
    dict for {net figures} [dict get $extraction nets] {
        set total [dict get $figures total]
        set shown {}
        foreach {partner value} [lrange [dict get $figures partners] 0 5] {
            lappend shown [format "%s %.2f %.0f%%" $partner $value [expr {100.0 * $value / $total}]]
        }
        set target ""
        set verdict ""
        if {[dict exists $targets $net]} {
            set target [format %.2f [dict get $targets $net]]
            set rounded [format %.2f $total]
            if {$rounded <= $target} {
                set verdict within
            } else {
                set verdict [format "over by %.2f fF" [expr {$rounded - $target}]]
            }
        }
        lappend lines [string trimright [format "%-6s %9.2f  %-54s %9s  %s" \
            $net $total [join $shown ", "] $target $verdict]]
    }
    lappend lines "[dict get $extraction capacitors] capacitors read,\
        [dict get $extraction same] between pieces of one net left out"
    return [join $lines \n]
}

# Write the table that the sizing engine reads
proc vicsize::wiring::write {extraction netlist out} {
    variable title
    set text "$title\n"
    append text "# Generated by vicsize wiring tia -netlist $netlist\n"
    append text "# Total capacitance of each signal net in fF, to ground and to every other net\n"
    foreach net [lsort [dict keys [dict get $extraction nets]]] {
        append text [format "set wiring(%s) %.2f\n" $net [dict get $extraction nets $net total]]
    }

    # Write beside the table and rename, so that no half table is left
    file mkdir [file dirname $out]
    set partial $out.partial
    try {
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $out
    } on error message {
        file delete $partial
        error "cannot write $out: $message"
    }
    return $out
}

# Sum the extracted netlist, write the table and return the report
proc vicsize::wiring::run {netlist out} {
    set extraction [extract $netlist]
    write $extraction $netlist $out
    return [report $extraction]
}

# Read a wiring table into a dict of signal net to fF
proc vicsize::wiring::read {path} {
    variable title
    set text [read_text $path "wiring table"]
    set lines [split $text \n]
    if {[lindex $lines 0] ne $title} {
        error "wiring table $path does not begin with the line '$title'"
    }
    set signal [signal_nets]
    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set wiring\(([^()\s]+)\) (\S+)$} $line -> net value]} {
            error "wiring table $path line $number: cannot read '$line'"
        }
        if {$net ni $signal} {
            error "wiring table $path line $number: $net is no signal net of the topology"
        }
        if {[dict exists $table $net]} {
            error "wiring table $path line $number: $net is given twice"
        }

        # Take only the fixed format that vicsize wiring writes
        if {![regexp {^[0-9]+\.[0-9]{2}$} $value] || $value <= 0} {
            error "wiring table $path line $number: $net has '$value', not a positive value in fF with two decimals"
        }
        dict set table $net $value
    }
    foreach net $signal {
        if {![dict exists $table $net]} {
            error "wiring table $path has no value for $net"
        }
    }
    return $table
}

package provide vicsize::wiring 0.1
