# Trust bench

namespace eval ::pausize::trust {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # Clock levels of the two operating points, 1 for vdd, by the deck's sources
    variable states {
        phi1 {Vphi1 1 Vphi1n 0 Vphi1d 1 Vphi1dn 0 Vphi2 0 Vphi2n 1 Vphi2d 0 Vphi2dn 1}
        phi2 {Vphi1 0 Vphi1n 1 Vphi1d 0 Vphi1dn 1 Vphi2 1 Vphi2n 0 Vphi2d 1 Vphi2dn 0}
    }

    # Nets printed at each operating point besides the terminals of the
    # compared devices
    variable nets {vout wake vsum}

    # Output level held by the servo and how far it may miss, in V, and the
    # highest level of wake that counts as cleared, as a share of vdd
    variable vout_target 1.8
    variable vout_tolerance 0.05
    variable wake_share 0.1

    # Current below which a device carries none, in A
    variable floor 1e-9

    # Frequency of the GBW read, in the single-pole region, and the sweep of
    # the unity-gain frequency
    variable gbw_frequency 2e6
    variable sweep {dec 50 100k 1g}

    # Quantities printed for every finger
    variable quantities {id isub gm}

    # Tolerance of a finger's W and L against its unit, in um
    variable size_tolerance 1e-3
}
foreach name {bench devices corners table size record} {
    source [file join $::pausize::trust::here .. .. lib $name.tcl]
}

