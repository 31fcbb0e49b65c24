# Charge-domain loop simulation

namespace eval ::loopsecond {
    # Capacitors in pF, levels in V
    variable design {
        csa 0.5 csb 0.5 ci 1.0 c1 0.25 c2 1.0 feedforward 0.25
        vcm 1.3 vrefn 1.375 vrefp 2.225 span 0.68 centre 1.8 deadband 0.7 cycles 350
    }
}

# Convert one input given as vin - vrefn
#
# Every cycle moves charge, never a state voltage. Cs samples vin against
# vcm, its halves dump into Ci from the references that the decision picked,
# and the sampling capacitor C1 of the second integrator dumps vout - centre
# into C2. The result is the decisions weighted by M - n.
proc ::loopsecond::convert {design input} {
    dict with design {}
    set vin [expr {$vrefn + $input}]
    set threshold [expr {$deadband * ($csa + $csb) / $ci * $c1 / $c2 * ($vrefp - $vrefn) / 2.0}]

    # Start from reset with Ci and C2 empty
    set qi 0.0
    set q2 0.0
    set vout $vcm
    set lowest Inf
    set highest -Inf
    set weighted 0
    set first_on_vrefp a

    for {set n 0} {$n < $cycles} {incr n} {
        # Compare the quantizer sum
        set sum [expr {$q2 / $c2 + $feedforward * ($vout - $centre)}]
        if {$sum > $threshold} {
            set decision 1
            set va $vrefp
            set vb $vrefp
        } elseif {$sum < -$threshold} {
            set decision -1
            set va $vrefn
            set vb $vrefn
        } elseif {$first_on_vrefp eq "a"} {
            set decision 0
            set va $vrefp
            set vb $vrefn
            set first_on_vrefp b
        } else {
            set decision 0
            set va $vrefn
            set vb $vrefp
            set first_on_vrefp a
        }

        # Sample in phase 1 and move the charge into Ci in phase 2
        set sampled [expr {($csa + $csb) * ($vcm - $vin)}]
        set left [expr {$csa * ($vcm - $va) + $csb * ($vcm - $vb)}]
        set qi [expr {$qi + $sampled - $left}]
        set vout [expr {$vcm - $qi / $ci}]
        set lowest [expr {min($lowest, $vout)}]
        set highest [expr {max($highest, $vout)}]

        # Integrate vout on the second integrator
        set q2 [expr {$q2 + $c1 * ($vout - $centre)}]

        # Weight the decision
        incr weighted [expr {($cycles - $n) * $decision}]
    }
    return [list $weighted $lowest $highest]
}

# Space inputs evenly over the input span, as vin - vrefn
proc ::loopsecond::inputs {design points} {
    dict with design {}
    set bottom [expr {($vrefp - $vrefn - $span) / 2.0}]
    set result {}
    for {set i 0} {$i < $points} {incr i} {
        lappend result [expr {$bottom + $span * $i / ($points - 1.0)}]
    }
    return $result
}

# Sweep the inputs and fit a line through the weighted counts
#
# The result is the first integrator range and the levels over the input
# span after a gain and offset fit.
proc ::loopsecond::sweep {design inputs} {
    dict with design {}
    set half [expr {($vrefp - $vrefn) / 2.0}]
    set total [expr {$cycles * ($cycles + 1) / 2.0}]
    set lowest Inf
    set highest -Inf
    set points {}
    foreach input $inputs {
        lassign [convert $design $input] weighted least greatest
        set lowest [expr {min($lowest, $least)}]
        set highest [expr {max($highest, $greatest)}]
        lappend points $input [expr {$half * $weighted / $total}]
    }

    # Fit about the means
    set count [expr {[llength $points] / 2}]
    set mean_x 0.0
    set mean_y 0.0
    foreach {x y} $points {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set covariance 0.0
    set variance 0.0
    foreach {x y} $points {
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    set least_error Inf
    set greatest_error -Inf
    foreach {x y} $points {
        set residual [expr {$y - $mean_y - $slope * ($x - $mean_x)}]
        set least_error [expr {min($least_error, $residual)}]
        set greatest_error [expr {max($greatest_error, $residual)}]
    }
    return [dict create lowest $lowest highest $highest \
        levels [expr {$span / ($greatest_error - $least_error)}]]
}
