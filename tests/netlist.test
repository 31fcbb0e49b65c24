# Tests of the schematic netlist and the design record files

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {devices netlist record} {
    source [file join $root lib $name.tcl]
}
puts "netlist.test: netlist lines and record files"

set record [dict create \
    devices [dict create \
        m1 {unit n1 fingers 7 d n1 g vcm s tail b vss role bias} \
        mp {unit p8 fingers 1 d vbpc g vbpc s vdd b vdd role bias}] \
    caps [dict create csa {top ct bottom cba units 6}] \
    cap_unit {side 6.45 fF 83.2} \
    ports {vdd vss vcm} \
    corners {}]

test netlist-1 {a device is one unit finger times its fingers} -body {
    ::pausize::netlist::transistor m1 [dict get $record devices m1]
} -result {Xm1 n1 vcm tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 m=7 ad=3.05 as=3.05 pd=11.22 ps=11.22}

test netlist-2 {the narrow bias finger keeps its own width} -body {
    ::pausize::netlist::transistor mp [dict get $record devices mp]
} -match glob -result {Xmp vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=1 *}

test netlist-3 {a capacitor names its top plate first} -body {
    set text [::pausize::netlist::subcircuit integrator $record]
    regexp -line {^Xcsa ct cba sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45 m=6$} $text
} -result 1

test netlist-4 {the subcircuit carries the ports in order} -body {
    set text [::pausize::netlist::subcircuit integrator $record]
    regexp -line {^\.subckt integrator vdd vss vcm$} $text
} -result 1

test netlist-5 {an unknown unit finger fails} -body {
    ::pausize::netlist::transistor mx {unit n9 fingers 1 d a g b s c b vss role bias}
} -returnCodes error -result {unknown unit finger 'n9'}

set folder [makeDirectory netlist_cases]

test record-1 {a record reads back as written} -body {
    set path [file join $folder good.dict]
    ::pausize::record::write $path $record
    expr {[::pausize::record::read $path] eq $record}
} -result 1

test record-2 {a missing record fails} -body {
    ::pausize::record::read [file join $folder none.dict]
} -returnCodes error -match glob -result {no design record*}

test record-3 {a record that is not a dictionary fails} -body {
    set path [makeFile "devices \{ m1" garbled.dict $folder]
    ::pausize::record::read $path
} -returnCodes error -match glob -result {*garbled: not a dictionary}

test record-4 {a record without ports fails} -body {
    set path [file join $folder noports.dict]
    ::pausize::record::write $path [dict remove $record ports]
    ::pausize::record::read $path
} -returnCodes error -match glob -result {*no 'ports' section}

test record-5 {a device with zero fingers fails} -body {
    set path [file join $folder zero.dict]
    ::pausize::record::write $path [dict set record devices m1 fingers 0]
    ::pausize::record::read $path
} -returnCodes error -match glob -result {*device 'm1' has 0 fingers}

removeDirectory netlist_cases
cleanupTests
