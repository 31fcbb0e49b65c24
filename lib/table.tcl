# gm/ID tables

namespace eval ::pausize::table {
    # Sweep segments as {start stop step} in volts. ID, gm, gds and gmb are
    # interpolated in their logarithm along VGS, which holds the error of the
    # 20 mV step under 1 % in moderate inversion. VDS is fine below 1 V, where
    # the knee bends gds, and coarse above it.
    variable segments [dict create \
        vgs {{0 2.2 0.02} {2.25 3.3 0.05}} \
        vds {{0 0.3 0.025} {0.35 1.0 0.05} {1.1 3.3 0.1}} \
        vsb {{0 2.0 0.25}} \
    ]
    variable quantities {id gm gds gmb cgg vdsat vth}
    variable logarithmic {id gm gds gmb}
    variable probes {gm gds gmbs cgg vdsat vth}
    variable columns {vgs vds vsb id gm gds gmb cgg vdsat vth}
    variable current {drain terminal}
    variable encoding float32-le
    variable forms [dict create binary {# pausize gm/ID table, binary form 1} \
        text {# pausize gm/ID table, text form 1}]
    variable header_keys {unit model type w l ad as pd ps corner process temp library
        current magnitudes vgs vds vsb columns points}
    variable binary_keys {encoding bytes crc32}

    # Tolerances of the header check and of the grid points in a sweep
    variable geometry_tolerance 1e-6
    variable tolerance 1e-9

    variable directory ""
    variable form binary
    variable cache [dict create]

    # ngspice settings of the kit, which the sign-off runs in too. In the
    # HSPICE mode the native device's threshold is about 0.1 V higher than
    # in ngspice's own, and a thick-oxide device's ID moves by about 1 % at
    # ss and -20 C.
    variable spiceinit {{set ngbehavior=hsa} {set ng_nomodcheck}}
}

# Expand sweep segments into one axis
proc ::pausize::table::axis {name} {
    variable segments
    set values {}
    foreach segment [dict get $segments $name] {
        lassign $segment start stop step
        set count [expr {int(round(($stop - $start) / $step))}]
        for {set i 0} {$i <= $count} {incr i} {
            lappend values [format %.6g [expr {$start + $i * $step}]]
        }
    }
    return $values
}

# Write the kit's ngspice settings into a run folder, where ngspice reads them
proc ::pausize::table::spiceinit {folder} {
    variable spiceinit
    set channel [open [file join $folder .spiceinit] w]
    foreach line $spiceinit {
        puts $channel $line
    }
    close $channel
}

# Return the model library of the kit
proc ::pausize::table::library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file normalize [file join $::env(PDK_ROOT) sky130A libs.tech combined \
        sky130.lib.spice]]
}

# Name the inner BSIM4 instance of a unit for @-probes
proc ::pausize::table::instance {unit} {
    set model [::pausize::devices::get $unit model]
    return [string tolower "m.x$unit.m$model"]
}

# List the vectors written for one unit, after the VGS sweep scale
proc ::pausize::table::vectors {unit} {
    variable probes
    set names [list v(d) vsb [string tolower "id_$unit"]]
    set inner [instance $unit]
    foreach probe $probes {
        lappend names "@$inner\[$probe\]"
    }
    return $names
}

# List the sweep runs of one deck
proc ::pausize::table::runs {} {
    variable segments
    set runs {}
    foreach vsb [axis vsb] {
        foreach vds [dict get $segments vds] {
            foreach vgs [dict get $segments vgs] {
                lappend runs [list $vsb $vgs $vds]
            }
        }
    }
    return $runs
}

# Write the sweep deck of one corner
proc ::pausize::table::deck {corner library} {
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    set name [dict get $corner name]

    set lines [list "* gm/ID sweep of every unit finger at corner $name" ""]
    lappend lines ".lib $library $process" ".temp $temp" ""

    # Bias sources shared by every finger
    lappend lines "* Bias, with p fingers driven at the negated voltages"
    lappend lines "vg g 0 0" "vd d 0 0" "vb bn 0 0"
    lappend lines "egp gp 0 g 0 -1" "edp dp 0 d 0 -1" "ebp bp 0 bn 0 -1" ""

    # Unit fingers, each with its own drain ammeter
    lappend lines "* Unit fingers"
    foreach unit [::pausize::devices::names] {
        set model [::pausize::devices::get $unit model]
        set w [::pausize::devices::get $unit w]
        set l [::pausize::devices::get $unit l]
        set geometry [::pausize::devices::geometry $unit]
        if {[::pausize::devices::get $unit type] eq "n"} {
            lassign {d g bn} drain gate bulk
        } else {
            lassign {dp gp bp} drain gate bulk
        }
        set area [format "ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [dict get $geometry ad] [dict get $geometry as] \
            [dict get $geometry pd] [dict get $geometry ps]]
        lappend lines "vm$unit $drain d$unit 0"
        lappend lines "x$unit d$unit $gate 0 $bulk $model w=$w l=$l $area"
    }
    lappend lines ""

    # Sweep runs
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines "option numdgt=7"
    set saved {v(d) v(bn)}
    foreach unit [::pausize::devices::names] {
        lappend saved "i(vm$unit)" {*}[lrange [vectors $unit] 3 end]
    }
    lappend lines "save [join $saved " "]"
    set index 0
    foreach run [runs] {
        lassign $run vsb vgs vds
        lassign $vgs gstart gstop gstep
        lassign $vds dstart dstop dstep
        lappend lines "alter vb dc = [expr {-$vsb}]"
        lappend lines "dc vg $gstart $gstop $gstep vd $dstart $dstop $dstep"
        lappend lines "let vsb = -v(bn)"
        foreach unit [::pausize::devices::names] {
            set sign [expr {[::pausize::devices::get $unit type] eq "p" ? "-" : ""}]
            lappend lines "let id_$unit = ${sign}i(vm$unit)"
            lappend lines "wrdata sweep_${index}_$unit.txt [join [vectors $unit] " "]"
        }
        lappend lines "destroy all"
        lappend lines "echo \"pausize: run $index done, vsb $vsb, vgs $gstart to $gstop,\
            vds $dstart to $dstop\""
        incr index
    }
    lappend lines ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# Build the tables of the given corners
proc ::pausize::table::build {root corner_names} {
    variable runs_state

    set library [library]
    if {![file readable $library]} {
        error "model library '$library' is missing"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }

    # Write one deck per corner in its own folder
    set base [file join $root build tables]
    foreach name $corner_names {
        set corner [::pausize::corners::get $name]
        set folder [file join $base $name]
        file mkdir $folder
        foreach old [glob -nocomplain -directory $folder sweep_*.txt *.tbl *.txt *.part ngspice.log] {
            file delete $old
        }
        set channel [open [file join $folder table.sp] w]
        puts -nonewline $channel [deck $corner $library]
        close $channel
        spiceinit $folder
        puts "table: wrote [file join build tables $name table.sp]"
    }

    # Start every corner in the background
    set runs_state [dict create]
    set here [pwd]
    foreach name $corner_names {
        set folder [file join $base $name]
        cd $folder
        set channel [open [list | ngspice -b table.sp 2>@1] r]
        cd $here
        fconfigure $channel -blocking 0 -buffering line
        set log [open [file join $folder ngspice.log] w]
        dict set runs_state $name [dict create channel $channel log $log \
            start [clock milliseconds] done 0 status {} seconds 0 errors {}]
        fileevent $channel readable [list ::pausize::table::progress $name]
        puts "table: $name started, ngspice pid [pid $channel]"
    }

    # Wait for all of them
    while {1} {
        set pending 0
        dict for {name state} $runs_state {
            if {![dict get $state done]} {
                incr pending
            }
        }
        if {$pending == 0} {
            break
        }
        vwait ::pausize::table::runs_state
    }

    # Check exit status and log of every run
    set failures {}
    dict for {name state} $runs_state {
        set log [file join build tables $name ngspice.log]
        if {[dict get $state status] ne ""} {
            lappend failures "$name: ngspice [dict get $state status], see $log"
        }
        foreach line [dict get $state errors] {
            lappend failures "$name: $line (see $log)"
        }
    }
    if {[llength $failures] > 0} {
        error "table sweep failed:\n[join $failures \n]"
    }

    # Convert the sweeps into one table per unit
    set times [dict create]
    foreach name $corner_names {
        set started [clock milliseconds]
        set folder [file join $base $name]
        convert $folder [::pausize::corners::get $name] $library
        file delete {*}[glob -nocomplain -directory $folder sweep_*.txt]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        puts [format "table: %s tables written in %.1f s" $name $seconds]
        dict set times $name [dict get $runs_state $name seconds]
    }
    return $times
}

# Forward ngspice output of one corner
proc ::pausize::table::progress {name} {
    variable runs_state
    set channel [dict get $runs_state $name channel]
    set log [dict get $runs_state $name log]

    while {[gets $channel line] >= 0} {
        puts $log $line
        if {[regexp {^pausize: (.*)$} $line -> message]} {
            puts "table: $name $message"
        } elseif {[regexp {^\s*Error\y} $line]} {
            set errors [dict get $runs_state $name errors]
            lappend errors [string trim $line]
            dict set runs_state $name errors $errors
        }
    }
    if {![eof $channel]} {
        return
    }

    # Close the pipe to collect the exit status
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "exited with status [lindex $code 2]"
        } else {
            set status "failed: $message"
        }
    }
    close $log
    set seconds [expr {([clock milliseconds] - [dict get $runs_state $name start]) / 1000.0}]
    dict set runs_state $name status $status
    dict set runs_state $name seconds $seconds
    dict set runs_state $name done 1
    puts [format "table: %s ngspice finished in %.1f s" $name $seconds]
}

# Read one sweep run of one unit into rows grouped by VDS
proc ::pausize::table::read_sweep {path unit vsb vgs_values vds_values} {
    variable tolerance
    variable columns

    if {![file readable $path]} {
        error "sweep output '$path' is missing"
    }
    set channel [open $path r]
    gets $channel header
    set body [::read $channel]
    close $channel

    # Check the column names and the count of values in bulk
    set names [lrange $header 1 end]
    if {$names ne [vectors $unit]} {
        error "sweep output '$path' has columns '$names', expected '[vectors $unit]'"
    }
    set lines [split $body \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set rows [expr {[llength $vgs_values] * [llength $vds_values]}]
    if {[llength $lines] != $rows} {
        error "sweep output '$path' has [llength $lines] rows, expected $rows"
    }
    if {[catch {llength $body} found] || $found != [llength $columns] * $rows} {
        error "sweep output '$path' is garbled"
    }

    # Reject NaN and infinity, which ngspice prints in letters
    foreach letter {n N i I} {
        if {[string first $letter $body] >= 0} {
            error "sweep output '$path' holds a value that is not finite"
        }
    }

    # Cut the rows into VGS runs and check the point at both ends of each
    set chunks {}
    set count [llength $vgs_values]
    set first 0
    foreach vds $vds_values {
        set last [expr {$first + $count - 1}]
        foreach row [list $first $last] vgs [list [lindex $vgs_values 0] [lindex $vgs_values end]] {
            lassign [lindex $lines $row] x y z
            if {abs($x - $vgs) > $tolerance || abs($y - $vds) > $tolerance
                    || abs($z - $vsb) > $tolerance} {
                error "sweep output '$path' row [expr {$row + 1}] holds point\
                    $x $y $z, expected $vgs $vds $vsb"
            }
        }
        lappend chunks [join [lrange $lines $first $last] \n]
        incr first $count
    }
    return $chunks
}

# Write one table per unit from the sweeps of a corner
proc ::pausize::table::convert {folder corner library} {
    variable segments
    variable quantities

    foreach name {vgs vds} {
        set parts($name) {}
        foreach segment [dict get $segments $name] {
            set values {}
            foreach value [axis $name] {
                lassign $segment start stop
                if {$value >= $start - 1e-9 && $value <= $stop + 1e-9} {
                    lappend values $value
                }
            }
            lappend parts($name) $values
        }
    }

    foreach unit [::pausize::devices::names] {
        foreach quantity $quantities {
            set column($quantity) {}
        }

        # Join the VGS segments of each VDS row in run order
        set run 0
        foreach vsb [axis vsb] {
            foreach vds_values $parts(vds) {
                set pieces {}
                foreach vgs_values $parts(vgs) {
                    set path [file join $folder sweep_${run}_$unit.txt]
                    lappend pieces [read_sweep $path $unit $vsb $vgs_values $vds_values]
                    incr run
                }
                for {set j 0} {$j < [llength $vds_values]} {incr j} {
                    foreach piece $pieces {
                        foreach {x y z id gm gds gmb cgg vdsat vth} [lindex $piece $j] {
                            foreach quantity $quantities {
                                lappend column($quantity) [set $quantity]
                            }
                        }
                    }
                }
            }
        }

        set header [fields $unit $corner $library]
        set columns [dict create]
        foreach quantity $quantities {
            dict set columns $quantity $column($quantity)
        }
        write [file join $folder $unit.tbl] $header $columns
    }
}

# Return the header fields that a table of one unit at one corner must hold
proc ::pausize::table::fields {unit corner library} {
    variable columns
    variable current
    set type [::pausize::devices::get $unit type]
    set geometry [::pausize::devices::geometry $unit]

    set header [dict create unit $unit model [::pausize::devices::get $unit model] \
        type $type w [::pausize::devices::get $unit w] l [::pausize::devices::get $unit l]]
    foreach key {ad as pd ps} {
        dict set header $key [format %.6g [dict get $geometry $key]]
    }
    dict set header corner [dict get $corner name]
    dict set header process [dict get $corner process]
    dict set header temp [dict get $corner temp]
    dict set header library $library
    dict set header current $current
    dict set header magnitudes [expr {$type eq "p" ? "yes" : "no"}]
    foreach name {vgs vds vsb} {
        dict set header $name [axis $name]
    }
    dict set header columns $columns
    dict set header points [expr {[llength [axis vgs]] * [llength [axis vds]]
        * [llength [axis vsb]]}]
    return $header
}

# Format the header lines of one table
proc ::pausize::table::header_text {form header} {
    variable forms
    variable header_keys
    variable binary_keys

    set lines [list [dict get $forms $form]]
    if {[dict get $header magnitudes] eq "yes"} {
        lappend lines "# p finger: vgs vds vsb are VSG, VSD and VBS, and id is the\
            source-to-drain current, all stored as positive magnitudes"
    }
    lappend lines "# id is the current into the drain terminal, which at high VDS and\
        temperature holds a few percent of impact-ionisation current"
    lappend lines "# Units: V for vgs vds vsb vdsat vth, A for id, S for gm gds gmb, F for cgg"
    set keys $header_keys
    if {$form eq "binary"} {
        lappend lines "# Data: a float32 1.0 byte-order mark, then one block of\
            float32 values per column after vsb, VGS fastest, then VDS, then VSB"
        lappend keys {*}$binary_keys
    }
    foreach key $keys {
        lappend lines "$key [dict get $header $key]"
    }
    lappend lines data
    return "[join $lines \n]\n"
}

# Write a table in the binary form
#
# The file is written under a temporary name and renamed, so a run that stops
# halfway leaves no table that looks whole.
proc ::pausize::table::write {path header columns} {
    variable quantities
    variable encoding

    set points [dict get $header points]
    set data [binary format r 1.0]
    foreach quantity $quantities {
        set values [dict get $columns $quantity]
        if {[llength $values] != $points} {
            error "table '$path': column $quantity has [llength $values] values,\
                expected $points"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value
                    || abs($value) > 1e30} {
                error "table '$path': column $quantity holds '$value', not a finite number"
            }
        }
        append data [binary format r* $values]
    }
    dict set header encoding $encoding
    dict set header bytes [string length $data]
    dict set header crc32 [format %08x [zlib crc32 $data]]

    set part $path.part
    set channel [open $part w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [header_text binary $header]
    puts -nonewline $channel $data
    close $channel
    file rename -force $part $path
}

# Write a loaded table in the text form
#
# Values are printed with 17 digits, so that the text form reads back to the
# very doubles that the binary form gives.
proc ::pausize::table::export {path table} {
    variable quantities

    set header [dict get $table header]
    lassign [dict get $table scan] letter
    foreach quantity $quantities {
        binary scan [dict get $table data $quantity] $letter* values($quantity)
    }
    set lines {}
    set index 0
    foreach vsb [dict get $table vsb] {
        foreach vds [dict get $table vds] {
            foreach vgs [dict get $table vgs] {
                set row [list $vgs $vds $vsb]
                foreach quantity $quantities {
                    lappend row [format %.17g [lindex $values($quantity) $index]]
                }
                lappend lines [join $row " "]
                incr index
            }
        }
    }

    set channel [open $path.part w]
    puts -nonewline $channel [header_text text $header]
    puts $channel [join $lines \n]
    puts $channel end
    close $channel
    file rename -force $path.part $path
}

# Return one stored value of a loaded table by its point index
proc ::pausize::table::value {table quantity index} {
    lassign [dict get $table scan] letter size
    binary scan [dict get $table data $quantity] @[expr {$index * $size}]$letter value
    return $value
}

# Check that an axis is numeric and rising
proc ::pausize::table::check_axis {path name values} {
    if {[catch {llength $values} count] || $count < 2} {
        error "table '$path': grid '$name' needs at least two points"
    }
    set previous ""
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "table '$path': grid '$name' holds '$value', not a number"
        }
        if {$previous ne "" && $value <= $previous} {
            error "table '$path': grid '$name' does not rise at '$value'"
        }
        set previous $value
    }
}

