# Tests of the loop bench

package require tcltest 2
namespace import ::tcltest::*
::tcltest::configure -verbose {start pass error}
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases loop]
set bench [file join $root blocks integrator loop.tcl]
source $bench
source [file join $root tests loop_second.tcl]
puts "loop.test: capacitor reading, dead bands, window edges and the second simulation"

# Run the bench on one netlist and return its exit code and output
proc run_bench {netlist {script {}}} {
    if {$netlist eq ""} {
        unset -nocomplain ::env(SIGNOFF_NETLIST)
    } else {
        set ::env(SIGNOFF_NETLIST) $netlist
    }
    if {$script eq ""} {
        set script $::bench
    }
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    return [list $code $output]
}

# Read the recorded figures of a bench output
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Stand in for the per-dead-band run with fixed figures
proc stub_run {table} {
    rename ::pausize::loop::run ::pausize::loop::run_model
    set ::stub_table $table
    proc ::pausize::loop::run {a1a a1b deadband inputs} {
        return [dict get $::stub_table $deadband]
    }
}

proc unstub_run {} {
    rename ::pausize::loop::run {}
    rename ::pausize::loop::run_model ::pausize::loop::run
}

# Nominal design
test loop-1.1 {nominal halves pass the window and record the fewest levels} -body {
    lassign [run_bench [file join $cases nominal.spice]] code output
    puts $output
    set recorded [figures $output]
    set printed [regexp -all -inline {loop: dead band \S+: [^\n]* ([0-9]+) levels after fit} $output]
    set fewest [tcl::mathfunc::min {*}[lmap {line levels} $printed {set levels}]]
    list $code [regexp {Csa/Ci 0\.50000, Csb/Ci 0\.50000} $output] [llength $printed] \
        [lsort [dict keys $recorded]] [dict get $recorded window_excess_mv] \
        [expr {[dict get $recorded levels] == $fewest}] [expr {abs([dict get $recorded levels] - 36540) <= 1}]
} -result {0 1 10 {levels window_excess_mv} 0 1 1}

test loop-1.2 {halves and Ci are read as the kit's MiM capacitance} -body {
    set gains [::pausize::loop::gains [file join $cases half.spice]]
    set unit [expr {2.0 * 7.15 * 7.15}]
    list {*}[lmap key {csa csb ci} {format %.3f [expr {[dict get $gains $key] / $unit}]}] \
        {*}[lmap key {a1a a1b} {format %.4f [dict get $gains $key]}]
} -result {5.000 5.000 20.000 0.2500 0.2500}

test loop-1.3 {a Csa drawn 0.5 % wider reads 0.49 % above Csb} -body {
    set gains [::pausize::loop::gains [file join $cases unequal.spice]]
    lmap key {a1a a1b} {format %.5f [dict get $gains $key]}
} -result {0.50245 0.50000}

test loop-1.4 {wiring between a bottom plate and the summing node adds to its half} -body {
    set gains [::pausize::loop::gains [file join $cases wired.spice]]
    set unit [expr {2.0 * 6.45 * 6.45}]
    lmap key {csa csb ci} {format %.2f [expr {[dict get $gains $key] - [dict get {csa 6 csb 6 ci 12} $key] * $unit}]}
} -result {39.00 44.50 72.60}

test loop-1.5 {a dead band that is neither one value nor upper/lower fails} -body {
    ::pausize::loop::run 0.5 0.5 0.55/0.7/0.85 {0.3 0.5}
} -returnCodes error -result {dead band '0.55/0.7/0.85' is neither one value nor upper/lower}

test loop-1.6 {one threshold at each edge runs as its own dead band} -body {
    set inputs [::pausize::loop::inputs]
    set lopsided [::pausize::loop::run 0.5 0.5 0.55/0.85 $inputs]
    set even [::pausize::loop::run 0.5 0.5 0.55 $inputs]
    expr {[dict get $lopsided levels] != [dict get $even levels]}
} -result 1

# Window edges of the dead band
#
# The edges were found by halving the dead band in the loop study's edges
# table (0.41082 below the budget and 1.00066 above it). Each pair brackets
# one edge by 1e-4 on the bench's own inputs.
test loop-2.1 {dead band just inside the lower edge stays in the window} -body {
    dict get [::pausize::loop::run 0.5 0.5 0.4109 [::pausize::loop::inputs]] excess
} -result 0.0

