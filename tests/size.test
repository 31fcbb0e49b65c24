# Tests of the integrator sizing

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {devices corners table size} {
    source [file join $root lib $name.tcl]
}
source [file join $root blocks integrator size.tcl]
file mkdir [file join $root build tests size]
::tcltest::configure -tmpdir [file join $root build tests size]
puts "size.test: sizing helpers"

# Replace a proc for the body of one test
proc with_stub {name arguments body script} {
    rename $name ${name}_saved
    proc $name $arguments $body
    try {
        uplevel 1 $script
    } finally {
        rename $name {}
        rename ${name}_saved $name
    }
}

test size-bisect-1 {bisection finds the crossing} -body {
    format %.6f [::pausize::size::bisect {apply {{x} {expr {$x * $x - 2.0}}}} 0 2]
} -result 1.414214

test size-bisect-2 {bisection without a crossing fails} -body {
    ::pausize::size::bisect {apply {{x} {expr {$x + 1.0}}}} 0 2
} -returnCodes error -match glob -result {no crossing*}

# Corners for the time constant tests, with both cap settings
::pausize::corners::load [makeFile {kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.3
temp = -20
cap = "high"
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 85
cap = "low"
} corners.toml]

test size-worst-1 {worst time constant takes the greater of two corners} -body {
    with_stub ::pausize::size::gate_resistance {corner n p level} {
        return [dict get {tt 500.0 ff_hot 900.0} $corner]
    } {
        set result [::pausize::size::worst_tau {tt ff_hot} 1 1 {1.3 1.3} 1e-12]
    }
    lrange $result 1 2
} -result {900.0 ff_hot}

test size-worst-2 {worst time constant takes the greater in the other order} -body {
    with_stub ::pausize::size::gate_resistance {corner n p level} {
        return [dict get {tt 900.0 ff_hot 500.0} $corner]
    } {
        set result [::pausize::size::worst_tau {ff_hot tt} 1 1 {1.3 1.3} 1e-12]
    }
    lrange $result 1 2
} -result {900.0 tt}

test size-worst-3 {worst time constant looks across the signal range} -body {
    with_stub ::pausize::size::gate_resistance {corner n p level} {
        return [expr {$level > 1.5 ? 800.0 : 300.0}]
    } {
        set result [::pausize::size::worst_tau {tt} 1 1 {0.3 3.0} 1e-12]
    }
    expr {[lindex $result 1] == 800.0 && [lindex $result 3] > 1.5}
} -result 1

test size-worst-4 {the capacitance follows the cap setting of each corner} -body {
    with_stub ::pausize::size::gate_resistance {corner n p level} {
        return [dict get {tt 1000.0 ss_cold 950.0 ff_hot 1050.0} $corner]
    } {
        set result [::pausize::size::worst_tau {tt ss_cold ff_hot} 1 1 {1.3 1.3} 1e-12]
    }
    list [lindex $result 2] [format %.4f [expr {1e9 * [lindex $result 0]}]]
} -result {ss_cold 1.0593}

test size-worst-5 {a node's parasitic capacitance adds to the MiM at every corner} -body {
    with_stub ::pausize::size::gate_resistance {corner n p level} {
        return 1000.0
    } {
        set result [::pausize::size::worst_tau {tt ff_hot} 1 1 {1.3 1.3} 1e-12 0.2e-12]
    }
    list [lindex $result 2] [format %.4f [expr {1e9 * [lindex $result 0]}]]
} -result {tt 1.2000}

test size-gate-1 {a gate exactly at the limit is not fast enough} -body {
    with_stub ::pausize::size::gate_resistance {corner n p level} {
        return [expr {2000.0 / $n}]
    } {
        set result [::pausize::size::transmission_gate {tt} {1.3 1.3} 1e-12 1e-9]
    }
    lrange $result 0 1
} -result {3 3}

test size-gate-2 {a gate just under the limit is taken} -body {
    with_stub ::pausize::size::gate_resistance {corner n p level} {
        return [expr {2000.0 / $n}]
    } {
        set result [::pausize::size::transmission_gate {tt} {1.3 1.3} 1e-12 1.0001e-9]
    }
    lrange $result 0 1
} -result {2 2}

