# Tests of the tiler's floorplan steps

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {devices tile} {
    source [file join $root lib $name.tcl]
}
source [file join $root blocks integrator tile.tcl]
puts "tile.test: folding, interleaving and the capacitor array"

set record [dict create devices [dict create \
    m1 {unit n1 fingers 3} \
    m2 {unit n1 fingers 3} \
    m3 {unit n1 fingers 2} \
    mt {unit n2 fingers 40}] \
    caps [dict create csa {units 6} csb {units 6} ci {units 12}]]

test tile-expand-1 {each finger becomes one token} -body {
    ::pausize::tile::expand $record {m3 m1}
} -result {m3 m3 m1 m1 m1}

test tile-interdigitate-1 {matched fingers alternate between end dummies} -body {
    ::pausize::tile::interdigitate $record m1 m2
} -result {dummy m1 m2 m2 m1 m1 m2 dummy}

test tile-interdigitate-2 {unequal fingers cannot be interleaved} -body {
    ::pausize::tile::interdigitate $record m1 m3
} -returnCodes error -result {'m1' and 'm3' must have equal fingers to interleave}

# Width of one n2 finger with its gap
set pitch [expr {[dict get [::pausize::devices::outline n2] width] + $::pausize::tile::finger_gap}]

test tile-fold-1 {a row exactly at the width limit stays whole} -body {
    set ::pausize::tile::row_width_max [expr {4 * $pitch}]
    llength [::pausize::tile::fold [lrepeat 4 mt] $record]
} -result 1

test tile-fold-2 {one finger past the width limit starts a new row} -body {
    set ::pausize::tile::row_width_max [expr {4 * $pitch}]
    set rows [::pausize::tile::fold [lrepeat 5 mt] $record]
    list [llength $rows] [llength [lindex $rows 0]] [llength [lindex $rows 1]]
} -result {2 4 1}

set ::pausize::tile::row_width_max 64.0

# Centroid of each kind of unit in an array, as {row column}
proc centroids {layout} {
    set sums [dict create]
    foreach line $layout r [lsearch -all $layout *] {
        foreach kind $line c [lsearch -all $line *] {
            if {$kind eq "dummy"} continue
            dict lappend sums $kind [list $r $c]
        }
    }
    set result [dict create]
    foreach kind [lsort [dict keys $sums]] {
        set rows 0.0
        set columns 0.0
        foreach point [dict get $sums $kind] {
            set rows [expr {$rows + [lindex $point 0]}]
            set columns [expr {$columns + [lindex $point 1]}]
        }
        set count [llength [dict get $sums $kind]]
        dict set result $kind [list [expr {$rows / $count}] [expr {$columns / $count}]]
    }
    return $result
}

test tile-caps-1 {the array holds both halves and Ci inside a ring of dummies} -body {
    set layout [::pausize::integrator::capacitors $record]
    set counts [dict create csa 0 csb 0 ci 0 dummy 0]
    foreach line $layout {
        foreach kind $line {
            dict incr counts $kind
        }
    }
    list [llength $layout] [llength [lindex $layout 0]] $counts [lsort -unique [lindex $layout 0]] \
        [lsort -unique [lindex $layout end]] [lindex $layout 1 0] [lindex $layout 1 end]
} -result {8 6 {csa 6 csb 6 ci 12 dummy 24} dummy dummy dummy dummy}

test tile-caps-2 {Ci and the halves of Cs alternate like a checkerboard} -body {
    set layout [::pausize::integrator::capacitors $record]
    list [lrange [lindex $layout 1] 1 4] [lrange [lindex $layout 2] 1 4]
} -result {{ci csa ci csb} {csa ci csb ci}}

test tile-caps-3 {Csa, Csb and Ci share one centroid} -body {
    centroids [::pausize::integrator::capacitors $record]
} -result {ci {3.5 2.5} csa {3.5 2.5} csb {3.5 2.5}}

test tile-caps-4 {the centroid check sees one unit moved} -body {
    set layout [::pausize::integrator::capacitors $record]
    lset layout 1 2 csb
    lset layout 1 4 csa
    expr {[dict get [centroids $layout] csa] ne [dict get [centroids $layout] ci]}
} -result 1

# Copy the record with other unit counts
proc with_caps {record csa csb ci} {
    dict set record caps [dict create csa [list units $csa] csb [list units $csb] ci [list units $ci]]
    return $record
}

