# npn13G2 lookup tables
namespace eval vicsize::char::npn {
    variable template [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char npn.spice]

    # Grid as Nx values and VBE and VCE as start, stop and step in volts
    variable default_grid {nx {1 2 4} vbe {0.6 1.0 0.005} vce {0.1 1.3 0.1}}

    # The ladder is one AC sweep of one point per decade. fT, gm and go are
    # read at one rung per point, the highest that is clean. Rungs below about
    # 100 MHz carry the self-heating response whenever the device dissipates,
    # and high rungs carry the Cmu feedthrough at nA currents.
    variable ladder {1e3 1e4 1e5 1e6 1e7 1e8 1e9}
    variable ladder_margin 10.0

    # The first admittance frequency is the top rung, the other two are one
    # octave sweep
    variable admittance_frequencies {1e9 3.5e9 7e9}

    variable columns {nx vce_v vbe_v ic gm_ic beta go ft cpi cmu ccs rb re
        ye1g_re ye1g_im ye3g5_re ye3g5_im ye7g_re ye7g_im ladder_clean}
    variable units {1 V V A 1/V 1 S Hz F F F Ohm Ohm S S S S S S 1}
}

# Write one deck per Nx
proc vicsize::char::npn::plan {model temperature models_dir {grid {}}} {
    variable template
    variable ladder
    variable admittance_frequencies
    set grid [check_grid $grid]
    if {![regexp {^[A-Za-z0-9_]+$} $model]} {
        error "npn13G2: '$model' is no model corner name"
    }
    if {![string is double -strict $temperature]} {
        error "npn13G2: the temperature '$temperature' is no number"
    }
    set library [file join $models_dir cornerHBT.lib]
    if {![file readable $library]} {
        error "npn13G2: the corner library $library cannot be read"
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\s*\\.lib\\s+$model\\s*\$" $text]} {
        error "npn13G2: $library has no section $model"
    }
    if {![file readable $template]} {
        error "npn13G2: the deck template $template cannot be read"
    }
    set channel [open $template]
    set deck [read $channel]
    close $channel

    # Fill the template
    lassign [dict get $grid vbe] vbe_start vbe_stop vbe_step
    lassign [dict get $grid vce] vce_start vce_stop vce_step
    set common [list @MODELS_DIR@ $models_dir @MODEL@ $model @TEMPERATURE@ $temperature \
        @VBE_START@ $vbe_start @VBE_STOP@ $vbe_stop @VBE_STEP@ $vbe_step \
        @VCE_START@ $vce_start @VCE_STOP@ $vce_stop @VCE_STEP@ $vce_step \
        @VBE_LIST@ [axis_values [dict get $grid vbe]] \
        @VCE_LIST@ [axis_values [dict get $grid vce]] \
        @LADDER_START@ [lindex $ladder 0] @LADDER_STOP@ [lindex $ladder end] \
        @OCTAVE_START@ [lindex $admittance_frequencies 1] @OCTAVE_STOP@ [lindex $admittance_frequencies 2]]
    set decks {}
    foreach nx [dict get $grid nx] {
        set text [string map [concat $common [list @NX@ $nx]] $deck]
        if {[regexp {@[A-Z_]+@} $text placeholder]} {
            error "npn13G2: the template $template has the unknown placeholder $placeholder"
        }
        lappend decks [list nx$nx $text]
    }
    return $decks
}

