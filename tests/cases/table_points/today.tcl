# Text table lookups at the fixed points

# Usage: tclsh today.tcl ROOT TABLES > today.txt
#
# ROOT is a checkout of commit 8b77108, the last one with text tables on the
# 10 mV VGS grid, and TABLES the table folder that its 'make' built. The
# output is committed as the figures that tests/table.test compares the
# compact tables with, and this script is kept to make them again.

lassign $argv root tables
if {$root eq "" || $tables eq ""} {
    puts stderr "usage: tclsh today.tcl ROOT TABLES"
    exit 2
}
foreach name {devices corners table} {
    source [file join $root lib $name.tcl]
}
::pausize::corners::load [file join $root signoff integrator.limits.toml]
::pausize::table::dir $tables

set here [file dirname [file normalize [info script]]]
set channel [open [file join $here points.txt]]
set points {}
foreach line [split [::read $channel] \n] {
    if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
        lappend points $line
    }
}
close $channel

set commit [string trim [exec git -C $root rev-parse HEAD]]
puts "# Table lookups at the points of points.txt, written by today.tcl from"
puts "# the text tables of commit $commit (VGS grid 0.01 V, linear"
puts "# interpolation). Columns: corner unit vgs vds vsb id gm gds gmb cgg vdsat vth"
foreach corner [::pausize::corners::names] {
    foreach unit [::pausize::devices::names] {
        foreach point $points {
            lassign $point vgs vds vsb
            set result [::pausize::table::at $corner $unit $vgs $vds $vsb]
            set line [list $corner $unit $vgs $vds $vsb]
            foreach quantity {id gm gds gmb cgg vdsat vth} {
                lappend line [format %.9g [dict get $result $quantity]]
            }
            puts [join $line " "]
        }
    }
}