test tile-caps-5 {unequal halves are refused} -body {
    ::pausize::integrator::capacitors [with_caps $record 4 8 12]
} -returnCodes error -match glob -result {the array needs equal halves*}

test tile-caps-6 {Ci unequal to Cs is refused} -body {
    ::pausize::integrator::capacitors [with_caps $record 6 6 10]
} -returnCodes error -match glob -result {the array needs equal halves*}

test tile-caps-7 {odd halves are refused} -body {
    ::pausize::integrator::capacitors [with_caps $record 5 5 10]
} -returnCodes error -result {the array needs an even number of units in each half of Cs, got 5}

test tile-caps-8 {a count that does not fill the array's width is refused} -body {
    set ::pausize::integrator::cap_columns 6
    ::pausize::integrator::capacitors [with_caps $record 4 4 8]
} -cleanup {
    set ::pausize::integrator::cap_columns 4
} -returnCodes error -result {16 capacitor units do not fill a symmetric array 6 wide}

test tile-caps-9 {an array with no point symmetry for the odd squares is refused} -body {
    set ::pausize::integrator::cap_columns 3
    ::pausize::integrator::capacitors $record
} -cleanup {
    set ::pausize::integrator::cap_columns 4
} -returnCodes error -result {24 capacitor units do not fill a symmetric array 3 wide}

# Channels for riser placement: net -> {low high}, one dict per channel
proc channels {kinds args} {
    set result {}
    foreach kind $kinds spec $args {
        set tracks [dict create]
        dict for {net span} $spec {
            lassign $span low high
            dict set tracks $net [dict create y 0 low $low high $high]
        }
        lappend result [dict create kind $kind tracks $tracks]
    }
    return $result
}

test tile-risers-1 {a riser takes the free column nearest its tracks} -body {
    set tracks [channels {row row} {a {9.6 10.4}} {a {9.6 10.4}}]
    ::pausize::tile::place_risers $tracks {} {} {5.0 6.0 7.0 8.0 9.0 10.0 11.0}
} -result {a 10.0}

test tile-risers-2 {the longer riser chooses first, then the next nearest} -body {
    set tracks [channels {row row row} {a {9.8 10.2} b {9.9 10.1}} {a {9.8 10.2} b {9.9 10.1}} {a {9.8 10.2}}]
    ::pausize::tile::place_risers $tracks {} {} {8.0 9.0 10.0 11.0 12.0}
} -result {a 10.0 b 9.0}

test tile-risers-3 {the same nets in the other order get the same columns} -body {
    set tracks [channels {row row row} {b {9.9 10.1} a {9.8 10.2}} {b {9.9 10.1} a {9.8 10.2}} {a {9.8 10.2}}]
    ::pausize::tile::place_risers $tracks {} {} {8.0 9.0 10.0 11.0 12.0}
} -result {a 10.0 b 9.0}

test tile-risers-4 {a net among the capacitors keeps to the gaps} -body {
    set tracks [channels {row cap} {c {9.0 11.0}} {c {9.0 11.0}}]
    ::pausize::tile::place_risers $tracks {} {1.0 17.0} {9.0 10.0 11.0}
} -result {c 17.0}

test tile-risers-5 {a port in one channel gets a riser, a local net none} -body {
    set tracks [channels {row} {p {1.0 2.0} q {3.0 4.0}}]
    ::pausize::tile::place_risers $tracks {p} {} {1.0 2.0 3.0}
} -result {p 1.0}

test tile-risers-6 {no free column fails} -body {
    set tracks [channels {row row} {a {1 2} b {1 2}} {a {1 2} b {1 2}}]
    ::pausize::tile::place_risers $tracks {} {} {1.0}
} -returnCodes error -result {no free riser column for net 'b'}

test tile-risers-6.1 {a net confined to a gap that a longer riser took goes first on a second try} -body {
    set tracks [channels {row row cap} {a {16.5 17.5}} {a {16.5 17.5} c {9.0 11.0}} {c {9.0 11.0}}]
    dict map {net x} [::pausize::tile::place_risers $tracks {} {17.0} {16.0 17.0 18.0}] {format %.1f $x}
} -result {c 17.0 a 16.0}

test tile-risers-6.2 {the second try still fails when the confined net has no gap at all} -body {
    set tracks [channels {row cap} {a {1 2}} {c {1 2}}]
    ::pausize::tile::place_risers $tracks {a c} {} {1.0 2.0}
} -returnCodes error -result {no free riser column for net 'c'}

