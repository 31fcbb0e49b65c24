# Tail study

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here settle.tcl]
foreach name {devices corners table} {
    source [file join $root lib $name.tcl]
}

namespace eval study {
    variable here $::here
    variable root $::root

    # Wiring of the first extracted layout, lumped on each node, in pF
    variable wiring {vout 0.19 vsum 0.16 x 0.16 ct 0.135 cba 0.13 cbb 0.13 tail 0.05}

    # Variants: quiescent tail fingers and the bank's switching
    #
    # The boost variants move the bank to a bias line of its own, held and
    # decoupled like vbn, so that its kicks leave the quiescent tail's line
    # alone, and switch it for the first 14 ns of phase 2.
    variable variants {
        phase {}
        boost36 {tail 18 boost 20}
        boost40 {tail 20 boost 20}
    }
}

# Rewrite the schematic for one variant and add the lumped wiring
proc study::netlist {text variant} {
    variable wiring
    variable variants
    set settings [dict get $variants $variant]
    set lines {}
    foreach line [split $text \n] {
        if {[dict size $settings]} {
            if {[regexp {^Xmtail } $line]} {
                regsub { m=\d+ } $line " m=[dict get $settings tail] " line
            } elseif {[regexp {^Xmbank } $line]} {
                regsub { m=\d+ } $line " m=[dict get $settings boost] " line
                regsub {^Xmbank bank vbn } $line {Xmbank bank vbb } line
            } elseif {[regexp {^Xmbanksw } $line]} {
                regsub {^Xmbanksw tail phi2 bank } $line {Xmbanksw tail boost_on bank } line
            } elseif {[regexp {^Xmcomp } $line]} {
                continue
            }
        }
        if {[regexp {^\.ends} $line]} {
            dict for {node pF} $wiring {
                lappend lines "Cwire_$node $node vss ${pF}p"
            }
            if {[dict size $settings]} {
                lappend lines \
                    "Vboost boost_on vss pulse(0 3.3 50n 0.5n 0.5n 13.5n {period})" \
                    "Xmholdb vbb phi1 vbr vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=1" \
                    "Xcdvbb vbb vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m=8"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Write the model header of one corner, as the tables use it
proc study::header {corner} {
    set data [::pausize::corners::get $corner]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return [join [list "* $corner" ".lib $library [dict get $data process]" \
        ".temp [dict get $data temp]" ".param vdd=[dict get $data vdd]"] \n]
}

# Write a file
proc study::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Run every variant at every corner and print the table
proc study::main {} {
    variable here
    variable root
    variable variants
    ::pausize::corners::load [file join $root signoff integrator.limits.toml]
    set schematic [file join $root build integrator integrator.spice]
    if {![file readable $schematic]} {
        error "no schematic at '$schematic' (run 'make netlist' first)"
    }
    set channel [open $schematic]
    set text [read $channel]
    close $channel

    # Start every run, each in its own folder
    set runs {}
    foreach variant [dict keys $variants] {
        foreach corner [::pausize::corners::names] {
            set folder [file join $root build study tail ${variant}_$corner]
            file delete -force $folder
            file mkdir $folder
            write [file join $folder header.spice] [header $corner]
            write [file join $folder cells.spice] [netlist $text $variant]
            set deck [::pausize::bench::deck [file join $here settle.sp] \
                [file join $folder header.spice] [file join $folder cells.spice]]
            write [file join $folder settle.sp] $deck
            puts "tail_study: running $variant at $corner"
            set pipe [open "|sh -c {cd '$folder' && exec ngspice -b settle.sp > settle.log 2>&1}" r]
            lappend runs [list $variant $corner $folder $pipe]
        }
    }

    # Collect the figures
    puts [format "%-8s %-8s %8s %8s %10s" variant corner "up ns" "down ns" "I uA"]
    foreach run $runs {
        lassign $run variant corner folder pipe
        close $pipe
        set log [file join $folder settle.log]
        set channel [open $log]
        set output [read $channel]
        close $channel
        set figures [::pausize::settle::figures \
            [::pausize::bench::waveform [file join $folder settle_steps.txt]]]
        set figures [dict merge $figures [::pausize::bench::measures $output i_active_ua]]
        puts [format "%-8s %-8s %8.1f %8.1f %10.1f" $variant $corner [dict get $figures t_up_ns] \
            [dict get $figures t_down_ns] [dict get $figures i_active_ua]]
    }
}

if {[catch {study::main} message]} {
    puts stderr "tail_study: $message"
    exit 1
}
