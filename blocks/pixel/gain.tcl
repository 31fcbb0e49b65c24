# HG/LG gain bench

namespace eval ::pausize::pixel::gain {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # Control lines of the transient, {time_ns level} points
    #
    # Row 1 is reset with row 0 and then left idle with its switches open.
    # The second reset joins sn00 and on00 again for the LG case.
    variable schedule {
        rst  {{0 1} {300 0} {2500 1} {2800 0}}
        sel0 {{0 1}}
        sel1 {{0 0}}
        lo0  {{0 1} {340 0} {2500 1}}
        lo1  {{0 1} {320 0}}
        bin0 {{0 1} {320 0} {2500 1} {2820 0}}
        bin1 {{0 1} {320 0}}
    }

    # Sample and injection times of each case, in ns, and the end of the run
    variable cases {
        hg {before 1340 inject 1350 after 2450}
        lg {before 3820 inject 3830 after 4930}
    }
    variable stop_ns 4950

    # Injected charge and pulse width, the same in both cases
    variable charge_fC 1.0
    variable width_ns 100.0

    # Time step of the transient in ns, and options that a comparison run
    # can add
    variable step_ns 0.2
    variable options {}

    # Pixel under test, its column and the nets whose capacitance each case
    # sums
    variable sense sn00
    variable column col0
    variable sets {hg {sn00} lg {sn00 on00}}

    # Nets that float when no closed switch joins them to a driven net
    variable floating {^(sn|on)\d\d$|^fj$}

    # Half span of the DC sweep of S in V, the frequency of the AC reads in
    # Hz and the inductance that holds S at its level in DC only
    variable sweep_V 1e-3
    variable frequency 1e5
    variable inductance 1e9

    # Checks: the range of a net's gain from S with a slack below 0 for
    # rounding, the least column step in V and how far the AC read of a set
    # may miss its sum, in %
    variable gain_range {0.0 1.05}
    variable gain_slack 1e-6
    variable least_step_V 5e-4
    variable cross_limit_pct 2.0

    variable electron 1.602176634e-19
    variable figures {ratio_err_pct ratio_sim ratio_est ratio_node csn_ff con_ff ctotal_ff
        csn_ac_ff ctotal_ac_ff cg_hg_uv_e cg_lg_uv_e}
}
source [file join $::pausize::pixel::gain::here drive.tcl]
foreach name {bench mim} {
    source [file join $::pausize::pixel::gain::root lib $name.tcl]
}

# Read the plain capacitors of a parsed cell as {name a b farads}
#
# bench::cell leaves them in its lines, with continuations joined.
proc ::pausize::pixel::gain::wires {cell} {
    set result {}
    foreach line [dict get $cell lines] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || ![string match -nocase c* [lindex $words 0]]} continue
        if {[llength $words] != 4 || [catch {::pausize::mim::number [lindex $words 3]} farads]
                || ![::pausize::bench::finite $farads]} {
            error "unreadable capacitor line: [string trim $line]"
        }
        lappend result [list [string tolower [lindex $words 0]] {*}[lrange $words 1 2] $farads]
    }
    return $result
}

# List the devices of a parsed cell as {name nets terminals line-words}
#
# Each device keeps the words that place it, less its name and nets, so
# that a copy can be written with nets of its own.
proc ::pausize::pixel::gain::devices {cell} {
    set result {}
    foreach transistor [dict get $cell transistors] {
        lassign $transistor name model type d g s b parameters
        lappend result [list [string tolower $name] [list $d $g $s $b] {d g s b} \
            [list $model {*}$parameters]]
    }
    foreach capacitor [dict get $cell capacitors] {
        lassign $capacitor name top bottom parameters
        lappend result [list [string tolower $name] [list $top $bottom] {top bottom} $parameters]
    }
    foreach diode [dict get $cell diodes] {
        lassign $diode name anode cathode model parameters
        lappend result [list [string tolower $name] [list $anode $cathode] {anode cathode} \
            [list $model {*}$parameters]]
    }
    return $result
}

# List every net of a parsed cell
proc ::pausize::pixel::gain::nets {cell} {
    set result [dict get $cell ports]
    foreach device [devices $cell] {
        lappend result {*}[lindex $device 1]
    }
    foreach wire [wires $cell] {
        lappend result {*}[lrange $wire 1 2]
    }
    return [lsort -unique $result]
}