test tile-risers-7 {a plain net keeps the guard distance from a quiet one} -body {
    set tracks [channels {row row row} {q {9.9 10.1} b {10.3 10.5}} {q {9.9 10.1} b {10.3 10.5}} {q {9.9 10.1}}]
    ::pausize::tile::place_risers $tracks {} {} {7.0 10.0 12.95 13.05} {q}
} -result {q 10.0 b 13.05}

test tile-risers-8 {a noisy net keeps the wider guard from a quiet one that chose first} -body {
    set tracks [channels {row row row} {q {9.9 10.1} n {10.3 10.5}} {q {9.9 10.1} n {10.3 10.5}} {q {9.9 10.1}}]
    ::pausize::tile::place_risers $tracks {} {} {10.0 13.05 15.95 16.05} {q} {n}
} -result {q 10.0 n 16.05}

test tile-risers-9 {a quiet net keeps the wider guard from a noisy one that chose first} -body {
    set tracks [channels {row row row} {n {9.9 10.1} q {10.3 10.5}} {n {9.9 10.1} q {10.3 10.5}} {n {9.9 10.1}}]
    ::pausize::tile::place_risers $tracks {} {} {10.0 13.05 15.95 16.05} {q} {n}
} -result {n 10.0 q 16.05}

test tile-risers-10 {two plain nets need only the riser spacing} -body {
    set spacing $::pausize::tile::riser_spacing
    set tracks [channels {row row row} {a {9.9 10.1} b {10.3 10.5}} {a {9.9 10.1} b {10.3 10.5}} {a {9.9 10.1}}]
    ::pausize::tile::place_risers $tracks {} {} [list 10.0 [expr {10.0 + $spacing - 0.05}] \
        [expr {10.0 + $spacing + 0.05}]] {q} {n}
} -result [list a 10.0 b [expr {10.0 + $::pausize::tile::riser_spacing + 0.05}]]

# Channels with the y of each track: net -> {low high y}
proc placed_channels {args} {
    set result {}
    foreach spec $args {
        set tracks [dict create]
        dict for {net span} $spec {
            lassign $span low high y
            dict set tracks $net [dict create y $y low $low high $high]
        }
        lappend result [dict create kind row tracks $tracks]
    }
    return $result
}

test tile-risers-11 {risers with spans far apart in y share a column} -body {
    set tracks [placed_channels {a {9.9 10.1 0} b {9.9 10.1 20}} {a {9.9 10.1 10} b {9.9 10.1 30}}]
    ::pausize::tile::place_risers $tracks {} {} {9.0 10.0 11.0}
} -result {a 10.0 b 10.0}

test tile-risers-12 {spans just under the end gap apart keep separate columns, in both orders} -body {
    set gap [expr {$::pausize::tile::riser_end_gap + 1.0 - 0.01}]
    set near [expr {10 + $gap}]
    set first [placed_channels [list a {9.9 10.1 0} b [list 9.9 10.1 $near]] \
        {a {9.9 10.1 10} b {9.9 10.1 30}}]
    set second [placed_channels [list b {9.9 10.1 0} a [list 9.9 10.1 $near]] \
        {b {9.9 10.1 10} a {9.9 10.1 30}}]
    list [::pausize::tile::place_risers $first {} {} {9.0 10.0 11.0}] \
        [::pausize::tile::place_risers $second {} {} {9.0 10.0 11.0}]
} -result {{a 10.0 b 9.0} {a 10.0 b 9.0}}

test tile-risers-13 {spans exactly the end gap apart share a column} -body {
    set gap [expr {$::pausize::tile::riser_end_gap + 1.0}]
    set tracks [placed_channels [list a {9.9 10.1 0} b [list 9.9 10.1 [expr {10 + $gap}]]] \
        {a {9.9 10.1 10} b {9.9 10.1 30}}]
    ::pausize::tile::place_risers $tracks {} {} {9.0 10.0 11.0}
} -result {a 10.0 b 10.0}

test tile-risers-14 {a quiet net keeps its guard where the spans lie apart too} -body {
    set apart [placed_channels {q {9.9 10.1 0} b {9.9 10.1 20}} {q {9.9 10.1 10} b {9.9 10.1 30}}]
    set beside [placed_channels {q {9.9 10.1 0} b {9.9 10.1 5}} {q {9.9 10.1 10} b {9.9 10.1 30}}]
    list [::pausize::tile::place_risers $apart {} {} {10.0 11.0 13.0} {q}] \
        [::pausize::tile::place_risers $beside {} {} {10.0 11.0 13.0} {q}]
} -result {{b 10.0 q 13.0} {b 10.0 q 13.0}}

