# Loop range study

set here [file dirname [file normalize [info script]]]
source [file join $here loopmodel.tcl]

set usage "usage: tclsh blocks/integrator/loop_study.tcl ?-points N? ?-random N? ?-seed N? ?-tables LIST? ?loop parameters?
Loop parameters replace the tables with one row for that loop."

# Read the options
set points 2001
set random 500
set seed 1
set tables {reviewer resolution window cost chosen edges}
set custom {}
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {name value} $argv {
    switch -- $name {
        -points { set points $value }
        -random { set random $value }
        -seed   { set seed $value }
        -tables { set tables $value }
        default { lappend custom $name $value }
    }
}
if {![string is list $tables] || [llength $tables] == 0} {
    puts stderr "loop_study: -tables takes a list of table names, got '$tables'"
    exit 2
}
foreach table $tables {
    if {$table ni {reviewer resolution window cost chosen edges}} {
        puts stderr "loop_study: unknown table '$table'"
        puts stderr $usage
        exit 2
    }
}
if {[llength $custom]} {
    set tables custom
    if {[catch {
        ::pausize::loopmodel::inputs [::pausize::loopmodel::configure {*}$custom] $points $random $seed
    } message]} {
        puts stderr "loop_study: $message"
        exit 1
    }
}

namespace eval study {
    namespace path ::pausize::loopmodel
}

# Run one sweep
proc study::run {args} {
    if {[catch {
        set params [configure {*}$args]
        set inputs [inputs $params $::points $::random $::seed]
    } message]} {
        puts stderr "loop_study: $message"
        exit 1
    }
    return [dict merge $params [sweep $params $inputs]]
}

# Format millivolts past the window
proc study::past {row low high} {
    set over [overshoot $row $low $high]
    if {$over == 0} {
        return inside
    }
    if {$over < 0.001} {
        return [format "%.2f mV out" [expr {1000.0 * $over}]]
    }
    return [format "%.0f mV out" [expr {1000.0 * $over}]]
}

# Print a table header
proc study::header {title columns} {
    puts ""
    puts $title
    puts ""
    puts "| [join $columns { | }] |"
    puts "|[string repeat {---|} [llength $columns]]"
}

# Print a table row
proc study::line {cells} {
    puts "| [join $cells { | }] |"
    flush stdout
}

# Name a loop
proc study::name {row} {
    set topology [dict get $row topology]
    if {$topology eq "first"} {
        return "first order, window-forced"
    }
    return "$topology, [dict get $row quantizer]-level"
}

# Format the second integrator range
proc study::second {row} {
    if {[dict get $row topology] eq "first"} {
        return "none"
    }
    return [format "%.2f to %.2f" {*}[dict get $row range2]]
}

puts "Loop range study: $points even and $random random inputs per row, seed $seed"

# Show the reviewer's case
if {"reviewer" in $tables} {
    study::header "Reviewer's case (a1 = 1, vrefp - vrefn = 1 V, input span 0.8 V, M = 200)" \
        {Loop {Reset (V)} {Centre (V)} {Lowest vout (V)} {Highest vout (V)} {1.3 to 2.3 V} {Levels over span} {Worst error (LSB)}}
    foreach setting {
        {-topology ciff}
        {-topology cifb}
        {-topology ciff -reset 1.8}
        {-topology first -c0 1.0 -center 1.8}
    } {
        set row [study::run {*}$setting]
        study::line [list [study::name $row] \
            [format %.2f [dict get $row reset]] [format %.2f [dict get $row center]] \
            [format %.3f [lindex [dict get $row range1] 0]] [format %.3f [lindex [dict get $row range1] 1]] \
            [study::past $row 1.3 2.3] \
            [format %.0f [dict get $row levels_span_raw]] [format %.2f [dict get $row worst_lsb_raw]]]
    }

    puts ""
    puts "First outputs after reset (V)"
    puts ""
    puts "| Loop | vrefp - vrefn (V) | vin - vrefn (V) | vout after cycles 1, 2, 3 and so on |"
    puts "|---|---|---|---|"
    foreach {label setting} {
        {ciff, 2-level} {-topology ciff -vref 1.0 -input 0.5}
        {first order, window-forced} {-topology first -c0 1.0 -center 1.8 -vref 1.0 -input 0.5}
        {ciff, 2-level} {-topology ciff -vref 2.0 -span 1.6 -input 1.1}
    } {
        set input [dict get $setting -input]
        set params [::pausize::loopmodel::configure {*}[dict remove $setting -input]]
        set outputs [lrange [dict get [::pausize::loopmodel::convert $params $input] outputs] 0 7]
        set text {}
        foreach value $outputs {
            lappend text [format %.2f $value]
        }
        study::line [list $label [format %.1f [dict get $params vref]] [format %.1f $input] [join $text {, }]]
    }
}

