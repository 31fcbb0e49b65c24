# Column readout sizing tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {devices corners table size netlist record mim} {
    source [file join $root lib $name.tcl]
}
source [file join $root blocks column size.tcl]
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    ::tcltest::configure -verbose {start pass error}
    ::tcltest::configure {*}$::argv
}
::pausize::corners::load $::pausize::column::limits
::pausize::table::dir [file join $root build tables]
set pixel [::pausize::pixel::choose]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    column-size-[pid]-[clock milliseconds]]
set ::pausize::column::work [file join $scratch threshold]

# Run a script with the step model replaced by a stand-in
proc with_steps {body script} {
    rename ::pausize::column::steps ::pausize::column::steps_kept
    proc ::pausize::column::steps {corner current c_line top} $body
    try {
        uplevel 1 $script
    } finally {
        rename ::pausize::column::steps {}
        rename ::pausize::column::steps_kept ::pausize::column::steps
    }
}

# Bias current
test column_size-1.1 {a fall 0.1 ns past the budget at 6 uA takes the next step up} -body {
    with_steps {
        dict create fall [expr {6e-6 * 1.3001e-6 / $current}] rise 0.0
    } {
        format %.1f [expr {1e6 * [::pausize::column::choose_current $pixel]}]
    }
} -result 6.5

test column_size-1.2 {a fall 0.1 ns inside the budget at 6 uA keeps 6 uA} -body {
    with_steps {
        dict create fall [expr {6e-6 * 1.2999e-6 / $current}] rise 0.0
    } {
        format %.1f [expr {1e6 * [::pausize::column::choose_current $pixel]}]
    }
} -result 6.0

test column_size-1.3 {the slower step decides, whether it rises or falls} -body {
    set result {}
    foreach {fall rise} {6e-12 8.4e-12 8.4e-12 6e-12} {
        with_steps [format {dict create fall [expr {%s / $current}] rise [expr {%s / $current}]} $fall $rise] {
            lappend result [format %.1f [expr {1e6 * [::pausize::column::choose_current $pixel]}]]
        }
    }
    set result
} -result {6.5 6.5}

test column_size-1.4 {no current up to 10 uA that settles is refused} -body {
    with_steps {dict create fall 1e-6 rise 2e-6} {
        ::pausize::column::choose_current $pixel
    }
} -returnCodes error -result {no bias current up to 10.0 uA settles a 1.0 V step within 1.30 us}

test column_size-1.5 {the fall of the step model is its slew plus its tail, as a hand formula gives them at tt} -body {
    set top [::pausize::column::reset_level tt 6.5e-6]
    set caps [::pausize::column::line_cap tt $pixel [expr {$top - 1.0}]]
    set c [dict get $caps total]
    set result [::pausize::column::steps tt 6.5e-6 $c $top]
    set g [expr {1.0 / ([dict get $result tau_fall] / $c - [dict get $result r_sel])}]
    set linear [expr {6.5e-6 / $g}]
    set hand [expr {$c * (1.0 - $linear) / 6.5e-6 + [dict get $result tau_fall] * log($linear / 1e-3)}]
    format %.4f [expr {[dict get $result fall] / $hand}]
} -result 1.0000

# Sink fingers
test column_size-2.1 {a margin just past one finger's headroom asks for two fingers} -body {
    set vgs [::pausize::size::diode_vgs tt n2 1 6.5e-6]
    set vdsat [dict get [::pausize::table::at tt n2 $vgs $vgs 0] vdsat]
    set levels [dict create tt [list [expr {$vdsat + 0.1501}] 1.0]]
    list [::pausize::column::sink_fingers 6.5e-6 $levels] \
        [::pausize::column::sink_fingers 6.5e-6 [dict create tt [list [expr {$vdsat + 0.1499}] 1.0]]]
} -result {1 2}

test column_size-2.2 {the step's low level alone can ask for another finger} -body {
    set vgs [::pausize::size::diode_vgs tt n2 1 6.5e-6]
    set vdsat [dict get [::pausize::table::at tt n2 $vgs $vgs 0] vdsat]
    list [::pausize::column::sink_fingers 6.5e-6 [dict create tt [list 1.0 [expr {$vdsat + 0.0501}]]]] \
        [::pausize::column::sink_fingers 6.5e-6 [dict create tt [list 1.0 [expr {$vdsat + 0.0499}]]]]
} -result {1 2}

