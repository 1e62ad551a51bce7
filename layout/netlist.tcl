# Flat netlist reading and writing
namespace eval netlist {}

# Read a SPICE number with an optional scale suffix
proc netlist::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f)?$} \
            $text -> number suffix]} {
        error "'$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($number) * $scale}]
}

# Read a flat netlist into records of line number, kind, name, nodes and rest.
# Kinds are text (comments and blank lines), subckt, ends, end and element.
proc netlist::read {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    if {[catch {open $path} channel]} {
        error "$path cannot be read"
    }
    set text [::read $channel]
    close $channel
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }

    # Join continuation lines onto the line above
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string match "+*" $line]} {
            if {![llength $lines]} {
                error "$path:$number: continuation without a line above"
            }
            lassign [lindex $lines end] first joined
            lset lines end [list $first "$joined [string range $line 1 end]"]
        } else {
            lappend lines [list $number $line]
        }
    }

    set records {}
    set inside 0
    set subckts 0
    foreach entry $lines {
        lassign $entry number line
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            lappend records [list $number text {} {} $line]
            continue
        }
        if {[catch {set fields [split_fields $trimmed]} message]} {
            error "$path:$number: $message"
        }
        set first [string tolower [lindex $fields 0]]
        switch -glob -- $first {
            .subckt {
                if {$inside} {
                    error "$path:$number: .subckt inside another .subckt"
                }
                lassign [nodes_and_rest [lrange $fields 1 end]] nodes rest
                if {[llength $nodes] < 1} {
                    error "$path:$number: .subckt without a name"
                }
                set inside 1
                incr subckts
                lappend records [list $number subckt [lindex $nodes 0] [lrange $nodes 1 end] $rest]
            }
            .ends {
                if {!$inside} {
                    error "$path:$number: .ends without .subckt"
                }
                set inside 0
                lappend records [list $number ends {} {} $line]
            }
            .end {
                lappend records [list $number end {} {} $line]
            }
            x* {
                if {!$inside} {
                    error "$path:$number: element outside the .subckt"
                }
                lassign [nodes_and_rest [lrange $fields 1 end]] nodes rest
                if {[llength $nodes] < 2} {
                    error "$path:$number: subcircuit line needs nodes and a model: $trimmed"
                }
                set rest [linsert $rest 0 [lindex $nodes end]]
                lappend records [list $number element [lindex $fields 0] [lrange $nodes 0 end-1] $rest]
            }
            r* - c* {
                if {!$inside} {
                    error "$path:$number: element outside the .subckt"
                }
                if {[llength $fields] < 4} {
                    error "$path:$number: two-terminal line needs two nodes and a value: $trimmed"
                }
                if {[catch {value [lindex $fields 3]} message]} {
                    error "$path:$number: $message"
                }
                foreach extra [lrange $fields 4 end] {
                    if {![string match "*=*" $extra]} {
                        error "$path:$number: unexpected field '$extra'"
                    }
                }
                lappend records [list $number element [lindex $fields 0] [lrange $fields 1 2] [lrange $fields 3 end]]
            }
            default {
                error "$path:$number: cannot read the line: $trimmed"
            }
        }
    }
    if {$inside} {
        error "$path: .subckt has no .ends"
    }
    if {$subckts != 1} {
        error "$path: holds $subckts .subckt blocks, a flat netlist has exactly one"
    }
    return $records
}

# Split a line into whitespace-separated fields without Tcl list quoting
proc netlist::split_fields {line} {
    if {[regexp {[{}"\\]} $line]} {
        error "unexpected character in: $line"
    }
    return [regexp -all -inline {\S+} $line]
}

# Split fields into the leading names and the parameters from the first key=value
proc netlist::nodes_and_rest {fields} {
    set nodes {}
    set index 0
    foreach field $fields {
        if {[string match "*=*" $field]} {
            break
        }
        lappend nodes $field
        incr index
    }
    return [list $nodes [lrange $fields $index end]]
}

# Turn a record back into a line
proc netlist::line {record} {
    lassign $record number kind name nodes rest
    switch -- $kind {
        text - ends - end { return $rest }
        subckt { return [join [concat .subckt $name $nodes $rest] " "] }
        element { return [join [concat $name $nodes $rest] " "] }
    }
}

# Write records to a file behind a header naming the command
proc netlist::write {path header records} {
    set lines {}
    foreach comment $header {
        lappend lines "* $comment"
    }
    foreach record $records {
        lappend lines [line $record]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Return the port names of the .subckt
proc netlist::ports {records} {
    foreach record $records {
        if {[lindex $record 1] eq "subckt"} {
            return [lindex $record 3]
        }
    }
    return {}
}

# Tell whether an element is a wiring resistor of the extraction, and
# when a net is named, one between two pieces of that net
proc netlist::is_wiring {record {net ""}} {
    if {[lindex $record 1] ne "element" || ![string match -nocase rw* [lindex $record 2]]} {
        return 0
    }
    if {$net eq ""} {
        return 1
    }
    foreach node [lindex $record 3] {
        if {![string equal -nocase [lindex [split [string map {__ \x01} $node] \x01] 0] $net]} {
            return 0
        }
    }
    return 1
}

# Group the nodes joined by wiring resistors; returns a dict from the
# lower-case node name to the lower-case name of its group's root
proc netlist::wiring_groups {records {net ""}} {
    set parent [dict create]
    foreach record $records {
        if {[lindex $record 1] ni {subckt element}} {
            continue
        }
        foreach node [lindex $record 3] {
            dict set parent [string tolower $node] [string tolower $node]
        }
    }
    foreach record $records {
        if {![is_wiring $record $net]} {
            continue
        }
        lassign [lmap node [lindex $record 3] {string tolower $node}] a b
        set root_a [find_root $parent $a]
        set root_b [find_root $parent $b]
        if {$root_a ne $root_b} {
            dict set parent $root_b $root_a
        }
    }
    set roots [dict create]
    foreach node [dict keys $parent] {
        dict set roots $node [find_root $parent $node]
    }
    return $roots
}

proc netlist::find_root {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}
