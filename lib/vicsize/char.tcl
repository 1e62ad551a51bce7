# Device characterisation
package require md5
package require vicsize::corners
package require vicsize::table
package require vicsize::runner

namespace eval vicsize::char {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Each family is characterised by one module, at the model corner of its own kind
    variable families {
        mos {module mos kind mos library cornerMOSlv.lib}
        mos_noise {module mos_noise kind mos library cornerMOSlv.lib}
        npn {module npn kind hbt library cornerHBT.lib}
        rppd {module rppd kind res library cornerRES.lib}
    }
}

# Fill a deck template of char/ and refuse one with a placeholder left over
proc vicsize::char::fill_template {name mapping} {
    variable root
    set path [file join $root char $name]
    if {![file readable $path]} {
        error "the deck template $path cannot be read"
    }
    set channel [open $path]
    set text [string map $mapping [read $channel]]
    close $channel
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "the deck template $path has the unfilled placeholder $placeholder"
    }
    return $text
}

# Name the kit by its name and a digest of its corner libraries
proc vicsize::char::kit_identity {kit models_dir} {
    variable families
    set digest ""
    set libraries {}
    foreach {family description} $families {
        # Digest a library that several families share only once, so that
        # adding a family of a known library keeps the identity of every table
        set library [dict get $description library]
        if {$library in $libraries} {
            continue
        }
        lappend libraries $library
        set path [file join $models_dir $library]
        if {![file readable $path]} {
            error "the kit $kit has no $library in $models_dir"
        }
        append digest [md5::md5 -hex -file $path]
    }
    return "$kit models-md5 [string range [md5::md5 -hex $digest] 0 11]"
}

# Find the model folder of a kit, refusing a kit that is not installed
proc vicsize::char::models_dir {kit} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit $kit cannot be found"
    }
    set folder [file join $env(PDK_ROOT) $kit libs.tech ngspice models]
    if {![file isdirectory $folder]} {
        error "the kit $kit is not installed under $env(PDK_ROOT)"
    }
    return $folder
}

# Build every table of every corner of the configuration
proc vicsize::char::run {config out jobs {only {}}} {
    global env
    variable root
    variable families
    set start [clock milliseconds]
    set setup [vicsize::corners::read $config $root]
    set kit [dict get $setup kit]
    set corners [dict get $setup corners]
    set models_dir [models_dir $kit]
    set env(PDK) $kit
    set identity [kit_identity $kit $models_dir]
    puts "vicsize char: $identity, [llength $corners] corners from $config"

    # Plan the runs of each unique model corner
    set runs_dir [file join $out runs]
    file delete -force $runs_dir
    set decks {}
    set plans {}
    foreach {family description} $families {
        if {[llength $only] > 0 && $family ni $only} {
            continue
        }
        set module [dict get $description module]
        set kind [dict get $description kind]
        package require vicsize::char::$module
        set keys {}
        foreach corner $corners {
            lappend keys [vicsize::corners::model_corner $corner $kind]
        }
        foreach key [lsort -unique $keys] {
            lassign $key model temperature
            set folder [file join $runs_dir $family ${model}_$temperature]
            foreach deck [vicsize::char::${module}::plan $model $temperature $models_dir] {
                lassign $deck name text
                set path [file join $folder $name deck.spice]
                file mkdir [file dirname $path]
                set channel [open $path w]
                puts -nonewline $channel $text
                close $channel
                lappend decks $path
            }
            dict set plans $family $key $folder
        }
    }
    puts "vicsize char: [llength $decks] ngspice runs on $jobs jobs"

    vicsize::runner::run $decks $jobs

    # Collect each model corner once and write its tables under every corner that uses it
    set written 0
    dict for {family keys} $plans {
        set description [dict get $families $family]
        set module [dict get $description module]
        set kind [dict get $description kind]
        dict for {key folder} $keys {
            lassign $key model temperature
            set tables [vicsize::char::${module}::collect $folder]
            set bodies {}
            foreach table $tables {
                lappend bodies [vicsize::table::format_rows [dict get $table columns] [dict get $table rows]]
            }
            foreach corner $corners {
                if {[vicsize::corners::model_corner $corner $kind] ne $key} {
                    continue
                }
                foreach table $tables body $bodies {
                    set header [dict create kit $identity device [dict get $table name] \
                        corner [dict get $corner name] model $model temperature $temperature]
                    dict for {field value} [dict get $table extra] {
                        dict set header $field $value
                    }
                    dict set header axes [dict get $table axes]
                    dict set header columns [dict get $table columns]
                    dict set header units [dict get $table units]
                    set path [file join $out [dict get $table name]_[dict get $corner name].tbl]
                    vicsize::table::write $path $header $body
                    incr written
                }
            }
        }
    }
    # Drop the raw sweeps, which the tables hold, and keep the decks and logs
    foreach path [glob -nocomplain -directory $runs_dir */*/*/*.txt] {
        file delete $path
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "vicsize char: wrote %d tables in %s in %.1f s" $written $out $seconds]
    return $written
}

package provide vicsize::char 0.1
