# Generator of the wave_*.txt waveforms in this folder

# Pick this folder or the one given
#
# Each waveform is piecewise linear between breakpoints in ns and V, written
# at every breakpoint of any column in the layout of ngspice's wrdata. Times
# are those of the wake-up run, with pd falling at 100 ns and a 100 ns cycle.
set folder [expr {$argc ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]

# Read the shared waveform helpers
source [file join [file dirname [file dirname [file normalize [info script]]]] waveform.tcl]
set t0 100.0
set period 100.0
set cycles 30
set vcm 1.3

# Build the output from its level at the end of each cycle's phase 2
#
# Each cycle resets the output to vcm in its first 5 ns, steps it to 99.6 %
# of its level by 60 ns and lets it creep to the level at 96.9 ns, where it
# is sampled. It holds the level into the next cycle's reset.
proc output {levels} {
    set points [list 0 $::vcm]
    set held $::vcm
    for {set cycle 0} {$cycle < $::cycles} {incr cycle} {
        set start [expr {$::t0 + $cycle * $::period}]
        set level [lindex $levels $cycle]
        lappend points $start $held [expr {$start + 5}] $::vcm [expr {$start + 50}] $::vcm \
            [expr {$start + 60}] [expr {$::vcm + 0.996 * ($level - $::vcm)}] [expr {$start + 96.9}] $level
        set held $level
    }
    lappend points [expr {$::t0 + $::cycles * $::period}] $held
    return $points
}

# Build a held line from its level at the end of each cycle's phase 1
#
# The line sits at its clamp level until t0, charges to each level by
# 46.9 ns, where it is sampled, and phase 2 kicks it 2 mV down from 55 ns
# until the next phase 1. A line sampled at the wrong phase reads 2 mV low.
proc held {clamp levels} {
    set points [list 0 $clamp]
    set previous $clamp
    for {set cycle 0} {$cycle < $::cycles} {incr cycle} {
        set start [expr {$::t0 + $cycle * $::period}]
        set level [lindex $levels $cycle]
        set kicked [expr {$level - 0.002}]
        lappend points $start $previous [expr {$start + 46.9}] $level [expr {$start + 50}] $level \
            [expr {$start + 55}] $kicked
        set previous $kicked
    }
    lappend points [expr {$::t0 + $::cycles * $::period}] $previous
    return $points
}

# Charge a line evenly from its clamp level to its final level
#
# The line reaches the final level at the end of phase 1 of a given cycle,
# a step of (final - clamp) / (cycle + 1) after the one before, and carries
# a ripple in the five cycles of the final window.
proc charge {clamp final cycle ripple} {
    set levels {}
    for {set index 0} {$index < $::cycles} {incr index} {
        if {$index < $cycle} {
            lappend levels [expr {$clamp + ($final - $clamp) * ($index + 1) / double($cycle + 1)}]
        } elseif {$index < $::cycles - 5} {
            lappend levels $final
        } else {
            lappend levels [expr {$final + [lindex $ripple [expr {$index - $::cycles + 5}]]}]
        }
    }
    return $levels
}

# Put a waveform's columns together in wrdata's order
proc wave {outputs vbn vbnc vbpc} {
    dict create v(vout) [output $outputs] v(xdut.vbn) [held 0.0 $vbn] v(xdut.vbnc) [held 0.0 $vbnc] \
        v(xdut.vbpc) [held 3.3 $vbpc]
}

# Add a step to the output levels from a cycle on
proc shift {levels first step} {
    for {set cycle $first} {$cycle < [llength $levels]} {incr cycle} {
        lset levels $cycle [expr {[lindex $levels $cycle] + $step}]
    }
    return $levels
}

# Drop one field, counted from 0, of every line
proc drop {lines field} {
    lmap line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set fields [lreplace $fields $field $field]
        if {[lindex $fields 0] eq "time"} {
            join [lmap name $fields {format " %-15s" $name}] ""
        } else {
            string cat " " [join $fields {  }] " "
        }
    }
}

