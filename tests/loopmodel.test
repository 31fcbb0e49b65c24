# Incremental loop model tests

package require tcltest 2
::tcltest::configure -verbose {start pass error}
::tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. blocks integrator loopmodel.tcl]
namespace eval ::loopmodel::test {
    namespace path ::pausize::loopmodel
    namespace import ::tcltest::test
}

namespace eval ::loopmodel::test {

# Ideal loop
test loopmodel-1.1 {ideal CIFF loop resolves a DC input within one 14-bit LSB} -body {
    set params [configure]
    set result [convert $params 0.4321]
    set lsb [expr {[dict get $params span] / 16384.0}]
    expr {abs([dict get $result error]) < $lsb && abs([dict get $result estimate] - 0.4321) < $lsb}
} -result 1

test loopmodel-1.2 {ideal CIFB loop resolves a DC input within one 14-bit LSB} -body {
    set params [configure -topology cifb]
    set result [convert $params 0.618]
    expr {abs([dict get $result error]) < [dict get $params span] / 16384.0}
} -result 1

test loopmodel-1.3 {conversion error equals the second integrator residue} -body {
    set mismatches {}
    foreach setting {
        {-topology ciff -a1 0.5 -a2 0.25 -center 1.75}
        {-topology cifb -a1 0.7 -a2 0.5}
        {-topology ciff -quantizer 3 -vref 0.85 -span 0.68}
    } {
        set params [configure {*}$setting]
        set total [expr {[dict get $params M] * ([dict get $params M] + 1) / 2.0}]
        set scale [expr {[dict get $params a1] * [dict get $params a2] * $total}]
        foreach input {0.15 0.41 0.5 0.77} {
            set result [convert $params $input]
            set expected [expr {-[dict get $result residue] / $scale}]
            if {abs([dict get $result error] - $expected) > 1e-12} {
                lappend mismatches $setting $input
            }
        }
    }
    set mismatches
} -result {}

test loopmodel-1.4 {first integrator gain scales the swing and leaves the result alone} -body {
    set full [convert [configure -a1 1.0] 0.37]
    set half [convert [configure -a1 0.5] 0.37]
    lassign [dict get $full range1] full_low full_high
    lassign [dict get $half range1] half_low half_high
    list [expr {[dict get $full estimate] == [dict get $half estimate]}] \
        [expr {abs(($full_high - 1.3) - 2.0 * ($half_high - 1.3)) < 1e-9}] \
        [expr {abs(($full_low - 1.3) - 2.0 * ($half_low - 1.3)) < 1e-9}]
} -result {1 1 1}

test loopmodel-1.5 {window-forced first-order loop stays within one step of its centre} -body {
    set params [configure -topology first -c0 1.0 -center 1.8]
    set outside {}
    foreach input {0.1 0.3 0.5 0.5001 0.9} {
        set result [convert $params $input]
        lassign [dict get $result range1] least greatest
        if {$least < 1.3 - 1e-9 || $greatest > 2.3 + 1e-9} {
            lappend outside $input
        }
        if {abs([dict get $result error]) > 1.0 / 199} {
            lappend outside $input
        }
    }
    set outside
} -result {}

test loopmodel-1.6 {first cycle after reset selects vrefn} -body {
    set params [configure -vref 2.0 -span 1.6]
    set first [lindex [dict get [convert $params 1.1] outputs] 0]
    expr {abs($first - 2.4) < 1e-9}
} -result 1

test loopmodel-1.7 {code counts and decimator noise gain} -body {
    list [codes [configure]] [codes [configure -quantizer 3]] \
        [codes [configure -topology first -c0 1.0]] \
        [format %.4f [noise_gain [configure]]]
} -result {20100 40200 200.0 0.0815}

# Range tracking
test loopmodel-2.1 {range grows from empty} -body {
    extend {} 1.7
} -result {1.7 1.7}

test loopmodel-2.2 {range of a rising pair} -body {
    extend [extend {} 1.3] 2.2
} -result {1.3 2.2}

test loopmodel-2.3 {range of a falling pair} -body {
    extend [extend {} 2.2] 1.3
} -result {1.3 2.2}

test loopmodel-2.4 {range keeps its ends for a value inside} -body {
    extend [extend [extend {} -0.4] 0.9] 0.1
} -result {-0.4 0.9}

test loopmodel-2.5 {larger magnitude with the negative end larger} -body {
    worst {-3.0 1.0}
} -result 3.0

test loopmodel-2.6 {larger magnitude with the positive end larger} -body {
    worst {-1.0 3.0}
} -result 3.0

test loopmodel-2.7 {sweep finds the same extremes in both input orders} -body {
    set params [configure]
    set forward [sweep $params {0.12 0.5 0.88}]
    set backward [sweep $params {0.88 0.5 0.12}]
    list [expr {[dict get $forward range1] eq [dict get $backward range1]}] \
        [expr {[dict get $forward lowest_input] == [dict get $backward lowest_input]}] \
        [expr {[dict get $forward highest_input] == [dict get $backward highest_input]}] \
        [expr {[dict get $forward worst_lsb_raw] == [dict get $backward worst_lsb_raw]}]
} -result {1 1 1 1}

# Window flag
test loopmodel-3.1 {loop that touches both edges is inside} -body {
    set params [configure -topology first -c0 1.0 -center 1.8]
    set summary [sweep $params [inputs $params 41 0 1]]
    overshoot $summary [expr {1.3 - 1e-9}] [expr {2.3 + 1e-9}]
} -result 0.0

test loopmodel-3.2 {loop 1 mV over the high edge is flagged} -body {
    set params [configure -topology first -c0 1.0 -center 1.8]
    set summary [sweep $params [inputs $params 41 0 1]]
    set over [overshoot $summary 1.29 2.299]
    expr {$over > 0.0009 && $over < 0.0011}
} -result 1

test loopmodel-3.3 {loop 1 mV under the low edge is flagged} -body {
    set params [configure -topology first -c0 1.0 -center 1.8]
    set summary [sweep $params [inputs $params 41 0 1]]
    set over [overshoot $summary 1.301 2.31]
    expr {$over > 0.0009 && $over < 0.0011}
} -result 1

test loopmodel-3.4 {second-order loop flagged just past its own extremes} -body {
    set params [configure -a1 0.5 -vref 0.9 -span 0.72 -center 1.75]
    set summary [sweep $params [inputs $params 21 5 3]]
    lassign [dict get $summary range1] least greatest
    list [overshoot $summary $least $greatest] \
        [expr {[overshoot $summary $least [expr {$greatest - 1e-6}]] > 0}] \
        [expr {[overshoot $summary [expr {$least + 1e-6}] $greatest] > 0}]
} -result {0.0 1 1}

# Garbled parameters
test loopmodel-4.1 {non-numeric gain fails} -body {
    configure -a1 abc
} -returnCodes error -result {loopmodel: parameter -a1 must be a number, got 'abc'}

test loopmodel-4.2 {zero cycles fail} -body {
    configure -M 0
} -returnCodes error -result {loopmodel: M must be a whole number of cycles of at least 2, got '0'}

test loopmodel-4.3 {fractional cycle count fails} -body {
    configure -M 2.5
} -returnCodes error -result {loopmodel: M must be a whole number of cycles of at least 2, got '2.5'}

test loopmodel-4.4 {unknown topology fails} -body {
    configure -topology cifx
} -returnCodes error -result {loopmodel: topology must be one of cifb, ciff, first, got 'cifx'}

test loopmodel-4.5 {not-a-number reference span fails} -body {
    configure -vref NaN
} -returnCodes error -result {loopmodel: parameter -vref must be a finite number, got 'NaN'}

test loopmodel-4.6 {zero reference span fails} -body {
    configure -vref 0
} -returnCodes error -result {loopmodel: parameter -vref must be above zero, got '0.0'}

test loopmodel-4.7 {input span wider than the references fails} -body {
    configure -vref 0.45 -span 0.5
} -returnCodes error -result {loopmodel: input span 0.5 V is wider than the reference span 0.45 V}

test loopmodel-4.8 {unknown parameter fails} -body {
    configure -a3 1
} -returnCodes error -result {loopmodel: unknown parameter '-a3'}

test loopmodel-4.9 {missing value fails} -body {
    configure -a1
} -returnCodes error -result {loopmodel: parameters come in name and value pairs, got '-a1'}

test loopmodel-4.10 {three-level first-order loop fails} -body {
    configure -topology first -quantizer 3
} -returnCodes error -result {loopmodel: the first-order loop takes a 2-level quantizer only}

test loopmodel-4.11 {inverted window fails} -body {
    set params [configure]
    overshoot [sweep $params {0.3 0.7}] 2.3 1.3
} -returnCodes error -result {loopmodel: window low 2.3 V is not below high 1.3 V}

test loopmodel-4.12 {sweep of one even point fails} -body {
    inputs [configure] 1 0 1
} -returnCodes error -result {loopmodel: a sweep needs at least 2 even points, got 1}

test loopmodel-4.13 {garbled seed fails} -body {
    inputs [configure] 11 3 x
} -returnCodes error -result {loopmodel: seed must be a whole number, got 'x'}

test loopmodel-4.14 {sweep of a single input fails} -body {
    sweep [configure] {0.5}
} -returnCodes error -result {loopmodel: a sweep needs at least two inputs}

test loopmodel-4.15 {garbled window edge fails} -body {
    set params [configure]
    overshoot [sweep $params {0.3 0.7}] low 2.3
} -returnCodes error -result {loopmodel: window edge must be a number, got 'low'}

test loopmodel-4.16 {half of Cs at zero fails} -body {
    configure -a1a 0
} -returnCodes error -result {loopmodel: parameter -a1a must be above zero, got '0.0'}

test loopmodel-4.17 {garbled half of Cs fails} -body {
    configure -a1b half
} -returnCodes error -result {loopmodel: parameter -a1b must be a number, got 'half'}

test loopmodel-4.18 {negative lower dead band fails} -body {
    configure -quantizer 3 -deadband_lower -0.1
} -returnCodes error -result {loopmodel: parameter -deadband_lower must not be negative, got '-0.1'}

test loopmodel-4.19 {garbled swap fails} -body {
    configure -quantizer 3 -swap maybe
} -returnCodes error -result {loopmodel: parameter -swap must be 0 or 1, got 'maybe'}


# Split sampling capacitor
test loopmodel-5.1 {halves default to a1/2 each and both dead bands to -deadband} -body {
    set params [configure -a1 0.8 -quantizer 3 -deadband 0.7]
    lmap key {a1a a1b deadband_upper deadband_lower swap} {dict get $params $key}
} -result {0.4 0.4 0.7 0.7 1}

test loopmodel-5.2 {one dead band can be set apart from -deadband} -body {
    set params [configure -quantizer 3 -deadband 0.7 -deadband_lower 0.85]
    lmap key {deadband_upper deadband_lower} {dict get $params $key}
} -result {0.7 0.85}

test loopmodel-5.3 {swap is off by default for the 2-level loop} -body {
    dict get [configure] swap
} -result 0

test loopmodel-5.4 {equal halves give the same conversion with and without the swap} -body {
    set loop {-quantizer 3 -M 350 -vref 0.85 -span 0.68 -a2 0.25 -center 1.8 -deadband 0.7}
    set differ {}
    foreach input {0.09 0.2345 0.425 0.61 0.76} {
        set on [convert [configure {*}$loop -swap 1] $input]
        set off [convert [configure {*}$loop -swap 0] $input]
        if {[dict get $on outputs] ne [dict get $off outputs] || [dict get $on estimate] != [dict get $off estimate]} {
            lappend differ $input
        }
    }
    set differ
} -result {}

test loopmodel-5.5 {middle level sums both halves and the swap alternates them} -body {
    set loop {-quantizer 3 -vref 1.0 -a1a 0.6 -a1b 0.4 -center 1.3}
    set result {}
    foreach swap {1 0} {
        set outputs [dict get [convert [configure {*}$loop -swap $swap] 0.5] outputs]
        lappend result {*}[lmap value [lrange $outputs 0 1] {format %.6f $value}]
    }
    set result
} -result {1.200000 1.300000 1.200000 1.100000}

test loopmodel-5.6 {lopsided thresholds mirror when the input and the dead bands trade sides} -body {
    set loop {-quantizer 3 -M 350 -vref 0.85 -span 0.68 -a2 0.25 -center 1.3}
    set upper [configure {*}$loop -deadband_upper 0.55 -deadband_lower 0.85]
    set lower [configure {*}$loop -deadband_upper 0.85 -deadband_lower 0.55]
    set broken {}
    foreach input {0.13 0.3 0.47 0.71} {
        set one [convert $upper $input]
        set other [convert $lower [expr {0.85 - $input}]]
        set mirrored [lmap value [dict get $other outputs] {expr {2.6 - $value}}]
        foreach a [dict get $one outputs] b $mirrored {
            if {abs($a - $b) > 1e-12} {
                lappend broken $input
                break
            }
        }
        if {abs([dict get $one error] + [dict get $other error]) > 1e-12} {
            lappend broken $input
        }
    }
    list $broken [expr {[dict get [convert $upper 0.3] outputs] ne [dict get [convert $lower 0.3] outputs]}]
} -result {{} 1}

test loopmodel-5.7 {swapping halves 0.5 % apart removes the middle-level bend} -body {
    set loop {-quantizer 3 -M 350 -vref 0.85 -span 0.68 -a2 0.25 -center 1.8 -deadband 0.7 -a1a 0.50125 -a1b 0.49875}
    set inputs [inputs [configure {*}$loop] 2001 500 1]
    set on [dict get [sweep [configure {*}$loop -swap 1] $inputs] worst_lsb_fit]
    set off [dict get [sweep [configure {*}$loop -swap 0] $inputs] worst_lsb_fit]
    puts [format "loopmodel.test: halves 0.5 %% apart, worst error after fit %.3f LSB with the swap, %.3f LSB without" $on $off]
    list [expr {$on < 0.5}] [expr {$off > 10.0 * $on}]
} -result {1 1}

test loopmodel-5.8 {three-level loop counts its middle decisions} -body {
    set params [configure -quantizer 3 -M 350 -vref 0.85 -span 0.68 -a2 0.25 -center 1.8 -deadband 0.7]
    set middles [dict get [convert $params 0.425] middles]
    list [expr {$middles > 0 && $middles < 350}] [dict get [convert [configure] 0.425] middles]
} -result {1 0}

test loopmodel-5.9 {the lower dead band sets the vrefn decision} -body {
    set loop {-quantizer 3 -M 350 -vref 0.85 -span 0.68 -a2 0.25 -center 1.8}
    set result {}
    foreach {upper lower} {0.1 1.2 1.2 0.1} {
        set params [configure {*}$loop -deadband_upper $upper -deadband_lower $lower]
        lappend result [format %.4f [lindex [dict get [convert $params 0.425] outputs] 0]]
    }
    set result
} -result {1.3000 1.7250}
}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