test loop-2.2 {dead band just past the lower edge leaves the window} -body {
    set excess [dict get [::pausize::loop::run 0.5 0.5 0.4108 [::pausize::loop::inputs]] excess]
    puts [format "loop.test: dead band 0.4108 leaves the window by %.3f mV" [expr {1000.0 * $excess}]]
    expr {$excess > 1e-4}
} -result 1

test loop-2.3 {dead band just inside the upper edge stays in the window} -body {
    dict get [::pausize::loop::run 0.5 0.5 1.0006 [::pausize::loop::inputs]] excess
} -result 0.0

test loop-2.4 {dead band just past the upper edge leaves the window} -body {
    set excess [dict get [::pausize::loop::run 0.5 0.5 1.0007 [::pausize::loop::inputs]] excess]
    puts [format "loop.test: dead band 1.0007 leaves the window by %.3f mV" [expr {1000.0 * $excess}]]
    expr {$excess > 1e-4}
} -result 1

# Worst of the dead bands
test loop-3.1 {largest excess and fewest levels picked with the worst at the first dead band} -setup {
    stub_run {
        0.55 {least 1.29 greatest 2.2 excess 0.010 levels 30000 worst 0.3}
        0.7 {least 1.38 greatest 2.2 excess 0.0 levels 41000 worst 0.2}
        0.85 {least 1.37 greatest 2.2 excess 0.002 levels 39000 worst 0.2}
        0.55/0.85 {least 1.37 greatest 2.2 excess 0.001 levels 37000 worst 0.2}
        0.85/0.55 {least 1.37 greatest 2.2 excess 0.0 levels 44000 worst 0.2}
    }
} -body {
    set figures [::pausize::loop::measure 0.5 0.5 {}]
    lmap key {excess excess_deadband levels levels_deadband} {dict get $figures $key}
} -cleanup unstub_run -result {0.010 0.55 30000 0.55}

test loop-3.2 {largest excess and fewest levels picked with the worst at the last dead band} -setup {
    stub_run {
        0.55 {least 1.37 greatest 2.2 excess 0.002 levels 39000 worst 0.2}
        0.7 {least 1.38 greatest 2.2 excess 0.0 levels 41000 worst 0.2}
        0.85 {least 1.37 greatest 2.2 excess 0.001 levels 37000 worst 0.2}
        0.55/0.85 {least 1.37 greatest 2.2 excess 0.0 levels 44000 worst 0.2}
        0.85/0.55 {least 1.29 greatest 2.31 excess 0.010 levels 30000 worst 0.3}
    }
} -body {
    set figures [::pausize::loop::measure 0.5 0.5 {}]
    lmap key {excess excess_deadband levels levels_deadband} {dict get $figures $key}
} -cleanup unstub_run -result {0.010 0.85/0.55 30000 0.85/0.55}

test loop-3.3 {excess and levels can come from different dead bands} -setup {
    stub_run {
        0.55 {least 1.29 greatest 2.2 excess 0.004 levels 42000 worst 0.2}
        0.7 {least 1.38 greatest 2.2 excess 0.0 levels 41000 worst 0.2}
        0.85 {least 1.37 greatest 2.2 excess 0.0 levels 39000 worst 0.2}
        0.55/0.85 {least 1.37 greatest 2.2 excess 0.0 levels 38000 worst 0.2}
        0.85/0.55 {least 1.37 greatest 2.2 excess 0.0 levels 43000 worst 0.2}
    }
} -body {
    set figures [::pausize::loop::measure 0.5 0.5 {}]
    lmap key {excess excess_deadband levels levels_deadband} {dict get $figures $key}
} -cleanup unstub_run -result {0.004 0.55 38000 0.55/0.85}

