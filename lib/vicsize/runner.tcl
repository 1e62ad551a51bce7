# Parallel ngspice runs
namespace eval vicsize::runner {
    variable running 0
    variable failures {}
}

# Run ngspice on every deck, at most jobs at a time, one folder and one
# thread each; any failed run stops the whole set with its log named
proc vicsize::runner::run {decks jobs} {
    global env
    variable running
    variable failures
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "the job count '$jobs' is no positive integer"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set spiceinit [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "the kit's .spiceinit $spiceinit cannot be read"
    }
    # Hold every run to one thread: ngspice starts one OpenMP thread per core
    # for the device models, and such threads of several runs on few cores
    # spin against each other and slow a sweep a hundredfold
    set env(OMP_NUM_THREADS) 1
    set channel [open $spiceinit]
    set init "[::read $channel]\nset num_threads=1\n"
    close $channel

    set running 0
    set failures {}
    set queue $decks
    set total [llength $decks]
    set done 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set folder [file dirname $deck]
            set channel [open [file join $folder .spiceinit] w]
            puts -nonewline $channel $init
            close $channel
            set channel [open |[list sh -c "cd '$folder' && ngspice -b [file tail $deck] > run.log 2>&1; echo \$?"] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list vicsize::runner::finished $channel $deck]
            incr running
        }
        vwait vicsize::runner::running
        incr done
        if {$done % 20 == 0 || $done == $total} {
            puts "vicsize char: $done of $total runs done"
            flush stdout
        }
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] ngspice runs failed: [join [lrange $failures 0 4] {; }]"
    }
}

proc vicsize::runner::finished {channel deck} {
    variable running
    variable failures
    variable status
    if {[gets $channel line] >= 0} {
        set status($channel) $line
    }
    if {![eof $channel]} {
        return
    }
    catch {close $channel}
    set code [expr {[info exists status($channel)] ? $status($channel) : "none"}]
    unset -nocomplain status($channel)
    set log [file join [file dirname $deck] run.log]
    if {$code ne "0"} {
        lappend failures "$deck exited with '$code', see $log"
    } elseif {[catch {exec grep -q -E {^Error|[Ee]rror:|no such vector} $log}] == 0} {
        lappend failures "$deck reported an error, see $log"
    }
    incr running -1
}

package provide vicsize::runner 0.1
