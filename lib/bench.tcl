# Bench plumbing

namespace eval ::pausize::bench {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # Log lines by which ngspice reports a failure
    variable failures {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such command|unable to open|too (few|many) parameters|undefined parameter}
}

# Read one setting from the environment
proc ::pausize::bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Read the run folder, header and netlist of a signoff run
proc ::pausize::bench::environment {} {
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "no file at '$path'"
        }
    }
    return [list $folder $header $netlist]
}

# Check that a text is a finite decimal number
#
# Tcl reads nan, inf, hexadecimal and overflowing numbers as doubles, so a
# pattern and the value's size are checked as well.
proc ::pausize::bench::finite {text} {
    variable number
    if {![regexp $number $text] || ![string is double -strict $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

# Point the bench's includes at the header and the netlist
proc ::pausize::bench::deck {bench header netlist} {
    set channel [open $bench]
    set text [read $channel]
    close $channel

    set found {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?(header|cells)\.spice"?\s*$} $line -> name]} {
            set name [string tolower $name]
            lappend found $name
            set path [expr {$name eq "header" ? $header : $netlist}]
            set line ".include \"[file normalize $path]\""
        }
        lappend lines $line
    }
    if {[lsort $found] ne {cells header}} {
        error "$bench must include header.spice and cells.spice once each"
    }
    return [join $lines \n]
}

# Run ngspice on a deck in the run folder and return its log
#
# The deck and log are written as NAME.sp and NAME.log. ngspice runs in the
# folder, so files that the deck writes land there. ngspice can report an
# error and still exit with status 0, so the log is searched as well.
proc ::pausize::bench::simulate {folder name text} {
    variable failures
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the PATH"
    }
    set folder [file normalize $folder]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # Run ngspice from the run folder
    set started [clock milliseconds]
    set status 0
    set previous [pwd]
    cd $folder
    try {
        if {[catch {exec {*}$ngspice -b $deck >& $log} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $message
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $previous
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Check the exit status and the log
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {$status != 0} {
        error "ngspice exited with status $status, see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase $failures $line]} {
            error "ngspice reported '[string trim $line]', see $log"
        }
    }
    puts [format "%s: ngspice ran in %.1f s" $name $seconds]
    return $output
}

# Read named values from a log
#
# Every name must appear exactly once with a finite value. A failed measure
# leaves its name out, and a repeated analysis prints it twice. The value is
# read from the name's own line, so an empty value never takes the first
# word of the next line.
proc ::pausize::bench::measures {log names} {
    set values [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^\[ \t\]*$name\[ \t\]*=\[ \t\]*(\\S*).*\$" $log]
        set count [expr {[llength $lines] / 2}]
        if {$count != 1} {
            error "$count lines of $name in the log, expected 1"
        }
        set value [lindex $lines 1]
        if {![finite $value]} {
            error "$name is not a number: '$value'"
        }
        dict set values $name $value
    }
    return $values
}