test loop-3.4 {a dead band without a finite levels figure fails} -setup {
    stub_run {
        0.55 {least 1.37 greatest 2.2 excess 0.0 levels 42000 worst 0.2}
        0.7 {least 1.38 greatest 2.2 excess 0.0 levels NaN worst 0.2}
        0.85 {least 1.37 greatest 2.2 excess 0.0 levels 38000 worst 0.2}
        0.55/0.85 {least 1.37 greatest 2.2 excess 0.0 levels 38000 worst 0.2}
        0.85/0.55 {least 1.37 greatest 2.2 excess 0.0 levels 38000 worst 0.2}
    }
} -body {
    ::pausize::loop::measure 0.5 0.5 {}
} -cleanup unstub_run -returnCodes error -result {dead band 0.7 gave levels 'NaN', not a finite number}

# Inputs that must fail
test loop-4.1 {no netlist named fails} -body {
    lassign [run_bench ""] code output
    list $code [string match "*SIGNOFF_NETLIST names no netlist*" $output]
} -result {1 1}

test loop-4.2 {a missing netlist fails} -body {
    lassign [run_bench [file join $cases none.spice]] code output
    list $code [string match "*no netlist at*none.spice*" $output]
} -result {1 1}

test loop-4.3 {a folder in place of the netlist fails} -body {
    lassign [run_bench $cases] code output
    list $code [string match "loop: cannot read Csa, Csb and Ci from*" $output] [string match "*levels =*" $output]
} -result {1 1 0}

test loop-4.4 {a garbled capacitor size fails} -body {
    lassign [run_bench [file join $cases garbled.spice]] code output
    list $code [string match "*unreadable capacitor line: X2 ct cbb*" $output]
} -result {1 1}

test loop-4.5 {a netlist cut off in a capacitor line fails} -body {
    lassign [run_bench [file join $cases truncated.spice]] code output
    list $code [string match "*unreadable capacitor line*" $output]
} -result {1 1}

test loop-4.6 {a netlist without Csa fails} -body {
    lassign [run_bench [file join $cases no_csa.spice]] code output
    list $code [string match "*no MiM capacitor from ct to cba*" $output]
} -result {1 1}

test loop-4.7 {a netlist without Csb fails} -body {
    lassign [run_bench [file join $cases no_csb.spice]] code output
    list $code [string match "*no MiM capacitor from ct to cbb*" $output]
} -result {1 1}

test loop-4.8 {a netlist without Ci fails} -body {
    lassign [run_bench [file join $cases no_ci.spice]] code output
    list $code [string match "*no MiM capacitor from vsum to vout*" $output]
} -result {1 1}

test loop-4.9 {an error in the model fails the bench} -setup {
    set channel [file tempfile script loop_model_error.tcl]
    puts $channel [list apply {{bench} {
        source $bench
        proc ::pausize::loop::run {args} {
            error "loopmodel: parameter -deadband must be a number, got 'x'"
        }
        ::pausize::loop::main
    }} $bench]
    close $channel
} -body {
    lassign [run_bench [file join $cases nominal.spice] $script] code output
    list $code [string match "*loop: loopmodel: parameter -deadband must be a number*" $output] \
        [string match "*levels =*" $output]
} -cleanup {
    file delete $script
} -result {1 1 0}

# Second simulation
test loop-5.1 {charge-domain simulation agrees with the model on levels and range} -body {
    set design $::loopsecond::design
    set second [::loopsecond::sweep $design [::loopsecond::inputs $design 2001]]
    set params [::pausize::loopmodel::configure {*}$::pausize::loop::loop -deadband 0.7]
    set model [::pausize::loopmodel::sweep $params [::pausize::loopmodel::inputs $params 2001 0 1]]
    lassign [dict get $model range1] least greatest
    puts [format "loop.test: levels after fit %.0f in the model and %.0f in the second simulation" \
        [dict get $model levels_span_fit] [dict get $second levels]]
    puts [format "loop.test: first integrator %.4f V to %.4f V in the model and %.4f V to %.4f V in the second simulation" \
        $least $greatest [dict get $second lowest] [dict get $second highest]]
    list [expr {abs([dict get $second levels] / [dict get $model levels_span_fit] - 1.0) < 0.02}] \
        [expr {abs([dict get $second lowest] - $least) < 0.005}] \
        [expr {abs([dict get $second highest] - $greatest) < 0.005}]
} -result {1 1 1}

cleanupTests