# Define the base waveform
#
# rst is held until 610 ns after t0, so the output sits at vcm through
# cycle 5. From cycle 6 it steps to about 2.3 V and enters the 1 mV band of
# its final 2.3002 V in cycle 11. The five final cycles spread by 0.4 mV.
# vbn reaches 0.8 V in cycle 5, vbnc 1.5 V in cycle 9 and vbpc 2.2 V in
# cycle 16, each with a 0.8 mV ripple in the final window.
set outputs [concat [lrepeat 6 $vcm] {2.25 2.28 2.29 2.296 2.2985 2.2995 2.2999} [lrepeat 12 2.3002] \
    {2.3 2.3002 2.3004 2.3003 2.3001}]
set up {0 0.0004 0.0008 0.0004 0}
set down {0 -0.0004 -0.0008 -0.0004 0}
set vbn [charge 0.0 0.8 5 $up]
set vbnc [charge 0.0 1.5 9 $up]
set vbpc [charge 3.3 2.2 16 $down]

# Write the waveforms that pass
#
# outside: cycle 22 lies 1.05 mV above the final output, past the band
# inside: cycle 22 lies 0.95 mV above it, inside the band
# spread_under: the final outputs spread by 0.49 mV
# step_over: the output steps 0.4994 V less, to 0.5008 V above vcm
# vbn_latest: vbn reaches its level in cycle 18 and vbpc in cycle 4
# line_spread_under: vbnc spreads by 0.95 mV in the final window
# held: rst stays high, so the output stays at vcm with a 0.6 mV ripple
write wave_good.txt [lines [wave $outputs $vbn $vbnc $vbpc]]
write wave_outside.txt [lines [wave [lreplace $outputs 22 22 2.30125] $vbn $vbnc $vbpc]]
write wave_inside.txt [lines [wave [lreplace $outputs 22 22 2.30115] $vbn $vbnc $vbpc]]
write wave_spread_under.txt [lines [wave [lreplace $outputs 25 29 2.29995 2.3002 2.30044 2.3002 2.3002] \
    $vbn $vbnc $vbpc]]
write wave_step_over.txt [lines [wave [shift $outputs 6 -0.4994] $vbn $vbnc $vbpc]]
write wave_vbn_latest.txt [lines [wave $outputs [charge 0.0 0.8 18 $up] $vbnc [charge 3.3 2.2 4 $down]]]
write wave_line_spread_under.txt [lines [wave $outputs $vbn [charge 0.0 1.5 9 {0 0.0004 0.00095 0.0004 0}] \
    $vbpc]]
write wave_held.txt [lines [wave [lreplace [lrepeat $cycles $vcm] 25 29 1.3 1.3003 1.3006 1.3003 1.3] \
    $vbn $vbnc $vbpc]]

# Write the waveforms that must fail
#
# spread_over: the final outputs spread by 0.51 mV
# ramp: the output creeps up 0.5 mV a cycle and never settles
# step_under: the output steps 0.5004 V less, to 0.4998 V above vcm
# line_spread_over: vbnc spreads by 1.05 mV in the final window
# short: the run ends at 3046.9 ns, before the last output sample
set good [lines [wave $outputs $vbn $vbnc $vbpc]]
write wave_spread_over.txt [lines [wave [lreplace $outputs 25 29 2.29995 2.3002 2.30046 2.3002 2.3002] \
    $vbn $vbnc $vbpc]]
set ramp [lrepeat 6 $vcm]
for {set cycle 6} {$cycle < $cycles} {incr cycle} {
    lappend ramp [expr {2.29 + 0.0005 * ($cycle - 6)}]
}
write wave_ramp.txt [lines [wave $ramp $vbn $vbnc $vbpc]]
write wave_step_under.txt [lines [wave [shift $outputs 6 -0.5004] $vbn $vbnc $vbpc]]
write wave_line_spread_over.txt [lines [wave $outputs $vbn [charge 0.0 1.5 9 {0 0.0004 0.00105 0.0004 0}] \
    $vbpc]]
write wave_no_vbnc.txt [drop $good 3]
write wave_text.txt [edit $good 1396.9 1 2.3V]
write wave_fields.txt [edit $good 1396.9 3 ""]
write wave_short.txt [until $good 3050]
write wave_empty.txt {}