# Name the unit finger of an extracted transistor
proc ::pausize::trust::kind {transistor} {
    variable size_tolerance
    lassign $transistor name model type d g s b parameters
    set values [dict create]
    foreach word $parameters {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    foreach key {w l} {
        if {![dict exists $values $key] || ![::pausize::bench::finite [dict get $values $key]]} {
            error "transistor $name has no readable $key"
        }
    }
    foreach unit [::pausize::devices::names] {
        if {[string equal -nocase $model [::pausize::devices::get $unit model]]
                && abs([dict get $values w] - [::pausize::devices::get $unit w]) < $size_tolerance
                && abs([dict get $values l] - [::pausize::devices::get $unit l]) < $size_tolerance} {
            return $unit
        }
    }
    error "transistor $name ($model w=[dict get $values w] l=[dict get $values l]) is no unit finger"
}

# Assign the extracted fingers to the devices of the record
#
# A finger belongs to the device of the same unit, gate net and channel nets,
# either way round. A finger with every terminal on one rail is a dummy.
# Every device must have its record's count of fingers.
proc ::pausize::trust::match {record netlist} {
    set index [dict create]
    dict for {name device} [dict get $record devices] {
        set key [list [dict get $device unit] [dict get $device g] \
            [lsort [list [dict get $device d] [dict get $device s]]]]
        if {[dict exists $index $key]} {
            error "devices [dict get $index $key] and $name of the record share unit, gate and channel nets"
        }
        dict set index $key $name
    }

    set fingers [dict create]
    set dummies {}
    foreach transistor [dict get $netlist transistors] {
        lassign $transistor name model type d g s b
        if {$d eq $g && $g eq $s && $d in {vdd vss}} {
            lappend dummies $name
            continue
        }
        set key [list [kind $transistor] $g [lsort [list $d $s]]]
        if {![dict exists $index $key]} {
            error "transistor $name (drain $d, gate $g, source $s) matches no device of the record"
        }
        dict lappend fingers [dict get $index $key] $transistor
    }

    dict for {name device} [dict get $record devices] {
        set count [expr {[dict exists $fingers $name] ? [llength [dict get $fingers $name]] : 0}]
        if {$count != [dict get $device fingers]} {
            error "device $name has $count fingers in the netlist, the record gives [dict get $device fingers]"
        }
    }
    return [dict create fingers $fingers dummies $dummies]
}

# Name the inner BSIM4 instance of an extracted finger for @-probes
proc ::pausize::trust::probe {transistor} {
    lassign $transistor name model
    return [string tolower "@m.xdut.$name.m$model"]
}

# Write the control lines of the GBW read
#
# The gain is taken from the input pair's inputs to the output, so the
# feedback network stays the load. The expressions can be named for a test
# circuit.
proc ::pausize::trust::gbw_lines {{output v(vout)} {positive v(vcm)} {negative v(xdut.vsum)}} {
    variable gbw_frequency
    variable sweep
    set gain "$output / ($positive - $negative)"
    return [list "ac lin 1 $gbw_frequency $gbw_frequency" "let gain = mag($gain)" \
        "echo \"gain_at_gbw = \$&gain\"" "ac $sweep" "let loop = db($gain)" \
        "meas ac unity_hz when loop = 0" "let phase = 180 / pi * cph($gain)" \
        "meas ac phase_at_unity find phase at=unity_hz" "let margin = 180 + phase_at_unity" \
        "echo \"unity_read_hz = \$&unity_hz\"" "echo \"margin_read_deg = \$&margin\""]
}

# Write the control block of the bench
#
# Each state's clocks are set, its operating point is run and the nets and
# every compared finger are printed between markers. The GBW read follows in
# the last state.
proc ::pausize::trust::control {netlist nets fingers vdd} {
    variable states
    variable quantities
    set lines [list ".control" "set num_threads=1"]
    dict for {state levels} $states {
        dict for {source level} $levels {
            lappend lines "alter $source dc = [expr {$level ? $vdd : 0}]"
        }
        lappend lines "op" "echo \"trust: begin $state\""
        foreach net $nets {
            lappend lines "print v([::pausize::bench::node $netlist $net])"
        }
        foreach transistor $fingers {
            foreach quantity $quantities {
                lappend lines "print [probe $transistor]\[$quantity\]"
            }
        }
        lappend lines "echo \"trust: end $state\""
    }
    lappend lines {*}[gbw_lines] ".endc" ".end" ""
    return [join $lines \n]
}

# Read the nets and fingers of every state from the log
#
# Every line between the markers must be a net voltage or a finger's
# quantity, and every state of the bench must appear once.
proc ::pausize::trust::read_states {log} {
    variable states
    variable quantities
    set result [dict create]
    set state ""
    foreach line [split $log \n] {
        set text [string trim $line]
        if {[regexp {^trust: begin (\S+)$} $text -> name]} {
            if {$state ne ""} {
                error "state $name begins inside state $state"
            }
            if {[dict exists $result $name]} {
                error "the log holds state $name twice"
            }
            set state $name
            dict set result $state [dict create nets {} fingers {}]
            continue
        }
        if {[regexp {^trust: end (\S+)$} $text -> name]} {
            if {$name ne $state} {
                error "state $name ends where state '$state' is open"
            }
            set state ""
            continue
        }
        if {$state eq "" || $text eq ""} continue
        if {[regexp {^v\((?:xdut\.)?([^()\s]+)\)\s*=\s*(\S+)$} $text -> net value]} {
            set key [list nets $net]
        } elseif {[regexp {^@m\.xdut\.([^.\s]+)\.m\S+\[(\w+)\]\s*=\s*(\S+)$} $text -> finger quantity value]
                && $quantity in $quantities} {
            set key [list fingers $finger $quantity]
        } else {
            error "unparsed line in state $state: $text"
        }
        if {![::pausize::bench::finite $value]} {
            error "not a number in state $state: $text"
        }
        if {[dict exists $result $state {*}$key]} {
            error "state $state gives [join $key { }] twice"
        }
        dict set result $state {*}$key $value
    }
    if {$state ne ""} {
        error "state $state never ends"
    }
    foreach name [dict keys $states] {
        if {![dict exists $result $name]} {
            error "the log holds no state $name"
        }
    }
    return $result
}

# Check that an operating point is the state it stands for
proc ::pausize::trust::check_state {state nets vdd} {
    variable vout_target
    variable vout_tolerance
    variable wake_share
    foreach net {vout wake} {
        if {![dict exists $nets $net]} {
            error "state $state has no level of $net"
        }
    }
    set vout [dict get $nets vout]
    if {abs($vout - $vout_target) > $vout_tolerance} {
        error [format "output at %.4f V in state %s, not held at %.2f V" $vout $state $vout_target]
    }
    if {[dict get $nets wake] > $wake_share * $vdd} {
        error [format "wake at %.3f V in state %s, the start-up branches are on" [dict get $nets wake] $state]
    }
}

# Read each compared device from the table at its measured terminal voltages
#
# The result maps each device to its id and gm for all its fingers. This
# judges the table alone, where the record also judges the sizing's solution
# of the node voltages.
proc ::pausize::trust::at_measured {record corner predictions nets} {
    set result [dict create]
    dict for {name prediction} $predictions {
        set device [dict get $record devices $name]
        set levels {}
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {![dict exists $nets $net]} {
                error "no level of net $net, the $terminal of $name"
            }
            lappend levels [dict get $nets $net]
        }
        set unit [dict get $device unit]
        set point [::pausize::table::at $corner $unit \
            {*}[::pausize::size::magnitudes [::pausize::devices::get $unit type] {*}$levels]]
        set fingers [dict get $device fingers]
        dict set result $name [dict create id [expr {$fingers * [dict get $point id]}] \
            gm [expr {$fingers * [dict get $point gm]}]]
    }
    return $result
}

