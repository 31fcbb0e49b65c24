# Sizing helpers

namespace eval ::pausize::size {
    variable vdd 3.3

    # MiM capacitance at each cap corner, against nominal
    variable cap_factors [dict create nominal 1.0 high 1.115 low 0.89]
}

# Find x in [low, high] where a monotonic function crosses zero
proc ::pausize::size::bisect {function low high {steps 60}} {
    set f_low [{*}$function $low]
    set f_high [{*}$function $high]
    if {$f_low * $f_high > 0} {
        error "no crossing of '$function' between $low and $high"
    }
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [{*}$function $middle]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Residual of a diode-connected device at one gate voltage
proc ::pausize::size::diode_error {corner unit fingers id vsb vgs} {
    set point [::pausize::table::at $corner $unit $vgs $vgs $vsb]
    return [expr {$fingers * [dict get $point id] - $id}]
}

# Gate voltage of a diode-connected device carrying id
proc ::pausize::size::diode_vgs {corner unit fingers id {vsb 0}} {
    return [bisect [list diode_error $corner $unit $fingers $id $vsb] 0.05 3.3]
}

# Gate voltage of a device carrying id at a drain and body voltage
proc ::pausize::size::vgs {corner unit fingers id vds vsb} {
    return [::pausize::table::vgs_for_id $corner $unit \
        [expr {double($id) / $fingers}] $vds $vsb]
}

# Per-finger current at a gm/ID, at the nominal corner
proc ::pausize::size::density {unit gmid vds vsb} {
    set point [::pausize::table::by_gmid tt $unit $gmid $vds $vsb]
    return [dict get $point id]
}

# Fingers for a current at a gm/ID, at least one
proc ::pausize::size::fingers {unit id gmid vds vsb} {
    set count [expr {int(round($id / [density $unit $gmid $vds $vsb]))}]
    return [expr {max(1, $count)}]
}

# MiM capacitance of a corner against nominal
proc ::pausize::size::cap_factor {corner} {
    variable cap_factors
    set data [::pausize::corners::get $corner]
    set cap [expr {[dict exists $data cap] ? [dict get $data cap] : "nominal"}]
    if {![dict exists $cap_factors $cap]} {
        error "corner '$corner' has unknown cap setting '$cap'"
    }
    return [dict get $cap_factors $cap]
}

# On-resistance of a transmission gate at one signal level
#
# A device whose body bias is past the 2 V of the tables has at most 1.3 V of
# gate drive, below its threshold there, so it is left out. That errs high.
proc ::pausize::size::gate_resistance {corner nfingers pfingers level} {
    variable vdd
    set conductance 0.0
    if {$nfingers > 0 && $level <= 2.0} {
        set point [::pausize::table::at $corner n05 [expr {$vdd - $level}] 0 $level]
        set conductance [expr {$conductance + $nfingers * [dict get $point gds]}]
    }
    if {$pfingers > 0 && $vdd - $level <= 2.0} {
        set point [::pausize::table::at $corner p05 $level 0 [expr {$vdd - $level}]]
        set conductance [expr {$conductance + $pfingers * [dict get $point gds]}]
    }
    if {$conductance <= 0} {
        return Inf
    }
    return [expr {1.0 / $conductance}]
}

# Worst time constant of a gate over a signal range and every corner
#
# The MiM capacitance is scaled to each corner's setting and the node's fixed
# parasitic capacitance is added. The result is {tau resistance corner level}.
proc ::pausize::size::worst_tau {corners nfingers pfingers range capacitance {parasitic 0.0}} {
    lassign $range low high
    set worst [list -1.0 0.0 {} {}]
    set steps [expr {$high > $low ? 20 : 0}]
    foreach corner $corners {
        set scaled [expr {$capacitance * [cap_factor $corner] + $parasitic}]
        for {set i 0} {$i <= $steps} {incr i} {
            set level [expr {$steps ? $low + ($high - $low) * $i / double($steps) : $low}]
            set resistance [gate_resistance $corner $nfingers $pfingers $level]
            set tau [expr {$resistance * $scaled}]
            if {$tau > [lindex $worst 0]} {
                set worst [list $tau $resistance $corner $level]
            }
        }
    }
    return $worst
}

# Size a transmission gate to keep its time constant under a limit
proc ::pausize::size::transmission_gate {corners range capacitance limit {parasitic 0.0}} {
    for {set n 1} {$n <= 16} {incr n} {
        set worst [worst_tau $corners $n $n $range $capacitance $parasitic]
        if {[lindex $worst 0] < $limit} {
            return [list $n $n {*}$worst]
        }
    }
    error "no transmission gate of up to 16 fingers keeps [format %.3g $capacitance] F under\
        [format %.3g $limit] s over $range"
}

# Terminal voltages of a device as the magnitudes {vgs vds vsb} of its type
proc ::pausize::size::magnitudes {type d g s b} {
    if {$type eq "n"} {
        return [list [expr {$g - $s}] [expr {$d - $s}] [expr {$s - $b}]]
    }
    return [list [expr {$s - $g}] [expr {$s - $d}] [expr {$b - $s}]]
}

# Add one device to a record
proc ::pausize::size::device {recordVar name unit fingers drain gate source role} {
    upvar 1 $recordVar record
    set type [::pausize::devices::get $unit type]
    set bulk [expr {$type eq "n" ? "vss" : "vdd"}]
    dict set record devices $name [dict create unit $unit fingers $fingers \
        d $drain g $gate s $source b $bulk role $role]
}

# Add an inverter of unit fingers to a record
proc ::pausize::size::inverter {recordVar name output input} {
    upvar 1 $recordVar record
    device record ${name}_n1 n05 1 $output $input vss logic
    device record ${name}_p1 p05 1 $output $input vdd logic
}

# Add a two-input NOR gate of unit fingers to a record
proc ::pausize::size::nor {recordVar name output a b} {
    upvar 1 $recordVar record
    device record ${name}_p1 p05 1 ${name}_m $a vdd logic
    device record ${name}_p2 p05 1 $output $b ${name}_m logic
    device record ${name}_n1 n05 1 $output $a vss logic
    device record ${name}_n2 n05 1 $output $b vss logic
}
