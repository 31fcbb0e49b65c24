# Tests of the MiM capacitor reader

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib mim.tcl]
set cases [file join $root tests cases mim]
puts "mim.test: MiM areas read from netlists"

set halves {csa {ct cba} csb {ct cbb} ci {vsum vout}}

test mim-1 {areas add up over lines and multipliers} -body {
    set areas [::pausize::mim::areas [file join $cases halves.spice] $halves]
    lmap name {csa csb ci} {format %.4f [dict get $areas $name]}
} -result {249.6150 249.6150 499.2300}

test mim-2 {a hand sum of one unit matches the reader} -body {
    set capacitors [::pausize::mim::read [file join $cases halves.spice]]
    expr {abs([::pausize::mim::area $capacitors vss vss] - 6.45 * 6.45) < 1e-9}
} -result 1

test mim-3 {a missing pair of nets fails} -body {
    ::pausize::mim::areas [file join $cases halves.spice] {cs {ct cb}}
} -returnCodes error -result {no MiM capacitor from ct to cb}

test mim-4 {plates are not read the other way round} -body {
    ::pausize::mim::areas [file join $cases halves.spice] {ci {vout vsum}}
} -returnCodes error -result {no MiM capacitor from vout to vsum}

test mim-5 {a garbled size fails} -body {
    ::pausize::mim::read [file join $cases garbled.spice]
} -returnCodes error -match glob -result {unreadable capacitor line: X1 ct cba*}

test mim-6 {a capacitor line with one net fails} -body {
    ::pausize::mim::read [file join $cases one_net.spice]
} -returnCodes error -match glob -result {unreadable capacitor line*}

test mim-7 {a missing netlist fails} -body {
    ::pausize::mim::read [file join $cases none.spice]
} -returnCodes error -match glob -result {no netlist at*}

test mim-8 {the nominal capacitance grows each side by 0.15 um} -body {
    set capacitors [::pausize::mim::read [file join $cases halves.spice]]
    format %.3f [::pausize::mim::area $capacitors ct cba 3]
} -result [format %.3f [expr {6 * 2.0 * 6.6 * 6.6}]]

test mim-9 {wiring capacitance is summed either way round and in every unit} -body {
    set wires [::pausize::mim::wiring [file join $cases wired.spice]]
    list [format %.2f [::pausize::mim::coupling $wires cba ct]] \
        [format %.2f [::pausize::mim::coupling $wires vsum vout]] \
        [format %.2f [::pausize::mim::coupling $wires ct vdd]]
} -result {34.00 64.30 0.00}

test mim-10 {effective capacitances add the wiring in parallel} -body {
    set effective [::pausize::mim::effective [file join $cases wired.spice] {
        csa {{ct cba} {{vsum cba}}}
        csb {{ct cbb} {{vsum cbb}}}
        ci {{vsum vout} {{ct vout}}}
    }]
    set unit [expr {2.0 * 6.45 * 6.45}]
    list [format %.2f [expr {[dict get $effective csa] - 6 * $unit}]] \
        [format %.2f [expr {[dict get $effective csb] - 6 * $unit}]] \
        [format %.2f [expr {[dict get $effective ci] - 12 * $unit}]]
} -result {39.00 44.50 64.30}

test mim-11 {a garbled wiring value fails} -body {
    ::pausize::mim::wiring [file join $cases bad_wire.spice]
} -returnCodes error -result {unreadable capacitor line: C0 ct cba 3.4x}

cleanupTests
