# Incremental loop model

namespace eval ::pausize::loopmodel {
    # Voltages are in volts. The first integrator state is its output
    # voltage, and the second integrator state is a voltage against that
    # integrator's own reference.
    variable defaults [dict create \
        topology ciff \
        quantizer 2 \
        deadband 0.5 \
        deadband_upper {} \
        deadband_lower {} \
        M 200 \
        vref 1.0 \
        span 0.8 \
        a1 1.0 \
        a2 1.0 \
        a1a {} \
        a1b {} \
        swap {} \
        b2 {} \
        c1 {} \
        c0 0.0 \
        reset 1.3 \
        center {} \
    ]
    variable topologies {cifb ciff first}
}

# Merge and check loop parameters
proc ::pausize::loopmodel::configure {args} {
    variable defaults
    variable topologies

    if {[llength $args] % 2} {
        error "loopmodel: parameters come in name and value pairs, got '$args'"
    }
    set params $defaults
    foreach {name value} $args {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key]} {
            error "loopmodel: unknown parameter '$name'"
        }
        dict set params $key $value
    }

    # Check the topology, quantizer and cycle count
    set topology [dict get $params topology]
    if {$topology ni $topologies} {
        error "loopmodel: topology must be one of [join $topologies {, }], got '$topology'"
    }
    set quantizer [dict get $params quantizer]
    if {$quantizer ni {2 3}} {
        error "loopmodel: quantizer must have 2 or 3 levels, got '$quantizer'"
    }
    if {$topology eq "first" && $quantizer != 2} {
        error "loopmodel: the first-order loop takes a 2-level quantizer only"
    }
    set cycles [dict get $params M]
    if {![string is entier -strict $cycles] || $cycles < 2} {
        error "loopmodel: M must be a whole number of cycles of at least 2, got '$cycles'"
    }

    # Fill the coefficients for the noise transfer (1 - 1/z)^2 and the centre
    foreach {key source} {b2 a1 c1 a2 center reset} {
        if {[dict get $params $key] eq {}} {
            dict set params $key [dict get $params $source]
        }
    }

    # Check the numbers
    foreach key {deadband vref span a1 a2 b2 c1 c0 reset center} {
        dict set params $key [number $params $key]
    }
    foreach key {vref span a1 a2} {
        if {[dict get $params $key] <= 0} {
            error "loopmodel: parameter -$key must be above zero, got '[dict get $params $key]'"
        }
    }
    if {[dict get $params span] > [dict get $params vref]} {
        error "loopmodel: input span [dict get $params span] V is wider than the reference span [dict get $params vref] V"
    }

    # Split Cs into equal halves and both thresholds into one dead band by default
    foreach {key source} {a1a a1 a1b a1 deadband_upper deadband deadband_lower deadband} {
        if {[dict get $params $key] eq {}} {
            set value [dict get $params $source]
            dict set params $key [expr {$source eq "a1" ? $value / 2.0 : $value}]
        } else {
            dict set params $key [number $params $key]
        }
    }
    foreach key {a1a a1b} {
        if {[dict get $params $key] <= 0} {
            error "loopmodel: parameter -$key must be above zero, got '[dict get $params $key]'"
        }
    }
    foreach key {deadband deadband_upper deadband_lower} {
        if {[dict get $params $key] < 0} {
            error "loopmodel: parameter -$key must not be negative, got '[dict get $params $key]'"
        }
    }

    # Swap the halves at every middle decision of the 3-level loop by default
    set swap [dict get $params swap]
    if {$swap eq {}} {
        set swap [expr {$quantizer == 3}]
    } elseif {![string is boolean -strict $swap]} {
        error "loopmodel: parameter -swap must be 0 or 1, got '$swap'"
    }
    dict set params swap [expr {$swap ? 1 : 0}]
    return $params
}

# Read one parameter as a finite number
proc ::pausize::loopmodel::number {params key} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "loopmodel: parameter -$key must be a number, got '$value'"
    }
    if {$value != $value || abs($value) == Inf} {
        error "loopmodel: parameter -$key must be a finite number, got '$value'"
    }
    return [expr {double($value)}]
}

# Widen a range by one value
proc ::pausize::loopmodel::extend {range value} {
    if {[llength $range] == 0} {
        return [list $value $value]
    }
    lassign $range least greatest
    if {$value < $least} {
        set least $value
    }
    if {$value > $greatest} {
        set greatest $value
    }
    return [list $least $greatest]
}

# Return the larger magnitude of a range
proc ::pausize::loopmodel::worst {range} {
    lassign $range least greatest
    return [expr {max(abs($least), abs($greatest))}]
}

