# gm/ID table tests

package require tcltest 2
::tcltest::configure -verbose {start pass error}
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {devices corners table} {
    source [file join $root lib $name.tcl]
}

namespace eval ::table::test {
    namespace path ::pausize::table
    namespace import ::tcltest::*
    variable root $::root
    variable cases [file join $root tests cases]
    variable tables [file join $root build tables]
    variable scratch [file join $root build tests table]
    file mkdir $scratch
    ::pausize::corners::load [file join $root signoff integrator.limits.toml]

# Compare two numbers to a relative tolerance
proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Load one small table of the cases folder
proc small {folder unit} {
    variable cases
    forget
    dir ""
    return [load [file join $cases $folder] tt $unit text]
}

# Interpolation on the small tables
test table-1.1 {a lookup at every grid point returns the stored row} -body {
    small table_small k1
    set channel [open [file join $cases table_small tt k1.txt]]
    set text [::read $channel]
    close $channel
    set misses {}
    set rows [lrange [split [string trim $text] \n] [expr {[lsearch [split $text \n] data] + 1}] end-1]
    foreach row $rows {
        lassign $row vgs vds vsb
        set point [at tt k1 $vgs $vds $vsb]
        foreach quantity {id gm gds gmb cgg vdsat vth} value [lrange $row 3 end] {
            if {![near [dict get $point $quantity] $value 1e-12]} {
                lappend misses "$quantity at $vgs $vds $vsb"
            }
        }
    }
    list [llength $rows] $misses
} -result {24 {}}

test table-1.2 {between VGS points ID is interpolated in its logarithm and vdsat linearly} -body {
    small table_small k1
    set point [at tt k1 0.25 0 0]
    list [near [dict get $point id] [expr {sqrt(1.0e-6 * 1.25e-6)}] 1e-12] \
        [near [dict get $point vdsat] 0.175 1e-12]
} -result {1 1}

test table-1.3 {a lookup off the grid is geometric in VGS for ID and linear in VDS and VSB} -body {
    small table_small k1
    set point [at tt k1 0.75 1.5 0.5]
    set id [expr {1e-6 * sqrt(1.25 * 2.0) * (1 + 0.1 * 1.5) * (1 + 0.5 * 0.5)}]
    set cgg [expr {1e-15 * (5 + 0.75 + 0.1 * 1.5 + 0.2 * 0.5)}]
    list [near [dict get $point id] $id 1e-12] [near [dict get $point cgg] $cgg 1e-12]
} -result {1 1}

test table-1.4 {a lookup at the upper corner of the grid is exact} -body {
    small table_small k1
    set point [at tt k1 1.5 2 1]
    list [near [dict get $point id] 5.85e-6 1e-12] [near [dict get $point gds] 7.5e-8 1e-12]
} -result {1 1}

test table-1.5 {rows with different thresholds are blended at equal overdrive} -body {
    small table_shift k1
    # The threshold moves from 0.5 V to 1.0 V across the VSB step, so the
    # point at VSB 0.5 V and VGS 1.25 V has 0.5 V of overdrive on both rows
    # and ID is 2 uA. Blending at equal VGS would give 2.25 uA.
    set point [at tt k1 1.25 0.5 0.5]
    list [near [dict get $point id] 2e-6 1e-12] [near [dict get $point vth] 0.75 1e-12]
} -result {1 1}

test table-1.6 {a value that is not positive at both ends is interpolated linearly} -body {
    list [near [between 1 1e-6 4e-6 0.5] 2e-6 1e-12] [near [between 1 0 4e-6 0.5] 2e-6 1e-12] \
        [near [between 1 -1e-9 4e-6 0.25] 9.9925e-7 1e-12] \
        [near [between 0 1e-6 4e-6 0.5] 2.5e-6 1e-12]
} -result {1 1 1 1}

# Points off the grid
foreach {name vgs vds vsb} {
    vgs-low -0.001 1 0.5
    vgs-high 1.501 1 0.5
    vds-low 1 -0.001 0.5
    vds-high 1 2.001 0.5
    vsb-low 1 1 -0.001
    vsb-high 1 1 1.001
} {
    test table-2.$name "a lookup just past the grid ($name) fails" -body {
        small table_small k1
        at tt k1 $vgs $vds $vsb
    } -returnCodes error -match glob -result {* V is off the grid (* to * V) of unit 'k1' at corner 'tt'}
}

test table-2.inside {a lookup just inside each end of the grid works} -body {
    small table_small k1
    set low [at tt k1 0.0001 0.0001 0.0001]
    set high [at tt k1 1.4999 1.9999 0.9999]
    list [near [dict get $low id] 1e-6 1e-3] [near [dict get $high id] 5.85e-6 1e-3]
} -result {1 1}

test table-2.text {a coordinate that is not a number fails} -body {
    small table_small k1
    at tt k1 1.0 high 0
} -returnCodes error -result {vds 'high' is not a number}

# Faulty table files
test table-3.1 {a table holding nan fails with its line} -body {
    small table_garbled k1
} -returnCodes error -match glob -result {table '*table_garbled/tt/k1.txt' line 31: cannot parse row '1.5 1 0 nan *'}

test table-3.2 {a truncated table fails} -body {
    small table_truncated k1
} -returnCodes error -match glob -result {table '*table_truncated/tt/k1.txt' is truncated or has extra rows (expected 24 rows and an end line)}

test table-3.3 {a row with a value missing fails with its line} -body {
    small table_short k1
} -returnCodes error -match glob -result {table '*table_short/tt/k1.txt' line 33: cannot parse row *}

test table-3.4 {two rows out of order fail} -body {
    small table_shuffled k1
} -returnCodes error -match glob -result {table '*table_shuffled/tt/k1.txt' line 29: point '1 1 0' is out of place, expected 0.5 1 0}

test table-3.5 {a missing table fails and names the command that builds it} -body {
    small table_small k9
} -returnCodes error -match glob -result {no table for unit 'k9' at corner 'tt': '*table_small/tt/k9.txt' is missing (run 'pausize table' first)}

test table-3.6 {a table built for another corner fails} -body {
    small table_other k1
} -returnCodes error -match glob -result {table '*table_other/tt/k1.txt' is for corner 'ff_hot', not 'tt'}

test table-3.7 {a table without its temperature fails} -body {
    set channel [open [file join $cases table_small tt k1.txt]]
    set text [::read $channel]
    close $channel
    file mkdir [file join $scratch notemp tt]
    set channel [open [file join $scratch notemp tt k1.txt] w]
    puts -nonewline $channel [regsub -line {^temp 27$} $text ""]
    close $channel
    forget
    load [file join $scratch notemp] tt k1 text
} -returnCodes error -match glob -result {table '*notemp/tt/k1.txt' has no 'temp' in its header}

test table-3.7.1 {a new table folder drops the tables loaded from the old one} -body {
    small table_small k1
    dir [file join $scratch no_tables] text
    fetch tt k1
} -cleanup {
    forget
    dir ""
} -returnCodes error -match glob -result {*no_tables*}

test table-3.7.2 {the same folder set again keeps the tables loaded from it} -body {
    small table_small k1
    dir ""
    expr {[dict size [fetch tt k1]] > 0}
} -cleanup {
    forget
} -result 1

test table-3.8 {an unknown corner fails before any file is read} -body {
    small table_small k1
    forget
    load [file join $cases table_small] nokit k1 text
} -returnCodes error -result {unknown corner 'nokit' (known: tt, ss_cold, ff_hot, ss_cold_t85)}

# Current solving
test table-4.1 {vgs_for_id solves a current just inside the top of the range} -body {
    small table_small k1
    lassign [id_range tt k1 1 0] least greatest
    set vgs [vgs_for_id tt k1 [expr {$greatest * 0.9999}] 1 0]
    list $least $greatest [expr {$vgs > 1.499 && $vgs < 1.5}]
} -result {1.1e-6 3.575e-6 1}

test table-4.2 {vgs_for_id fails just past the top of the range} -body {
    small table_small k1
    vgs_for_id tt k1 [expr {3.575e-6 * 1.0001}] 1 0
} -returnCodes error -result {current 3.57536e-06 A is outside the range 1.1e-06 to 3.575e-06 A of unit 'k1' at corner 'tt' (vds 1, vsb 0)}

test table-4.3 {vgs_for_id solves just inside and fails just past the bottom} -body {
    small table_small k1
    set vgs [vgs_for_id tt k1 [expr {1.1e-6 * 1.0001}] 1 0]
    list [expr {$vgs > 0 && $vgs < 0.001}] \
        [catch {vgs_for_id tt k1 [expr {1.1e-6 * 0.9999}] 1 0}]
} -result {1 1}

test table-4.4 {vgs_for_id takes the highest crossing and the least current inside the axis} -body {
    # k2 falls from 3 uA to 1 uA before it rises to 4 uA. ID is geometric
    # between grid points, so 2.5 uA lies ln(1.25)/ln(2) of the way from
    # 2 uA at 1.0 V to 4 uA at 1.5 V.
    small table_small k2
    set range [id_range tt k2 0 0]
    set high [vgs_for_id tt k2 2.5e-6 0 0]
    set low [vgs_for_id tt k2 1.01e-6 0 0]
    list $range [near $high [expr {1 + 0.5 * log(1.25) / log(2)}] 1e-6] \
        [near $low [expr {0.5 + 0.5 * log(1.01) / log(2)}] 1e-6] \
        [catch {vgs_for_id tt k2 0.99e-6 0 0}]
} -result {{1e-6 4e-6} 1 1 1}

test table-4.5 {vgs_for_id rejects a current that is not positive} -body {
    small table_small k1
    vgs_for_id tt k1 0 1 0
} -returnCodes error -result {current '0' must be a positive number}

test table-4.6 {by_density returns the point at the requested current} -body {
    small table_small k1
    set point [by_density tt k1 2.5e-6 1 0.5]
    set again [at tt k1 [dict get $point vgs] 1 0.5]
    list [near [dict get $point id] 2.5e-6 1e-6] [near [dict get $again gm] [dict get $point gm] 1e-12]
} -result {1 1}

# gm/ID solving
test table-5.1 {by_gmid matches the closed-form point on the strong-inversion side} -body {
    small table_small k1
    # Between VGS 0.5 and 1.0, gm goes as 25 uS times 0.8^t and ID as
    # 1.25 uA times 1.6^t, so gm/ID is 20 S/A times 0.5^t and 15 S/A falls
    # at t = log2(4/3)
    set point [by_gmid tt k1 15 0 0]
    list [near [dict get $point vgs] [expr {0.5 + 0.5 * log(4 / 3.0) / log(2)}] 1e-6] \
        [near [expr {[dict get $point gm] / [dict get $point id]}] 15 1e-6]
} -result {1 1}

test table-5.2 {by_gmid works just under the peak and fails just above it} -body {
    small table_small k1
    lassign [gmid_range tt k1 0 0] least peak
    set point [by_gmid tt k1 [expr {$peak * 0.9999}] 0 0]
    list [near $peak 20 1e-12] [expr {[dict get $point vgs] > 0.5}] \
        [catch {by_gmid tt k1 [expr {$peak * 1.0001}] 0 0} message] $message
} -result {1 1 1 {gm/ID 20.002 S/A is above the peak 20 S/A of unit 'k1' at corner 'tt' (vds 0, vsb 0)}}

test table-5.3 {by_gmid works just over the least value and fails just under it} -body {
    small table_small k1
    lassign [gmid_range tt k1 0 0] least peak
    set point [by_gmid tt k1 [expr {$least * 1.0001}] 0 0]
    list [near $least 4 1e-12] [expr {[dict get $point vgs] > 1.49}] \
        [catch {by_gmid tt k1 [expr {$least * 0.9999}] 0 0} message] $message
} -result {1 1 1 {gm/ID 3.9996 S/A is below the least 4 S/A of unit 'k1' at corner 'tt' (vds 0, vsb 0)}}

test table-5.4 {the least gm/ID above the peak is found inside the axis} -body {
    # k2 falls from 20 S/A to 10 S/A and rises again to 12 S/A
    small table_small k2
    lassign [gmid_range tt k2 0 0] least peak
    set point [by_gmid tt k2 [expr {$least * 1.0001}] 0 0]
    list [near $least 10 1e-12] [expr {[dict get $point vgs] < 1.0}] \
        [catch {by_gmid tt k2 [expr {$least * 0.9999}] 0 0}]
} -result {1 1 1}

# Built tables
set units [::pausize::devices::names]
set corners [::pausize::corners::names]

test table-6.1 {every unit finger has a built table at every corner} -body {
    set missing {}
    foreach corner $corners {
        foreach unit $units {
            set path [file join $tables $corner $unit.tbl]
            if {![file exists $path]} {
                lappend missing $path
            }
        }
    }
    if {[llength $missing] > 0} {
        puts "table.test: missing tables, run 'make tables' first:\n[join $missing \n]"
    }
    llength $missing
} -result 0

# Run one ngspice operating point of single fingers and read its values
#
# The n fingers sit on a source at 0.4 V and the p finger on a source at
# 3.3 V, unlike the sweep deck, so that a bias error in the sweep shows up.
proc operating_point_deck {folder points corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file delete -force $folder
    file mkdir $folder
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set definition [::pausize::corners::get $corner]
    set lines [list "* Single finger operating points" \
        ".lib $library [dict get $definition process]" ".temp [dict get $definition temp]"]
    set probes {}
    set index 0
    foreach point $points {
        lassign $point unit vgs vds vsb
        set model [::pausize::devices::get $unit model]
        set geometry [::pausize::devices::geometry $unit]
        set size "w=[::pausize::devices::get $unit w] l=[::pausize::devices::get $unit l]"
        foreach key {ad as pd ps} {
            append size " $key=[dict get $geometry $key]"
        }
        if {[::pausize::devices::get $unit type] eq "n"} {
            set source 0.4
            set sign 1
        } else {
            set source 3.3
            set sign -1
        }
        lappend lines "vs$index s$index 0 $source"
        lappend lines "vg$index g$index 0 [expr {$source + $sign * $vgs}]"
        lappend lines "vd$index d$index 0 [expr {$source + $sign * $vds}]"
        lappend lines "vb$index b$index 0 [expr {$source - $sign * $vsb}]"
        lappend lines "vm$index d$index m$index 0"
        lappend lines "x$index m$index g$index s$index b$index $model $size"
        set inner "@m.x$index.m$model"
        lappend probes "i(vm$index)"
        foreach probe {gm gds gmbs cgg vdsat vth} {
            lappend probes "$inner\[$probe\]"
        }
        incr index
    }
    lappend lines ".control" "set num_threads=1" "op" "print [join $probes " "]" ".endc" ".end"
    set channel [open [file join $folder op.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return $probes
}

# Read each point of an operating point run back in table signs
proc operating_point_values {output points probes} {
    set results {}
    set index 0
    foreach point $points {
        set values [dict create]
        foreach quantity {id gm gds gmb cgg vdsat vth} probe [lrange $probes [expr {7 * $index}] [expr {7 * $index + 6}]] {
            set pattern "\n[string map {\[ \\\[ \] \\\] ( \\( ) \\) . \\.} [string tolower $probe]] = (\\S+)"
            if {![regexp $pattern [string tolower $output] -> value]} {
                error "ngspice printed no value for $probe"
            }
            dict set values $quantity $value
        }
        if {[::pausize::devices::get [lindex $point 0] type] eq "p"} {
            dict set values id [expr {-[dict get $values id]}]
        }
        lappend results $values
        incr index
    }
    return $results
}

# Run operating points of several decks at once, each {folder points corner ?mode?}
#
# Loading the model library takes most of a run, so the decks run side by side.
# Each runs with the kit's settings, as the tables are swept, unless its mode
# is plain, which is ngspice's own mode that the text tables were swept in.
proc operating_point_runs {runs} {
    set channels {}
    set here [pwd]
    foreach run $runs {
        lassign $run folder points corner mode
        set probes($folder) [operating_point_deck $folder $points $corner]
        if {$mode ne "plain"} {
            ::pausize::table::spiceinit $folder
        }
        cd $folder
        lappend channels [open "|ngspice -b op.sp 2>@1" r]
        cd $here
    }
    set results {}
    foreach run $runs channel $channels {
        lassign $run folder points
        set output [::read $channel]
        if {[catch {close $channel} message]} {
            error "ngspice operating point in $folder failed: $message\n$output"
        }
        lappend results [operating_point_values $output $points $probes($folder)]
    }
    return $results
}

# Run one operating point deck
proc operating_points {folder points {corner tt}} {
    return [lindex [operating_point_runs [list [list $folder $points $corner]]] 0]
}

set points {
    {n1 1.2 1.0 0}
    {n1 1.234 1.0125 0.3}
    {p1 1.5 1.0 0.5}
}
set reference {}

test table-6.2 {an operating point run gives the reference points} -body {
    puts "table.test: running the ngspice operating points"
    set reference [operating_points [file join $scratch operating_point] $points]
    llength $reference
} -result 3

test table-6.3 {the n1 table matches the operating point at a grid point} -body {
    forget
    dir $tables
    set point [at tt n1 1.2 1.0 0]
    set misses {}
    foreach quantity {id gm gds gmb cgg vdsat vth} {
        set expected [dict get [lindex $reference 0] $quantity]
        if {![near [dict get $point $quantity] $expected 1e-3]} {
            lappend misses "$quantity [dict get $point $quantity] against $expected"
        }
    }
    puts [format "table.test: n1 at tt, vgs 1.2 vds 1.0 vsb 0: id %.4g A, gm %.4g S, gm/id %.2f S/A, gds %.4g S" \
        [dict get $point id] [dict get $point gm] \
        [expr {[dict get $point gm] / [dict get $point id]}] [dict get $point gds]]
    set misses
} -result {}

test table-6.4 {the n1 table is within 1 % of the operating point between grid points} -body {
    dir $tables
    set point [at tt n1 1.234 1.0125 0.3]
    set errors {}
    foreach quantity {id gm} {
        set expected [dict get [lindex $reference 1] $quantity]
        lappend errors [expr {abs([dict get $point $quantity] / $expected - 1) < 0.01}]
    }
    set errors
} -result {1 1}

test table-6.5 {the p1 table holds positive magnitudes that match the operating point} -body {
    dir $tables
    set point [at tt p1 1.5 1.0 0.5]
    set misses {}
    foreach quantity {id gm gds gmb cgg vdsat vth} {
        set expected [dict get [lindex $reference 2] $quantity]
        if {[dict get $point $quantity] <= 0 || ![near [dict get $point $quantity] $expected 1e-3]} {
            lappend misses "$quantity [dict get $point $quantity] against $expected"
        }
    }
    set misses
} -result {}

test table-6.6 {n1 and n2 follow the square law with the model card mobility} -body {
    # u0 is about 0.042 m2/Vs in the nhv model bins and toxe is 11.6 nm, so
    # Cox is 2.98 mF/m2. Velocity saturation and mobility loss put the
    # simulated current 10 to 20 % under the square law at 0.4 V overdrive,
    # so a factor of 2 or a swapped W and L falls outside the window.
    dir $tables
    set cox [expr {3.9 * 8.854e-12 / 11.6e-9}]
    set ratios {}
    foreach unit {n1 n2} {
        set point [at tt $unit 1.2 1.0 0]
        set beta [expr {0.042 * $cox * [::pausize::devices::get $unit w] / [::pausize::devices::get $unit l]}]
        set square [expr {0.5 * $beta * pow(1.2 - [dict get $point vth], 2)}]
        set ratio [expr {[dict get $point id] / $square}]
        lappend ratios [expr {$ratio > 0.7 && $ratio < 1.3}]
    }
    set ratios
} -result {1 1}

test table-6.7 {n1 carries about twice the current of n2 at equal bias} -body {
    dir $tables
    set ratio [expr {[dict get [at tt n1 1.2 1.0 0] id] / [dict get [at tt n2 1.2 1.0 0] id]}]
    expr {$ratio > 1.8 && $ratio < 2.5}
} -result 1

test table-6.8 {n1 carries less current at ss_cold than at tt and more at ff_hot} -body {
    dir $tables
    set currents {}
    foreach corner {ss_cold tt ff_hot} {
        lappend currents [dict get [at $corner n1 1.2 1.0 0] id]
    }
    lassign $currents slow typical fast
    expr {$slow < 0.9 * $typical && $fast > 1.1 * $typical}
} -result 1

test table-6.9 {a table built for other unit finger numbers fails} -body {
    forget
    set saved $::pausize::devices::units
    dict set ::pausize::devices::units n1 w 6
    try {
        load $tables tt n1
    } finally {
        set ::pausize::devices::units $saved
    }
} -returnCodes error -match glob -result {table '*tt/n1.tbl' was built with w 5, the unit finger now has w 6 (run 'pausize table' again)}

test table-6.10 {a lookup at corner nokit fails} -body {
    dir $tables
    at nokit n1 1.2 1.0 0
} -returnCodes error -result {unknown corner 'nokit' (known: tt, ss_cold, ff_hot, ss_cold_t85)}

# Binary form of the small table
proc binary_case {name} {
    variable cases
    variable scratch
    set table [read [file join $cases table_small tt k1.txt]]
    set header [dict get $table header]
    set points [dict get $header points]
    set columns [dict create]
    foreach quantity {id gm gds gmb cgg vdsat vth} {
        set values {}
        for {set i 0} {$i < $points} {incr i} {
            lappend values [value $table $quantity $i]
        }
        dict set columns $quantity $values
    }
    file mkdir [file join $scratch $name tt]
    set path [file join $scratch $name tt k1.tbl]
    write $path $header $columns
    return $path
}

# Read a file as bytes, or write bytes to it
proc bytes {path {content ""}} {
    if {$content eq ""} {
        set channel [open $path r]
        fconfigure $channel -translation binary
        set content [::read $channel]
    } else {
        set channel [open $path w]
        fconfigure $channel -translation binary
        puts -nonewline $channel $content
    }
    close $channel
    return $content
}

# Split a binary table into its header text and its data
proc split_table {path} {
    set content [bytes $path]
    set end [string first "\ndata\n" $content]
    return [list [string range $content 0 $end+5] [string range $content $end+6 end]]
}

test table-7.1 {the binary form gives the lookups of the text form to float precision} -body {
    binary_case binary_small
    forget
    load [file join $scratch binary_small] tt k1
    set binary [at tt k1 0.75 1.5 0.5]
    small table_small k1
    set text [at tt k1 0.75 1.5 0.5]
    set misses {}
    foreach quantity {id gm gds gmb cgg vdsat vth} {
        if {![near [dict get $binary $quantity] [dict get $text $quantity] 2e-7]} {
            lappend misses $quantity
        }
    }
    list [file size [file join $scratch binary_small tt k1.tbl]] $misses
} -match glob -result {* {}}

test table-7.2 {a binary table cut short by one byte fails} -body {
    set path [binary_case binary_truncated]
    bytes $path [string range [bytes $path] 0 end-1]
    forget
    load [file join $scratch binary_truncated] tt k1
} -returnCodes error -match glob -result {table '*binary_truncated/tt/k1.tbl' is truncated (675 of 676 bytes of data)}

test table-7.3 {a binary table with one byte after its data fails} -body {
    set path [binary_case binary_long]
    bytes $path "[bytes $path]\x00"
    forget
    load [file join $scratch binary_long] tt k1
} -returnCodes error -match glob -result {table '*binary_long/tt/k1.tbl' has 1 bytes after its data}

test table-7.4 {a binary table with one flipped bit fails its checksum} -body {
    set path [binary_case binary_garbled]
    lassign [split_table $path] header data
    set byte [expr {[scan [string index $data 300] %c] ^ 1}]
    bytes $path "$header[string replace $data 300 300 [format %c $byte]]"
    forget
    load [file join $scratch binary_garbled] tt k1
} -returnCodes error -match glob -result {table '*binary_garbled/tt/k1.tbl' is garbled (checksum *, header says *)}

test table-7.5 {a binary table with big-endian data fails as such} -body {
    # The checksum is made anew over the swapped data, so that only the byte
    # order is wrong
    set path [binary_case binary_swapped]
    lassign [split_table $path] header data
    binary scan $data r* values
    set swapped [binary format R* $values]
    set header [regsub -line {^crc32 .*$} $header "crc32 [format %08x [zlib crc32 $swapped]]"]
    bytes $path $header$swapped
    forget
    load [file join $scratch binary_swapped] tt k1
} -returnCodes error -match glob -result {table '*binary_swapped/tt/k1.tbl' holds big-endian data, this reader takes float32-le}

test table-7.6 {a binary table that declares another encoding fails} -body {
    set path [binary_case binary_encoding]
    lassign [split_table $path] header data
    bytes $path [regsub -line {^encoding .*$} $header "encoding float32-be"]$data
    forget
    load [file join $scratch binary_encoding] tt k1
} -returnCodes error -match glob -result {table '*binary_encoding/tt/k1.tbl' is encoded as 'float32-be', this reader takes float32-le}

test table-7.7 {a binary table without its checksum fails} -body {
    set path [binary_case binary_nocrc]
    lassign [split_table $path] header data
    bytes $path [regsub -line {^crc32 .*\n} $header ""]$data
    forget
    load [file join $scratch binary_nocrc] tt k1
} -returnCodes error -match glob -result {table '*binary_nocrc/tt/k1.tbl' has no 'crc32' in its header}

test table-7.11 {a binary table whose declared length is not a number fails} -body {
    set path [binary_case binary_bytes]
    lassign [split_table $path] header data
    bytes $path [regsub -line {^bytes .*$} $header "bytes many"]$data
    forget
    load [file join $scratch binary_bytes] tt k1
} -returnCodes error -match glob -result {table '*binary_bytes/tt/k1.tbl' declares many bytes of data, its grid needs 676}

test table-7.8 {a file that is not a table fails on its first line} -body {
    set path [binary_case binary_foreign]
    bytes $path "GDSII\x00\x06\x00\x02\x02\x58\n"
    forget
    load [file join $scratch binary_foreign] tt k1
} -returnCodes error -match glob -result {table '*binary_foreign/tt/k1.tbl' is not a pausize gm/ID table (its first line is 'GDSII*')}

test table-7.9 {a header line that does not parse fails with its line} -body {
    set path [binary_case binary_header]
    lassign [split_table $path] header data
    bytes $path [regsub -line {^temp 27$} $header "temp=27"]$data
    forget
    load [file join $scratch binary_header] tt k1
} -returnCodes error -match glob -result {table '*binary_header/tt/k1.tbl' line 16: cannot parse 'temp=27'}

test table-7.10 {the writer refuses a nan and a short column} -body {
    set table [read [file join $cases table_small tt k1.txt]]
    set header [dict get $table header]
    set columns [dict create]
    foreach quantity {id gm gds gmb cgg vdsat vth} {
        dict set columns $quantity [lrepeat 24 1.0]
    }
    set path [file join $scratch binary_refused.tbl]
    dict set columns gds [lreplace [dict get $columns gds] 5 5 NaN]
    set nan [catch {write $path $header $columns} first]
    dict set columns gds [lrange [dict get $columns gds] 6 end]
    set short [catch {write $path $header $columns} second]
    list $nan $first $short $second [file exists $path]
} -match glob -result {1 {table '*binary_refused.tbl': column gds holds 'NaN', not a finite number} 1 {table '*binary_refused.tbl': column gds has 18 values, expected 24} 0}

# Header checks against the unit, corner, grid and model library of now
proc fake {name changes} {
    variable scratch
    set header [fields n1 [::pausize::corners::get tt] [library]]
    foreach {key value} $changes {
        dict set header $key $value
    }
    set points 1
    foreach axis {vgs vds vsb} {
        set points [expr {$points * [llength [dict get $header $axis]]}]
    }
    dict set header points $points
    set columns [dict create]
    foreach quantity {id gm gds gmb cgg vdsat vth} value {1e-6 1e-5 1e-8 1e-6 1e-14 0.1 0.7} {
        dict set columns $quantity [lrepeat $points $value]
    }
    file mkdir [file join $scratch $name tt]
    write [file join $scratch $name tt n1.tbl] $header $columns
    forget
    return [catch {load [file join $scratch $name] tt n1} message]$message
}

# Move one grid point of an axis by an offset
proc moved {axis index offset} {
    set values [axis $axis]
    return [lreplace $values $index $index [format %.12g [expr {[lindex $values $index] + $offset}]]]
}

test table-8.1 {a table written with the fields of now loads} -body {
    fake header_now {}
} -match glob -result {0*tt/n1.tbl}

test table-8.2 {a unit width just inside the tolerance loads and one just past it fails} -body {
    list [fake header_w_in [list w [expr {5 * (1 + 0.9e-6)}]]] \
        [fake header_w_out [list w [expr {5 * (1 + 1.1e-6)}]]]
} -match glob -result {0* {1table '*header_w_out/tt/n1.tbl' was built with w 5.0000055, the unit finger now has w 5 (run 'pausize table' again)}}

test table-8.3 {a drain area just inside the tolerance loads and one just past it fails} -body {
    list [fake header_ad_in [list ad [expr {3.05 * (1 - 0.9e-6)}]]] \
        [fake header_ad_out [list ad [expr {3.05 * (1 - 1.1e-6)}]]]
} -match glob -result {0* {1table '*' was built with ad 3.04999*, the unit finger now has ad 3.05 *}}

test table-8.4 {a grid point moved just inside the tolerance loads and one just past it fails} -body {
    list [fake header_grid_in [list vgs [moved vgs 10 0.9e-9]]] \
        [fake header_grid_out [list vgs [moved vgs 10 1.1e-9]]]
} -match glob -result {0* {1table '*header_grid_out/tt/n1.tbl' has vgs point 0.2000000011 where the grid now has 0.2 (run 'pausize table' again)}}

test table-8.5 {a table on a grid with one VDS point fewer fails} -body {
    fake header_grid_short [list vds [lrange [axis vds] 0 end-1]]
} -match glob -result {1table '*' has 49 vds points, the grid now has 50 (run 'pausize table' again)}

test table-8.6 {a table of the right corner name at another temperature fails} -body {
    list [fake header_temp_same {temp 27.0}] [fake header_temp_out {temp 27.001}] \
        [fake header_temp_text {temp hot}]
} -match glob -result {0* {1table '*' was built at 27.001 C, corner 'tt' is now at 27 C (run 'pausize table' again)} {1table '*' has temperature 'hot', which is not a number (run 'pausize table' again)}}

test table-8.7 {a table of the right corner name at another process fails} -body {
    fake header_process {process ff}
} -match glob -result {1table '*' has process 'ff', it must now be 'tt' (run 'pausize table' again)}

test table-8.8 {a table of another corner fails} -body {
    fake header_corner {corner ss_cold process ss temp -40}
} -match glob -result {1table '*' is for corner 'ss_cold', not 'tt'}

test table-8.9 {a table built from another model library fails} -body {
    fake header_library {library /nokit/libs.tech/combined/sky130.lib.spice}
} -match glob -result {1table '*' has library '/nokit/libs.tech/combined/sky130.lib.spice', it must now be '*/sky130A/libs.tech/combined/sky130.lib.spice' (run 'pausize table' again)}

test table-8.10 {a table of another model or another current fails} -body {
    list [fake header_model {model sky130_fd_pr__pfet_g5v0d10v5}] \
        [fake header_current {current channel}]
} -match glob -result {{1table '*' has model 'sky130_fd_pr__pfet_g5v0d10v5', it must now be 'sky130_fd_pr__nfet_g5v0d10v5' *} {1table '*' has current 'channel', it must now be 'drain terminal' *}}

test table-8.11 {the table step lists a corner with a refused table and passes a current one} -body {
    file mkdir [file join $scratch stale tt]
    file copy -force [file join $scratch header_process tt n1.tbl] [file join $scratch stale tt n1.tbl]
    set reasons [stale [file join $scratch stale] {tt}]
    list [dict keys $reasons] [string match "*n05.tbl' is missing*" [dict get $reasons tt]] \
        [stale $tables [::pausize::corners::names]]
} -result {tt 1 {}}

# Fixed points against ngspice and against the text tables of the first landing
#
# Each figure of the compact tables must be as close to a fresh ngspice
# operating point as the text tables were, within a small slack. Both share
# the 0.25 V VSB step, whose error in weak inversion is several percent, so a
# fixed bound would hide a regression inside that error. The text tables were
# swept in ngspice's own mode and the compact ones in the kit's HSPICE mode,
# which moves a thick-oxide device's ID by about 1 % at ss/-20 C, so each form
# is compared with an operating point in its own mode.
variable slack {id 0.005 gm 0.005 gds 0.005 gmb 0.005 cgg 0.002 vdsat 0.0001 vth 0.0001}
variable absolute {vdsat vth}

# Read the lines of a fixture file that are not comments
proc fixture {name} {
    variable cases
    set channel [open [file join $cases table_points $name]]
    set lines {}
    foreach line [split [::read $channel] \n] {
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Return the error of a figure against a reference
proc error_of {quantity value reference} {
    variable absolute
    if {$quantity in $absolute} {
        return [expr {abs($value - $reference)}]
    }
    return [expr {abs($value / $reference - 1)}]
}

# Tell whether a new figure is further from its reference than an old one from its own
#
# The old figure's reference is the new one's unless given.
proc worse {quantity new old reference {old_reference {}}} {
    variable slack
    if {$old_reference eq ""} {
        set old_reference $reference
    }
    expr {[error_of $quantity $new $reference] > [error_of $quantity $old $old_reference]
        + [dict get $slack $quantity]}
}

set fixed_points [fixture points.txt]
set today [dict create]
set text_units {}
foreach line [fixture today.txt] {
    lassign $line corner unit vgs vds vsb
    dict set today [list $corner $unit $vgs $vds $vsb] [lrange $line 5 end]
    if {$unit ni $text_units} {
        lappend text_units $unit
    }
}

# Units added after the text tables have no text figures, so each of their
# figures must lie within a fixed bound of ngspice instead: the worst error
# that the compact tables of the first units showed at these points, rounded up.
variable added_units {nv06}
variable bounds {id 0.07 gm 0.09 gds 0.1 gmb 0.12 cgg 0.01 vdsat 0.001 vth 0.002}

test table-9.1 {the fixtures hold every fixed point of every table of the first units} -body {
    set missing 0
    set unlisted [lmap unit $units {expr {$unit in $text_units || $unit in $added_units ? [continue] : $unit}}]
    foreach corner $corners {
        foreach unit $text_units {
            foreach point $fixed_points {
                if {![dict exists $today [list $corner $unit {*}$point]]} {
                    incr missing
                }
            }
        }
    }
    list [llength $fixed_points] $missing $unlisted
} -result {5 0 {}}

set fixed_references [dict create]
set plain_references [dict create]

test table-9.2 {every table is as close to ngspice at the fixed points as the text tables were} -body {
    forget
    dir $tables
    set misses {}
    foreach quantity {id gm gds gmb cgg vdsat vth} {
        set worst($quantity) {0 0}
    }
    set requests {}
    foreach unit $units {
        foreach point $fixed_points {
            lappend requests [list $unit {*}$point]
        }
    }
    set runs {}
    foreach corner $corners {
        lappend runs [list [file join $scratch fixed_$corner] $requests $corner] \
            [list [file join $scratch plain_$corner] $requests $corner plain]
    }
    puts "table.test: ngspice operating points at [join $corners {, }], in both modes"
    set results [operating_point_runs $runs]
    foreach corner $corners {now plain} $results {
        foreach request $requests reference $now plain_reference $plain {
            dict set fixed_references [list $corner {*}$request] $reference
            dict set plain_references [list $corner {*}$request] $plain_reference
            lassign $request unit vgs vds vsb
            set point [at $corner $unit $vgs $vds $vsb]
            set compared [expr {$vds == 0 ? {gds cgg vth} : {id gm gds gmb cgg vdsat vth}}]
            if {$unit ni $text_units} {
                foreach quantity $compared {
                    set expected [dict get $reference $quantity]
                    set now [dict get $point $quantity]
                    if {[error_of $quantity $now $expected] > [dict get $bounds $quantity]} {
                        lappend misses [format "%s %s %s at %s %s %s: %.4g, ngspice %.4g, bound %s" \
                            $corner $unit $quantity $vgs $vds $vsb $now $expected [dict get $bounds $quantity]]
                    }
                }
                continue
            }
            set old [dict get $today [list $corner $unit $vgs $vds $vsb]]
            foreach quantity {id gm gds gmb cgg vdsat vth} before $old {
                if {$quantity ni $compared} {
                    continue
                }
                set expected [dict get $reference $quantity]
                set expected_then [dict get $plain_reference $quantity]
                set now [dict get $point $quantity]
                set error_now [error_of $quantity $now $expected]
                set error_then [error_of $quantity $before $expected_then]
                lassign $worst($quantity) now_worst then_worst
                set worst($quantity) [list [expr {max($error_now, $now_worst)}] \
                    [expr {max($error_then, $then_worst)}]]
                if {[worse $quantity $now $before $expected $expected_then]} {
                    lappend misses [format "%s %s %s at %s %s %s: %.4g against %.4g, text table %.4g against %.4g" \
                        $corner $unit $quantity $vgs $vds $vsb $now $expected $before $expected_then]
                }
            }
        }
    }
    foreach quantity {id gm gds gmb cgg vdsat vth} {
        lassign $worst($quantity) now then
        set unit [expr {$quantity in $absolute ? "mV" : "%"}]
        set scale [expr {$quantity in $absolute ? 1000 : 100}]
        puts [format "table.test: %-5s worst error against ngspice, compact %.3f %s, text %.3f %s" \
            $quantity [expr {$now * $scale}] $unit [expr {$then * $scale}] $unit]
    }
    set misses
} -result {}

test table-9.3 {a figure just past the slack is worse, in either direction from the reference} -body {
    list [worse id 1.0251e-6 1.02e-6 1e-6] [worse id 1.0249e-6 1.02e-6 1e-6] \
        [worse id 0.9749e-6 1.02e-6 1e-6] [worse id 1.02e-6 1.0251e-6 1e-6] \
        [worse vth 0.70111 0.7010 0.7] [worse vth 0.70109 0.7010 0.7] \
        [worse vth 0.69889 0.7010 0.7]
} -result {1 0 1 0 1 0 1}

test table-9.5 {each figure is judged against the reference of its own mode} -body {
    # The old figure is 2.0 % off its own reference and 4.04 % off the new one
    list [worse id 1.0251e-6 1.0404e-6 1e-6 1.02e-6] [worse id 1.0251e-6 1.0404e-6 1e-6] \
        [worse id 1.0249e-6 1.0404e-6 1e-6 1.02e-6]
} -result {1 0 0}

test table-9.4 {a table from the wrong corner is worse than the text tables at the fixed points} -body {
    # The ff_hot table read as tt must fail the comparison at the first point
    forget
    dir $tables
    set point [at ff_hot n1 1.263 1.537 0.613]
    set old [dict get $today [list tt n1 1.263 1.537 0.613]]
    set reference [dict get $fixed_references {tt n1 1.263 1.537 0.613}]
    set plain [dict get $plain_references {tt n1 1.263 1.537 0.613}]
    list [worse id [dict get $point id] [lindex $old 0] [dict get $reference id] [dict get $plain id]] \
        [worse gm [dict get $point gm] [lindex $old 1] [dict get $reference gm] [dict get $plain gm]]
} -result {1 1}

cleanupTests
}
namespace delete ::table::test
