# rppd lookup tables
namespace eval vicsize::char::rppd {
    variable widths {0.5 1}
    variable short_length 10.0
    variable long_length 20.0
}

proc vicsize::char::rppd::plan {model temperature models_dir} {
    set text [vicsize::char::fill_template rppd.spice \
        [list @MODEL@ $model @TEMPERATURE@ $temperature @MODELS@ $models_dir]]
    return [list [list rppd $text]]
}

# Take the sheet resistance per drawn square from two lengths, and its slope
# from runs 5 K either side of the corner's temperature
proc vicsize::char::rppd::collect {folder} {
    variable widths
    variable short_length
    variable long_length
    foreach offset {-5 0 5} {
        set values($offset) [read_resistances [file join $folder rppd resistance_$offset.txt]]
    }
    set rows {}
    foreach width $widths key [list 05 1] {
        foreach offset {-5 0 5} {
            set short [dict get $values($offset) short$key]
            set long [dict get $values($offset) long$key]
            set sheet($offset) [expr {($long - $short) * $width / ($long_length - $short_length)}]
        }
        set slope [expr {($sheet(5) - $sheet(-5)) / (10.0 * $sheet(0))}]
        lappend rows [list $width $sheet(0) $slope]
    }
    return [list [dict create name rppd axes {w_um} columns {w_um sheet tc} \
        units {um Ohm/sq 1/K} rows $rows \
        extra [list device rppd lengths_um "$short_length $long_length"]]]
}

proc vicsize::char::rppd::read_resistances {path} {
    if {![file readable $path]} {
        error "the resistance file $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach name {short05 long05 short1 long1} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value] || $value <= 0} {
            error "$path: no positive resistance for $name"
        }
        dict set values $name $value
    }
    return $values
}

package provide vicsize::char::rppd 0.1