# Read every run of a corner into one table
proc vicsize::char::npn::collect {folder {grid {}}} {
    variable columns
    variable units
    variable ladder
    variable admittance_frequencies
    set grid [check_grid $grid]
    set vbe_values [axis_values [dict get $grid vbe]]
    set vce_values [axis_values [dict get $grid vce]]
    set frequencies [concat $ladder [lrange $admittance_frequencies 1 end]]

    set rows {}
    foreach nx [dict get $grid nx] {
        set run [file join $folder nx$nx]
        if {![file isdirectory $run]} {
            error "npn13G2: the run folder $run is missing"
        }

        # Read the card, DC and AC outputs
        set card [lindex [read_numbers [file join $run card.txt] 7 1] 0]
        lassign [lrange $card 1 end] temperature tnom re_card xre rbx_card xrbx
        set dc [dict create]
        set path [file join $run dc.txt]
        foreach line [read_numbers $path 6] {
            lassign $line - vbe vce ic_source ib_source rise
            set key [point_key $vbe $vce]
            if {[dict exists $dc $key]} {
                error "npn13G2: $path repeats the point $key"
            }
            dict set dc $key [list [expr {-$ic_source}] [expr {-$ib_source}] $rise]
        }
        set ac [dict create]
        set path [file join $run ac.txt]
        foreach line [read_numbers $path 16] {
            set frequency [lindex $line 0]
            set key [point_key [lindex $line 1] [lindex $line 2]]
            set rung [frequency_index $frequency $frequencies]
            if {$rung < 0} {
                error "npn13G2: $path has the unexpected frequency $frequency Hz at $key"
            }
            if {[dict exists $ac $key $rung]} {
                error "npn13G2: $path repeats $frequency Hz at $key"
            }
            dict set ac $key $rung [lrange $line 3 end]
        }

        # Derive every grid point
        foreach vce $vce_values {
            foreach vbe $vbe_values {
                set key [point_key $vbe $vce]
                if {![dict exists $dc $key]} {
                    error "npn13G2: [file join $run dc.txt] has no point $key"
                }
                for {set rung 0} {$rung < [llength $frequencies]} {incr rung} {
                    if {![dict exists $ac $key $rung]} {
                        error "npn13G2: [file join $run ac.txt] has no [lindex $frequencies $rung] Hz at $key"
                    }
                }
                lassign [dict get $dc $key] ic ib rise
                if {$ic <= 0 || $ib <= 0} {
                    error "npn13G2: [file join $run dc.txt] at $key: the DC currents IC = $ic A and IB = $ib A are not both positive"
                }
                set where "[file join $run ac.txt] at $key"
                set rungs {}
                for {set rung 0} {$rung < [llength $ladder]} {incr rung} {
                    set values [dict get $ac $key $rung]
                    set frequency [lindex $ladder $rung]
                    lappend rungs [list $frequency [transit_frequency $frequency $values] \
                        [lindex $values 3] [expr {abs([lindex $values 6])}]]
                }

                # Read gm, go and fT at the top rung where no rung is clean,
                # and mark the row. On this grid that happens only in deep
                # saturation at the hot corners, where gm falls through zero.
                set pick [pick_rung $rungs $where 0]
                set clean [expr {$pick ne ""}]
                if {!$clean} {
                    set pick [lindex $rungs end]
                }
                lassign $pick frequency ft
                if {$ft eq ""} {
                    set ft 0.0
                }
                set values [dict get $ac $key [lsearch -exact $ladder $frequency]]
                lassign [small_signal $frequency $values] gm go

                # Read the capacitances at the top rung, which the self-heating
                # response no longer reaches
                set top [expr {[llength $ladder] - 1}]
                lassign [small_signal [lindex $ladder $top] [dict get $ac $key $top]] - - cpi cmu ccs

                # Take re and rb from the card at the junction temperature,
                # since re is a fixed card resistance and rb is rbx plus rbi
                # over qb, whose conductance the operating point reports.
                set heating [expr {($temperature + 273.15 + $rise) / ($tnom + 273.15)}]
                set re [expr {$re_card * pow($heating, $xre)}]
                set rbi_conductance [lindex $values 0]
                if {$rbi_conductance <= 0} {
                    error "npn13G2: $where: the rbi conductance $rbi_conductance S is not positive"
                }
                set rb [expr {$rbx_card * pow($heating, $xrbx) + 1.0 / $rbi_conductance}]

                set row [list $nx $vce $vbe $ic [expr {$gm / $ic}] [expr {$ic / $ib}] $go $ft $cpi $cmu $ccs $rb $re]
                foreach frequency $admittance_frequencies {
                    set values [dict get $ac $key [frequency_index $frequency $frequencies]]
                    lappend row {*}[lrange $values 11 12]
                }
                lappend row $clean
                lappend rows $row
            }
        }
    }
    set extra [list emitter_v 0 substrate_v 0 self_heating on]
    return [list [dict create name npn13G2 axes {nx vce_v vbe_v} columns $columns \
        units $units rows $rows extra $extra]]
}

