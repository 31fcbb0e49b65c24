# Tests of the integrator sizing

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {devices corners table size mim} {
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
    foreach corner [::pausize::corners::all] {
        set hold [dict get $record corners $corner devices mtail id]
        set phase2 [dict get $record corners $corner figures itail_phase2_ua]
        if {abs($hold - 8e-6) > 1.6e-6 || $phase2 < 60 || $phase2 > 100} {
            lappend off $corner
        }
    }
    set off
} -result {}

test size-solve-1 {an OTA solution that does not settle fails} -constraints tables -body {
    set ::calls 0
    with_stub ::pausize::size::vgs {corner unit fingers id vds vsb} {
        incr ::calls
        return [expr {0.3 + 0.1 * sin($::calls)}]
    } {
        ::pausize::integrator::solve_ota_once $record tt [dict get $record corners tt nodes] 1.8 1 0
    }
} -returnCodes error -result {the OTA's operating point did not settle in 60 steps at tt}

# Phase 2 predictions with the bank on
test size-phase2-1 {phase 2 predicts every biased device and the bank at every corner} -constraints tables -body {
    set missing {}
    foreach corner [::pausize::corners::all] {
        dict for {name device} [dict get $record devices] {
            set predicted [dict exists $record corners $corner phase2 devices $name]
            if {([dict get $device role] in {bias bank}) != $predicted} {
                lappend missing $corner/$name
            }
        }
    }
    set missing
} -result {}

test size-phase2-2 {in phase 2 the tail and the bank carry the pair, the bank at its mirror ratio} -constraints tables -body {
    set devices [dict get $record corners tt phase2 devices]
    set pair [expr {[dict get $devices m1 id] + [dict get $devices m2 id]}]
    set tail [expr {[dict get $devices mtail id] + [dict get $devices mbank id]}]
    set ratio [expr {[dict get $devices mbank id] / [dict get $devices mtail id] \
        * [dict get $record devices mtail fingers] / [dict get $record devices mbank fingers]}]
    list [expr {abs($pair - $tail) / $tail < 0.01}] [expr {abs($ratio - 1.0) < 0.03}]
} -result {1 1}

test size-phase2-3 {the bank node sits below the tail by the switch's drop, against a hand I R} -constraints tables -body {
    set nodes [dict get $record corners tt phase2 nodes]
    set drop [expr {[dict get $nodes tail] - [dict get $nodes bank]}]
    set resistance [::pausize::size::gate_resistance tt [dict get $record devices mbanksw fingers] 0 \
        [dict get $nodes bank]]
    set hand [expr {[dict get $record corners tt phase2 devices mbank id] * $resistance}]
    puts [format "size.test: bank switch drop at tt %.2f mV, hand I R %.2f mV" [expr {1e3 * $drop}] \
        [expr {1e3 * $hand}]]
    expr {$drop > 0 && abs($drop - $hand) / $hand < 0.1}
} -result 1

# Wiring read back from a layout
test size-wiring-1 {vout, the summing node with ct, and the wiring across Ci from vout to both are read apart} -body {
    set wiring [::pausize::integrator::wiring [file join $root tests cases size_wiring.spice]]
    lmap key {vout vsum ci} {format %.3f [dict get $wiring $key]}
} -result {0.100 0.050 0.058}

test size-wiring-2 {a netlist without wiring on ct fails} -body {
    set path [file join [::tcltest::temporaryDirectory] no_ct.spice]
    set channel [open $path w]
    puts $channel "* no ct\n.subckt integrator vout\nCw0 vout vss 100f\nCw1 vsum vss 20f\n.ends"
    close $channel
    ::pausize::integrator::wiring $path
} -returnCodes error -result {the netlist has no wiring on ct}

test size-wiring-3 {the GBW with the wiring read back is gm1/(2 pi CL) by hand, below the pre-layout one} -constraints tables -body {
    set wired [::pausize::integrator::wire $record {vout 0.15 vsum 0.26 ci 0.06}]
    set device [dict get $wired corners tt phase2 devices m2]
    set ci [expr {12e-15 * [dict get $record cap_unit fF] + 0.06e-12}]
    set summing [expr {12e-15 * [dict get $record cap_unit fF] + [dict get $device cgg] + 0.26e-12}]
    set load [expr {0.25e-12 + 0.15e-12 + $ci * $summing / ($ci + $summing)}]
    set hand [expr {[dict get $device gm] / (2 * acos(-1) * $load)}]
    set gbw [dict get $wired corners tt gbw]
    puts [format "size.test: GBW at tt with wiring %.2f MHz, hand %.2f MHz, with the allowances %.2f MHz" \
        [expr {1e-6 * [dict get $gbw wired_hz]}] [expr {1e-6 * $hand}] [expr {1e-6 * [dict get $gbw prelayout_hz]}]]
    list [expr {abs([dict get $gbw wired_hz] / $hand - 1.0) < 1e-6}] \
        [expr {[dict get $gbw wired_hz] < [dict get $gbw prelayout_hz]}] [dict get $wired wiring] \
        [expr {[dict get $wired devices] eq [dict get $record devices]}]
} -result {1 1 {vout 0.15 vsum 0.26 ci 0.06} 1}

test size-wiring-4 {the pre-layout GBW is gm1/(2 pi CL) by hand with the wiring allowances} -constraints tables -body {
    set device [dict get $record corners ff_hot phase2 devices m2]
    set unit [expr {1e-15 * [dict get $record cap_unit fF] * 0.89}]
    set summing [expr {12 * $unit + [dict get $device cgg] + 0.15e-12}]
    set load [expr {0.25e-12 + 0.1e-12 + 12 * $unit * $summing / (12 * $unit + $summing)}]
    set hand [expr {[dict get $device gm] / (2 * acos(-1) * $load)}]
    expr {abs([dict get $record corners ff_hot gbw prelayout_hz] / $hand - 1.0) < 1e-6}
} -result 1

test size-wiring-5 {a record without phase 2 predictions fails} -constraints tables -body {
    set old $record
    dict unset old corners tt phase2
    ::pausize::integrator::wire $old {vout 0.15 vsum 0.26 ci 0.06}
} -returnCodes error -result {the design record has no phase 2 prediction of m2 at tt; size it again}

# Start-up branches and their latch
test size-startup-1 {each start-up source and diode has eight times the fingers of its reference device} -constraints tables -body {
    set devices [dict get $record devices]
    lmap {copy reference} {msun mpb msund mref msupc mnb msupcd mpb msunc mpc msunc1 mnc1 msunc2 mnc2} {
        expr {[dict get $devices $copy fingers] / double([dict get $devices $reference fingers])}
    }
} -result {8.0 8.0 8.0 8.0 8.0 8.0 8.0}

test size-startup-2 {the sources of vbn and vbnc mirror the diode node of vbpc, which mirrors vbr} -constraints tables -body {
    lmap name {msun msunc msupc msund msupcd msunc1 msunc2} {
        dict get $record devices $name g
    }
} -result {supcd supcd vbr sund supcd suncd suncm}

test size-startup-3 {no start-up node shares a channel with a reference node} -constraints tables -body {
    set private {sun sund supc supcd sunc suncd suncm}
    set shared {}
    dict for {name device} [dict get $record devices] {
        set ends [list [dict get $device d] [dict get $device s]]
        foreach node $private {
            if {$node in $ends && ([lsearch -inline -all $ends vb*r] ne "")} {
                lappend shared $name
            }
        }
    }
    set shared
} -result {}

test size-startup-4 {each line reaches its start-up node through a gate closed only while wake is high} -constraints tables -body {
    lmap name {msunln msunlp msupcln msupclp msunclp msuncln mholdns mholdncs mholdpcs} {
        list [dict get $record devices $name d] [dict get $record devices $name g]
    }
} -result {{vbn wake} {vbn wake_n} {vbpc wake} {vbpc wake_n} {vbnc wake_n} {vbnc wake} {holdn wake_n} {holdnc wake} {holdpc wake}}

# Evaluate the start-up latch from its NOR gates in the record
#
# Each gate's output is the drain of its n2 device and its inputs are the
# gates of its two NMOS devices. The loop settles the latch from its last
# state after each change of the inputs.
proc latch_sequence {record steps} {
    set gates {}
    foreach name {nclear nwake nwaken} {
        lappend gates [dict get $record devices ${name}_n2 d] \
            [list [dict get $record devices ${name}_n1 g] [dict get $record devices ${name}_n2 g]]
    }
    set state [dict create wake 0 wake_n 1 wake_clear 1]
    set result {}
    foreach {pd rst} $steps {
        dict set state pd $pd
        dict set state rst $rst
        for {set pass 0} {$pass < 6} {incr pass} {
            foreach {output inputs} $gates {
                lassign $inputs a b
                dict set state $output [expr {!([dict get $state $a] || [dict get $state $b])}]
            }
        }
        lappend result [dict get $state wake][dict get $state wake_n]
    }
    return $result
}

test size-startup-5 {wake is set by pd, held through the reset after it and cleared when rst falls} -constraints tables -body {
    # pd high, then low with rst high, rst low, a conversion's reset, and
    # pd high again with rst high and low.
    latch_sequence $record {0 0  1 0  1 1  0 1  0 0  0 1  0 0  1 1  1 0}
} -result {01 10 10 10 01 01 01 10 10}

test size-startup-6 {the start-up levels lie within 5 mV of the references at every corner} -constraints tables -body {
    set off {}
    foreach corner [::pausize::corners::names] {
        foreach line {vbn vbnc vbpc} {
            set error [dict get $record corners $corner startup $line error_mv]
            if {abs($error) > 5.0} {
                lappend off $corner/$line
            }
        }
    }
    set off
} -result {}

test size-startup-7 {start-up devices carry no bias current in operation and are left out} -constraints tables -body {
    set left [dict get $record left_out]
    lmap name {msun msund msupc msupcd msunc msunc1 msunc2 msunln} {expr {$name in $left}}
} -result {1 1 1 1 1 1 1 1}

test size-startup-8 {a line's charging estimate adds the slew and the approach to its lead} -constraints tables -body {
    # The estimate of vbpc is vbr's charging, then C dV / I, then tau ln(I / gm / 1 mV).
    set startup [dict get $record corners tt startup]
    set entry [dict get $startup vbpc]
    set level [dict get $entry level]
    set current [expr {1e-6 * [dict get $entry i_ua]}]
    set capacitance [expr {1e-12 * [dict get $entry c_pf]}]
    set tau [expr {1e-9 * [dict get $entry tau_ns]}]
    set gm [expr {$capacitance / $tau}]
    set hand [expr {[dict get $startup t_vbr_us] + 1e6 * ($capacitance * (3.3 - $level) / $current \
        + $tau * log($current / $gm / 1e-3))}]
    expr {abs($hand - [dict get $entry t_us]) < 1e-9}
} -result 1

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

test size-settle-3 {the sizing keeps 10 % margin on settling at its worst corner, ss and 85 C} -constraints tables -body {
    set margin [dict get $record margin settle]
    list [dict get $margin kept] [dict get $margin limit] [dict get $margin corner]
} -result {1 40.5 ss_cold_t85}

test size-settle-4 {the sizing predicts ss_cold at 85 C beside the signed-off corners} -constraints tables -body {
    list [dict keys [dict get $record corners]] \
        [expr {[dict get $record corners ss_cold_t85 figures t_settle_ns] \
            > [dict get $record corners ss_cold figures t_settle_ns]}]
} -result {{tt ss_cold ff_hot ss_cold_t85} 1}

# Noise estimate
#
# The pair and the mirror give 2 gamma kT (1 + gm7/gm1) (1 - beta)^2 / (beta
# CL) across Ci, and kT/Cs is added at the input. At tt, T is 300.15 K and Cs
# is the twelve MiM units of the record.
test size-noise-1 {the noise estimate at tt is the hand formula of its own figures} -constraints tables -body {
    set figures [dict get $record corners tt figures]
    set noise [dict get $figures noise]
    set kt [expr {1.380649e-23 * 300.15}]
    set cs [expr {12e-15 * [dict get $record cap_unit fF]}]
    set beta [dict get $figures beta]
    set across [expr {2 * $kt * (1 + [dict get $noise mirror_ratio]) * (1 - $beta) ** 2 \
        / ($beta * 1e-12 * [dict get $figures cload_phase2_pf])}]
    set hand [expr {1e6 * sqrt($across + $kt / $cs)}]
    puts [format "size.test: noise at tt, estimate %.2f uV, hand %.2f uV, kT/Cs %.2f uV" \
        [dict get $noise vn_in_uv] $hand [expr {1e6 * sqrt($kt / $cs)}]]
    list [expr {abs([dict get $noise vn_in_uv] - $hand) < 0.01}] \
        [expr {abs([dict get $noise vn_ktc_uv] - 1e6 * sqrt($kt / $cs)) < 0.01}]
} -result {1 1}

# Figures of the noise bench at tt, for the comparison below
set noise_tt [dict create]
set channel [open [file join $root tests cases noise bench_tt.txt]]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
        dict set noise_tt $name $value
    }
}
close $channel