test size-gate-3 {a limit no gate meets fails} -body {
    with_stub ::pausize::size::gate_resistance {corner n p level} {
        return 5000.0
    } {
        ::pausize::size::transmission_gate {tt} {0.3 3.0} 1e-12 1e-9
    }
} -returnCodes error -match glob -result {no transmission gate*}

test size-gate-4 {a corner with an unknown cap setting fails} -body {
    ::pausize::corners::load [makeFile {kind = "analog"
[[corner]]
name = "odd"
process = "tt"
vdd = 3.3
temp = 27
cap = "middling"
} odd.toml]
    ::pausize::size::cap_factor odd
} -returnCodes error -result {corner 'odd' has unknown cap setting 'middling'}

test size-logic-1 {a NOR puts its PMOS in series through the inner node} -body {
    set record [dict create devices {}]
    ::pausize::size::logic_gate record norx nor out a b
    lmap name {norx_n1 norx_n2 norx_p1 norx_p2} {
        dict with record devices $name {list $d $g $s}
    }
} -result {{out a vss} {out b vss} {norx_x a vdd} {out b norx_x}}

test size-logic-2 {a NAND puts its NMOS in series through the inner node} -body {
    set record [dict create devices {}]
    ::pausize::size::logic_gate record nandx nand out a b
    lmap name {nandx_n1 nandx_n2 nandx_p1 nandx_p2} {
        dict with record devices $name {list $d $g $s}
    }
} -result {{out a nandx_x} {nandx_x b vss} {out a vdd} {out b vdd}}

test size-logic-3 {an unknown gate kind fails} -body {
    set record [dict create devices {}]
    ::pausize::size::logic_gate record x xor out a b
} -returnCodes error -result {unknown logic gate 'xor' (known: nand, nor)}

test size-fingers-1 {fingers round to the nearest count and never fall to zero} -body {
    with_stub ::pausize::size::density {unit gmid vds vsb} {
        return 4e-6
    } {
        set result [list [::pausize::size::fingers n1 21e-6 15 0.6 0.3] \
            [::pausize::size::fingers n1 1e-6 15 0.6 0.3]]
    }
    set result
} -result {5 1}

# Tests against the built tables
set tables [file join $root build tables]
testConstraint tables [file exists [file join $tables tt n1.tbl]]
if {![testConstraint tables]} {
    puts "size.test: no tables under build/tables; run 'make' first"
    test size-tables-present {the built tables are present} -body {
        file exists [file join $tables tt n1.tbl]
    } -result 1
}
::pausize::corners::load [file join $root signoff integrator.limits.toml]
::pausize::table::dir $tables

test size-diode-1 {a diode carries the current it was solved for} -constraints tables -body {
    set vgs [::pausize::size::diode_vgs tt n2 1 2e-6]
    set point [::pausize::table::at tt n2 $vgs $vgs 0]
    expr {abs([dict get $point id] - 2e-6) / 2e-6 < 1e-3}
} -result 1

test size-record-1 {the sizing predicts every biased device at every corner} -constraints tables -body {
    puts "size.test: sizing the integrator from the tables"
    set record [::pausize::integrator::size]
    set missing {}
    foreach corner [::pausize::corners::names] {
        dict for {name device} [dict get $record devices] {
            set predicted [dict exists $record corners $corner devices $name]
            if {([dict get $device role] eq "bias") != $predicted} {
                lappend missing $corner/$name
            }
        }
    }
    set missing
} -result {}

test size-record-2 {the input pair shares the tail current} -constraints tables -body {
    set devices [dict get $record corners tt devices]
    set sum [expr {[dict get $devices m1 id] + [dict get $devices m2 id]}]
    expr {abs($sum - [dict get $devices mtail id]) / [dict get $devices mtail id] < 0.01}
} -result 1

test size-record-3 {switches and clamps are listed as left out} -constraints tables -body {
    set left [dict get $record left_out]
    list [expr {"s3n" in $left}] [expr {"mclvbn" in $left}] [expr {"m2" in $left}]
} -result {1 1 0}