# Count the output codes across the reference span
proc ::pausize::loopmodel::codes {params} {
    set cycles [dict get $params M]
    if {[dict get $params topology] eq "first"} {
        return [expr {$cycles - 1 + [dict get $params c0] / [dict get $params a1]}]
    }
    return [expr {$cycles * ($cycles + 1) / 2 * ([dict get $params quantizer] - 1)}]
}

# Return the rms gain of the decimator for white input noise
proc ::pausize::loopmodel::noise_gain {params} {
    set cycles [dict get $params M]
    if {[dict get $params topology] eq "first"} {
        set count [codes $params]
        return [expr {sqrt($cycles) / $count}]
    }
    set total [expr {$cycles * ($cycles + 1) / 2.0}]
    set squares [expr {$cycles * ($cycles + 1) * (2 * $cycles + 1) / 6.0}]
    return [expr {sqrt($squares) / $total}]
}

# Convert one input
#
# The input is given as vin - vrefn. Each cycle the quantizer picks the DAC
# level from the states left by the previous cycle, the first integrator
# moves by a1a (vin - va) + a1b (vin - vb), where va and vb are the
# references on the two halves of Cs, and the second integrator then takes in
# the new first integrator output. The quantizer selects vrefp only for an
# input above its threshold, so the first cycle after reset selects vrefn and
# moves the first integrator upward.
#
# The middle level puts Csa on vrefp and Csb on vrefn, or the reverse when
# the halves are swapped after each middle decision. The thresholds and the
# decimator use the nominal a1, as the comparators and the digital constants
# do not follow the drawn capacitors.
proc ::pausize::loopmodel::convert {params input} {
    dict with params {}
    set half [expr {$vref / 2.0}]
    set w [expr {double($input) - $half}]
    set offset [expr {$center - $reset}]
    set scale [expr {$a1 * $a2 * $half}]
    set upper [expr {$quantizer == 3 ? $deadband_upper * $scale : 0.0}]
    set lower [expr {$quantizer == 3 ? -$deadband_lower * $scale : 0.0}]
    set two [expr {$quantizer == 2}]
    set ciff [expr {$topology eq "ciff"}]
    set cifb [expr {$topology eq "cifb"}]
    set feed [expr {$c0 * $w}]

    # Work out the step of the first integrator for each DAC choice
    set gain [expr {$a1a + $a1b}]
    set split [expr {($a1a - $a1b) * $half}]
    set step_up [expr {$gain * ($w - $half)}]
    set step_down [expr {$gain * ($w + $half)}]
    set step_a [expr {$gain * $w - $split}]
    set step_b [expr {$gain * $w + $split}]

    set x1 0.0
    set x2 0.0
    set acc1 0
    set acc2 0
    set outputs {}
    set least Inf
    set greatest -Inf
    set least2 Inf
    set greatest2 -Inf
    set step 0.0
    set next_a 1
    set middles 0

    for {set n 0} {$n < $M} {incr n} {
        # Pick the DAC level
        if {$ciff} {
            set y [expr {$x2 + $c1 * ($x1 - $offset) + $feed}]
        } elseif {$cifb} {
            set y $x2
        } else {
            set y [expr {$x1 - $offset + $feed}]
        }
        if {$y > $upper} {
            set level 1
            set delta $step_up
        } elseif {$two || $y < $lower} {
            set level -1
            set delta $step_down
        } else {
            set level 0
            incr middles
            if {$next_a} {
                set delta $step_a
            } else {
                set delta $step_b
            }
            if {$swap} {
                set next_a [expr {!$next_a}]
            }
        }

        # Integrate the input against the DAC level
        set x1 [expr {$x1 + $delta}]
        if {abs($delta) > $step} {
            set step [expr {abs($delta)}]
        }
        set output [expr {$reset + $x1}]
        lappend outputs $output
        if {$output < $least} {
            set least $output
        }
        if {$output > $greatest} {
            set greatest $output
        }

        # Integrate the first integrator output
        if {$ciff} {
            set x2 [expr {$x2 + $a2 * ($x1 - $offset)}]
        } elseif {$cifb} {
            set x2 [expr {$x2 + $a2 * ($x1 - $offset - $b2 * $level * $half)}]
        }
        if {$x2 < $least2} {
            set least2 $x2
        }
        if {$x2 > $greatest2} {
            set greatest2 $x2
        }

        # Accumulate the DAC levels
        incr acc1 $level
        incr acc2 $acc1
    }

    # Decimate
    #
    # The centre offset and, in CIFB, the second DAC path enter the result as
    # digital constants that the decimator takes from the nominal values.
    if {$topology eq "first"} {
        set estimate [expr {($half * $acc1 + $offset / $a1) / ($M - 1.0 + $c0 / $a1)}]
    } else {
        set ratio [expr {$cifb ? $b2 / $a1 : 0.0}]
        set total [expr {$M * ($M + 1) / 2.0}]
        set estimate [expr {($half * ($acc2 + $ratio * $acc1) + $M * $offset / $a1) / $total}]
    }
    return [dict create \
        input $input \
        estimate [expr {$estimate + $half}] \
        error [expr {$estimate - $w}] \
        residue $x2 \
        outputs $outputs \
        range1 [list $least $greatest] \
        range2 [list $least2 $greatest2] \
        step $step \
        middles $middles \
    ]
}