test size-noise-2 {the noise estimate at tt errs low against the bench, by under 15 %} -constraints tables -body {
    set estimate [dict get $record corners tt figures noise vn_in_uv]
    set measured [dict get $noise_tt vn_in_uv]
    puts [format "size.test: noise at tt, estimate %.1f uV, bench %.1f uV" $estimate $measured]
    expr {$estimate <= $measured && $estimate > 0.85 * $measured}
} -result 1

# Margin of a record with given settling times and noise
proc margin_record {times {noise {}}} {
    set record [dict create]
    dict for {corner time} $times {
        dict set record corners $corner figures t_settle_ns $time
        dict set record corners $corner figures noise vn_in_uv \
            [expr {[dict exists $noise $corner] ? [dict get $noise $corner] : 100.0}]
    }
    return $record
}

test size-margin-1 {the margin is judged at the slower corner, listed first} -body {
    set margin [dict get [::pausize::integrator::margin [margin_record {ss_cold 40.6 ff_hot 30.0}]] settle]
    list [dict get $margin corner] [dict get $margin kept]
} -result {ss_cold 0}

test size-margin-2 {the margin is judged at the slower corner, listed last} -body {
    set margin [dict get [::pausize::integrator::margin [margin_record {ff_hot 30.0 ss_cold 40.6}]] settle]
    list [dict get $margin corner] [dict get $margin kept]
} -result {ss_cold 0}