test column_size-2.3 {the worst corner decides, first or last} -body {
    set vgs [::pausize::size::diode_vgs ff_hot n2 1 6.5e-6]
    set vdsat [dict get [::pausize::table::at ff_hot n2 $vgs $vgs 0] vdsat]
    set tight [list [expr {$vdsat + 0.1499}] 1.0]
    list [::pausize::column::sink_fingers 6.5e-6 [dict create tt {1.0 1.0} ff_hot $tight]] \
        [::pausize::column::sink_fingers 6.5e-6 [dict create ff_hot $tight tt {1.0 1.0}]]
} -result {2 2}

# Threshold step
test column_size-3.1 {the simulated threshold step lies within 3 % of the tables' step} -body {
    set step [::pausize::column::threshold_step $pixel 6.5e-6 2 0.8]
    set ratio [expr {[dict get $step drop] / [dict get $step table]}]
    list [expr {$ratio > 0.97 && $ratio < 1.0}] [expr {[dict get $step top] > 1.0}]
} -result {1 1}

test column_size-3.2 {a threshold run without ngspice fails} -body {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        ::pausize::column::threshold_step $pixel 6.5e-6 2 0.8
    } finally {
        set ::env(PATH) $path
    }
} -returnCodes error -match glob -result {*ngspice*}

test column_size-3.3 {the tt section of the kit's library comes with absolute includes and its parameters} -body {
    set lines [::pausize::column::kit_section tt]
    set includes [lsearch -all -inline -regexp $lines {^\.include "/}]
    list [expr {[llength $includes] > 5}] [llength [lsearch -all -inline -glob $includes *models_fet.spice*]] \
        [llength [lsearch -all -inline -regexp $lines {^\.param MC_MM_SWITCH=0}]] \
        [llength [lsearch -all -inline -regexp $lines {^\.include [^"]}]]
} -result {1 1 1 0}

test column_size-3.4 {a section that the kit's library lacks fails} -body {
    ::pausize::column::kit_section nokit
} -returnCodes error -match glob -result {the model library '*' has no complete section 'nokit'}

# Record
puts "column_size: sizing the column readout"
set record [::pausize::column::size]

test column_size-4.1 {the record holds every corner's predictions and the comparator} -body {
    list [lsort [dict keys [dict get $record corners]]] [lsort [dict keys [dict get $record devices]]] \
        [lsort [dict keys [dict get $record caps]]] [dict get $record column fingers] \
        [expr {[dict get $record column current] <= 10e-6}]
} -result {{ff_hot ss_cold tt} {m1 m2 m3 m4 m5 m6 m7 m8 m9 s1 s2} {cin ct} 2 1}

test column_size-4.2 {the schematic names every device and both capacitors once} -body {
    set path [lindex [::pausize::column::netlist $scratch $record] 0]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^X(m\d|s\d) } $text] [regexp -all -line {^Xc(in|t) } $text] \
        [regexp -line {^\.subckt gain_select col vthr azb cbias lg vdd vss$} $text]
} -result {11 2 1}

test column_size-4.3 {the pixel group refuses a column record without the line's capacitance} -body {
    set saved $::pausize::pixel::root
    set ::pausize::pixel::root $scratch
    file mkdir [file join $scratch build column]
    ::pausize::record::write [file join $scratch build column record.dict] \
        [dict create devices {} caps {} ports {} corners {ss_cold {}} column {unit n2 fingers 2 current 6.5e-6}]
    try {
        ::pausize::pixel::column
    } finally {
        set ::pausize::pixel::root $saved
    }
} -returnCodes error -match glob -result {column design record '*' has no line capacitance at tt}

test column_size-4.4 {the pixel group refuses a missing column record} -body {
    set saved $::pausize::pixel::root
    set ::pausize::pixel::root [file join $scratch none]
    try {
        ::pausize::pixel::column
    } finally {
        set ::pausize::pixel::root $saved
    }
} -returnCodes error -match glob -result {no column design record at *}

file delete -force $scratch
cleanupTests