# Check a grid and fill in the default for an empty one
proc vicsize::char::npn::check_grid {grid} {
    variable default_grid
    if {$grid eq ""} {
        return $default_grid
    }
    if {[catch {dict size $grid}] || [lsort [dict keys $grid]] ne {nx vbe vce}} {
        error "npn13G2: the grid '$grid' must give nx, vbe and vce"
    }
    set nx_values [dict get $grid nx]
    if {[llength $nx_values] == 0} {
        error "npn13G2: the grid gives no Nx"
    }
    foreach nx $nx_values {
        if {![string is integer -strict $nx] || $nx < 1} {
            error "npn13G2: Nx '$nx' is no positive integer"
        }
    }
    foreach axis {vbe vce} {
        set range [dict get $grid $axis]
        if {[llength $range] != 3} {
            error "npn13G2: the $axis range '$range' is not start, stop and step"
        }
        foreach value $range {
            if {![string is double -strict $value]} {
                error "npn13G2: the $axis range '$range' holds '$value', which is no number"
            }
        }
        lassign $range start stop step
        if {$step < 0.001 || $stop < $start} {
            error "npn13G2: the $axis range '$range' needs a step of at least 1 mV and a stop at or above its start"
        }
        set count [expr {($stop - $start) / $step}]
        if {abs($count - round($count)) > 1e-6} {
            error "npn13G2: the $axis range '$range' does not end on a step"
        }
    }
    return $grid
}

# List the values of a start, stop and step range
proc vicsize::char::npn::axis_values {range} {
    lassign $range start stop step
    set count [expr {round(($stop - $start) / $step)}]
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [format %.4f [expr {$start + $i * $step}]]
    }
    return $values
}

proc vicsize::char::npn::point_key {vbe vce} {
    return [format "vbe=%.4f vce=%.4f" $vbe $vce]
}

proc vicsize::char::npn::frequency_index {frequency frequencies} {
    set index 0
    foreach candidate $frequencies {
        if {abs($frequency - $candidate) <= 1e-6 * $candidate} {
            return $index
        }
        incr index
    }
    return -1
}

# Read a file of numbers, width to a line, refusing anything else
proc vicsize::char::npn::read_numbers {path width {count ""}} {
    if {![file readable $path]} {
        error "npn13G2: the run output $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "npn13G2: $path:$number: [llength $fields] values where $width are expected"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "npn13G2: $path:$number: '$field' is no finite number"
            }
        }
        lappend lines $fields
    }
    if {[llength $lines] == 0} {
        error "npn13G2: the run output $path is empty"
    }
    if {$count ne "" && [llength $lines] != $count} {
        error "npn13G2: $path has [llength $lines] lines where $count are expected"
    }
    return $lines
}

# Extrapolate fT from h21 at one frequency, empty where h21 gives none
proc vicsize::char::npn::transit_frequency {frequency values} {
    lassign $values - y11_re y11_im y21_re y21_im
    set magnitude [expr {$y21_re * $y21_re + $y21_im * $y21_im}]
    if {$magnitude == 0} {
        return ""
    }

    # A one-pole h21 gives Im(1/h21) = f / fT at any frequency well below fT
    set inverse_im [expr {($y11_im * $y21_re - $y11_re * $y21_im) / $magnitude}]
    if {$inverse_im <= 0} {
        return ""
    }
    return [expr {$frequency / $inverse_im}]
}

# Pick the highest rung that lies the margin below its own fT and at which
# the Cmu feedthrough stays the margin below gm. Without a clean rung the
# answer is empty if required is 0, and an error otherwise.
proc vicsize::char::npn::pick_rung {rungs where {required 1}} {
    variable ladder_margin
    set best {}
    foreach rung $rungs {
        lassign $rung frequency ft gm feedthrough
        if {$ft eq "" || $ft < $ladder_margin * $frequency} {
            continue
        }
        if {$gm < $ladder_margin * $feedthrough} {
            continue
        }
        if {$best eq "" || $frequency > [lindex $best 0]} {
            set best $rung
        }
    }
    if {$best eq "" && $required} {
        error "npn13G2: $where: no ladder frequency lies $ladder_margin times below fT"
    }
    return $best
}

# Read gm, go and the capacitances from the y-parameters at one frequency
proc vicsize::char::npn::small_signal {frequency values} {
    lassign $values - y11_re y11_im y21_re y21_im y12_re y12_im y22_re y22_im sub_re sub_im
    set omega [expr {2 * acos(-1) * $frequency}]

    # Remove the substrate branch from y22, since the collector drive also
    # charges Ccs through the substrate resistance.
    set go [expr {$y22_re + $sub_re}]
    set cmu [expr {-$y12_im / $omega}]
    set cpi [expr {($y11_im + $y12_im) / $omega}]
    set ccs [expr {-$sub_im / $omega}]
    return [list $y21_re $go $cpi $cmu $ccs]
}

package provide vicsize::char::npn 0.1