test size-margin-3 {a time just inside 40.5 ns keeps the margin} -body {
    dict get [::pausize::integrator::margin [margin_record {tt 40.4 ff_hot 12.0}]] settle kept
} -result 1

test size-margin-4 {a record without settling figures fails} -body {
    ::pausize::integrator::margin [dict create corners {tt {figures {noise {vn_in_uv 100}}}}]
} -returnCodes error -match glob -result {*t_settle_ns*}

test size-margin-5 {the noise margin is judged at the noisier corner in either order} -body {
    set first [dict get [::pausize::integrator::margin \
        [margin_record {ff_hot 30.0 tt 30.0} {ff_hot 135.1 tt 120.0}]] noise]
    set last [dict get [::pausize::integrator::margin \
        [margin_record {tt 30.0 ff_hot 30.0} {tt 120.0 ff_hot 135.1}]] noise]
    list [dict get $first corner] [dict get $first kept] [dict get $last corner] [dict get $last kept]
} -result {ff_hot 0 ff_hot 0}

test size-margin-6 {noise just inside 135 uV keeps the margin} -body {
    dict get [::pausize::integrator::margin [margin_record {tt 30.0} {tt 134.9}]] noise kept
} -result 1

test size-margin-7 {a record without a noise estimate fails} -body {
    ::pausize::integrator::margin [dict create corners {tt {figures {t_settle_ns 30}}}]
} -returnCodes error -match glob -result {*noise*}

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