# Compare each device's summed fingers with its prediction
#
# The measured ID is the drain terminal current that the tables hold, the
# channel current with its impact-ionisation part. A device without a
# prediction is left out, as is one that carries under the floor in both.
# A device predicted under the floor but measured above it is compared
# against the floor, so that it shows as a large error. The result holds
# the rows and the left-out devices with their reasons. With a second set
# of values, the table's at the measured voltages, each row also holds the
# errors against those, and its gm and ID errors are the larger of the two.
proc ::pausize::trust::compare {predictions measured fingers {tabled {}}} {
    variable floor
    set rows {}
    set left {}
    foreach name [lsort [dict keys $fingers]] {
        if {![dict exists $predictions $name]} {
            lappend left $name "no bias current in the record"
            continue
        }
        set id 0.0
        set gm 0.0
        foreach transistor [dict get $fingers $name] {
            set finger [string tolower [lindex $transistor 0]]
            foreach quantity {id isub gm} {
                if {![dict exists $measured $finger $quantity]} {
                    error "no $quantity of finger $finger of device $name"
                }
            }
            set id [expr {$id + [dict get $measured $finger id] + [dict get $measured $finger isub]}]
            set gm [expr {$gm + [dict get $measured $finger gm]}]
        }
        set predicted_id [dict get $predictions $name id]
        set predicted_gm [dict get $predictions $name gm]
        if {abs($predicted_id) < $floor && abs($id) < $floor} {
            lappend left $name "no current"
            continue
        }
        set row [dict create device $name id $id predicted_id $predicted_id gm $gm predicted_gm $predicted_gm]
        dict set row record_id_err [error_pct $id $predicted_id]
        dict set row record_gm_err [error_pct $gm $predicted_gm]
        dict set row id_err [dict get $row record_id_err]
        dict set row gm_err [dict get $row record_gm_err]
        if {$tabled ne {}} {
            if {![dict exists $tabled $name]} {
                error "no table value of device $name at its measured voltages"
            }
            dict set row table_id [dict get $tabled $name id]
            dict set row table_gm [dict get $tabled $name gm]
            dict set row table_id_err [error_pct $id [dict get $tabled $name id]]
            dict set row table_gm_err [error_pct $gm [dict get $tabled $name gm]]
            dict set row id_err [expr {max([dict get $row id_err], [dict get $row table_id_err])}]
            dict set row gm_err [expr {max([dict get $row gm_err], [dict get $row table_gm_err])}]
        }
        lappend rows $row
    }
    foreach name [lsort [dict keys $predictions]] {
        if {![dict exists $fingers $name]} {
            error "device $name of the record has no fingers in the netlist"
        }
    }
    return [dict create rows $rows left $left]
}

# Error of a measured value against a predicted one, in % of the prediction
proc ::pausize::trust::error_pct {measured predicted} {
    variable floor
    return [expr {100.0 * abs($measured - $predicted) / max(abs($predicted), $floor)}]
}

# Pick the row with the largest value of a key, the first of equals
proc ::pausize::trust::worst {rows key} {
    if {[llength $rows] == 0} {
        error "no device was compared"
    }
    set result [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row $key] > [dict get $result $key]} {
            set result $row
        }
    }
    return $result
}

# Work out the GBW and its error against the prediction
proc ::pausize::trust::gbw {gain predicted} {
    variable gbw_frequency
    if {$gain <= 0 || $predicted <= 0} {
        error "gain $gain at $gbw_frequency Hz and predicted GBW $predicted Hz must be positive"
    }
    set measured [expr {$gain * $gbw_frequency}]
    return [dict create gbw_hz $measured error_pct [expr {100.0 * abs($predicted - $measured) / $measured}]]
}

# Add the wiring read back from the netlist to the design record
#
# The record is taken as the sizing step wrote it, so that its predictions
# are the ones compared.
proc ::pausize::trust::wired_record {folder netlist} {
    variable root
    set output [file join [file normalize $folder] record]
    set command [list [info nameofexecutable] [file join $root bin pausize] size integrator \
        -record [file join $root build integrator record.dict] -wiring [file normalize $netlist] \
        -out $output]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "the sizing could not add the wiring to the design record: $message"
    }
    return [::pausize::record::read [file join $output record.dict]]
}

