# Loop bench

namespace eval ::pausize::loop {
    variable here [file dirname [file normalize [info script]]]
    # Each capacitor's MiM plates and the wiring that acts in parallel with it
    variable nets {
        csa {{ct cba} {{vsum cba}}}
        csb {{ct cbb} {{vsum cbb}}}
        ci {{vsum vout} {{ct vout}}}
    }

    # Dead bands of both thresholds, then one threshold at each edge of the
    # comparator offset budget
    variable deadbands {0.55 0.7 0.85 0.55/0.85 0.85/0.55}
    variable window {1.3 2.3}
    variable sweep {points 2001 random 500 seed 1}
    variable loop {-topology ciff -quantizer 3 -M 350 -vref 0.85 -span 0.68
        -a1 1.0 -a2 0.25 -reset 1.3 -center 1.8 -swap 1}
}
source [file join $::pausize::loop::here loopmodel.tcl]
source [file join $::pausize::loop::here .. .. lib mim.tcl]

# Read the halves of Cs and Ci from a netlist, in fF
#
# Each capacitor is its MiM at the nominal density plus the wiring
# capacitance between its own nets, and between the nets that meet the same
# charge in phase 2 (a bottom plate and the summing node, the top plate and
# the output).
proc ::pausize::loop::gains {path} {
    variable nets
    if {[catch {::pausize::mim::effective $path $nets} capacitances]} {
        error "cannot read Csa, Csb and Ci from '$path': $capacitances"
    }
    set ci [dict get $capacitances ci]
    return [dict merge $capacitances [dict create \
        a1a [expr {[dict get $capacitances csa] / $ci}] \
        a1b [expr {[dict get $capacitances csb] / $ci}]]]
}

# List the inputs of the sweep
proc ::pausize::loop::inputs {} {
    variable sweep
    variable loop
    dict with sweep {}
    return [::pausize::loopmodel::inputs [::pausize::loopmodel::configure {*}$loop] $points $random $seed]
}

# Run the loop at one dead band, or at upper/lower dead bands of its own
proc ::pausize::loop::run {a1a a1b deadband inputs} {
    variable loop
    variable window
    set edges [split $deadband /]
    if {[llength $edges] == 1} {
        lappend edges $deadband
    }
    if {[llength $edges] != 2} {
        error "dead band '$deadband' is neither one value nor upper/lower"
    }
    lassign $edges upper lower
    set params [::pausize::loopmodel::configure {*}$loop -a1a $a1a -a1b $a1b \
        -deadband_upper $upper -deadband_lower $lower]
    set summary [::pausize::loopmodel::sweep $params $inputs]
    lassign [dict get $summary range1] least greatest
    return [dict create \
        least $least \
        greatest $greatest \
        excess [::pausize::loopmodel::overshoot $summary {*}$window] \
        levels [dict get $summary levels_span_fit] \
        worst [dict get $summary worst_lsb_fit]]
}

# Check that every figure of a run is a finite number
#
# A figure such as nan would otherwise never read as the worst one.
proc ::pausize::loop::check {deadband result} {
    foreach key {least greatest excess levels worst} {
        if {![dict exists $result $key]} {
            error "dead band $deadband gave no $key"
        }
        set value [dict get $result $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "dead band $deadband gave $key '$value', not a finite number"
        }
    }
}

# Pick the largest excess and the fewest levels
proc ::pausize::loop::worst {results} {
    set excess {}
    set levels {}
    dict for {deadband result} $results {
        check $deadband $result
        if {$excess eq {} || [dict get $result excess] > $excess} {
            set excess [dict get $result excess]
            set excess_deadband $deadband
        }
        if {$levels eq {} || [dict get $result levels] < $levels} {
            set levels [dict get $result levels]
            set levels_deadband $deadband
        }
    }
    if {$excess eq {}} {
        error "no dead band was run"
    }
    return [dict create excess $excess excess_deadband $excess_deadband \
        levels $levels levels_deadband $levels_deadband]
}

# Run every dead band and report each
proc ::pausize::loop::measure {a1a a1b inputs} {
    variable deadbands
    set results [dict create]
    foreach deadband $deadbands {
        set result [run $a1a $a1b $deadband $inputs]
        check $deadband $result
        dict set results $deadband $result
        puts [format "loop: dead band %s: first integrator %.4f V to %.4f V, %.3f mV outside, %.0f levels after fit, worst error %.3f LSB" \
            $deadband [dict get $result least] [dict get $result greatest] \
            [expr {1000.0 * [dict get $result excess]}] [dict get $result levels] [dict get $result worst]]
        flush stdout
    }
    return [worst $results]
}

# Run the bench on the netlist named by SIGNOFF_NETLIST
proc ::pausize::loop::main {} {
    variable sweep
    variable window
    set started [clock milliseconds]
    if {[catch {
        # Read the netlist
        if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq ""} {
            error "SIGNOFF_NETLIST names no netlist"
        }
        set gains [gains $::env(SIGNOFF_NETLIST)]
        puts [format "loop: Csa %.2f fF, Csb %.2f fF and Ci %.2f fF with their wiring in %s" \
            [dict get $gains csa] [dict get $gains csb] [dict get $gains ci] $::env(SIGNOFF_NETLIST)]
        puts [format "loop: Csa/Ci %.5f, Csb/Ci %.5f" [dict get $gains a1a] [dict get $gains a1b]]

        # Sweep the dead bands
        dict with sweep {}
        puts "loop: $points even and $random random inputs (seed $seed), window [join $window { V to }] V"
        set figures [measure [dict get $gains a1a] [dict get $gains a1b] [inputs]]
    } message]} {
        puts stderr "loop: $message"
        exit 1
    }

    # Print the figures
    puts [format "loop: largest excess %.3f mV at dead band %s, fewest levels %.0f at dead band %s" \
        [expr {1000.0 * [dict get $figures excess]}] [dict get $figures excess_deadband] \
        [dict get $figures levels] [dict get $figures levels_deadband]]
    puts [format "loop: done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts [format "window_excess_mv = %.6g" [expr {1000.0 * [dict get $figures excess]}]]
    puts [format "levels = %.0f" [dict get $figures levels]]
}

# Run only when called as a script, so that the procedures can be sourced
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::pausize::loop::main
}
