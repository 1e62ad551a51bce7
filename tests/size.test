# Sizing solve tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require vicsize::size

set work [file join $root build tests size]
file delete -force $work
file mkdir $work

proc step {text} {
    puts "size.test: $text"
    flush stdout
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run vicsize size and return its status, standard output and error
proc size_run {args} {
    global root work
    set out [file join $work size.out]
    set err [file join $work size.err]
    set status 0
    if {[catch {exec tclsh [file join $root bin vicsize] size tia {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [read_text $out] [read_text $err]]
}

set rows [vicsize::size::rows signoff/rx.toml]
proc row {key} {
    foreach row $::rows {
        if {[dict get $row key] eq $key} {
            return $row
        }
    }
    error "no row for $key"
}

step "rows read from the specification"

test rows-1.1 {the engine's rows carry the locked limits} -body {
    lmap key {zt_dbohm bw_ghz irn_pa idd_ma opening_mv} {
        set row [row $key]
        list [dict get $row sense] [dict get $row limit] [dict get $row stretch]
    }
} -result {{min 50 false} {min 3.5 false} {max 20 false} {max 1.7 false} {min 40 false}}

test rows-1.2 {the Monte Carlo row is left to signoff} -body {
    lsearch [lmap row $rows {dict get $row name}] mc_yield
} -result -1

test rows-1.3 {a configuration without the eye row fails} -body {
    set text [read_text signoff/rx.limits.toml]
    regsub {\[\[spec\]\]\nname = "eye_opening"[^\[]*} $text {} text
    write_text [file join $work no_eye.toml] $text
    vicsize::size::rows [file join $work no_eye.toml]
} -returnCodes error -match glob -result {*gives no binding row for the engine figure opening_mv}

test rows-1.4 {a garbled specification fails with the file named} -body {
    write_text [file join $work garbled.toml] "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n\[\[spec\]\]\nname = \"noise\"\nfigure = \"noise.irn_pa\"\nmax = twenty\n"
    vicsize::size::rows [file join $work garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml:10: cannot read the value 'twenty'}

test rows-1.5 {a row with both bounds fails} -body {
    write_text [file join $work both.toml] "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n\[\[spec\]\]\nname = \"noise\"\nfigure = \"noise.irn_pa\"\nmax = 20\nmin = 1\n"
    vicsize::size::rows [file join $work both.toml]
} -returnCodes error -match glob -result {*spec row noise must give exactly one of min and max}

step "margins just past each limit"

# The engine's own error is taken off before the limit is compared
proc derated {key} {
    return [dict get $vicsize::size::errors $key]
}

test margin-1.1 {bandwidth just above the derated limit passes} -body {
    set value [expr {3.5 / (1.0 - [derated bw_ghz]) * 1.001}]
    expr {[vicsize::size::margin [row bw_ghz] $value] > 0}
} -result 1

test margin-1.2 {bandwidth just below the derated limit fails} -body {
    set value [expr {3.5 / (1.0 - [derated bw_ghz]) * 0.999}]
    expr {[vicsize::size::margin [row bw_ghz] $value] < 0}
} -result 1

test margin-1.3 {bandwidth at exactly the limit fails once the error is taken off} -body {
    expr {[vicsize::size::margin [row bw_ghz] 3.5] < 0 && [vicsize::size::margin [row bw_ghz] 3.5 0] == 0}
} -result 1

test margin-1.4 {noise just under the derated limit passes, just over fails} -body {
    set limit [expr {20.0 / (1.0 + [derated irn_pa])}]
    list [expr {[vicsize::size::margin [row irn_pa] [expr {$limit * 0.999}]] > 0}] \
        [expr {[vicsize::size::margin [row irn_pa] [expr {$limit * 1.001}]] < 0}]
} -result {1 1}

test margin-1.5 {transimpedance is compared in Ohm: 56.02 dBOhm is twice 50 dBOhm} -body {
    format %.3f [vicsize::size::margin [row zt_dbohm] 56.0206 0]
} -result 1.000

test margin-1.6 {transimpedance just past 50 dBOhm without the error} -body {
    list [expr {[vicsize::size::margin [row zt_dbohm] 50.01 0] > 0}] \
        [expr {[vicsize::size::margin [row zt_dbohm] 49.99 0] < 0}]
} -result {1 1}

test margin-1.7 {supply current just past 1.7 mA after the error} -body {
    set limit [expr {1.7 / (1.0 + [derated idd_ma])}]
    list [expr {[vicsize::size::margin [row idd_ma] [expr {$limit - 1e-4}]] > 0}] \
        [expr {[vicsize::size::margin [row idd_ma] [expr {$limit + 1e-4}]] < 0}]
} -result {1 1}

test margin-1.8 {eye just past 40 mV after the error} -body {
    set limit [expr {40.0 / (1.0 - [derated opening_mv])}]
    list [expr {[vicsize::size::margin [row opening_mv] [expr {$limit + 0.01}]] > 0}] \
        [expr {[vicsize::size::margin [row opening_mv] [expr {$limit - 0.01}]] < 0}]
} -result {1 1}

step "ranking of scores in both orders"

test better-1.1 {less shortfall ranks first in either order} -body {
    list [vicsize::size::better {0.0 -0.5} {0.1 0.3}] [vicsize::size::better {0.1 0.3} {0.0 -0.5}]
} -result {1 0}

test better-1.2 {equal shortfall: the larger worst margin ranks first in either order} -body {
    list [vicsize::size::better {0.0 0.02} {0.0 0.01}] [vicsize::size::better {0.0 0.01} {0.0 0.02}]
} -result {1 0}

test better-1.3 {a failed operating point ranks last} -body {
    list [vicsize::size::better {Inf -Inf} {5.0 -1.0}] [vicsize::size::better {5.0 -1.0} {Inf -Inf}]
} -result {0 1}

step "unmet rows and constraints are named"

test unmet-1.1 {the worst corner of an unmet row is named with its value} -body {
    set results [list tt [dict create figures {zt_dbohm 54 bw_ghz 3.9 irn_pa 17 idd_ma 1.3 opening_mv 50} violations {}] \
        ss_hot [dict create figures {zt_dbohm 54 bw_ghz 3.1 irn_pa 18 idd_ma 1.2 opening_mv 48} violations {}]]
    vicsize::size::unmet $rows $results
} -result {{bandwidth: best 3.100 at ss_hot against min 3.5 with the engine's error}}

test unmet-1.2 {the other order of corners names the same corner} -body {
    set results [list ss_hot [dict create figures {zt_dbohm 54 bw_ghz 3.1 irn_pa 18 idd_ma 1.2 opening_mv 48} violations {}] \
        tt [dict create figures {zt_dbohm 54 bw_ghz 3.9 irn_pa 17 idd_ma 1.3 opening_mv 50} violations {}]]
    vicsize::size::unmet $rows $results
} -result {{bandwidth: best 3.100 at ss_hot against min 3.5 with the engine's error}}

test unmet-1.3 {a violated constraint is named with its corner} -body {
    set results [list ff_cold [dict create figures {zt_dbohm 54 bw_ghz 4.5 irn_pa 16 idd_ma 1.5 opening_mv 50} \
        violations {{IN over M1 vdsat at 0 uA} 0.4}]]
    vicsize::size::unmet $rows $results
} -result {{constraint at ff_cold: IN over M1 vdsat at 0 uA}}

step "design space and the written sizing file"

test space-1.1 {every start value lies on its grid} -body {
    llength [vicsize::size::start]
} -result [expr {[llength $vicsize::size::space] / 3}]

test space-1.2 {the start point keeps the mirror pairs at one length} -body {
    set sizing [vicsize::size::sizing [vicsize::size::point [vicsize::size::start]]]
    list [dict get $sizing M1 l] [dict get $sizing M1R l] [dict get $sizing MB l] [dict get $sizing MP0 l] \
        [dict get $sizing M3 l] [dict get $sizing M3 nf]
} -result {0.7 0.7 0.7 0.3 0.3 22}

test space-1.3 {the written body reads back to the same sizing} -body {
    set sizing [vicsize::size::sizing [vicsize::size::point [vicsize::size::start]]]
    set path [file join $work roundtrip.sizing.tcl]
    write_text $path "[join [vicsize::size::body $sizing] \n]\n"
    set back [vicsize::tia::read_sizing $path]
    set same 1
    dict for {name size} $back {
        dict for {key value} $size {
            if {$value != [dict get $sizing $name $key]} {
                set same 0
            }
        }
    }
    list $same [dict size $back]
} -result [list 1 [expr {[llength $vicsize::tia::devices] / 4}]]

cleanupTests
