# Column readout floorplan

source [file join $root blocks column leaf.tcl]

namespace eval ::pausize::column {}

# Draw the gain select comparator and write its layout
proc ::pausize::column::tile {record out_dir} {
    set cell [::column::gain_select $record]
    file mkdir $out_dir
    set here [pwd]
    cd $out_dir
    writeall force
    load gain_select
    gds write gain_select.gds
    cd $here
    return [format "gain_select %.1f x %.1f um" [dict get $cell width] [dict get $cell height]]
}
