# Trust bench tests

package require tcltest 2

namespace eval ::trust::test {
    namespace import ::tcltest::*

    variable here [file dirname [file normalize [info script]]]
    variable repository [file dirname $here]
    variable script [file join $repository blocks integrator trust.tcl]
    variable cases [file join $here cases trust]
    variable root [file join $repository build tests trust-[pid]-[clock milliseconds]]
}

set ::trust::test::standalone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {$::trust::test::standalone} {
    ::tcltest::configure -verbose {start pass error}
    ::tcltest::configure {*}$::argv
}
source $::trust::test::script

namespace eval ::trust::test {

# Read and write whole files
proc readText {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc writeText {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Write a netlist into the scratch folder and read it
proc netlist {name text} {
    variable root
    set path [file join $root $name.spice]
    writeText $path $text
    return [::pausize::bench::cell $path]
}

# Compare a value with its hand value as a ratio
proc share {value expected tolerance} {
    if {abs($value / $expected - 1.0) <= $tolerance} {
        return ok
    }
    return [format "got %.5g, expected %.5g within %.1f %%" $value $expected [expr {100 * $tolerance}]]
}

# Measured fingers of one device, split evenly, and its prediction
proc device {name id gm {fingers 2}} {
    set measured [dict create]
    set list {}
    for {set i 0} {$i < $fingers} {incr i} {
        dict set measured $name$i [dict create id [expr {$id / $fingers}] isub 0.0 \
            gm [expr {$gm / $fingers}]]
        lappend list [list $name$i]
    }
    return [list $measured $list]
}

# Compare several devices against predictions of 10 uA and 100 uS each
proc compared {args} {
    set measured [dict create]
    set fingers [dict create]
    set predictions [dict create]
    foreach {name id gm} $args {
        lassign [device $name $id $gm] part list
        set measured [dict merge $measured $part]
        dict set fingers $name $list
        dict set predictions $name [dict create id 10e-6 gm 100e-6]
    }
    return [::pausize::trust::compare $predictions $measured $fingers]
}

# Check that every input is there, since a check that cannot run fails
foreach path [list $script [file join $cases cell.spice] [file join $cases record.dict] \
        [file join $cases log.txt] [file join $cases single_pole.sp]] {
    if {![file readable $path]} {
        error "trust: no file at '$path'"
    }
}
if {[auto_execok ngspice] eq ""} {
    error "trust: ngspice is not on the PATH"
}

file mkdir $root
puts "trust: cases in $cases, run folders in $root"
set cell [::pausize::bench::cell [file join $cases cell.spice]]
set record [::pausize::record::read [file join $cases record.dict]]
set log [readText [file join $cases log.txt]]

# Log of a run whose messages and output are written apart
test trust-log-1 {ngspice's messages follow its output and leave its lines whole} -body {
    variable root
    set folder [file join $root fake]
    file mkdir [file join $folder bin]
    set fake [file join $folder bin ngspice]
    writeText $fake "#!/bin/sh\nprintf 'gain_at_gbw = 3.3'\nprintf 'Note: Starting dynamic gmin stepping\\n' >&2\nprintf '0\\nunity_read_hz = 5e7\\n'\n"
    file attributes $fake -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) "[file join $folder bin]:$path"
    array unset ::auto_execs ngspice
    try {
        set output [::pausize::bench::simulate $folder fake "* fake\n.end\n"]
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs ngspice
    }
    list [::pausize::bench::measures $output {gain_at_gbw unity_read_hz}] \
        [regexp {unity_read_hz = 5e7\n+\* ngspice messages\nNote: Starting dynamic gmin stepping} $output] \
        [file exists [file join $folder fake.err]]
} -result {{gain_at_gbw 3.30 unity_read_hz 5e7} 1 0}

# Units of the extracted fingers
test trust-kind-1 {each finger is named by its model, W and L} -body {
    lmap transistor [dict get $cell transistors] {::pausize::trust::kind $transistor}
} -result {n1 n1 n2 p8 n05 n2 p1}

test trust-kind-2 {a finger of no unit's size fails} -body {
    set other [netlist other {.subckt other a b c
X0 a b c c sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends}]
    ::pausize::trust::kind [lindex [dict get $other transistors] 0]
} -returnCodes error -result {transistor X0 (sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1) is no unit finger}

test trust-kind-3 {a finger without a readable length fails} -body {
    set other [netlist garbled {.subckt other a b c
X0 a b c c sky130_fd_pr__nfet_g5v0d10v5 w=5 l=one
.ends}]
    ::pausize::trust::kind [lindex [dict get $other transistors] 0]
} -returnCodes error -result {transistor X0 has no readable l}

# Fingers against the record
test trust-match-1 {fingers join their devices either way round, and dummies are set apart} -body {
    set matched [::pausize::trust::match $record $cell]
    list [lmap transistor [dict get $matched fingers min] {lindex $transistor 0}] \
        [lmap transistor [dict get $matched fingers mhold] {lindex $transistor 0}] \
        [dict get $matched dummies]
} -result {{X0 X1} X4 {X5 X6}}

test trust-match-2 {a device of the record missing from the netlist fails} -body {
    set larger $record
    dict set larger devices mextra {unit n2 fingers 2 d vout g vbn s vss b vss role bias}
    ::pausize::trust::match $larger $cell
} -returnCodes error -result {device mextra has 0 fingers in the netlist, the record gives 2}

test trust-match-3 {a device with fewer fingers than the record fails} -body {
    set larger $record
    dict set larger devices min fingers 3
    ::pausize::trust::match $larger $cell
} -returnCodes error -result {device min has 2 fingers in the netlist, the record gives 3}

test trust-match-4 {a finger that belongs to no device fails} -body {
    set smaller $record
    dict unset smaller devices mhold
    ::pausize::trust::match $smaller $cell
} -returnCodes error -result {transistor X4 (drain vbn, gate phi, source vbr) matches no device of the record}

test trust-match-5 {two devices of the record on the same nets fail} -body {
    set twice $record
    dict set twice devices mcopy {unit n2 fingers 1 d vss g vbn s tail b vss role bias}
    ::pausize::trust::match $twice $cell
} -returnCodes error -match glob -result {devices * of the record share unit, gate and channel nets}

# Reading the operating points
test trust-read-1 {every state's nets and finger quantities are read} -body {
    set states [::pausize::trust::read_states $log]
    list [dict get $states phi1 nets] [dict get $states phi1 fingers x0] \
        [dict size [dict get $states phi2 fingers]]
} -result {{vout 1.8000000000e+00 wake 1.0000000000e-06 tail 4.0000000000e-01} {id 4.5000000000e-06 isub 5.0000000000e-07 gm 1.0000000000e-04} 1}

test trust-read-2 {an unparsed line inside a state fails} -body {
    ::pausize::trust::read_states [string map {"v(xdut.tail) = " "v(xdut.tail) = 0.4 extra\nwhat "} $log]
} -returnCodes error -match glob -result {unparsed line in state phi1: *}

test trust-read-3 {a value that is no number fails} -body {
    ::pausize::trust::read_states [string map {"v(xdut.tail) = 4.0000000000e-01" "v(xdut.tail) = nan"} $log]
} -returnCodes error -result {not a number in state phi1: v(xdut.tail) = nan}

test trust-read-4 {a quantity given twice fails} -body {
    set line "@m.xdut.x1.msky130_fd_pr__nfet_g5v0d10v5\[gm\] = 1.0000000000e-04"
    ::pausize::trust::read_states [string map [list $line "$line\n$line"] $log]
} -returnCodes error -result {state phi1 gives fingers x1 gm twice}

test trust-read-5 {a missing state fails} -body {
    ::pausize::trust::read_states [string map {"trust: begin phi2" "" "trust: end phi2" ""} $log]
} -returnCodes error -result {the log holds no state phi2}

test trust-read-6 {a state cut off by the end of the log fails} -body {
    ::pausize::trust::read_states [string range $log 0 [string first "trust: end phi2" $log]-1]
} -returnCodes error -result {state phi2 never ends}

test trust-read-7 {a state given twice fails} -body {
    ::pausize::trust::read_states "$log\ntrust: begin phi1\ntrust: end phi1\n"
} -returnCodes error -result {the log holds state phi1 twice}

# State checks
test trust-state-1 {an output just inside 50 mV of 1.8 V passes} -body {
    ::pausize::trust::check_state phi1 {vout 1.849 wake 0.0} 3.3
} -result {}

test trust-state-2 {an output just past 50 mV of 1.8 V fails} -body {
    ::pausize::trust::check_state phi1 {vout 1.851 wake 0.0} 3.3
} -returnCodes error -result {output at 1.8510 V in state phi1, not held at 1.80 V}

test trust-state-3 {a set start-up latch fails} -body {
    ::pausize::trust::check_state phi2 {vout 1.8 wake 3.2} 3.3
} -returnCodes error -result {wake at 3.200 V in state phi2, the start-up branches are on}

test trust-state-4 {a state without the output level fails} -body {
    ::pausize::trust::check_state phi2 {wake 0.0} 3.3
} -returnCodes error -result {state phi2 has no level of vout}

# Comparison with the predictions
test trust-compare-1 {the impact-ionisation current is added to the channel current} -body {
    set states [::pausize::trust::read_states $log]
    set matched [::pausize::trust::match $record $cell]
    set fingers [dict filter [dict get $matched fingers] key min]
    set row [lindex [dict get [::pausize::trust::compare {min {id 10e-6 gm 200e-6}} \
        [dict get $states phi1 fingers] $fingers] rows] 0]
    list [format %.3g [dict get $row id]] [format %.3f [dict get $row id_err]] [format %.3f [dict get $row gm_err]]
} -result {1e-05 0.000 0.000}

test trust-compare-2 {gm 10.1 % high reads just past the 10 % row, 9.9 % low just inside} -body {
    set rows [dict get [compared high 10e-6 110.1e-6 low 10e-6 90.1e-6] rows]
    lmap row $rows {format %.2f [dict get $row gm_err]}
} -result {10.10 9.90}

test trust-compare-3 {ID 10.1 % low reads just past the 10 % row} -body {
    set row [lindex [dict get [compared low 8.99e-6 100e-6] rows] 0]
    format %.2f [dict get $row id_err]
} -result {10.10}

test trust-compare-4 {a device predicted and measured without current is left out and listed} -body {
    lassign [device mbank 1e-12 1e-11] measured list
    set result [::pausize::trust::compare {mbank {id 0.0 gm 0.0}} $measured [dict create mbank $list]]
    list [dict get $result rows] [dict get $result left]
} -result {{} {mbank {no current}}}

test trust-compare-5 {a device predicted without current that carries some reads as a large error} -body {
    lassign [device mbank 10e-6 100e-6] measured list
    set row [lindex [dict get [::pausize::trust::compare {mbank {id 0.0 gm 0.0}} $measured \
        [dict create mbank $list]] rows] 0]
    expr {[dict get $row id_err] > 1e5 && [dict get $row gm_err] > 1e5}
} -result 1

test trust-compare-6 {a device without a prediction is left out and listed} -body {
    lassign [device s1n 0.0 0.0 1] measured list
    dict get [::pausize::trust::compare {} $measured [dict create s1n $list]] left
} -result {s1n {no bias current in the record}}

test trust-compare-7 {a predicted device without fingers fails} -body {
    ::pausize::trust::compare {mtail {id 10e-6 gm 100e-6}} {} {}
} -returnCodes error -result {device mtail of the record has no fingers in the netlist}

test trust-compare-8 {a finger without its quantities fails} -body {
    ::pausize::trust::compare {mtail {id 10e-6 gm 100e-6}} {x2 {id 1e-6 gm 1e-5}} \
        [dict create mtail {{X2}}]
} -returnCodes error -result {no isub of finger x2 of device mtail}

test trust-compare-9 {against the record and the table, the larger error counts, the record's first} -body {
    lassign [device mtail 10e-6 100e-6] measured list
    set row [lindex [dict get [::pausize::trust::compare {mtail {id 10e-6 gm 112e-6}} $measured \
        [dict create mtail $list] {mtail {id 10e-6 gm 103e-6}}] rows] 0]
    lmap key {record_gm_err table_gm_err gm_err} {format %.2f [dict get $row $key]}
} -result {10.71 2.91 10.71}

test trust-compare-10 {against the record and the table, the larger error counts, the table's first} -body {
    lassign [device mtail 10e-6 100e-6] measured list
    set row [lindex [dict get [::pausize::trust::compare {mtail {id 10e-6 gm 103e-6}} $measured \
        [dict create mtail $list] {mtail {id 8.9e-6 gm 112e-6}}] rows] 0]
    lmap key {record_gm_err table_gm_err gm_err record_id_err table_id_err id_err} {format %.2f [dict get $row $key]}
} -result {2.91 10.71 10.71 0.00 12.36 12.36}

test trust-compare-11 {a compared device without a table value fails} -body {
    lassign [device mtail 10e-6 100e-6] measured list
    ::pausize::trust::compare {mtail {id 10e-6 gm 100e-6}} $measured [dict create mtail $list] {other {id 1 gm 1}}
} -returnCodes error -result {no table value of device mtail at its measured voltages}

# Worst device
test trust-worst-1 {the larger error is picked when it comes first} -body {
    dict get [::pausize::trust::worst [dict get [compared first 10e-6 130e-6 second 10e-6 105e-6] rows] gm_err] device
} -result first

test trust-worst-2 {the larger error is picked when it comes last} -body {
    dict get [::pausize::trust::worst [dict get [compared first 10e-6 105e-6 second 10e-6 130e-6] rows] gm_err] device
} -result second

test trust-worst-3 {a low error counts as much as a high one} -body {
    dict get [::pausize::trust::worst [dict get [compared first 10e-6 112e-6 second 10e-6 85e-6] rows] gm_err] device
} -result second

test trust-worst-4 {no compared device fails} -body {
    ::pausize::trust::worst {} gm_err
} -returnCodes error -result {no device was compared}

# Table at the measured voltages
set tables [file join $repository build tables]
testConstraint tables [file exists [file join $tables tt n2.tbl]]
::pausize::corners::load [file join $repository signoff integrator.limits.toml]
::pausize::table::dir $tables

test trust-table-1 {an n and a p device read the table at their own terminal voltages} -constraints tables -body {
    set small [dict create devices {
        mn {unit n2 fingers 3 d a g b s c b vss role bias}
        mp {unit p8 fingers 2 d e g f s vdd b vdd role bias}
    }]
    set nets {a 1.0 b 0.9 c 0.1 vss 0.0 e 1.0 f 1.6 vdd 3.3}
    set values [::pausize::trust::at_measured $small tt {mn {} mp {}} $nets]
    set n [::pausize::table::at tt n2 0.8 0.9 0.1]
    set p [::pausize::table::at tt p8 1.7 2.3 0.0]
    list [share [dict get $values mn id] [expr {3 * [dict get $n id]}] 1e-9] \
        [share [dict get $values mn gm] [expr {3 * [dict get $n gm]}] 1e-9] \
        [share [dict get $values mp id] [expr {2 * [dict get $p id]}] 1e-9] \
        [share [dict get $values mp gm] [expr {2 * [dict get $p gm]}] 1e-9]
} -result {ok ok ok ok}

test trust-table-2 {a device whose net was not printed fails} -constraints tables -body {
    set small [dict create devices {mn {unit n2 fingers 3 d a g b s c b vss role bias}}]
    ::pausize::trust::at_measured $small tt {mn {}} {a 1.0 b 0.9 vss 0.0}
} -returnCodes error -result {no level of net c, the s of mn}

# GBW error
test trust-gbw-1 {a prediction 20.1 % above the bench reads just past the 20 % row} -body {
    format %.2f [dict get [::pausize::trust::gbw 25.0 60.06e6] error_pct]
} -result {20.12}

test trust-gbw-2 {a prediction 19.9 % below the bench reads just inside} -body {
    format %.2f [dict get [::pausize::trust::gbw 25.0 40.05e6] error_pct]
} -result {19.90}

test trust-gbw-3 {a gain that is not positive fails} -body {
    ::pausize::trust::gbw 0.0 60e6
} -returnCodes error -result {gain 0.0 at 2e6 Hz and predicted GBW 60e6 Hz must be positive}

# GBW read of ngspice against a hand single-pole calculation
test trust-gbw-4 {the 2 MHz read gives gm/(2 pi C) of one pole, and of a stage with a second pole} -body {
    variable root
    set folder [file join $root single_pole]
    file mkdir $folder
    set lines [list [readText [file join $cases single_pole.sp]] ".control"]
    foreach {label output} {one v(out) two v(late)} {
        foreach line [::pausize::trust::gbw_lines $output v(inp) v(inn)] {
            lappend lines [string map [list gain_at_gbw gain_$label unity_read_hz unity_$label \
                margin_read_deg margin_$label] $line]
        }
    }
    lappend lines ".endc" ".end" ""
    set output [::pausize::bench::simulate $folder single_pole [join $lines \n]]
    set values [::pausize::bench::measures $output {gain_one unity_one margin_one gain_two unity_two margin_two}]
    set hand [expr {418e-6 / (2 * acos(-1) * 1e-12)}]
    puts [format "trust.test: one pole, GBW %.3f MHz, unity %.3f MHz, hand %.3f MHz;\
        two poles, GBW %.3f MHz, unity %.3f MHz, margin %.1f deg" \
        [expr {2.0 * [dict get $values gain_one]}] [expr {1e-6 * [dict get $values unity_one]}] \
        [expr {1e-6 * $hand}] [expr {2.0 * [dict get $values gain_two]}] \
        [expr {1e-6 * [dict get $values unity_two]}] [dict get $values margin_two]]
    list [share [dict get [::pausize::trust::gbw [dict get $values gain_one] $hand] gbw_hz] $hand 0.002] \
        [share [dict get $values unity_one] $hand 0.01] \
        [share [expr {[dict get $values margin_one] - 90.0 + 1.0}] 1.0 0.1] \
        [share [dict get [::pausize::trust::gbw [dict get $values gain_two] $hand] gbw_hz] $hand 0.002] \
        [expr {[dict get $values unity_two] < 0.85 * $hand}]
} -result {ok ok ok ok 1}

cleanupTests
}