# List the inputs of a sweep
#
# Inputs are given as vin - vrefn. They cover the input span centred on the
# middle of the references, evenly and then at random.
proc ::pausize::loopmodel::inputs {params points random seed} {
    foreach {name value} [list points $points random $random seed $seed] {
        if {![string is entier -strict $value] || $value < 0} {
            error "loopmodel: $name must be a whole number, got '$value'"
        }
    }
    if {$points < 2} {
        error "loopmodel: a sweep needs at least 2 even points, got $points"
    }
    set vref [dict get $params vref]
    set span [dict get $params span]
    set bottom [expr {($vref - $span) / 2.0}]

    set result {}
    for {set i 0} {$i < $points} {incr i} {
        lappend result [expr {$bottom + $span * $i / ($points - 1.0)}]
    }
    expr {srand($seed)}
    for {set i 0} {$i < $random} {incr i} {
        lappend result [expr {$bottom + $span * rand()}]
    }
    return $result
}

# Run a sweep and summarize it
proc ::pausize::loopmodel::sweep {params inputs} {
    if {[llength $inputs] < 2} {
        error "loopmodel: a sweep needs at least two inputs"
    }
    set range1 {}
    set range2 {}
    set errors {}
    set step 0.0
    set lowest {}
    set highest {}
    set results {}
    foreach input $inputs {
        set result [convert $params $input]
        lassign [dict get $result range1] least greatest
        if {$range1 eq {} || $least < [lindex $range1 0]} {
            set lowest $input
        }
        if {$range1 eq {} || $greatest > [lindex $range1 1]} {
            set highest $input
        }
        set range1 [extend [extend $range1 $least] $greatest]
        foreach value [dict get $result range2] {
            set range2 [extend $range2 $value]
        }
        set errors [extend $errors [dict get $result error]]
        set step [expr {max($step, [dict get $result step])}]
        lappend results $input [dict get $result error]
    }

    # Fit a straight line through the errors
    set count [llength $inputs]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $results {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator <= 0} {
        error "loopmodel: a sweep needs at least two distinct inputs"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set residuals {}
    foreach {x y} $results {
        set residuals [extend $residuals [expr {$y - $intercept - $slope * $x}]]
    }

    # Express the errors in levels and 14-bit LSB
    set vref [dict get $params vref]
    set span [dict get $params span]
    set lsb [expr {$span / 16384.0}]
    set summary [dict create \
        count $count \
        range1 $range1 \
        range2 $range2 \
        lowest_input $lowest \
        highest_input $highest \
        errors $errors \
        residuals $residuals \
        slope $slope \
        step $step \
        lsb $lsb \
    ]
    foreach {key range} [list raw $errors fit $residuals] {
        lassign $range least greatest
        set spread [expr {$greatest - $least}]
        dict set summary worst_lsb_$key [expr {[worst $range] / $lsb}]
        if {$spread > 0} {
            dict set summary levels_vref_$key [expr {$vref / $spread}]
            dict set summary levels_span_$key [expr {$span / $spread}]
        } else {
            dict set summary levels_vref_$key Inf
            dict set summary levels_span_$key Inf
        }
    }
    return $summary
}

# Measure how far the first integrator went past a window
#
# The result is in volts and is zero when every output stayed inside. An
# edge that is reached exactly counts as inside. Steps that sum to the edge
# exactly can land a few fV past it in doubles, so an excess of 1 nV or less
# counts as inside too.
proc ::pausize::loopmodel::overshoot {summary low high} {
    foreach value [list $low $high] {
        if {![string is double -strict $value] || $value != $value} {
            error "loopmodel: window edge must be a number, got '$value'"
        }
    }
    if {$low >= $high} {
        error "loopmodel: window low $low V is not below high $high V"
    }
    lassign [dict get $summary range1] least greatest
    set excess [expr {max(0.0, $low - $least, $greatest - $high)}]
    if {$excess <= 1e-9} {
        return 0.0
    }
    return $excess
}