# Show the ideal resolution
if {"resolution" in $tables} {
    study::header "Ideal resolution (a1 = a2 = 1, vrefp - vrefn = 1 V, unbounded integrators)" \
        {Loop M {Input span (V)} {Codes over Vr} {Levels over Vr} {Levels over span} {Bits over span} {Levels after line fit} {Worst error (LSB)}}
    foreach setting {
        {-topology ciff -span 0.5}
        {-topology ciff -span 0.8}
        {-topology ciff -span 0.95}
        {-topology cifb -span 0.5}
        {-topology cifb -span 0.8}
        {-topology first -c0 1.0 -center 1.8 -span 0.8}
        {-topology ciff -span 0.8 -quantizer 3}
        {-topology ciff -span 0.8 -M 300}
        {-topology ciff -span 0.8 -M 400}
        {-topology ciff -span 0.8 -M 500}
        {-topology ciff -span 0.8 -M 250 -quantizer 3}
        {-topology ciff -span 0.8 -M 300 -quantizer 3}
    } {
        set row [study::run {*}$setting]
        study::line [list [study::name $row] [dict get $row M] [format %.2f [dict get $row span]] \
            [format %.0f [::pausize::loopmodel::codes $row]] \
            [format %.0f [dict get $row levels_vref_raw]] [format %.0f [dict get $row levels_span_raw]] \
            [format %.1f [expr {log([dict get $row levels_span_raw]) / log(2)}]] \
            [format %.0f [dict get $row levels_span_fit]] [format %.2f [dict get $row worst_lsb_raw]]]
    }
}

# Collect the window candidates
set candidates {}
if {"window" in $tables || "cost" in $tables} {
    foreach setting {
        {-topology ciff -a1 1.0 -vref 1.0 -span 0.8 -reset 1.8}
        {-topology ciff -a1 1.0 -vref 0.45 -span 0.36 -center 1.77}
        {-topology ciff -a1 0.5 -vref 0.9 -span 0.72 -center 1.77}
        {-topology ciff -a1 1.0 -vref 0.45 -span 0.36 -reset 1.8}
        {-topology ciff -a1 1.0 -vref 0.55 -span 0.44 -center 1.8}
        {-topology cifb -a1 1.0 -vref 0.45 -span 0.36 -center 1.77}
        {-topology ciff -a1 1.0 -vref 0.85 -span 0.68 -center 1.8 -quantizer 3}
    } {
        lappend candidates $setting
    }
}
if {"custom" in $tables} {
    set candidates [list $custom]
}

# Show the window candidates
if {[llength $candidates]} {
    set label A
    set rows {}
    if {"window" in $tables || "custom" in $tables} {
        study::header "Window candidates (a2 = 0.25 unless named)" \
            {Row Loop M a1 {Vr (V)} {Reset (V)} {Centre (V)} {Lowest vout (V)} {Highest vout (V)} {1.3 to 2.3 V} {1.35 to 2.25 V} {Second integrator (V)} {Levels over span} {Worst error (LSB)}}
    }
    foreach setting $candidates {
        if {![dict exists $setting -a2]} {
            dict set setting -a2 0.25
        }
        set row [study::run {*}$setting]
        lappend rows $label $row
        if {"window" in $tables || "custom" in $tables} {
            study::line [list $label [study::name $row] [dict get $row M] [format %.2f [dict get $row a1]] [format %.2f [dict get $row vref]] \
                [format %.2f [dict get $row reset]] [format %.2f [dict get $row center]] \
                [format %.3f [lindex [dict get $row range1] 0]] [format %.3f [lindex [dict get $row range1] 1]] \
                [study::past $row 1.3 2.3] [study::past $row 1.35 2.25] [study::second $row] \
                [format %.0f [dict get $row levels_span_raw]] [format %.2f [dict get $row worst_lsb_raw]]]
        }
        set label [format %c [expr {[scan $label %c] + 1}]]
    }

    # Show what each candidate costs
    if {"cost" in $tables || "custom" in $tables} {
        set noise 150e-6
        study::header "Cost of each candidate (noise row 150 uV rms per sample)" \
            {Row {Vr (V)} {LSB, Vr over M(M+1)/2 (uV)} {Noise per sample (LSB)} {Noise after decimation (uV)} {14-bit LSB of span (uV)} {Noise after decimation (14-bit LSB)} {Largest step (V)}}
        foreach {label row} $rows {
            set cycles [dict get $row M]
            set lsb [expr {2.0 * [dict get $row vref] / ($cycles * ($cycles + 1))}]
            set filtered [expr {$noise * [::pausize::loopmodel::noise_gain $row]}]
            study::line [list $label [format %.2f [dict get $row vref]] [format %.1f [expr {1e6 * $lsb}]] \
                [format %.1f [expr {$noise / $lsb}]] [format %.1f [expr {1e6 * $filtered}]] \
                [format %.1f [expr {1e6 * [dict get $row lsb]}]] [format %.2f [expr {$filtered / [dict get $row lsb]}]] \
                [format %.3f [dict get $row step]]]
        }
    }
}

