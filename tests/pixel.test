# Tests of the pixel group's sizing, netlists, layout figures and testbench drive

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {devices corners table size netlist record mim bench} {
    source [file join $root lib $name.tcl]
}
source [file join $root blocks pixel size.tcl]
source [file join $root blocks pixel drive.tcl]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
puts "pixel.test: pixel group sizing, netlists, fill factor and drive"

::pausize::corners::load $::pausize::pixel::limits
::pausize::table::dir [file join $root build tables]
set record [::pausize::pixel::size]
set folder [makeDirectory pixel_cases]

# Run a small deck in ngspice and return its log
proc ngspice_log {folder name text} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    return [exec ngspice -b $deck 2>@1]
}

test pixel-1.1 {the photodiode's capacitance matches an AC run of the kit's diode} -body {
    # Current of an AC volt across the reverse-biased diode at 1 MHz
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set log [ngspice_log $folder diode [join [list "* photodiode capacitance" \
        ".lib $library tt" ".temp 27" "V1 n 0 dc 1.5 ac 1" \
        "X1 0 n sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20" \
        ".control" "set num_threads=1" "ac lin 1 1meg 1meg" \
        "let c = -imag(i(V1))/(2*pi*1e6)" "print c" ".endc" ".end"] \n]]
    regexp -line {^c = (\S+)} $log -> simulated
    set predicted [::pausize::pixel::junction_cap 25 20 1.5]
    puts [format "pixel.test: photodiode %.3f fF predicted, %.3f fF in ngspice" \
        [expr {1e15 * $predicted}] [expr {1e15 * $simulated}]]
    expr {abs($predicted / $simulated - 1.0) < 0.005}
} -result 1

test pixel-1.2 {the junction's capacitance falls with reverse bias} -body {
    expr {[::pausize::pixel::junction_cap 25 20 0.5] > [::pausize::pixel::junction_cap 25 20 1.5]}
} -result 1

test pixel-2.1 {C0 is the MiM density over its grown sides, scaled at cap high} -body {
    list [format %.3f [expr {1e15 * [::pausize::pixel::mim_cap 2.6 2.6 tt]}]] \
        [format %.3f [expr {1e15 * [::pausize::pixel::mim_cap 2.6 2.6 ss_cold]}]]
} -result {15.125 16.864}

test pixel-2.2 {C1 and C0 reach their targets on the 0.05 um grid} -body {
    set sizes [dict get $record sizes]
    set c1 [expr {1e15 * [::pausize::pixel::mim_cap [dict get $sizes c1_w] [dict get $sizes c1_h] tt]}]
    set shorter [expr {1e15 * [::pausize::pixel::mim_cap [dict get $sizes c1_w] \
        [expr {[dict get $sizes c1_h] - 0.05}] tt]}]
    list [dict get $sizes c0_side] [dict get $sizes c1_h] [expr {$c1 >= 350.0 && $shorter < 350.0}]
} -result {2.6 10.1 1}

test pixel-3.1 {the follower's line sits below its gate with a gain under one} -body {
    set top [::pausize::pixel::follower tt nv06 2.5e-6 1.5]
    list [expr {[dict get $top column] < 1.5 && [dict get $top column] > 1.2}] \
        [expr {[dict get $top gain] > 0.8 && [dict get $top gain] < 0.95}] [dict get $top bound]
} -result {1 1 0}

test pixel-3.2 {a level where the native follower needs VGS below zero is marked as a bound} -body {
    set bottom [::pausize::pixel::follower ff_hot nv06 2.5e-6 0.5]
    set top [::pausize::pixel::follower ff_hot nv06 2.5e-6 1.5]
    list [dict get $bottom bound] [dict get $bottom column] [dict get $top bound]
} -result {1 0.5 0}

test pixel-3.3 {the ratio is the joined nodes over the sense node at every corner} -body {
    set worst 0.0
    dict for {corner data} [dict get $record corners] {
        set expected [expr {([dict get $data csn_fF] + [dict get $data con_fF]) / [dict get $data csn_fF]}]
        set worst [expr {max($worst, abs([dict get $data ratio] - $expected))}]
    }
    expr {$worst < 1e-9}
} -result 1