# Parse the header lines of a table up to its data line
#
# The result is {header number}, where number counts the lines read.
proc ::pausize::table::parse_header {path lines} {
    variable header_keys

    set header [dict create]
    set number 1
    set count [llength $lines]
    while {1} {
        if {$number >= $count} {
            error "table '$path' has no data line"
        }
        set line [string trim [lindex $lines $number]]
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$line eq "data"} {
            break
        }
        if {![regexp {^([a-z0-9]+)\s+(.+)$} $line -> key value]} {
            error "table '$path' line $number: cannot parse '$line'"
        }
        if {[dict exists $header $key]} {
            error "table '$path' line $number: '$key' is given twice"
        }
        dict set header $key $value
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "table '$path' has no '$key' in its header"
        }
    }
    return [list $header $number]
}

# Check the grid of a parsed header and return its point count
proc ::pausize::table::check_grid {path header} {
    variable columns
    if {[dict get $header columns] ne $columns} {
        error "table '$path' has columns '[dict get $header columns]', expected '$columns'"
    }
    set points 1
    foreach name {vgs vds vsb} {
        check_axis $path $name [dict get $header $name]
        set points [expr {$points * [llength [dict get $header $name]]}]
    }
    if {![string is integer -strict [dict get $header points]]
            || [dict get $header points] != $points} {
        error "table '$path' declares [dict get $header points] points, its grid has $points"
    }
    return $points
}

