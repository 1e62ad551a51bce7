# MOS noise tables
namespace eval vicsize::char::mos_noise {
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable finger_widths {1 2}
    variable fingers 4
    variable lengths {0.13 0.2 0.3 0.5 1}
    variable source_body {0 0.2 0.4 0.6}

    # The gate grid starts at 0.3 V. Below it, at the cold corners and the
    # deeper body biases, a device carries a few pA or less, its fT lies far
    # under the high frequency, and the split of the two densities fails.
    variable gate {0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2 1.25 1.3 1.35}
    variable drain {0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2 1.35}

    # The flicker term of both model cards falls exactly as 1/f (efo = 1), so
    # any two frequencies separate it from the white term. The density rises
    # as the frequency nears the device's own fT, near 100 MHz or below for
    # long devices at low current, and a high frequency up there would turn
    # the flicker term negative in weak inversion.
    variable frequencies {1e3 1e7}

    variable boltzmann 1.380649e-23
    variable kelvin 273.15
}

# Plan one deck per device and finger width
proc vicsize::char::mos_noise::plan {model temperature models_dir} {
    variable devices
    variable finger_widths
    variable fingers
    variable lengths
    variable source_body
    variable gate
    variable drain
    variable frequencies
    set decks {}
    foreach device $devices {
        set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
        foreach width $finger_widths {
            set text [vicsize::char::fill_template mos_noise.spice [list @DEVICE@ $device \
                @MODEL@ $model @TEMPERATURE@ $temperature @FINGERS@ $fingers @FINGER_WIDTH@ $width \
                @MODELS@ $models_dir @LENGTHS@ $lengths @SOURCE_BODY@ $source_body \
                @SIGNED_GATE@ [lmap vgs $gate {expr {$sign * $vgs}}] @DRAIN@ $drain @SIGN_NUMBER@ $sign \
                @LOW_FREQUENCY@ [lindex $frequencies 0] @HIGH_FREQUENCY@ [lindex $frequencies 1]]]
            lappend decks [list ${device}_wf$width $text]
        }
    }
    return $decks
}

# Turn the noise runs of every deck into one table per device and finger width
proc vicsize::char::mos_noise::collect {folder} {
    variable devices
    variable finger_widths
    variable fingers
    variable frequencies
    variable boltzmann
    variable kelvin
    lassign $frequencies low high
    set tables {}
    foreach device $devices {
        foreach width $finger_widths {
            set name ${device}_wf$width
            set total_width [expr {$fingers * $width}]
            set path [file join $folder $name noise.txt]
            set temperature [run_temperature [file join $folder $name run.log]]
            set thermal [expr {4.0 * $boltzmann * ($temperature + $kelvin)}]
            set rows {}
            foreach point [read_noise $path] {
                lassign $point length vsb vds vgs low_density high_density ids gm
                set id [expr {abs($ids)}]
                set gm [expr {abs($gm)}]
                set where "$path: at l $length vsb $vsb vgs $vgs vds $vds"
                if {$id <= 0.0 || $gm <= 0.0} {
                    error "$where the drain current $id A and gm $gm S are not both positive"
                }

                # Solve Sid(f) = white + flicker / f at the two frequencies
                set flicker [expr {($low_density - $high_density) / (1.0 / $low - 1.0 / $high)}]
                set white [expr {$high_density - $flicker / $high}]
                if {$white <= 0.0 || $flicker <= 0.0} {
                    error "$where the white density $white A^2/Hz and the flicker coefficient $flicker A^2 are not both positive"
                }
                lappend rows [list $length $vsb $vgs $vds [expr {$id / $total_width}] [expr {$gm / $id}] \
                    [expr {$white / ($thermal * $gm)}] [expr {$flicker / $white}]]
            }
            lappend tables [dict create name ${name}_noise \
                axes {l_um vsb_v vgs_v vds_v} \
                columns {l_um vsb_v vgs_v vds_v id_w gm_id gamma flicker_hz} \
                units {um V V V A/um 1/V 1 Hz} \
                rows $rows \
                extra [list device $device finger_width_um $width fingers $fingers \
                    noise_frequencies_hz $frequencies \
                    drain_noise "4 k T gamma gm (1 + flicker_hz / f) A^2/Hz, T = temperature + 273.15 K"]]
        }
    }
    return $tables
}

# Take the temperature that ngspice reports for every analysis of a run
proc vicsize::char::mos_noise::run_temperature {path} {
    if {![file readable $path]} {
        error "the run log $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set temperatures [lsort -unique -real [lmap {match value} [regexp -all -inline -line {^Doing analysis at TEMP = ([-+]?[0-9.]+) } $text] {set value}]]
    if {[llength $temperatures] != 1} {
        error "$path: the run reports the temperatures '$temperatures' where one is expected"
    }
    return [lindex $temperatures 0]
}

# Read one noise file of two rows per point, each with the gate voltage,
# one density, the drain current and gm, and return the bias, both squared
# densities, the current and gm of every point
proc vicsize::char::mos_noise::read_noise {path} {
    variable lengths
    variable source_body
    variable gate
    variable drain
    variable frequencies
    if {![file readable $path]} {
        error "the noise file $path cannot be read"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set count [expr {2 * [llength $lengths] * [llength $source_body] * [llength $drain] * [llength $gate]}]
    if {[llength $lines] != $count} {
        error "$path: [llength $lines] rows where the run writes $count"
    }

    # Walk the grid in the order of the deck's loops
    set points {}
    set index 0
    foreach length $lengths {
        foreach vsb $source_body {
            foreach vds $drain {
                foreach vgs $gate {
                    set densities {}
                    foreach frequency $frequencies {
                        set line [lindex $lines $index]
                        incr index
                        if {[llength $line] != 5} {
                            error "$path:$index: [llength $line] values where 5 are written"
                        }
                        foreach value $line {
                            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                                error "$path:$index: '$value' is no finite number"
                            }
                        }
                        lassign $line written_frequency written_gate density ids gm
                        if {abs($written_frequency - $frequency) > 1e-6 * $frequency} {
                            error "$path:$index: the frequency reads $written_frequency where $frequency is expected"
                        }
                        if {abs(abs($written_gate) - $vgs) > 1e-6} {
                            error "$path:$index: the gate reads $written_gate where $vgs is expected"
                        }
                        lappend densities [expr {$density * $density}]
                    }
                    lappend points [list $length $vsb $vds $vgs {*}$densities $ids $gm]
                }
            }
        }
    }
    return $points
}

package provide vicsize::char::mos_noise 0.1
