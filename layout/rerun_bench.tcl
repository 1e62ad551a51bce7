# Bench rerun on a changed cell netlist
proc fail {message} {
    puts stderr "rerun_bench.tcl: $message"
    exit 1
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh layout/rerun_bench.tcl RUNDIR CELLS OUTDIR"
    exit 2
}
lassign [lmap path $argv {file normalize $path}] run_dir cells out_dir
set marker .rerun_bench

# Check the inputs
foreach name {run.sp cells.spice} {
    if {![file isfile [file join $run_dir $name]]} {
        fail "[file join $run_dir $name] does not exist"
    }
}
if {![file readable $cells] || ![file isfile $cells]} {
    fail "$cells cannot be read"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
if {$out_dir eq $run_dir || [string match $run_dir/* $out_dir]} {
    fail "$out_dir lies inside the run folder $run_dir"
}
if {[file exists $out_dir] && ![file exists [file join $out_dir $marker]]} {
    fail "$out_dir exists and was not made by rerun_bench.tcl"
}

# Find the .spiceinit that loads the kit's compiled models. A signoff run
# keeps it in its spice folder, not beside run.sp, and ngspice reads a
# .spiceinit in its working folder ahead of any other.
set init ""
if {[file isfile [file join $run_dir .spiceinit]]} {
    set init [file join $run_dir .spiceinit]
} else {
    set folder $run_dir
    while {[file dirname $folder] ne $folder} {
        set folder [file dirname $folder]
        if {[file isfile [file join $folder spice .spiceinit]]} {
            set init [file join $folder spice .spiceinit]
            break
        }
    }
}
if {$init eq ""} {
    fail "no .spiceinit in $run_dir or in a spice folder above it"
}

# Copy the run folder
file delete -force $out_dir
file mkdir $out_dir
foreach path [glob -nocomplain -directory $run_dir -types f *] {
    if {[file tail $path] ni {run.log run.log.cmd cells.spice}} {
        file copy $path $out_dir
    }
}
close [open [file join $out_dir $marker] w]

# Keep one ngspice thread whatever the copied .spiceinit says
set channel [open $init]
set init_lines [split [string trimright [read $channel]] \n]
close $channel
set channel [open [file join $out_dir .spiceinit] w]
puts $channel "* Written by layout/rerun_bench.tcl from $init"
puts $channel "set num_threads=1"
foreach line $init_lines {
    if {![regexp {^\s*set\s+num_threads\M} $line]} {
        puts $channel $line
    }
}
close $channel

# Put the new cells behind the old file's first comment lines
set channel [open [file join $run_dir cells.spice]]
set old_lines [split [read $channel] \n]
close $channel
set channel [open $cells]
set new_text [read $channel]
close $channel
set channel [open [file join $out_dir cells.spice] w]
puts $channel "* Written by layout/rerun_bench.tcl from $cells"
foreach line $old_lines {
    if {![string match "\\**" $line]} {
        break
    }
    puts $channel $line
}
puts -nonewline $channel $new_text
close $channel
puts "rerun_bench.tcl: running ngspice in $out_dir"
flush stdout

# Run the deck with the folder's own .spiceinit
set here [pwd]
cd $out_dir
set status [catch {exec ngspice -b run.sp 2>@1} output]
cd $here
set channel [open [file join $out_dir run.log] w]
puts $channel $output
close $channel
set channel [open [file join $out_dir run.log.cmd] w]
puts $channel "cd $out_dir && ngspice -b run.sp"
close $channel

# Fail on an error, then print the figures
set errors [regexp -all -inline -line -nocase {^\s*error\M.*$} $output]
if {$status} {
    fail "ngspice failed in $out_dir: [lrange [split $output \n] end-4 end]"
}
if {[llength $errors]} {
    fail "ngspice reported an error in $out_dir: [lindex $errors 0]"
}
set figures [regexp -all -inline -line {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $output]
if {![llength $figures]} {
    fail "ngspice printed no figure in $out_dir"
}
foreach {line name value} $figures {
    puts "$name = $value"
}
