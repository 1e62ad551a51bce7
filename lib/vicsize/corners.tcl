# Corner list from the sign-off configuration
namespace eval vicsize::corners {
    variable processes {tt ss ff sf fs}
    variable passives {typ wcs bcs}
}

# Read the kit and the corners of a configuration and of every file it includes
proc vicsize::corners::read {path {root .}} {
    set state [dict create kit "" corners {} specs {} seen {}]
    set state [read_file $path $root $state]
    if {[dict get $state kit] eq ""} {
        error "$path: no kit is named in it or in the files it includes"
    }
    if {[llength [dict get $state corners]] == 0} {
        error "$path: no \[\[corner\]\] is listed in it or in the files it includes"
    }
    return [dict create kit [dict get $state kit] corners [dict get $state corners] \
        specs [dict get $state specs]]
}

proc vicsize::corners::read_file {path root state} {
    set file [file join $root $path]
    if {![file readable $file]} {
        error "corner file $path cannot be read"
    }
    if {$file in [dict get $state seen]} {
        error "$path is included twice"
    }
    dict lappend state seen $file
    set channel [open $file]
    set lines [split [::read $channel] \n]
    close $channel

    set section ""
    set corner {}
    set spec {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_]+)\]\]$} $text -> name] || [regexp {^\[([A-Za-z_.]+)\]$} $text -> name]} {
            set state [finish_corner $path $corner $state]
            set state [finish_spec $path $spec $state]
            set corner [expr {$name eq "corner" ? [dict create line $number] : {}}]
            set spec [expr {$name eq "spec" ? [dict create line $number] : {}}]
            set section $name
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+?)\s*(#.*)?$} $text -> key value]} {
            error "$path:$number: cannot read the line '$text'"
        }
        set value [parse_value $path $number $value]
        if {$section eq "" && $key eq "include"} {
            set state [read_file $value $root $state]
        } elseif {$section eq "" && $key eq "kit"} {
            dict set state kit $value
        } elseif {$section eq "corner"} {
            dict set corner $key $value
        } elseif {$section eq "spec"} {
            dict set spec $key $value
        }
    }
    return [finish_spec $path $spec [finish_corner $path $corner $state]]
}

# Check a finished specification row and add it to the list
proc vicsize::corners::finish_spec {path spec state} {
    if {[dict size $spec] == 0} {
        return $state
    }
    set line [dict get $spec line]
    foreach key {name figure} {
        if {![dict exists $spec $key]} {
            error "$path:$line: the spec row has no $key"
        }
    }
    set name [dict get $spec name]
    set bounds 0
    foreach key {min max} {
        if {[dict exists $spec $key]} {
            incr bounds
            if {![string is double -strict [dict get $spec $key]]} {
                error "$path:$line: spec row $name has a $key that is no number"
            }
        }
    }
    if {$bounds != 1} {
        error "$path:$line: spec row $name must give exactly one of min and max"
    }
    if {![dict exists $spec stretch]} {
        dict set spec stretch false
    }
    foreach existing [dict get $state specs] {
        if {[dict get $existing name] eq $name} {
            error "$path:$line: spec row $name is listed twice"
        }
    }
    dict unset spec line
    dict lappend state specs $spec
    return $state
}

# Check a finished corner block and add it to the list
proc vicsize::corners::finish_corner {path corner state} {
    variable processes
    variable passives
    if {[dict size $corner] == 0} {
        return $state
    }
    set line [dict get $corner line]
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path:$line: the corner has no $key"
        }
    }
    set name [dict get $corner name]
    if {[dict get $corner process] ni $processes} {
        error "$path:$line: corner $name has the unknown process [dict get $corner process]"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path:$line: corner $name has a $key that is no number"
        }
    }
    foreach key {res cap hbt} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        } elseif {[dict get $corner $key] ni $passives} {
            error "$path:$line: corner $name has the unknown $key corner [dict get $corner $key]"
        }
    }
    set params [expr {[dict exists $corner params] ? [dict get $corner params] : {}}]
    dict set corner params $params
    foreach existing [dict get $state corners] {
        if {[dict get $existing name] eq $name} {
            error "$path:$line: corner $name is listed twice"
        }
    }
    dict unset corner line
    dict lappend state corners $corner
    return $state
}

# Read a TOML value: string, number, boolean or flat inline table
proc vicsize::corners::parse_value {path number text} {
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table [dict create]
        foreach item [split $body ,] {
            if {[string trim $item] eq ""} {
                continue
            }
            if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(.+?)\s*$} $item -> key value]} {
                error "$path:$number: cannot read the inline table '$text'"
            }
            dict set table $key [parse_value $path $number $value]
        }
        return $table
    }
    if {[regexp {^\[.*\]$} $text]} {
        return [list array $text]
    }
    error "$path:$number: cannot read the value '$text'"
}

# Name the kit's model corner and temperature of a corner for one device family
proc vicsize::corners::model_corner {corner family} {
    set temp [dict get $corner temp]
    switch -- $family {
        mos { return [list mos_[dict get $corner process] $temp] }
        hbt { return [list hbt_[dict get $corner hbt] $temp] }
        res { return [list res_[dict get $corner res] $temp] }
        default { error "unknown device family $family" }
    }
}

package provide vicsize::corners 0.1
