# Piecewise-linear waveforms in the layout of wrdata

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