# Set the chosen loop with the split Cs
set chosen {-topology ciff -quantizer 3 -M 350 -vref 0.85 -span 0.68 -a1 1.0 -a2 0.25 -reset 1.3 -center 1.8}

# Show the chosen loop at the edges of the offset budget and with mismatched capacitors
if {"chosen" in $tables} {
    study::header "Chosen loop (CIFF, 3-level, a1 = 1, a2 = c1 = 0.25, vrefp - vrefn = 0.85 V, centre 1.8 V, M = 350)" \
        {{Dead band, upper} {Dead band, lower} Csa/Ci Csb/Ci Swap {Lowest vout (V)} {Highest vout (V)} {1.3 to 2.3 V} {1.35 to 2.25 V} {Second integrator (V)} {Levels over span} {Worst error (LSB)} {Levels after fit} {Worst error after fit (LSB)}}
    foreach setting {
        {-deadband 0.5}
        {-deadband 0.55}
        {-deadband 0.7}
        {-deadband 0.85}
        {-deadband_upper 0.55 -deadband_lower 0.85}
        {-deadband_upper 0.85 -deadband_lower 0.55}
        {-deadband 0.7 -a1a 0.50025 -a1b 0.49975 -swap 1}
        {-deadband 0.7 -a1a 0.50025 -a1b 0.49975 -swap 0}
        {-deadband 0.7 -a1a 0.50125 -a1b 0.49875 -swap 1}
        {-deadband 0.7 -a1a 0.50125 -a1b 0.49875 -swap 0}
        {-deadband 0.7 -a1a 0.51 -a1b 0.51}
        {-deadband 0.7 -a1a 0.49 -a1b 0.49}
    } {
        set row [study::run {*}$chosen {*}$setting]
        study::line [list \
            [format %.2f [dict get $row deadband_upper]] [format %.2f [dict get $row deadband_lower]] \
            [format %.5f [dict get $row a1a]] [format %.5f [dict get $row a1b]] \
            [expr {[dict get $row swap] ? "on" : "off"}] \
            [format %.4f [lindex [dict get $row range1] 0]] [format %.4f [lindex [dict get $row range1] 1]] \
            [study::past $row 1.3 2.3] [study::past $row 1.35 2.25] [study::second $row] \
            [format %.0f [dict get $row levels_span_raw]] [format %.3f [dict get $row worst_lsb_raw]] \
            [format %.0f [dict get $row levels_span_fit]] [format %.3f [dict get $row worst_lsb_fit]]]
    }
}

# Find where the chosen loop leaves the window
#
# Each search halves a bracket of dead bands, one inside and one outside
# 1.3 V to 2.3 V, down to 1e-5.
if {"edges" in $tables} {
    study::header "Dead band at which the chosen loop leaves 1.3 V to 2.3 V (both thresholds moved together)" \
        {Edge {Dead band inside} {Dead band outside} {Past the window at the outside value (mV)}}
    foreach {label inside outside} {lower 0.55 0.3 upper 0.85 1.2} {
        set excess [::pausize::loopmodel::overshoot [study::run {*}$chosen -deadband $outside] 1.3 2.3]
        if {$excess == 0 || [::pausize::loopmodel::overshoot [study::run {*}$chosen -deadband $inside] 1.3 2.3] > 0} {
            puts stderr "loop_study: dead bands $inside and $outside do not bracket the $label edge"
            exit 1
        }
        while {abs($outside - $inside) > 1e-5} {
            set middle [expr {($inside + $outside) / 2.0}]
            set over [::pausize::loopmodel::overshoot [study::run {*}$chosen -deadband $middle] 1.3 2.3]
            if {$over > 0} {
                set outside $middle
                set excess $over
            } else {
                set inside $middle
            }
        }
        study::line [list $label [format %.6f $inside] [format %.6f $outside] [format %.4g [expr {1000.0 * $excess}]]]
    }
}
