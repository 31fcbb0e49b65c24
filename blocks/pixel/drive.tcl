# Pixel testbench drive

namespace eval ::pausize::pixel::drive {
    variable here [file dirname [file normalize [info script]]]
    variable vrst 1.5
    variable edge_ns 2.0
    variable lines {rst sel0 sel1 lo0 lo1 bin0 bin1}
}
source [file join $::pausize::pixel::drive::here .. .. lib record.tcl]

# Read the column load of the testbench from the design record
#
# Each column line carries the sized bias current and the capacitance that
# the sizing allowed for a full column.
proc ::pausize::pixel::drive::column_load {record_path} {
    set record [::pausize::record::read $record_path]
    if {![dict exists $record column current] || ![dict exists $record column c_column]} {
        error "design record '$record_path' has no column load"
    }
    return [list [dict get $record column current] [dict get $record column c_column]]
}

# Supplies and the reset level
proc ::pausize::pixel::drive::supplies {} {
    variable vrst
    return [list ".param vrst=$vrst" "Vdd vdd 0 {vdd}" "Vss vss 0 0" "Vreset vrst 0 {vrst}"]
}

# Control lines from a schedule of {time_ns level} points, level 0 or 1
#
# Every line of the group must be scheduled.
proc ::pausize::pixel::drive::controls {schedule} {
    variable lines
    set result {}
    foreach line $lines {
        if {![dict exists $schedule $line]} {
            error "the schedule has no points for '$line'"
        }
        lappend result [control $line [dict get $schedule $line]]
    }
    return $result
}

# One control line from its {time_ns level} points, level 0 or 1
#
# Each change takes one edge time from its point, so two points of a line
# must be an edge time apart. The edge is the group's unless one is given.
proc ::pausize::pixel::drive::control {line points {edge ""}} {
    variable edge_ns
    if {$edge eq ""} {
        set edge $edge_ns
    }
    lassign [lindex $points 0] start level
    if {$start != 0} {
        error "the schedule of '$line' must start at 0 ns"
    }
    set pwl [list 0 [expr {$level ? "{vdd}" : 0}]]
    set previous $level
    set last 0.0
    foreach point [lrange $points 1 end] {
        lassign $point time level
        if {$level ni {0 1}} {
            error "level '$level' of '$line' is not 0 or 1"
        }
        if {$time < $last + $edge} {
            error "points of '$line' at $last ns and $time ns are closer than an edge"
        }
        if {$level == $previous} continue
        lappend pwl ${time}n [expr {$previous ? "{vdd}" : 0}] \
            [expr {$time + $edge}]n [expr {$level ? "{vdd}" : 0}]
        set previous $level
        set last $time
    }
    return "V$line $line 0 pwl([join $pwl])"
}

# Column loads: the bias current and the line's capacitance on each column
proc ::pausize::pixel::drive::loads {current capacitance} {
    set result {}
    foreach column {col0 col1} {
        lappend result [format "Iload%s %s 0 %.6g" $column $column $current]
        lappend result [format "Cline%s %s 0 %.6g" $column $column $capacitance]
    }
    return $result
}

# A photocurrent pulse that takes a charge in fC out of a sense node
#
# The pulse has one edge time of rise and of fall, so its charge is its
# current times its width.
proc ::pausize::pixel::drive::inject {name node start_ns width_ns charge_fC} {
    variable edge_ns
    if {$width_ns < 2 * $edge_ns} {
        error "a pulse of $width_ns ns is shorter than its two edges"
    }
    set current [expr {$charge_fC * 1e-15 / ($width_ns * 1e-9)}]
    set points [list 0 0 ${start_ns}n 0 [expr {$start_ns + $edge_ns}]n $current \
        [expr {$start_ns + $width_ns}]n $current [expr {$start_ns + $width_ns + $edge_ns}]n 0]
    return [format "Iph%s xdut.%s 0 pwl(%s)" $name $node [join $points]]
}

# The group under test, its ports joined to nodes of the same name
proc ::pausize::pixel::drive::instance {netlist} {
    return "xdut [join [dict get $netlist ports]] [dict get $netlist name]"
}