# Level of a control line at a time, 0 or 1
#
# A sample must not fall on an edge.
proc ::pausize::pixel::gain::level {schedule line time} {
    set edge $::pausize::pixel::drive::edge_ns
    set result {}
    foreach point [dict get $schedule $line] {
        lassign $point start value
        if {$start > $time} break
        if {$time < $start + $edge} {
            error "the sample at $time ns falls on an edge of $line"
        }
        set result $value
    }
    if {$result eq ""} {
        error "$line has no level at $time ns"
    }
    return $result
}

# Group the nets that closed switches join
#
# A switch is a transistor whose gate is a control line. The result maps
# every net of a switch's channel to the sorted list of its group.
proc ::pausize::pixel::gain::groups {cell levels} {
    set parent [dict create]
    foreach net [nets $cell] {
        dict set parent $net $net
    }
    foreach transistor [dict get $cell transistors] {
        lassign $transistor name model type d g s
        if {![dict exists $levels $g] || ![dict get $levels $g]} continue
        set a [find $parent $d]
        set b [find $parent $s]
        if {$a ne $b} {
            dict set parent $a $b
        }
    }
    set members [dict create]
    foreach net [dict keys $parent] {
        dict lappend members [find $parent $net] $net
    }
    set result [dict create]
    dict for {top list} $members {
        foreach net $list {
            dict set result $net [lsort $list]
        }
    }
    return $result
}