test tile-risers-15 {a held net keeps a noisy riser the guard away, in both orders} -body {
    set guard $::pausize::tile::riser_guard
    set columns [list 10.0 [expr {10.0 + $guard - 0.05}] [expr {10.0 + $guard + 0.05}]]
    set first [channels {row row row} {h {9.9 10.1} n {10.3 10.5}} {h {9.9 10.1} n {10.3 10.5}} {h {9.9 10.1}}]
    set second [channels {row row row} {n {9.9 10.1} h {10.3 10.5}} {n {9.9 10.1} h {10.3 10.5}} {n {9.9 10.1}}]
    list [::pausize::tile::place_risers $first {} {} $columns {} {n} {h}] \
        [::pausize::tile::place_risers $second {} {} $columns {} {n} {h}]
} -result [list [list h 10.0 n [expr {10.0 + $::pausize::tile::riser_guard + 0.05}]] \
    [list n 10.0 h [expr {10.0 + $::pausize::tile::riser_guard + 0.05}]]]

test tile-risers-16 {a held net keeps a plain riser only the spacing away} -body {
    set spacing $::pausize::tile::riser_spacing
    set tracks [channels {row row row} {h {9.9 10.1} b {10.3 10.5}} {h {9.9 10.1} b {10.3 10.5}} {h {9.9 10.1}}]
    ::pausize::tile::place_risers $tracks {} {} [list 10.0 [expr {10.0 + $spacing + 0.05}]] {} {n} {h}
} -result [list h 10.0 b [expr {10.0 + $::pausize::tile::riser_spacing + 0.05}]]

test tile-risers-17 {a noisy riser keeps off the pins of a pinned net in the channels it crosses} -body {
    # The pinned net p has pins from 20 to 24 in the channel at y 10. The
    # noisy riser n spans y 0 to 20 and may not stand within the spacing of
    # that extent, while the plain riser b may.
    set spacing $::pausize::tile::riser_spacing
    set tracks [placed_channels {n {21.0 21.0 0} b {21.0 21.0 0}} {p {20.0 24.0 10}} \
        {n {21.0 21.0 20} b {21.0 21.0 20}}]
    set columns [list 21.0 [expr {24.0 + $spacing - 0.05}] [expr {24.0 + $spacing + 0.05}] 30.0]
    ::pausize::tile::place_risers $tracks {} {} $columns {} {n} {} {p}
} -result [list b 21.0 n [expr {24.0 + $::pausize::tile::riser_spacing + 0.05}]]

test tile-risers-18 {pins of a pinned net outside a noisy riser's span do not bar it} -body {
    set tracks [placed_channels {n {21.0 21.0 0}} {p {20.0 24.0 30}} {n {21.0 21.0 20}}]
    ::pausize::tile::place_risers $tracks {} {} {21.0 30.0} {} {n} {} {p}
} -result {n 21.0}

test tile-tracks-1 {a quiet net in the middle of a channel has an empty track each side} -body {
    ::pausize::tile::track_count {a q b} {q}
} -result 5

test tile-tracks-2 {a quiet net first, and two quiet nets in a row, share their empty tracks} -body {
    list [::pausize::tile::track_count {q a} {q}] [::pausize::tile::track_count {q r} {q r}] \
        [::pausize::tile::track_count {a b} {q}] [::pausize::tile::track_count {} {q}]
} -result {3 4 2 0}

test tile-caps-10 {decoupling units take ring places row by row and the rest stay dummies} -body {
    set decoupled [dict set record caps cdx {units 7}]
    set layout [::pausize::integrator::capacitors $decoupled]
    list [lindex $layout 0] [lrange [lindex $layout 1] 0 0] [lrange [lindex $layout 1] end end] \
        [lrange [lindex $layout 2] 0 0] [llength [lsearch -all [join $layout] cdx]]
} -result {{cdx cdx cdx cdx cdx cdx} cdx dummy dummy 7}

test tile-caps-11 {more decoupling units than ring places fail} -body {
    ::pausize::integrator::capacitors [dict set record caps cdx {units 25}]
} -returnCodes error -result {the ring of 48 capacitor places has no room left for cdx}

cleanupTests
