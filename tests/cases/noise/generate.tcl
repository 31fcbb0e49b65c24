# Noise summary case

# Run the deck that noise_deck writes for summary_bench.sp with the typical
# models in a scratch folder, and keep its log as summary.txt
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. blocks integrator noise.tcl]
set output [expr {[llength $argv] ? [lindex $argv 0] : $here}]
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    noise-summary-[pid]]
file mkdir $folder $output
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set channel [open [file join $here summary_bench.sp]]
set testbench [read $channel]
close $channel
set testbench [string map [list "\n.subckt" "\n.lib \"$library\" tt\n\n.subckt"] $testbench]
set log [::pausize::bench::simulate $folder summary [::pausize::noise::noise_deck $testbench "v(vout)" Vin]]
file delete -force $folder
set channel [open [file join $output summary.txt] w]
puts -nonewline $channel $log
close $channel
puts "generate: wrote [file join $output summary.txt]"
