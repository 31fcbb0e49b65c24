# MiM capacitors of a netlist

namespace eval ::pausize::mim {
    variable model sky130_fd_pr__cap_mim_m3_1

    # Nominal density in fF/um2 and growth of each side in um, as the kit's
    # model of the MiM capacitor has them
    variable density 2.0
    variable grow 0.15

    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Read the lines of a netlist
proc ::pausize::mim::lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no netlist at '$path'"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [split $text \n]
}

# Read every MiM capacitor of a netlist as {top bottom area capacitance}
#
# The area is in um2 and the nominal capacitance in fF. A line that names the
# model but whose size cannot be read fails, so that a garbled netlist never
# reads as a smaller capacitor.
proc ::pausize::mim::read {path} {
    variable model
    variable density
    variable grow
    set result {}
    foreach line [lines $path] {
        if {![regexp -nocase "^x\\S*\\s+(\\S+)\\s+(\\S+)\\s+$model\\s+(.*)\$" $line -> top bottom rest]} {
            if {[string match -nocase "x*$model*" [string trim $line]]} {
                error "unreadable capacitor line: $line"
            }
            continue
        }
        set values [dict create w {} l {} m 1]
        foreach {match name number} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            dict set values [string tolower $name] $number
        }
        foreach key {w l m} {
            set value [dict get $values $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "unreadable capacitor line: $line"
            }
        }
        dict with values {
            lappend result [list $top $bottom [expr {$w * $l * $m}] \
                [expr {$density * ($w + $grow) * ($l + $grow) * $m}]]
        }
    }
    return $result
}

# Read a SPICE number with its scale suffix
proc ::pausize::mim::number {text} {
    variable scales
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])[a-z]*$} $text -> value suffix]} {
        return [expr {$value * [dict get $scales $suffix]}]
    }
    error "unreadable number '$text'"
}

# Read every plain capacitor of a netlist as {a b capacitance}, in fF
proc ::pausize::mim::wiring {path} {
    set result {}
    foreach line [lines $path] {
        if {![regexp -nocase {^c\S*\s} $line]} continue
        if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]
                || [catch {number $value} farads]} {
            error "unreadable capacitor line: $line"
        }
        lappend result [list $a $b [expr {1e15 * $farads}]]
    }
    return $result
}

# Sum the plain capacitance between two nets, either way round, in fF
proc ::pausize::mim::coupling {wires a b} {
    set total 0.0
    foreach wire $wires {
        lassign $wire first second value
        if {($first eq $a && $second eq $b) || ($first eq $b && $second eq $a)} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Sum the MiM area from a top net to a bottom net, in um2, or with a field
# of 3 its nominal capacitance in fF
proc ::pausize::mim::area {capacitors top bottom {field 2}} {
    set area 0.0
    set found 0
    foreach capacitor $capacitors {
        lassign $capacitor a b
        set value [lindex $capacitor $field]
        if {$a eq $top && $b eq $bottom} {
            set area [expr {$area + $value}]
            incr found
        }
    }
    if {$found == 0} {
        error "no MiM capacitor from $top to $bottom"
    }
    return $area
}

# Read the areas of named capacitors from a netlist file
#
# Each entry of nets is a name and its {top bottom} pair. The result maps
# each name to its area in um2.
proc ::pausize::mim::areas {path nets} {
    set capacitors [read $path]
    set result [dict create]
    dict for {name pair} $nets {
        lassign $pair top bottom
        dict set result $name [area $capacitors $top $bottom]
    }
    return $result
}

# Read the effective capacitance of named capacitors from a netlist file
#
# Each entry of nets is a name, its {top bottom} MiM pair and a list of more
# net pairs whose wiring capacitance acts in parallel with it. The result maps
# each name to its nominal capacitance in fF.
proc ::pausize::mim::effective {path nets} {
    set capacitors [read $path]
    set wires [wiring $path]
    set result [dict create]
    dict for {name spec} $nets {
        lassign $spec pair extra
        lassign $pair top bottom
        set total [area $capacitors $top $bottom 3]
        foreach pair [list $pair {*}$extra] {
            set total [expr {$total + [coupling $wires {*}$pair]}]
        }
        dict set result $name $total
    }
    return $result
}