# Run the bench in the signoff run folder
proc ::pausize::trust::main {arguments} {
    variable here
    variable root
    variable states
    variable nets
    set bench [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $here trust.sp]}]
    lassign [::pausize::bench::environment] folder header path
    set corner [::pausize::bench::setting SIGNOFF_CORNER]
    set vdd [::pausize::bench::setting SIGNOFF_VDD]
    if {![::pausize::bench::finite $vdd]} {
        error "SIGNOFF_VDD is not a number: '$vdd'"
    }

    # Take the design record's predictions and assign the fingers
    ::pausize::corners::load [file join $root signoff integrator.limits.toml]
    ::pausize::table::dir [file join $root build tables]
    set record [wired_record $folder $path]
    foreach keys {devices {phase2 devices} {gbw wired_hz}} {
        if {![dict exists $record corners $corner {*}$keys]} {
            error "the design record has no [join $keys { }] at $corner"
        }
    }
    set data [dict get $record corners $corner]
    set predictions [dict create phi1 [dict get $data devices] phi2 [dict get $data phase2 devices]]
    set netlist [::pausize::bench::cell $path]
    set matched [match $record $netlist]
    set compared {}
    set probed $nets
    dict for {name list} [dict get $matched fingers] {
        if {[dict exists $predictions phi1 $name] || [dict exists $predictions phi2 $name]} {
            lappend compared {*}$list
            foreach terminal {d g s b} {
                set net [dict get $record devices $name $terminal]
                if {$net ni $probed} {
                    lappend probed $net
                }
            }
        }
    }
    puts [format "trust: %d fingers of %d devices compared, %d dummies" [llength $compared] \
        [dict size [dict get $predictions phi2]] [llength [dict get $matched dummies]]]

    # Run both operating points and the AC read
    set testbench [::pausize::bench::deck $bench $header $path]
    set log [::pausize::bench::simulate $folder trust \
        "$testbench\n[control $netlist $probed $compared $vdd]"]
    set measured [read_states $log]
    set values [::pausize::bench::measures $log {gain_at_gbw unity_read_hz margin_read_deg}]

    # Compare every state
    set rows {}
    foreach state [dict keys $states] {
        set levels [dict get $measured $state nets]
        check_state $state $levels $vdd
        set tabled [at_measured $record $corner [dict get $predictions $state] $levels]
        set result [compare [dict get $predictions $state] [dict get $measured $state fingers] \
            [dict get $matched fingers] $tabled]
        foreach row [dict get $result rows] {
            dict set row state $state
            lappend rows $row
            puts [format "trust: %s %-6s id %8.3f uA, record %8.3f uA (%5.2f %%), table %8.3f uA (%5.2f %%);\
                gm %8.2f uS, record %8.2f uS (%5.2f %%), table %8.2f uS (%5.2f %%)" \
                $state [dict get $row device] [expr {1e6 * [dict get $row id]}] \
                [expr {1e6 * [dict get $row predicted_id]}] [dict get $row record_id_err] \
                [expr {1e6 * [dict get $row table_id]}] [dict get $row table_id_err] \
                [expr {1e6 * [dict get $row gm]}] [expr {1e6 * [dict get $row predicted_gm]}] \
                [dict get $row record_gm_err] [expr {1e6 * [dict get $row table_gm]}] \
                [dict get $row table_gm_err]]
        }
        set reasons [dict create]
        foreach {name reason} [dict get $result left] {
            dict lappend reasons $reason $name
        }
        dict for {reason names} $reasons {
            puts "trust: $state, left out ($reason): [join $names {, }]"
        }
        set nodes [expr {$state eq "phi1" ? [dict get $data nodes] : [dict get $data phase2 nodes]}]
        foreach net {tail n2 x p2 bank vbn vbnc vbpc} {
            if {[dict exists $levels $net] && [dict exists $nodes $net]} {
                puts [format "trust: %s node %-4s %.4f V against %.4f V" $state $net \
                    [dict get $levels $net] [dict get $nodes $net]]
            }
        }
    }

    # GBW of the bank-on state against the prediction with the wiring read back
    set predicted [dict get $data gbw wired_hz]
    set prelayout [dict get $data gbw prelayout_hz]
    set read [gbw [dict get $values gain_at_gbw] $predicted]

    # Print the figures once all of them are known
    foreach quantity {gm id} {
        foreach source {record table} {
            set row [worst $rows ${source}_${quantity}_err]
            puts [format "trust: worst %s against the %s, %s in %s, %.3f %%" $quantity $source \
                [dict get $row device] [dict get $row state] [dict get $row ${source}_${quantity}_err]]
        }
        puts [format "%s_err_pct = %.3f" $quantity [dict get [worst $rows ${quantity}_err] ${quantity}_err]]
    }
    puts [format "gbw_mhz = %.3f" [expr {1e-6 * [dict get $read gbw_hz]}]]
    puts [format "gbw_predicted_mhz = %.3f" [expr {1e-6 * $predicted}]]
    puts [format "gbw_prelayout_mhz = %.3f" [expr {1e-6 * $prelayout}]]
    puts [format "ugf_mhz = %.3f" [expr {1e-6 * [dict get $values unity_read_hz]}]]
    puts [format "pm_deg = %.2f" [dict get $values margin_read_deg]]
    puts [format "gbw_err_pct = %.3f" [dict get $read error_pct]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pausize::trust::main $::argv} message]} {
        puts stderr "trust: $message"
        exit 1
    }
    exit 0
}