test size-record-5 {every switch keeps its time constant under 1 ns} -constraints tables -body {
    set slow {}
    dict for {gate data} [dict get $record gates] {
        if {[dict get $data tau] >= 1e-9} {
            lappend slow $gate
        }
    }
    list [dict size [dict get $record gates]] $slow
} -result {8 {}}

test size-record-6 {the halves of Cs are equal and Ci is their sum} -constraints tables -body {
    set caps [dict get $record caps]
    list [dict get $caps csa units] [dict get $caps csb units] [dict get $caps ci units] \
        [dict get $caps csa top] [dict get $caps csb top]
} -result {6 6 12 ct ct}

test size-record-7 {each DAC switch takes its reference only in phase 2} -constraints tables -body {
    set gates {}
    foreach name {s4an s4ap s5an s5ap} {
        lappend gates [dict get $record devices $name g]
    }
    list $gates [dict get $record devices norpa_n1 g] [dict get $record devices nandpa_n1 g]
} -result {{selpa selpa_n selna selna_n} phi2d_n phi2d}

test size-record-4 {the tail current is near the 40 uA target at every corner} -constraints tables -body {
    set off {}
    foreach corner [::pausize::corners::names] {
        set id [dict get $record corners $corner devices mtail id]
        if {abs($id - 40e-6) > 8e-6} {
            lappend off $corner
        }
    }
    set off
} -result {}

# Simulate a transmission gate's on-resistance with ngspice at one level
proc simulated_resistance {corner fingers level} {
    global root
    set data [::pausize::corners::get $corner]
    set folder [file join $root build tests size ron]
    file mkdir $folder
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* transmission gate on-resistance" \
        ".lib $library [dict get $data process]" ".temp [dict get $data temp]" \
        "vdd vdd 0 3.3" "va a 0 $level" "vb b 0 [expr {$level + 1e-3}]"]
    foreach unit {n05 p05} gate {vdd 0} bulk {0 vdd} {
        set geometry [::pausize::devices::geometry $unit]
        lappend lines [format "x$unit a $gate b $bulk %s w=5 l=0.5 m=$fingers ad=%g as=%g pd=%g ps=%g" \
            [::pausize::devices::get $unit model] [dict get $geometry ad] [dict get $geometry as] \
            [dict get $geometry pd] [dict get $geometry ps]]
    }
    lappend lines ".control" "set num_threads=1" "op" "print 1e-3/(-i(vb))" ".endc" ".end"
    set channel [open [file join $folder ron.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec ngspice -b [file join $folder ron.sp] 2>@1]
    file delete -force $folder
    if {![regexp -line {^1e-3/\(-i\(vb\)\) = ([-+0-9.eE]+)$} $output -> resistance]} {
        error "no on-resistance in the ngspice output"
    }
    return $resistance
}

test size-ron-1 {the table's on-resistance of a gate matches ngspice at tt} -constraints tables -body {
    set predicted [::pausize::size::gate_resistance tt 3 3 1.65]
    set simulated [simulated_resistance tt 3 1.65]
    puts [format "size.test: 3-finger gate at 1.65 V, table %.1f Ohm, ngspice %.1f Ohm" $predicted $simulated]
    expr {abs($predicted - $simulated) / $simulated < 0.05}
} -result 1

test size-ron-3 {past 2 V of body bias the table leaves the NMOS out and errs high} -constraints tables -body {
    set predicted [::pausize::size::gate_resistance tt 3 3 2.06]
    set simulated [simulated_resistance tt 3 2.06]
    puts [format "size.test: 3-finger gate at 2.06 V, table %.1f Ohm, ngspice %.1f Ohm" $predicted $simulated]
    expr {$predicted > $simulated && $predicted < 2.0 * $simulated}
} -result 1

test size-ron-2 {the table's on-resistance of a gate matches ngspice at ss_cold} -constraints tables -body {
    set predicted [::pausize::size::gate_resistance ss_cold 1 1 1.3]
    set simulated [simulated_resistance ss_cold 1 1.3]
    puts [format "size.test: 1-finger gate at 1.3 V, table %.1f Ohm, ngspice %.1f Ohm" $predicted $simulated]
    expr {abs($predicted - $simulated) / $simulated < 0.05}
} -result 1

cleanupTests
