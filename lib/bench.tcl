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
# error and still exit with status 0, so the log is searched as well. Its
# messages are caught apart and put after the output, because ngspice
# buffers its output and a message written meanwhile lands inside a line.
proc ::pausize::bench::simulate {folder name text} {
    variable failures
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the PATH"
    }
    set folder [file normalize $folder]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # Run ngspice from the run folder
    set started [clock milliseconds]
    set status 0
    set previous [pwd]
    cd $folder
    try {
        if {[catch {exec {*}$ngspice -b $deck > $log 2> $messages} message options]} {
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

    # Join the messages to the output and check the exit status and the log
    set channel [open $log]
    set output [read $channel]
    close $channel
    set channel [open $messages]
    set text [read $channel]
    close $channel
    file delete $messages
    if {[string trim $text] ne ""} {
        append output "\n* ngspice messages\n$text"
        set channel [open $log w]
        puts -nonewline $channel $output
        close $channel
    }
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

# Read a waveform file written by wrdata with vector names and one time scale
#
# The result holds the column names in order under names and each column's
# values under columns.
proc ::pausize::bench::waveform {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no waveform file at '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Skip blank lines and keep line numbers
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend rows $number [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $rows] == 0} {
        error "$path is empty"
    }

    # Check the header
    set names [lindex $rows 1]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path has no header of time and vectors: '[join $names]'"
    }
    foreach name [lrange $names 1 end] {
        if {![regexp {^[a-z]+\([^()\s]+\)$} $name]} {
            error "$path has a garbled vector name in its header: '$name'"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path names a vector twice in its header: '[join $names]'"
    }

    # Read the rows into columns
    if {[llength $rows] < 6} {
        error "$path has fewer than two rows of data"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set previous {}
    foreach {number fields} [lrange $rows 2 end] {
        if {[llength $fields] != [llength $names]} {
            error "$path line $number has [llength $fields] fields, the header has [llength $names]"
        }
        foreach name $names field $fields {
            if {![::pausize::bench::finite $field]} {
                error "$path line $number: $name is not a finite number: '$field'"
            }
            dict lappend columns $name [expr {double($field)}]
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time <= $previous} {
            error "$path line $number: time $time is not after $previous"
        }
        set previous $time
    }
    return [dict create names $names columns $columns]
}

# Interpolate a waveform linearly at a time
proc ::pausize::bench::value {times values at} {
    set index [lsearch -sorted -increasing -real -bisect $times $at]
    set last [expr {[llength $times] - 1}]
    if {$index < 0 || ($index == $last && $at > [lindex $times end])} {
        error "no data at $at ns, the waveform spans [lindex $times 0] to [lindex $times end] ns"
    }
    if {$index == $last} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Read the subcircuit of a netlist
#
# The result holds the subcircuit's name, its ports, its transistors as
# {name model type d g s b parameters}, its MiM capacitors as {name top bottom
# parameters}, its diodes as {name anode cathode model parameters} and the
# index of the .ends line. Continuation lines are joined first. Every other
# line must be a comment, a plain capacitor or blank, so that no device is
# silently left out.
proc ::pausize::bench::cell {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no netlist at '$path'"
    }
    set channel [open $path]
    set raw [split [read $channel] \n]
    close $channel
    set lines {}
    set last -1
    foreach line $raw {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {$last < 0} {
                error "continuation line with nothing before it: $line"
            }
            lset lines $last "[lindex $lines $last] $rest"
            continue
        }

        # Join a continuation to the last statement, past comments and blank
        # lines, as ngspice does
        set text [string trim $line]
        if {$text ne "" && [string index $text 0] ne "*"} {
            set last [llength $lines]
        }
        lappend lines $line
    }

    set result [dict create name {} ports {} transistors {} capacitors {} diodes {} lines $lines ends -1]
    set index -1
    foreach line $lines {
        incr index
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} continue
        if {[dict get $result ends] >= 0 && [string tolower $text] ne ".end"} {
            error "netlist line after .ends: $line"
        }
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[dict get $result name] ne ""} {
                error "second subcircuit in the netlist: $line"
            }
            dict set result name [lindex $words 1]
            dict set result ports [lrange $words 2 end]
            continue
        }
        if {$first eq ".ends"} {
            dict set result ends $index
            continue
        }
        if {[string index $first 0] eq "c" && [llength $words] == 4} continue
        if {[string index $first 0] eq "x"} {
            if {[llength $words] >= 6 && [regexp {_(n|p)fet_} [lindex $words 5] -> type]} {
                lassign $words name d g s b model
                dict lappend result transistors \
                    [list $name $model $type $d $g $s $b [lrange $words 6 end] $index]
                continue
            }
            if {[llength $words] >= 4 && [string match *cap_mim* [lindex $words 3]]} {
                lassign $words name top bottom
                dict lappend result capacitors [list $name $top $bottom [lrange $words 3 end]]
                continue
            }
            if {[llength $words] >= 4 && [string match sky130_fd_pr__diode_* [lindex $words 3]]} {
                lassign $words name anode cathode model
                dict lappend result diodes [list $name $anode $cathode $model [lrange $words 4 end]]
                continue
            }
        }
        error "unparsed netlist line: $line"
    }
    if {[dict get $result name] eq "" || [dict get $result ends] < 0} {
        error "no complete subcircuit in $path"
    }
    return $result
}

# Name a net of the cell as the testbench sees it
#
# The testbench joins each port to a node of the same name.
proc ::pausize::bench::node {netlist net} {
    if {$net in [dict get $netlist ports]} {
        return $net
    }
    return xdut.$net
}