proc ::pausize::pixel::gain::find {parent net} {
    while {[dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

# Work out the set S of a case and the nets to pin with their levels
#
# Every floating net that no closed switch joins to a port is pinned, one
# net for each group, at the level the transient had at the case's sample.
# The closed switches must join every net of S to the sense node. Nets that
# they join beyond S follow it in the sweep and are not summed, which is
# what a fault that joins another node shows as, so the run goes on with a
# warning.
proc ::pausize::pixel::gain::state {cell levels set transient case} {
    variable floating
    variable sense
    set all [nets $cell]
    foreach net $set {
        if {$net ni $all} {
            error "net $net of S is not in the netlist"
        }
    }
    set grouped [groups $cell $levels]
    set joined [dict get $grouped $sense]
    foreach net $set {
        if {$net ni $joined} {
            error "in case $case the closed switches join $sense to {$joined}, not to {[lsort $set]}"
        }
    }
    if {[llength $joined] > [llength $set]} {
        puts "gain: warning: in case $case the closed switches join $sense to {$joined}, beyond S\
            {[lsort $set]}"
    }
    set pins [dict create]
    set done {}
    foreach net $all {
        if {![regexp $floating $net] || $net in $joined} continue
        set group [dict get $grouped $net]
        if {$group in $done} continue
        lappend done $group
        set driven 0
        foreach member $group {
            if {$member in [dict get $cell ports]} {
                set driven 1
            }
        }
        if {$driven} continue
        foreach member $group {
            if {[regexp $floating $member]} {
                set pinned $member
                break
            }
        }
        dict set pins $pinned [dict get $transient ${case}_level_$pinned]
    }
    return [dict create set $set level [dict get $transient ${case}_level_$sense] pins $pins \
        levels $levels]
}

# Work out the state of every case at its sample before the injection
proc ::pausize::pixel::gain::states {cell transient} {
    variable schedule
    variable cases
    variable sets
    set result [dict create]
    dict for {case times} $cases {
        set levels [dict create]
        foreach line [dict keys $schedule] {
            dict set levels $line [level $schedule $line [dict get $times before]]
        }
        dict set result $case [state $cell $levels [dict get $sets $case] $transient $case]
    }
    return $result
}

# Rename the columns of a copy of the group, in its load lines
proc ::pausize::pixel::gain::rename {copy lines names} {
    set map {}
    foreach name $names {
        lappend map $name ${copy}_$name
    }
    return [lmap line $lines {string map $map $line}]
}

# Place a copy of the group whose named ports get nodes of their own
proc ::pausize::pixel::gain::place {cell copy own} {
    set ports [lmap port [dict get $cell ports] {
        expr {$port in $own ? "${copy}_$port" : $port}
    }]
    return "x$copy [join $ports] [dict get $cell name]"
}

# Name a net of a copy as the testbench sees it
proc ::pausize::pixel::gain::node {cell copy own net} {
    if {$net in [dict get $cell ports]} {
        return [expr {$net in $own ? "${copy}_$net" : $net}]
    }
    return x$copy.$net
}

# Write the include lines of a deck
proc ::pausize::pixel::gain::includes {header netlist} {
    return [list ".include \"[file normalize $header]\"" ".include \"[file normalize $netlist]\""]
}

# Write the transient deck
#
# A dark copy of the group with the same controls and its own column load
# takes no charge. Each step is read against it, so that the leakage of the
# floating nodes and the tails of the switch edges drop out.
proc ::pausize::pixel::gain::transient_deck {header netlist cell load} {
    variable schedule
    variable cases
    variable stop_ns
    variable charge_fC
    variable width_ns
    variable step_ns
    variable options
    variable sense
    variable column
    variable floating
    lassign $load current capacitance
    set lines [list "* gain: HG and LG cases of pixel 00 with a dark copy" {*}[includes $header $netlist]]
    lappend lines {*}[::pausize::pixel::drive::supplies] {*}[::pausize::pixel::drive::controls $schedule]
    set loads [::pausize::pixel::drive::loads $current $capacitance]
    lappend lines {*}$loads [::pausize::pixel::drive::instance $cell]
    lappend lines {*}[rename dark $loads {col0 col1}] [place $cell dark {col0 col1}]
    dict for {case times} $cases {
        lappend lines [::pausize::pixel::drive::inject $case $sense [dict get $times inject] \
            $width_ns $charge_fC]
    }
    if {$options ne ""} {
        lappend lines ".options $options"
    }

    # Read each step against the dark copy and every floating net's level
    lappend lines ".control" "set num_threads=1" [format "tran %gn %gn" $step_ns $stop_ns]
    set dark [node $cell dark {col0 col1} $column]
    set dut [::pausize::bench::node $cell $column]
    set dark_sense [node $cell dark {col0 col1} $sense]
    set dut_sense [::pausize::bench::node $cell $sense]
    lappend lines "let col_drop = v($dark) - v($dut)" "let node_drop = v($dark_sense) - v($dut_sense)"
    dict for {case times} $cases {
        foreach sample {before after} {
            set at [dict get $times $sample]n
            lappend lines "meas tran ${case}_col_$sample find col_drop at=$at" \
                "meas tran ${case}_node_$sample find node_drop at=$at"
        }
        foreach net [nets $cell] {
            if {[regexp $floating $net]} {
                lappend lines "meas tran ${case}_level_$net find v([::pausize::bench::node $cell $net])\
                    at=[dict get $times before]n"
            }
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Name the values that the transient log must hold
proc ::pausize::pixel::gain::transient_names {cell} {
    variable cases
    variable floating
    set names {}
    foreach case [dict keys $cases] {
        foreach kind {col node} {
            foreach sample {before after} {
                lappend names ${case}_${kind}_$sample
            }
        }
        foreach net [nets $cell] {
            if {[regexp $floating $net]} {
                lappend names ${case}_level_$net
            }
        }
    }
    return $names
}

# Work out the steps of each case, in V, at the column and the sense node
proc ::pausize::pixel::gain::steps {values} {
    variable cases
    variable least_step_V
    set result [dict create]
    foreach case [dict keys $cases] {
        foreach kind {col node} {
            set step [expr {[dict get $values ${case}_${kind}_after] - [dict get $values ${case}_${kind}_before]}]
            if {$kind eq "col" && $step < $least_step_V} {
                error [format "the column step of case %s is %.3f mV, below %.3f mV" $case \
                    [expr {1e3 * $step}] [expr {1e3 * $least_step_V}]]
            }
            dict set result $case $kind $step
        }
    }
    return $result
}

# Write the deck of both operating points
#
# Each case has its own copy of the group with its control lines held at
# the sample's levels and its floating nets pinned. S is held through an
# inductor, which the DC sweep sees as a short and the AC read as open, so
# that an AC current into S reads its capacitance.
proc ::pausize::pixel::gain::operating_deck {header netlist cell load states} {
    variable sense
    variable sweep_V
    variable frequency
    variable inductance
    lassign $load current capacitance
    set own [lmap port [dict get $cell ports] {expr {$port in {vdd vss vrst} ? [continue] : $port}}]
    set lines [list "* gain: operating points of the HG and LG cases" {*}[includes $header $netlist]]
    lappend lines {*}[::pausize::pixel::drive::supplies]
    dict for {case state} $states {
        lappend lines "" "* case $case"
        dict for {line value} [dict get $state levels] {
            lappend lines "V${case}_$line ${case}_$line 0 [expr {$value ? "{vdd}" : 0}]"
        }
        lappend lines {*}[rename $case [::pausize::pixel::drive::loads $current $capacitance] {col0 col1}]
        lappend lines [place $cell $case $own]
        set target [node $cell $case $own $sense]
        lappend lines [format "V%s_level %s_level 0 %.9g" $case $case [dict get $state level]] \
            "V${case}_sweep ${case}_held ${case}_level 0" \
            "L${case}_held ${case}_held $target $inductance" \
            "I${case}_ac 0 $target dc 0 ac 1"
        dict for {net value} [dict get $state pins] {
            lappend lines [format "V%s_pin_%s %s 0 %.9g" $case $net [node $cell $case $own $net] $value]
        }
    }

    # Sweep each case's S and print every net's level and gain from S
    lappend lines "" ".control" "set num_threads=1" "set numdgt=10"
    dict for {case state} $states {
        set target [node $cell $case $own $sense]
        lappend lines "dc V${case}_sweep [expr {-$sweep_V}] $sweep_V $sweep_V" \
            "let ${case}_points = length(v($target))" "print ${case}_points" \
            "let ${case}_span = v($target)\[2\] - v($target)\[0\]"
        foreach net [nets $cell] {
            set probe v([node $cell $case $own $net])
            lappend lines "let ${case}_v_$net = $probe\[1\]" "print ${case}_v_$net" \
                "let ${case}_w_$net = ($probe\[2\] - $probe\[0\]) / ${case}_span" "print ${case}_w_$net"
        }
    }
    lappend lines [format "ac lin 1 %g %g" $frequency $frequency]
    dict for {case state} $states {
        set target [node $cell $case $own $sense]
        lappend lines "let ${case}_c_ac = imag(1 / v($target)) / (2 * pi * $frequency)" "print ${case}_c_ac"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Name the values that the log of the operating points must hold
proc ::pausize::pixel::gain::operating_names {cell cases} {
    set names {}
    foreach case $cases {
        lappend names ${case}_points ${case}_c_ac
        foreach net [nets $cell] {
            lappend names ${case}_v_$net ${case}_w_$net
        }
    }
    return $names
}

# Read each case's levels, gains from S and AC capacitance from the log
proc ::pausize::pixel::gain::operating_read {log cell cases} {
    set values [::pausize::bench::measures $log [operating_names $cell $cases]]
    set result [dict create]
    foreach case $cases {
        if {[dict get $values ${case}_points] != 3} {
            error "the sweep of case $case has [dict get $values ${case}_points] points, expected 3"
        }
        dict set result $case c_ac [dict get $values ${case}_c_ac]
        foreach net [nets $cell] {
            dict set result $case v $net [dict get $values ${case}_v_$net]
            dict set result $case w $net [dict get $values ${case}_w_$net]
        }
    }
    return $result
}

# List the devices with a terminal on S
proc ::pausize::pixel::gain::touching {cell set} {
    set result {}
    foreach device [devices $cell] {
        foreach net [lindex $device 1] {
            if {$net in $set} {
                lappend result $device
                break
            }
        }
    }
    return $result
}

# Write the deck of every device on S, alone, at each case's operating point
#
# Each terminal has a source at its net's level whose AC amplitude is the
# net's gain from S, so the charge that the S terminals draw at a low
# frequency is the device's share of the capacitance of S. The kit's
# operating-point capacitances leave out the overlap and fringe parts, so
# they are not used.
proc ::pausize::pixel::gain::device_deck {header netlist cell states operating} {
    variable frequency
    set lines [list "* gain: devices on S at the operating points" {*}[includes $header $netlist]]
    set reads {}
    dict for {case state} $states {
        set set [dict get $state set]
        foreach device [touching $cell $set] {
            lassign $device name nets terminals words
            set copy ${case}_$name
            set nodes {}
            set currents {}
            foreach net $nets terminal $terminals {
                set node ${copy}_$terminal
                lappend nodes $node
                lappend lines [format "V%s %s 0 dc %.9g ac %.9g" $node $node \
                    [dict get $operating $case v $net] [dict get $operating $case w $net]]
                if {$net in $set} {
                    lappend currents "i(V$node)"
                }
            }
            lappend lines "X$copy [join $nodes] [join $words]"
            lappend reads "let ${case}_q_$name = -imag([join $currents { + }]) / (2 * pi * $frequency)" \
                "print ${case}_q_$name"
        }
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=10" \
        [format "ac lin 1 %g %g" $frequency $frequency] {*}$reads ".endc" ".end" ""
    return [join $lines \n]
}

# Read each case's device charges from the log, in F per V of S
proc ::pausize::pixel::gain::device_read {log cell states} {
    set names {}
    dict for {case state} $states {
        foreach device [touching $cell [dict get $state set]] {
            lappend names ${case}_q_[lindex $device 0]
        }
    }
    set values [::pausize::bench::measures $log $names]
    set result [dict create]
    dict for {case state} $states {
        foreach device [touching $cell [dict get $state set]] {
            set name [lindex $device 0]
            dict set result $case $name [dict get $values ${case}_q_$name]
        }
    }
    return $result
}

# Sum the capacitance of a set of nets, in F
#
# Every device on the set counts its charge from the AC read, and every
# plain capacitor with one end on the set counts C (1 - w) of the other
# end's gain w from the set. The result holds the total and each part as
# {element farads}. Only the gains of the nets that enter the sum are
# checked, because a follower output whose select is open is held by
# subthreshold currents alone and its gain from S is ill-defined.
proc ::pausize::pixel::gain::capacitance {cell set gains charges} {
    set all [nets $cell]
    foreach net $set {
        if {$net ni $all} {
            error "net $net of S is not in the netlist"
        }
    }

    # Count the devices on the set
    set parts {}
    foreach device [touching $cell $set] {
        lassign $device name nets
        if {![dict exists $charges $name]} {
            error "device $name on S has no AC result"
        }
        set value [dict get $charges $name]
        if {![::pausize::bench::finite $value]} {
            error "device $name on S has a charge of '$value'"
        }
        foreach net $nets {
            weight $gains $net $name
        }
        lappend parts [list $name $value]
    }

    # Count the wiring from the set to other nets
    foreach wire [wires $cell] {
        lassign $wire name a b farads
        set inside [expr {($a in $set) + ($b in $set)}]
        if {$inside != 1} continue
        set other [expr {$a in $set ? $b : $a}]
        lappend parts [list $name [expr {$farads * (1.0 - [weight $gains $other $name])}]]
    }
    set total 0.0
    foreach part $parts {
        set total [expr {$total + [lindex $part 1]}]
    }
    return [dict create total $total parts $parts]
}

# Sum the set of every case
proc ::pausize::pixel::gain::sums {cell states operating charges} {
    set result [dict create]
    dict for {case state} $states {
        dict set result $case [capacitance $cell [dict get $state set] [dict get $operating $case w] \
            [dict get $charges $case]]
    }
    return $result
}

# Read a net's gain from S and check its range
proc ::pausize::pixel::gain::weight {gains net element} {
    variable gain_range
    variable gain_slack
    lassign $gain_range least most
    if {![dict exists $gains $net]} {
        error "no gain from S of net $net, on $element"
    }
    set gain [dict get $gains $net]
    if {![::pausize::bench::finite $gain] || $gain < $least - $gain_slack || $gain > $most} {
        error "net $net has a gain of $gain from S, outside $least to $most"
    }
    return $gain
}

# Pick the largest parts, largest first, the first of equals
proc ::pausize::pixel::gain::largest {parts count} {
    return [lrange [lsort -real -decreasing -index 1 $parts] 0 [expr {$count - 1}]]
}

# Error of the simulated ratio against the estimate, in % of the estimate
proc ::pausize::pixel::gain::error_pct {simulated estimated} {
    foreach value [list $simulated $estimated] {
        if {![::pausize::bench::finite $value] || $value <= 0} {
            error "ratio '$value' is not a positive number"
        }
    }
    return [expr {100.0 * abs($simulated - $estimated) / $estimated}]
}

# Work out the figures from the steps and the sums
proc ::pausize::pixel::gain::results {steps csn ctotal csn_ac ctotal_ac} {
    variable charge_fC
    variable electron
    set charge [expr {1e-15 * $charge_fC}]
    set ratio_sim [expr {[dict get $steps hg col] / [dict get $steps lg col]}]
    set ratio_est [expr {$ctotal / $csn}]
    set result [dict create \
        ratio_err_pct [error_pct $ratio_sim $ratio_est] \
        ratio_sim $ratio_sim \
        ratio_est $ratio_est \
        ratio_node [expr {[dict get $steps hg node] / [dict get $steps lg node]}] \
        csn_ff [expr {1e15 * $csn}] \
        con_ff [expr {1e15 * ($ctotal - $csn)}] \
        ctotal_ff [expr {1e15 * $ctotal}] \
        csn_ac_ff [expr {1e15 * $csn_ac}] \
        ctotal_ac_ff [expr {1e15 * $ctotal_ac}] \
        cg_hg_uv_e [expr {1e6 * $electron * [dict get $steps hg col] / $charge}] \
        cg_lg_uv_e [expr {1e6 * $electron * [dict get $steps lg col] / $charge}]]
    dict for {name value} $result {
        if {![::pausize::bench::finite $value]} {
            error "figure $name is not a number: '$value'"
        }
    }
    return $result
}

# Compare the AC read of a set with its sum, in %
#
# The AC read takes in every net that the closed switches join to S, so a
# fault that joins another node makes it miss the sum while the sum still
# holds for S. A miss past the limit is a warning, and the figure of the run
# shows the fault.
proc ::pausize::pixel::gain::cross_check {name summed read} {
    variable cross_limit_pct
    if {![::pausize::bench::finite $read] || ![::pausize::bench::finite $summed] || $summed == 0} {
        error "$name by AC is '$read' against a sum of '$summed'"
    }
    set miss [expr {100.0 * abs($read - $summed) / abs($summed)}]
    if {$miss > $cross_limit_pct} {
        puts [format "gain: warning: %s by AC is %.3f fF, %.2f %% from the sum of %.3f fF" $name \
            [expr {1e15 * $read}] $miss [expr {1e15 * $summed}]]
    }
    return $miss
}

# Run the bench in the signoff run folder
proc ::pausize::pixel::gain::main {arguments} {
    variable root
    variable step_ns
    variable options
    variable figures

    # Take a step or options of a comparison run
    foreach {option value} $arguments {
        switch -- $option {
            -step {set step_ns $value}
            -options {set options $value}
            default {error "unknown option '$option', expected -step or -options"}
        }
    }
    set started [clock milliseconds]
    lassign [::pausize::bench::environment] folder header path
    set cell [::pausize::bench::cell $path]
    set load [::pausize::pixel::drive::column_load [file join $root build pixel record.dict]]
    puts [format "gain: %s, column load %.3g A and %.3g F, step %g ns" [dict get $cell name] {*}$load $step_ns]

    # Run both cases
    set log [::pausize::bench::simulate $folder gain_tran [transient_deck $header $path $cell $load]]
    set transient [::pausize::bench::measures $log [transient_names $cell]]
    set steps [steps $transient]
    dict for {case step} $steps {
        puts [format "gain: %s step %.4f mV at the column, %.4f mV at the sense node" $case \
            [expr {1e3 * [dict get $step col]}] [expr {1e3 * [dict get $step node]}]]
    }

    # Hold each case's state and sweep S
    set states [states $cell $transient]
    foreach case [dict keys $states] {
        set pins [lmap {net value} [dict get $states $case pins] {format "%s %.4f V" $net $value}]
        puts [format "gain: %s holds S {%s} at %.4f V and pins %s" $case [dict get $states $case set] \
            [dict get $states $case level] [join $pins {, }]]
    }
    set log [::pausize::bench::simulate $folder gain_op [operating_deck $header $path $cell $load $states]]
    set operating [operating_read $log $cell [dict keys $states]]

    # Read the devices on S and sum each set
    set log [::pausize::bench::simulate $folder gain_devices [device_deck $header $path $cell $states $operating]]
    set sums [sums $cell $states $operating [device_read $log $cell $states]]
    set csn [dict get $sums hg total]
    set ctotal [dict get $sums lg total]
    set csn_ac [dict get $operating hg c_ac]
    set ctotal_ac [dict get $operating lg c_ac]
    foreach {name summed read} [list Csn $csn $csn_ac Ctotal $ctotal $ctotal_ac] {
        puts [format "gain: %s %.3f fF summed, %.3f fF by AC, %.3f %% apart" $name [expr {1e15 * $summed}] \
            [expr {1e15 * $read}] [cross_check $name $summed $read]]
    }
    foreach part [largest [dict get $sums hg parts] 3] {
        lassign $part name farads
        puts [format "gain: part of Csn %s %.3f fF" $name [expr {1e15 * $farads}]]
    }

    # Print the figures once all of them are known
    set result [results $steps $csn $ctotal $csn_ac $ctotal_ac]
    puts [format "gain: bench ran in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    foreach name $figures {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::pausize::pixel::gain::main $::argv} message]} {
        puts stderr "gain: $message"
        exit 1
    }
    exit 0
}
