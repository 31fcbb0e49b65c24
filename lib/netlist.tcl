# Schematic netlist from a design record

namespace eval ::pausize::netlist {
    variable cap_model sky130_fd_pr__cap_mim_m3_1
}

# Format one transistor line, one unit finger times its finger count
proc ::pausize::netlist::transistor {name device} {
    set unit [dict get $device unit]
    set geometry [::pausize::devices::geometry $unit]
    set line [format "X%s %s %s %s %s %s w=%s l=%s m=%d" $name \
        [dict get $device d] [dict get $device g] [dict get $device s] \
        [dict get $device b] [::pausize::devices::get $unit model] \
        [::pausize::devices::get $unit w] [::pausize::devices::get $unit l] \
        [dict get $device fingers]]
    foreach key {ad as pd ps} {
        append line [format " %s=%.4g" $key [dict get $geometry $key]]
    }
    return $line
}

# Write the subcircuit of a design record
proc ::pausize::netlist::subcircuit {cell record} {
    variable cap_model
    set lines [list "* $cell schematic, written by pausize netlist from the design record"]
    lappend lines ".subckt $cell [join [dict get $record ports]]"

    # Transistors
    dict for {name device} [dict get $record devices] {
        lappend lines [transistor $name $device]
    }

    # Capacitors, top plate first
    dict for {name cap} [dict get $record caps] {
        set side [dict get $record cap_unit side]
        lappend lines [format "X%s %s %s %s w=%s l=%s m=%d" $name \
            [dict get $cap top] [dict get $cap bottom] $cap_model \
            $side $side [dict get $cap units]]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# Write a netlist file
proc ::pausize::netlist::write {path cell record} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [subcircuit $cell $record]
    close $channel
    return $path
}
