# TIA topology
namespace eval vicsize::tia {
    variable pins {IN OUT IBIAS VDD VSS}

    # Nets are listed as drain gate source bulk for MOS, collector base
    # emitter substrate for the npn and plus minus body for rppd.
    variable devices {
        Q1   npn13G2      input       {V1 B IN VSS}
        M1   sg13_lv_nmos sink        {IN NB VSS VSS}
        M1R  sg13_lv_nmos reference   {IBIAS IBIAS VSS VSS}
        M3   sg13_lv_pmos load        {V1 PB3 VDD VDD}
        M4D  sg13_lv_nmos diode       {V1 V1 VSS VSS}
        M4   sg13_lv_nmos gain        {X V1 VSS VSS}
        M5   sg13_lv_pmos source      {X PB5 VDD VDD}
        M7   sg13_lv_pmos output      {OUT G7 X VDD}
        M8   sg13_lv_nmos inductor    {OUT G8 VSS VSS}
        R8   rppd         inductor    {OUT G8 VSS}
        C8   sg13_lv_nmos capacitor   {VSS G8 VSS VSS}
        MB   sg13_lv_nmos bias        {PREF NB VSS VSS}
        MP0  sg13_lv_pmos bias        {PREF PREF VDD VDD}
        MN7  sg13_lv_nmos bias        {G7R NB VSS VSS}
        MC   sg13_lv_pmos bias        {G7R G7R A7 VDD}
        R7   rppd         bias        {VDD A7 VSS}
        MBB  sg13_lv_nmos bias        {B NB VSS VSS}
        RB   rppd         bias        {VDD B VSS}
        CB   sg13_lv_nmos capacitor   {VSS B VSS VSS}
        RF1  sg13_lv_nmos filter      {IBIAS VDD NB VSS}
        CF1  sg13_lv_nmos capacitor   {VSS NB VSS VSS}
        RF3  sg13_lv_nmos filter      {PREF VDD PB3 VSS}
        CF3  sg13_lv_pmos capacitor   {VDD PB3 VDD VDD}
        RF5  sg13_lv_nmos filter      {PREF VDD PB5 VSS}
        CF5  sg13_lv_pmos capacitor   {VDD PB5 VDD VDD}
        RF7  sg13_lv_nmos filter      {G7R VDD G7 VSS}
        CF7  sg13_lv_pmos capacitor   {VDD G7 VDD VDD}
    }

    # Wiring capacitance targets of the fast nets (fF)
    variable wiring_targets {V1 8 X 12 OUT 10 IN 8}
}

# Read a sizing file into a dict of device name to size dict
proc vicsize::tia::read_sizing {path} {
    if {![file readable $path]} {
        error "sizing file $path cannot be read"
    }
    set interp [interp create -safe]
    try {
        $interp eval [list set path $path]
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {$interp eval $text} message]} {
            error "sizing file $path: $message"
        }
        set sizing [dict create]
        foreach {name model role nets} $vicsize::tia::devices {
            if {![$interp eval [list info exists tia($name)]]} {
                error "sizing file $path has no size for $name"
            }
            set size [$interp eval [list set tia($name)]]
            if {[catch {dict size $size}]} {
                error "sizing file $path: size of $name is not a dict"
            }
            foreach key [vicsize::tia::size_keys $model] {
                if {![dict exists $size $key]} {
                    error "sizing file $path: $name has no $key"
                }
                set value [dict get $size $key]
                if {![string is double -strict $value] || $value <= 0} {
                    error "sizing file $path: $name $key is not a positive number ($value)"
                }
            }
            dict set sizing $name $size
        }
        return $sizing
    } finally {
        interp delete $interp
    }
}

# Name the size keys of a kit device
proc vicsize::tia::size_keys {model} {
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos { return {nf wf l} }
        npn13G2 { return {nx} }
        rppd { return {w l} }
        default { error "unknown device model $model" }
    }
}

package provide vicsize::tia 0.1