# Netlists of the group and the patch
set paths [::pausize::pixel::netlist $folder $record]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test pixel-4.1 {the group holds 17 transistors, 8 MiM capacitors and 4 photodiodes} -body {
    set cell [::pausize::bench::cell [lindex $paths 0]]
    list [dict get $cell name] [dict get $cell ports] [llength [dict get $cell transistors]] \
        [llength [dict get $cell capacitors]] [llength [dict get $cell diodes]]
} -result {pixel_quad {vdd vss vrst rst sel0 sel1 lo0 lo1 bin0 bin1 col0 col1} 17 8 4}

test pixel-4.2 {a photodiode names its anode on ground and its cathode on the sense node} -body {
    set cell [::pausize::bench::cell [lindex $paths 0]]
    lsort [lmap diode [dict get $cell diodes] {lrange $diode 1 2}]
} -result {{vss sn00} {vss sn01} {vss sn10} {vss sn11}}

test pixel-4.3 {each group of the patch takes its own rows and columns} -body {
    set text [read_text [lindex $paths 1]]
    list [regexp -line {^Xg1_2 vdd vss vrst rst1 sel2 sel3 lo2 lo3 bin2 bin3 col4 col5 pixel_quad$} $text] \
        [regexp -all -line {^Xg\d_\d } $text] [regexp -all -line {^Xsink\d col\d ibias vss vss } $text] \
        [regexp -line {^Xref ibias ibias vss vss } $text]
} -result {1 16 8 1}

test pixel-4.4 {the patch names every port once} -body {
    set ports [::pausize::pixel::patch_ports]
    list [llength $ports] [llength [lsort -unique $ports]]
} -result {51 51}

test pixel-4.4.1 {the strip is one group wide, with the patch's rows and two lines and their foot} -body {
    set text [read_text [lindex $paths 2]]
    set ports [dict get $record strip_ports]
    list [regexp -all -line {^Xg\d_0 } $text] [regexp -all -line {^Xg\d_[1-9] } $text] \
        [regexp -all -line {^Xsink\d col\d ibias vss vss } $text] [regexp -all -line {^Xgs\d col\d vthr azb cbias lg\d } $text] \
        [regexp -line {^Xcref cbias cbias vss vss } $text] [llength $ports] [lrange $ports end-3 end]
} -result {4 0 2 2 1 39 {col0 col1 lg0 lg1}}

# Sizes against the drawn pixel
source [file join $root blocks pixel leaf.tcl]

test pixel-4.5 {the record's sizes fit the drawn pixel} -body {
    ::pixel::check_sizes [dict get $record sizes]
} -result {}

test pixel-4.6 {a switch wider than drawn is refused} -body {
    ::pixel::check_sizes [dict replace [dict get $record sizes] switch_w 0.9]
} -returnCodes error -result {the pixel is drawn with switch_w 0.84 um, the record asks for 0.9}

test pixel-4.7 {C1 just past its frame is refused and at its frame passes} -body {
    list [catch {::pixel::check_sizes [dict replace [dict get $record sizes] c1_h 10.45]} message] $message \
        [::pixel::check_sizes [dict replace [dict get $record sizes] c1_h 10.4]]
} -result {1 {the pixel holds c1_h up to 10.4 um, the record asks for 10.45} {}}

test pixel-4.8 {a record without the follower's length is refused} -body {
    ::pixel::check_sizes [dict remove [dict get $record sizes] sf_l]
} -returnCodes error -result {the pixel is drawn with sf_l 0.6 um, the record asks for none}

# Fill factor read from the layout
set quad_gds [file join $root build gds pixel_quad.gds]
set fill [file join $root blocks pixel fill_factor.py]

