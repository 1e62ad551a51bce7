# Device fingers in an ngspice listing
package require vicsize::tia
package require vicsize::wiring

namespace eval vicsize::fingers {
    variable cell tia
}

# Split a listing into cards of line number and text, after its title line
proc vicsize::fingers::cards {path} {
    set text [vicsize::wiring::read_text $path listing]
    set cards {}
    set titled 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*[0-9]+ : (.*)$} $line -> card]} {
            lappend cards [list $number [string trim $card]]
        } elseif {!$titled && ![llength $cards]} {
            set titled 1
        } else {
            error "listing $path line $number: cannot read '[string trim $line]'"
        }
    }
    if {![llength $cards]} {
        error "listing $path holds no numbered card"
    }
    return $cards
}

# Gather the cards of every .subckt by name, and the top-level cards
proc vicsize::fingers::blocks {path cards} {
    set blocks [dict create]
    set top {}
    set inside ""
    set control 0
    foreach card $cards {
        lassign $card number text
        set fields [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $fields 0]]

        # skip the control section
        if {$keyword eq ".control"} {
            set control 1
            continue
        }
        if {$keyword eq ".endc"} {
            set control 0
            continue
        }
        if {$control} {
            continue
        }

        if {$keyword eq ".subckt"} {
            if {$inside ne ""} {
                error "listing $path line $number: .subckt inside .subckt $inside"
            }
            set inside [string tolower [lindex $fields 1]]
            if {$inside eq ""} {
                error "listing $path line $number: .subckt without a name"
            }
            if {[dict exists $blocks $inside]} {
                error "listing $path line $number: a second .subckt $inside"
            }
            set ports {}
            foreach field [lrange $fields 2 end] {
                if {[string match -nocase params:* $field] || [string first = $field] >= 0} {
                    break
                }
                lappend ports [string tolower $field]
            }
            dict set blocks $inside [dict create ports $ports cards {}]
            continue
        }
        if {$keyword eq ".ends"} {
            if {$inside eq ""} {
                error "listing $path line $number: .ends outside any .subckt"
            }
            set inside ""
            continue
        }
        if {$inside ne ""} {
            dict with blocks $inside {
                lappend cards [list $number $fields]
            }
        } else {
            lappend top [list $number $fields]
        }
    }
    if {$inside ne ""} {
        error "listing $path: .subckt $inside has no .ends, so the listing may be cut short"
    }
    return [list $blocks $top]
}

# Name the one element inside the model's subcircuit, the device that
# carries its operating point
proc vicsize::fingers::inner {path blocks model} {
    if {![dict exists $blocks $model]} {
        error "listing $path has no .subckt $model"
    }
    set names {}
    foreach card [dict get $blocks $model cards] {
        set name [string tolower [lindex $card 1 0]]
        if {[string index $name 0] ne "." && $name ni $names} {
            lappend names $name
        }
    }
    if {[llength $names] != 1} {
        error "listing $path: .subckt $model holds the elements '$names', not one"
    }
    return [lindex $names 0]
}

# Name the one top-level instance of the cell
proc vicsize::fingers::instance {path blocks top} {
    variable cell
    set count [llength [dict get $blocks $cell ports]]
    set found {}
    foreach card $top {
        lassign $card number fields
        if {[string tolower [string index [lindex $fields 0] 0]] eq "x"
                && [string tolower [lindex $fields [expr {$count + 1}]]] eq $cell} {
            lappend found [string tolower [lindex $fields 0]]
        }
    }
    if {[llength $found] != 1} {
        error "listing $path holds [llength $found] top-level instances of $cell, not one"
    }
    return [lindex $found 0]
}

# List the drain-current vectors of every finger of one topology device,
# named in any case, since ngspice lowers the case of its command lines. A
# finger is an instance of the device's model with its gate and bulk on
# the device's nets and its drain and source on the device's drain and
# source nets, in either order, because a layout alternates them.
proc vicsize::fingers::find {path device} {
    variable cell
    set entry {}
    foreach {name model role nets} $vicsize::tia::devices {
        if {[string equal -nocase $name $device]} {
            set device $name
            set entry [list $model $nets]
        }
    }
    if {![llength $entry]} {
        error "the $cell topology has no device $device"
    }
    lassign $entry model nets
    if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "device $device is a $model, not a MOS"
    }
    lassign $nets drain gate source bulk
    set channel [lsort [list $drain $source]]

    # read the listing
    lassign [blocks $path [cards $path]] blocks top
    if {![dict exists $blocks $cell]} {
        error "listing $path has no .subckt $cell"
    }
    set element [inner $path $blocks $model]
    set prefix [instance $path $blocks $top]

    # match the instances of the model by their nets
    set topology [vicsize::wiring::topology_nets]
    set vectors {}
    foreach card [dict get $blocks $cell cards] {
        lassign $card number fields
        set name [string tolower [lindex $fields 0]]
        if {[string index $name 0] ne "x" || [string tolower [lindex $fields 5]] ne $model} {
            continue
        }
        set on [lmap node [lrange $fields 1 4] {vicsize::wiring::net_of $node $topology {}}]
        lassign $on on_drain on_gate on_source on_bulk
        if {$on_gate eq $gate && $on_bulk eq $bulk && [lsort [list $on_drain $on_source]] eq $channel} {
            lappend vectors "@[string index $element 0].$prefix.$name.$element\[ids\]"
        }
    }
    if {![llength $vectors]} {
        error "listing $path holds no $model of $device with its gate on $gate between $drain and $source"
    }
    return $vectors
}

package provide vicsize::fingers 0.1
