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
    set passes {}
    foreach name {selpa_tn selpa_tp selpa_n_tn selpa_n_tp selpa_off selpa_n_off} {
        lappend passes [dict get $record devices $name s]
    }
    list $gates $passes
} -result {{selpa selpa_n selna selna_n} {phi2d phi2d phi2d_n phi2d_n vss vdd}}

test size-record-8 {a select is passed only while its code is chosen} -constraints tables -body {
    lmap name {selpa_tn selpa_tp selpa_off selna_tn selna_tp selna_off} {
        dict get $record devices $name g
    }
} -result {daca daca_n daca_n daca_n daca daca}

test size-record-4 {the tail carries about 8 uA in phase 1 and about 80 uA in phase 2} -constraints tables -body {
    set off {}
    foreach corner [::pausize::corners::names] {
        set hold [dict get $record corners $corner devices mtail id]
        set phase2 [dict get $record corners $corner figures itail_phase2_ua]
        if {abs($hold - 8e-6) > 1.6e-6 || $phase2 < 60 || $phase2 > 100} {
            lappend off $corner
        }
    }
    set off
} -result {}

# Figures of the settle bench at tt, for the comparisons below
set bench_tt [dict create]
set channel [open [file join $root tests cases settle bench_tt.txt]]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
        dict set bench_tt $name $value
    }
}
close $channel

test size-settle-1 {the settling estimate at tt is within a factor of 1.5 of the bench} -constraints tables -body {
    set estimate [dict get $record corners tt figures t_settle_ns]
    set measured [dict get $bench_tt t_settle_ns]
    puts [format "size.test: settling at tt, estimate %.1f ns, bench %.1f ns" $estimate $measured]
    expr {$estimate > $measured / 1.5 && $estimate < $measured * 1.5}
} -result 1

test size-settle-2 {the phase-weighted mean current at tt is within 20 % of the bench} -constraints tables -body {
    set estimate [dict get $record corners tt figures i_mean_ua]
    set measured [dict get $bench_tt i_active_ua]
    puts [format "size.test: mean current at tt, estimate %.1f uA, bench %.1f uA" $estimate $measured]
    expr {abs($estimate - $measured) / $measured < 0.2}
} -result 1

test size-settle-3 {the sizing keeps 10 % margin on settling at its worst corner} -constraints tables -body {
    set margin [dict get $record margin]
    list [dict get $margin kept] [dict get $margin limit_ns]
} -result {1 40.5}

# Margin of a record with given settling times
proc settling_record {times} {
    set record [dict create]
    dict for {corner time} $times {
        dict set record corners $corner figures t_settle_ns $time
    }
    return $record
}

test size-margin-1 {the margin is judged at the slower corner, listed first} -body {
    set margin [::pausize::integrator::margin [settling_record {ss_cold 40.6 ff_hot 30.0}]]
    list [dict get $margin corner] [dict get $margin kept]
} -result {ss_cold 0}

test size-margin-2 {the margin is judged at the slower corner, listed last} -body {
    set margin [::pausize::integrator::margin [settling_record {ff_hot 30.0 ss_cold 40.6}]]
    list [dict get $margin corner] [dict get $margin kept]
} -result {ss_cold 0}

test size-margin-3 {a time just inside 40.5 ns keeps the margin} -body {
    dict get [::pausize::integrator::margin [settling_record {tt 40.4 ff_hot 12.0}]] kept
} -result 1

test size-margin-4 {a record without settling figures fails} -body {
    ::pausize::integrator::margin [dict create corners {tt {figures {}}}]
} -returnCodes error -match glob -result {*t_settle_ns*}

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