test pixel-5.1 {the fill factor of the built group matches a hand sum of its drawn shapes} -body {
    # The 5 um photodiode loses its contact's li pad (0.33 um square) and the
    # met1 stub beyond it (0.07 by 0.29 um) to shading.
    set output [exec $python $fill $quad_gds 4]
    regexp -line {^fill_pct = (\S+)} $output -> measured
    set uncovered [expr {25.0 - 0.33 * 0.33 - 0.07 * 0.29}]
    set expected [expr {100.0 * $uncovered / (18.5 * 18.5)}]
    puts [format "pixel.test: fill factor %.4f %% read, %.4f %% by hand" $measured $expected]
    expr {abs($measured - $expected) < 1e-3}
} -result 1

test pixel-5.2 {a layout without a photodiode fails} -body {
    exec $python $fill [file join $root build gds integrator.gds] 1
} -returnCodes error -match glob -result {*has no photodiode*}

test pixel-5.3 {a missing layout fails} -body {
    exec $python $fill [file join $folder none.gds] 4
} -returnCodes error -match glob -result {*cannot read*}

test pixel-5.4 {a garbled pixel count fails} -body {
    exec $python $fill $quad_gds four
} -returnCodes error -match glob -result {*is not a whole number*}

# Testbench drive
set schedule [dict create rst {{0 1} {1000 0}} sel0 {{0 1}} sel1 {{0 0}} lo0 {{0 1} {1100 0}} \
    lo1 {{0 0}} bin0 {{0 1} {1050 0}} bin1 {{0 0}}]

test pixel-6.1 {a line falls over one edge from its point} -body {
    lsearch -inline [::pausize::pixel::drive::controls $schedule] Vrst*
} -result {Vrst rst 0 pwl(0 {vdd} 1000n {vdd} 1002.0n 0)}

test pixel-6.2 {a schedule without one of the lines fails} -body {
    ::pausize::pixel::drive::controls [dict remove $schedule bin1]
} -returnCodes error -result {the schedule has no points for 'bin1'}

test pixel-6.3 {two changes closer than an edge fail} -body {
    ::pausize::pixel::drive::controls [dict replace $schedule rst {{0 1} {1000 0} {1001 1}}]
} -returnCodes error -match glob -result {points of 'rst' at 1000* ns and 1001 ns are closer than an edge}

test pixel-6.4 {a pulse's current times its width is its charge} -body {
    set line [::pausize::pixel::drive::inject a sn00 100 100 2.0]
    regexp {pwl\(0 0 100n 0 102.0n (\S+) } $line -> current
    format %.6g [expr {$current * 100e-9 / 1e-15}]
} -result 2

test pixel-6.5 {a pulse shorter than its edges fails} -body {
    ::pausize::pixel::drive::inject a sn00 100 3 2.0
} -returnCodes error -result {a pulse of 3 ns is shorter than its two edges}

test pixel-6.6 {the supplies, lines and loads name each source once} -body {
    set lines [concat [::pausize::pixel::drive::supplies] [::pausize::pixel::drive::controls $schedule] \
        [::pausize::pixel::drive::loads 2.5e-6 2.4e-12]]
    set names [lmap line $lines {
        if {![regexp {^([A-Za-z]\S*)\s} $line -> name]} continue
        string tolower $name
    }]
    list [llength $names] [llength [lsort -unique $names]]
} -result {14 14}

test pixel-6.7 {a level that is not 0 or 1 fails} -body {
    ::pausize::pixel::drive::controls [dict replace $schedule lo1 {{0 0} {500 2}}]
} -returnCodes error -result {level '2' of 'lo1' is not 0 or 1}

test pixel-6.8 {a line with an edge of its own falls over that edge, and changes 9 ns apart fail at 10 ns} -body {
    list [::pausize::pixel::drive::control rst0 {{0 1} {200 0} {210 1}} 10.0] \
        [catch {::pausize::pixel::drive::control rst0 {{0 1} {200 0} {209 1}} 10.0}]
} -result {{Vrst0 rst0 0 pwl(0 {vdd} 200n {vdd} 210.0n 0 210n 0 220.0n {vdd})} 1}

cleanupTests