# Read and check one table file in either form
proc ::pausize::table::read {path} {
    variable forms

    if {![file readable $path]} {
        error "table '$path' is missing or unreadable"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    try {
        gets $channel first
        if {$first eq [dict get $forms binary]} {
            set table [read_binary $path $channel]
        } elseif {$first eq [dict get $forms text]} {
            set table [read_text $path "$first\n[::read $channel]"]
        } else {
            error "table '$path' is not a pausize gm/ID table (its first line is\
                '[string range $first 0 60]')"
        }
    } finally {
        close $channel
    }

    # Keep the threshold of every VDS and VSB node at VGS 0
    set ngs [llength [dict get $table vgs]]
    set nodes [expr {[llength [dict get $table vds]] * [llength [dict get $table vsb]]}]
    set thresholds {}
    for {set node 0} {$node < $nodes} {incr node} {
        lappend thresholds [value $table vth [expr {$node * $ngs}]]
    }
    dict set table thresholds $thresholds
    return $table
}

# Read the binary form from a channel past its first line
#
# The header is read line by line and the data in one piece, so that the data
# stays a byte array.
proc ::pausize::table::read_binary {path channel} {
    variable quantities
    variable binary_keys
    variable encoding

    set lines [list {}]
    while {1} {
        if {[gets $channel line] < 0} {
            error "table '$path' has no data line"
        }
        if {[regexp {[^\t\r -~]} $line]} {
            error "table '$path' line [expr {[llength $lines] + 1}]: the header holds\
                a byte that is not plain text"
        }
        lappend lines $line
        if {$line eq "data"} {
            break
        }
        if {[llength $lines] > 1000} {
            error "table '$path' has no data line in its first 1000 lines"
        }
    }
    set data [::read $channel]
    lassign [parse_header $path $lines] header
    foreach key $binary_keys {
        if {![dict exists $header $key]} {
            error "table '$path' has no '$key' in its header"
        }
    }
    set points [check_grid $path $header]

    # Check the encoding, the length, the byte-order mark and the checksum
    if {[dict get $header encoding] ne $encoding} {
        error "table '$path' is encoded as '[dict get $header encoding]',\
            this reader takes $encoding"
    }
    set bytes [expr {4 + 4 * [llength $quantities] * $points}]
    if {![string is integer -strict [dict get $header bytes]]
            || [dict get $header bytes] != $bytes} {
        error "table '$path' declares [dict get $header bytes] bytes of data,\
            its grid needs $bytes"
    }
    if {[string length $data] < $bytes} {
        error "table '$path' is truncated ([string length $data] of $bytes bytes of data)"
    }
    if {[string length $data] > $bytes} {
        error "table '$path' has [expr {[string length $data] - $bytes}] bytes\
            after its data"
    }
    binary scan $data r mark
    if {$mark != 1.0} {
        binary scan $data R swapped
        if {$swapped == 1.0} {
            error "table '$path' holds big-endian data, this reader takes $encoding"
        }
        error "table '$path' starts its data with [format %.6g $mark], not the\
            byte-order mark 1.0"
    }
    set crc [format %08x [zlib crc32 $data]]
    if {$crc ne [dict get $header crc32]} {
        error "table '$path' is garbled (checksum $crc, header says\
            [dict get $header crc32])"
    }

    set table [dict create path $path header $header scan {r 4} \
        vgs [dict get $header vgs] vds [dict get $header vds] vsb [dict get $header vsb]]
    set offset 4
    foreach quantity $quantities {
        dict set table data $quantity [string range $data $offset [expr {$offset + 4 * $points - 1}]]
        incr offset [expr {4 * $points}]
    }
    return $table
}

# Read the text form, which is written for reading and for the benchmark
proc ::pausize::table::read_text {path content} {
    variable columns
    variable quantities
    variable tolerance

    set lines [split $content \n]
    lassign [parse_header $path $lines] header number
    set points [check_grid $path $header]
    set vgs_axis [dict get $header vgs]
    set vds_axis [dict get $header vds]
    set vsb_axis [dict get $header vsb]

    # Check the end marker before reading rows so a cut file fails early
    set last [expr {$number + $points}]
    if {[string trim [lindex $lines $last]] ne "end"
            || [string trim [join [lrange $lines $last+1 end] ""]] ne ""} {
        error "table '$path' is truncated or has extra rows\
            (expected $points rows and an end line)"
    }

    # Split the rows in one go and look line by line only for a fault
    set first $number
    set body [join [lrange $lines $first $last-1] \n]
    set width [llength $columns]
    set letters 0
    foreach letter {n N i I} {
        if {[string first $letter $body] >= 0} {
            set letters 1
        }
    }
    if {$letters || [catch {llength $body} found] || $found != $width * $points} {
        for {set row $first} {$row < $last} {incr row} {
            set line [lindex $lines $row]
            if {[regexp {[^-+0-9.eE \t]|[eE]\+?[1-9][0-9][0-9]} $line]
                    || [catch {llength $line} found] || $found != $width} {
                error "table '$path' line [expr {$row + 1}]: cannot parse row '$line'"
            }
        }
        error "table '$path' rows are garbled"
    }

    # Check the grid point of every row, VGS fastest
    set ngs [llength $vgs_axis]
    set nds [llength $vds_axis]
    lassign {0 0 0} i j k
    set row $first
    foreach {x y z id gm gds gmb cgg vdsat vth} $body {
        incr row
        if {[catch {expr {abs($x - [lindex $vgs_axis $i]) > $tolerance || ($i == 0
                && (abs($y - [lindex $vds_axis $j]) > $tolerance
                || abs($z - [lindex $vsb_axis $k]) > $tolerance))}} shifted] || $shifted} {
            error "table '$path' line $row: point '$x $y $z' is out of place,\
                expected [lindex $vgs_axis $i] [lindex $vds_axis $j] [lindex $vsb_axis $k]"
        }
        if {[incr i] == $ngs} {
            set i 0
            if {[incr j] == $nds} {
                set j 0
                incr k
            }
        }
        foreach quantity $quantities {
            lappend values($quantity) [set $quantity]
        }
    }

    # Pack each quantity as doubles
    set table [dict create path $path header $header scan {q 8} \
        vgs $vgs_axis vds $vds_axis vsb $vsb_axis]
    foreach quantity $quantities {
        if {[catch {binary format q* $values($quantity)} blob]} {
            error "table '$path': column $quantity is garbled ($blob)"
        }
        dict set table data $quantity $blob
    }
    return $table
}

# Set or return the folder and form that lookups load from
proc ::pausize::table::dir {args} {
    variable directory
    variable form
    if {[llength $args] > 2 || ([llength $args] == 2
            && [lindex $args 1] ni {binary text})} {
        error "usage: ::pausize::table::dir ?folder? ?binary|text?"
    }
    if {[llength $args] >= 1} {
        set folder [lindex $args 0]
        set wanted [expr {[llength $args] == 2 ? [lindex $args 1] : "binary"}]

        # Drop the tables of another folder or form, so that none is served from there
        if {$folder ne $directory || $wanted ne $form} {
            forget
        }
        set directory $folder
        set form $wanted
    }
    return $directory
}

# Drop every cached table
proc ::pausize::table::forget {} {
    variable cache
    set cache [dict create]
}

# Return the file of one table in a folder
proc ::pausize::table::file_of {folder corner unit form} {
    return [file join $folder $corner $unit.[expr {$form eq "text" ? "txt" : "tbl"}]]
}

# Compare a table header with the fields its unit and corner need now
#
# Only units and corners that pausize knows are compared, so that the small
# tables of the tests load. The result is empty or the first mismatch.
proc ::pausize::table::mismatch {header corner unit} {
    variable geometry_tolerance
    variable tolerance
    variable header_keys

    if {![namespace exists ::pausize::devices] || $unit ni [::pausize::devices::names]
            || ![namespace exists ::pausize::corners]
            || ![::pausize::corners::exists $corner]} {
        return ""
    }
    set wanted [fields $unit [::pausize::corners::get $corner] [library]]
    foreach key {w l ad as pd ps} {
        set stored [dict get $header $key]
        set current [dict get $wanted $key]
        if {![string is double -strict $stored]
                || abs($stored - $current) > $geometry_tolerance * abs($current)} {
            return "was built with $key $stored, the unit finger now has $key $current"
        }
    }
    foreach name {vgs vds vsb} {
        set stored [dict get $header $name]
        set current [dict get $wanted $name]
        if {[llength $stored] != [llength $current]} {
            return "has [llength $stored] $name points, the grid now has [llength $current]"
        }
        foreach a $stored b $current {
            if {abs($a - $b) > $tolerance} {
                return "has $name point $a where the grid now has $b"
            }
        }
    }
    if {![string is double -strict [dict get $header temp]]} {
        return "has temperature '[dict get $header temp]', which is not a number"
    }
    if {[dict get $header temp] != [dict get $wanted temp]} {
        return "was built at [dict get $header temp] C, corner '$corner' is now at\
            [dict get $wanted temp] C"
    }
    foreach key $header_keys {
        if {$key ni {w l ad as pd ps vgs vds vsb temp points}
                && [dict get $header $key] ne [dict get $wanted $key]} {
            return "has $key '[dict get $header $key]', it must now be\
                '[dict get $wanted $key]'"
        }
    }
    return ""
}

# Load and check the table of one unit at one corner
proc ::pausize::table::load {folder corner unit {form binary}} {
    variable cache

    # Reject a corner that the loaded corner file does not name
    if {[namespace exists ::pausize::corners] && ![catch {::pausize::corners::names}]} {
        ::pausize::corners::get $corner
    }

    set path [file_of $folder $corner $unit $form]
    if {![file exists $path]} {
        error "no table for unit '$unit' at corner '$corner': '$path' is missing\
            (run 'pausize table' first)"
    }
    set table [read $path]
    set header [dict get $table header]

    # Check the header names this corner and unit
    foreach {key wanted} [list corner $corner unit $unit] {
        if {[dict get $header $key] ne $wanted} {
            error "table '$path' is for $key '[dict get $header $key]', not '$wanted'"
        }
    }
    set reason [mismatch $header $corner $unit]
    if {$reason ne ""} {
        error "table '$path' $reason (run 'pausize table' again)"
    }

    dict set cache [list $corner $unit] $table
    return $path
}

# Return a cached table, loading it from the set folder
proc ::pausize::table::fetch {corner unit} {
    variable cache
    variable directory
    variable form
    set key [list $corner $unit]
    if {![dict exists $cache $key]} {
        if {$directory eq ""} {
            error "no table for unit '$unit' at corner '$corner' is loaded\
                and no table folder is set"
        }
        load $directory $corner $unit $form
    }
    return [dict get $cache $key]
}

# List the corners whose tables are missing or refused, each with its reason
proc ::pausize::table::stale {folder corner_names} {
    set result [dict create]
    foreach corner $corner_names {
        foreach unit [::pausize::devices::names] {
            if {[catch {load $folder $corner $unit} message]} {
                dict set result $corner $message
                break
            }
        }
    }
    forget
    return $result
}

# Find the grid cell and fraction of one coordinate
proc ::pausize::table::locate {table name x} {
    variable tolerance
    set axis [dict get $table $name]
    if {![string is double -strict $x]} {
        error "$name '$x' is not a number"
    }
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {$x < $low - $tolerance || $x > $high + $tolerance} {
        set header [dict get $table header]
        error "$name $x V is off the grid ($low to $high V) of unit\
            '[dict get $header unit]' at corner '[dict get $header corner]'"
    }
    set last [expr {[llength $axis] - 2}]
    set i [lsearch -real -sorted -bisect $axis $x]
    set i [expr {max(0, min($i, $last))}]
    set x0 [lindex $axis $i]
    set x1 [lindex $axis $i+1]
    set fraction [expr {max(0.0, min(1.0, ($x - $x0) / double($x1 - $x0)))}]
    return [list $i $fraction]
}

# List the weighted VGS rows around a VDS and VSB
#
# Each row is read at the query VGS moved by its own threshold offset, so
# that the rows are blended at equal overdrive. Blending at equal VGS instead
# is off by tens of percent between VSB steps in moderate inversion, because
# the body effect shifts an exponential ID by about 0.1 V per step.
proc ::pausize::table::nodes {table vds vsb} {
    lassign [locate $table vds $vds] j fj
    lassign [locate $table vsb $vsb] k fk
    set ngs [llength [dict get $table vgs]]
    set nds [llength [dict get $table vds]]
    set thresholds [dict get $table thresholds]

    set nodes {}
    set threshold 0.0
    foreach {dj dk} {0 0 1 0 0 1 1 1} {
        set weight [expr {($dj ? $fj : 1.0 - $fj) * ($dk ? $fk : 1.0 - $fk)}]
        if {$weight == 0.0} {
            continue
        }
        set node [expr {($k + $dk) * $nds + $j + $dj}]
        set node_threshold [lindex $thresholds $node]
        lappend nodes [list [expr {$node * $ngs}] $weight $node_threshold]
        set threshold [expr {$threshold + $weight * $node_threshold}]
    }

    set result {}
    foreach node $nodes {
        lassign $node base weight node_threshold
        lappend result [list $base $weight [expr {$node_threshold - $threshold}]]
    }
    return $result
}

# Find the VGS cell of each row for one query VGS
#
# A shifted VGS beyond either end of the axis is extrapolated from the end
# cell. Each cell is {point weight fraction}, point indexing its lower value.
proc ::pausize::table::cells {table nodes vgs} {
    set axis [dict get $table vgs]
    set last [expr {[llength $axis] - 2}]
    set cells {}
    foreach node $nodes {
        lassign $node base weight shift
        set x [expr {$vgs + $shift}]
        set i [expr {max(0, min([lsearch -real -sorted -bisect $axis $x], $last))}]
        set x0 [lindex $axis $i]
        set fraction [expr {($x - $x0) / double([lindex $axis $i+1] - $x0)}]
        lappend cells [list [expr {$base + $i}] $weight $fraction]
    }
    return $cells
}

# Interpolate between two stored values along VGS
#
# A current or conductance that is positive at both ends is interpolated in
# its logarithm, because it grows exponentially below threshold. Anything
# else is interpolated linearly.
proc ::pausize::table::between {logarithmic v0 v1 fraction} {
    if {$logarithmic && $v0 > 0 && $v1 > 0} {
        return [expr {$v0 * exp($fraction * log($v1 / $v0))}]
    }
    return [expr {$v0 + $fraction * ($v1 - $v0)}]
}

# Blend one quantity over the cells of a query
proc ::pausize::table::blend {table quantity cells} {
    variable logarithmic
    set blob [dict get $table data $quantity]
    lassign [dict get $table scan] letter size
    set log [expr {$quantity in $logarithmic}]
    set value 0.0
    foreach cell $cells {
        lassign $cell point weight fraction
        binary scan $blob @[expr {$point * $size}]${letter}2 pair
        lassign $pair v0 v1
        set value [expr {$value + $weight * [between $log $v0 $v1 $fraction]}]
    }
    return $value
}

# Interpolate every quantity at one point
proc ::pausize::table::at {corner unit vgs vds vsb} {
    variable quantities
    set table [fetch $corner $unit]
    locate $table vgs $vgs
    set cells [cells $table [nodes $table $vds $vsb] $vgs]
    set result [dict create]
    foreach quantity $quantities {
        dict set result $quantity [blend $table $quantity $cells]
    }
    return $result
}

# Interpolate one quantity at every VGS of the axis at a VDS and VSB
proc ::pausize::table::slice {table quantity vds vsb} {
    variable logarithmic
    set axis [dict get $table vgs]
    set ngs [llength $axis]
    set last [expr {$ngs - 2}]
    set blob [dict get $table data $quantity]
    lassign [dict get $table scan] letter size
    set log [expr {$quantity in $logarithmic}]
    set result [lrepeat $ngs 0.0]

    # Walk each shifted row along the axis, as cells does point by point
    foreach node [nodes $table $vds $vsb] {
        lassign $node base weight shift
        binary scan $blob @[expr {$base * $size}]$letter$ngs row
        set i 0
        set index 0
        foreach vgs $axis {
            set x [expr {$vgs + $shift}]
            while {$i < $last && $x >= [lindex $axis $i+1]} {
                incr i
            }
            set x0 [lindex $axis $i]
            set value [between $log [lindex $row $i] [lindex $row $i+1] \
                [expr {($x - $x0) / ([lindex $axis $i+1] - $x0)}]]
            lset result $index [expr {[lindex $result $index] + $weight * $value}]
            incr index
        }
    }
    return $result
}

# Return the least and greatest ID over the VGS axis
proc ::pausize::table::id_range {corner unit vds vsb} {
    set ids [slice [fetch $corner $unit] id $vds $vsb]
    return [list [tcl::mathfunc::min {*}$ids] [lindex $ids end]]
}

# Solve VGS for a per-finger current
proc ::pausize::table::vgs_for_id {corner unit id vds vsb} {
    set table [fetch $corner $unit]
    if {![string is double -strict $id] || $id <= 0} {
        error "current '$id' must be a positive number"
    }
    set axis [dict get $table vgs]
    set nodes [nodes $table $vds $vsb]
    set ids [slice $table id $vds $vsb]

    # Take the highest cell that brackets the current, above any leakage bump
    set cell -1
    for {set i [expr {[llength $ids] - 2}]} {$i >= 0} {incr i -1} {
        if {[lindex $ids $i] <= $id && $id <= [lindex $ids $i+1]} {
            set cell $i
            break
        }
    }
    if {$cell < 0} {
        error [format "current %.6g A is outside the range %.6g to %.6g A of unit\
            '%s' at corner '%s' (vds %s, vsb %s)" $id [tcl::mathfunc::min {*}$ids] \
            [lindex $ids end] $unit $corner $vds $vsb]
    }

    # Bisect on the interpolated ID within the cell
    set low [lindex $axis $cell]
    set high [lindex $axis $cell+1]
    for {set step 0} {$step < 60 && $high - $low > 1e-9} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[blend $table id [cells $table $nodes $middle]] < $id} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Return gm/ID at every VGS of the axis and the index of its peak
proc ::pausize::table::gmid_slice {table vds vsb} {
    set ids [slice $table id $vds $vsb]
    set gms [slice $table gm $vds $vsb]
    set ratios {}
    set peak -1
    set best 0.0
    set i 0
    foreach id $ids gm $gms {
        set ratio [expr {$id > 0 ? $gm / $id : 0.0}]
        lappend ratios $ratio
        if {$ratio > $best} {
            set best $ratio
            set peak $i
        }
        incr i
    }
    return [list $ratios $peak]
}

# Return the least gm/ID above the peak and the peak itself
proc ::pausize::table::gmid_range {corner unit vds vsb} {
    lassign [gmid_slice [fetch $corner $unit] $vds $vsb] ratios peak
    return [gmid_bounds $ratios $peak $corner $unit $vds $vsb]
}

# Return the least gm/ID above a peak and the peak of one slice
proc ::pausize::table::gmid_bounds {ratios peak corner unit vds vsb} {
    if {$peak < 0} {
        error "unit '$unit' at corner '$corner' has no positive gm/ID at\
            vds $vds, vsb $vsb"
    }
    return [list [tcl::mathfunc::min {*}[lrange $ratios $peak end]] [lindex $ratios $peak]]
}

# Return the point at a gm/ID on the strong-inversion side of the peak
proc ::pausize::table::by_gmid {corner unit gmid vds vsb} {
    set table [fetch $corner $unit]
    if {![string is double -strict $gmid] || $gmid <= 0} {
        error "gm/ID '$gmid' must be a positive number"
    }
    set axis [dict get $table vgs]
    lassign [gmid_slice $table $vds $vsb] ratios peak
    lassign [gmid_bounds $ratios $peak $corner $unit $vds $vsb] least greatest
    if {$gmid > $greatest} {
        error [format "gm/ID %.6g S/A is above the peak %.6g S/A of unit '%s' at\
            corner '%s' (vds %s, vsb %s)" $gmid $greatest $unit $corner $vds $vsb]
    }

    # Walk up from the peak to the first cell that brackets the target
    set cell -1
    for {set i $peak} {$i < [llength $ratios] - 1} {incr i} {
        if {[lindex $ratios $i+1] <= $gmid && $gmid <= [lindex $ratios $i]} {
            set cell $i
            break
        }
    }
    if {$cell < 0} {
        error [format "gm/ID %.6g S/A is below the least %.6g S/A of unit '%s' at\
            corner '%s' (vds %s, vsb %s)" $gmid $least $unit $corner $vds $vsb]
    }

    # Bisect on the interpolated gm over the interpolated ID within the cell
    set nodes [nodes $table $vds $vsb]
    set low [lindex $axis $cell]
    set high [lindex $axis $cell+1]
    for {set step 0} {$step < 60 && $high - $low > 1e-9} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set cells [cells $table $nodes $middle]
        if {[blend $table gm $cells] > $gmid * [blend $table id $cells]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set vgs [expr {0.5 * ($low + $high)}]
    set result [at $corner $unit $vgs $vds $vsb]
    dict set result vgs $vgs
    return $result
}

# Return the point at a per-finger current
proc ::pausize::table::by_density {corner unit id vds vsb} {
    set vgs [vgs_for_id $corner $unit $id $vds $vsb]
    set result [at $corner $unit $vgs $vds $vsb]
    dict set result vgs $vgs
    return $result
}
