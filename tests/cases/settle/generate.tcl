# Generator of the wave_*.txt waveforms in this folder

# Pick this folder or the one given
#
# Each waveform is piecewise linear between breakpoints in ns and V, written
# at every breakpoint of any column in the layout of ngspice's wrdata.
set folder [expr {$argc ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]

# Define the base waveform
#
# The up step settles at 76.25 ns (t_up 26.0 ns) and the down step at 325 ns
# (t_down 24.75 ns). Each bias line has a kick in both windows and a larger
# spike outside them.
set base {
    v(vout) {
        0 1.3 50.25 1.3 52 1.6 55 2.5 60 2.32 70 2.297 80 2.3002 90 2.3005 100 2.3 120 2.3 130 2.3 150 2.3
        200 2.3 246 2.3 248 2.3 300.25 2.3 302 2.0 305 1.1 310 1.28 320 1.302 330 1.3 340 1.3 350 1.3 400 1.3
        450 1.3 496 1.3 498 1.3 500 1.3
    }
    v(xdut.vbn) {
        0 0.8 40 0.7 49.9 0.8 50.1 0.802 52 0.815 55 0.805 60 0.802 248 0.802 270 0.9 290 0.802
        299.9 0.802 300.1 0.804 302 0.796 305 0.804 500 0.804
    }
    v(xdut.vbnc) {
        0 1.5 40 1.6 49.9 1.5 50.1 1.5 52 1.503 55 1.5 248 1.5 270 1.4 290 1.5 300 1.5 300.1 1.5 302 1.475
        305 1.498 310 1.5 500 1.5
    }
    v(xdut.vbpc) {
        0 2.2 40 2.3 49.9 2.2 50.1 2.2 52 2.19 55 2.2 248 2.2 270 2.1 290 2.2 300 2.2 300.1 2.2 302 2.208 305 2.2
        500 2.2
    }
}

# Change or add breakpoints of one column
proc change {wave column args} {
    set points [dict get $wave $column]
    foreach {time level} $args {
        dict set points $time $level
    }
    dict set wave $column [lsort -real -stride 2 $points]
    return $wave
}

# Interpolate a column's breakpoints at a time
proc level {points time} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    error "no breakpoints around $time ns"
}

# Lay out the header and rows of a waveform
proc lines {wave} {
    set times {}
    dict for {column points} $wave {
        foreach {time level} $points {
            lappend times $time
        }
    }
    set header [format " %-15s" time]
    foreach column [dict keys $wave] {
        append header [format " %-15s" $column]
    }
    set result [list $header]
    foreach time [lsort -real -unique $times] {
        set row [format " %.8e " [expr {1e-9 * $time}]]
        dict for {column points} $wave {
            append row [format " %.8e " [level $points $time]]
        }
        lappend result $row
    }
    return $result
}

# Change one field, counted from 0, of the row at a given time
proc edit {lines time field text} {
    set index [lsearch -regexp $lines [format {^ %.8e } [expr {1e-9 * $time}]]]
    if {$index < 0} {
        error "no row at $time ns"
    }
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    if {$text eq ""} {
        set fields [lreplace $fields $field $field]
    } else {
        lset fields $field $text
    }
    return [lreplace $lines $index $index " [join $fields {  }] "]
}

# Keep the header and the rows before a time
proc until {lines time} {
    lmap line $lines {
        set first [lindex [regexp -inline {\S+} $line] 0]
        if {$first ne "time" && $first >= 1e-9 * $time} continue
        set line
    }
}

# Write one waveform file
proc write {name lines} {
    set channel [open [file join $::folder $name] w]
    if {[llength $lines] > 0} {
        puts -nonewline $channel [join $lines \n]\n
    }
    close $channel
}

# Write the waveforms that settle
#
# outside: the up step's last excursion, 1.05 mV at 90 ns, is past the band
# inside: the same excursion is 0.95 mV and inside the band
# down_slower: the down step leaves the band 2 mV low at 340 ns
# creep: the up step enters the band, creeps out to 1.5 mV at 120 ns and
# re-enters at 125 ns
# interpolated: both end values lie between samples, 2.30018 V and 1.29955 V
# flat: the output never moves, so neither step leaves the band
write wave_outside.txt [lines [change $base v(vout) 90 2.30105]]
write wave_inside.txt [lines [change $base v(vout) 90 2.30095]]
write wave_down_slower.txt [lines [change $base v(vout) 340 1.298]]
write wave_creep.txt [lines [change $base v(vout) 90 2.3005 120 2.3015 130 2.3005]]
write wave_interpolated.txt [lines [change $base v(vout) 70 2.297 80 2.296 90 2.3 248 2.3004 300.25 2.3004 \
    498 1.299 500 1.299]]
write wave_flat.txt [lines [dict replace $base v(vout) {0 1.3 500 1.3}]]

# Write the waveforms that must fail
set good [lines $base]
write wave_empty.txt {}
write wave_no_header.txt [lrange $good 1 end]
write wave_garbled_header.txt [lreplace $good 0 0 [string map {v(vout) v(vout} [lindex $good 0]]]
write wave_fields.txt [edit $good 120 3 ""]
write wave_text.txt [edit $good 120 1 2.3V]
write wave_nan.txt [edit $good 120 1 nan]
write wave_inf.txt [edit $good 302 2 -inf]
write wave_backwards.txt [lreplace $good 10 11 [lindex $good 11] [lindex $good 10]]
write wave_repeated.txt [linsert $good 10 [lindex $good 10]]
write wave_short.txt [until $good 490]
write wave_no_vout.txt [lmap line $good {regsub {^(\s*\S+\s+)\S+\s+} $line {\1}}]
write wave_unnamed_line.txt [lreplace $good 0 0 [string map {v(xdut.vbnc) i(vdd)} [lindex $good 0]]]
