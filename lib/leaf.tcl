# Leaf cells

namespace eval ::leaf {}

# Paint one rectangle in um
proc ::leaf::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw a via1 landing with met2 pad centred at x, top at y
proc ::leaf::pin_stack {x top} {
    rect metal2 [expr {$x - 0.13}] [expr {$top - 0.32}] [expr {$x + 0.13}] $top
    rect via1 [expr {$x - 0.13}] [expr {$top - 0.29}] [expr {$x + 0.13}] [expr {$top - 0.03}]
}

# Draw one unit finger, or a dummy with all terminals tied together
proc ::leaf::finger {unit {dummy 0}} {
    set type [::pausize::devices::get $unit type]
    set w [::pausize::devices::get $unit w]
    set l [::pausize::devices::get $unit l]
    set sd [::pausize::devices::get $unit sd]
    set name [expr {$dummy ? "dummy_$unit" : "fin_$unit"}]
    load $name -silent
    set width [expr {2.0 * $sd + $l}]
    set xg [expr {$sd + $l / 2.0}]
    set diff ${type}diff

    # Diffusion and gate, native where the model is
    set gate mv${type}fet
    if {[string match *_nvt [::pausize::devices::get $unit model]]} {
        set gate nnfet
    }
    rect mv$diff 0 0 $width $w
    rect $gate $sd 0 [expr {$sd + $l}] $w
    rect poly $sd -0.3 [expr {$sd + $l}] 0
    rect poly $sd $w [expr {$sd + $l}] [expr {$w + 0.8}]

    # Source and drain contact strips
    foreach x [list 0.255 [expr {$width - 0.255}]] {
        rect mv${type}dc [expr {$x - 0.085}] 0.2 [expr {$x + 0.085}] [expr {$w - 0.2}]
        rect locali [expr {$x - 0.085}] 0.12 [expr {$x + 0.085}] [expr {$w - 0.12}]
        rect mcon [expr {$x - 0.085}] 0.3 [expr {$x + 0.085}] [expr {$w - 0.45}]
        rect metal1 [expr {$x - 0.145}] 0.24 [expr {$x + 0.145}] [expr {$w - 0.07}]
        pin_stack $x [expr {$w - 0.07}]
    }

    # Gate contact above the diffusion
    rect locali [expr {$xg - 0.17}] [expr {$w + 0.38}] [expr {$xg + 0.17}] [expr {$w + 0.72}]
    rect pc [expr {$xg - 0.085}] [expr {$w + 0.465}] [expr {$xg + 0.085}] [expr {$w + 0.635}]
    rect mcon [expr {$xg - 0.085}] [expr {$w + 0.465}] [expr {$xg + 0.085}] [expr {$w + 0.635}]
    rect metal1 [expr {$xg - 0.145}] [expr {$w + 0.405}] [expr {$xg + 0.145}] [expr {$w + 1.05}]
    pin_stack $xg [expr {$w + 1.05}]

    # Cover a PMOS finger with its own n-well
    if {$type eq "p"} {
        rect nwell -0.5 -0.6 [expr {$width + 0.5}] [expr {$w + 1.3}]
    }

    # Tie every terminal of a dummy together on met1
    if {$dummy} {
        rect metal1 0.11 [expr {$w - 0.4}] [expr {$width - 0.11}] [expr {$w + 0.7}]
    }
    save $name
}

# Draw one tap unit of a guard ring, 1 um along and 0.6 um across
#
# The upright copy for the sides of a ring is the same unit with x and y
# exchanged.
proc ::leaf::tap {type} {
    set shapes [list \
        mv${type}sd 0 0 1.0 0.6 \
        mv${type}sc 0.415 0.215 0.585 0.385 \
        locali 0 0.215 1.0 0.385 \
        mcon 0.415 0.215 0.585 0.385 \
        metal1 0 0.155 1.0 0.445]
    foreach {name upright} [list tap_$type 0 tap_${type}_v 1] {
        load $name -silent
        foreach {layer x1 y1 x2 y2} $shapes {
            if {$upright} {
                rect $layer $y1 $x1 $y2 $x2
            } else {
                rect $layer $x1 $y1 $x2 $y2
            }
        }
        save $name
    }
}

# Draw a square MiM unit of one side in um with its two pins below the plate
#
# The bottom plate lands on a via2 1.5 um from the left edge and the top plate
# leaves on a met4 tab 1.5 um from the right edge, both below the capacitor.
proc ::leaf::capunit {side} {
    set right [expr {$side - 1.5}]
    load cap_unit -silent
    rect metal3 -0.2 -1.2 [expr {$side + 0.2}] [expr {$side + 0.2}]
    rect mimcap 0 0 $side $side
    rect mimcc 0.4 0.4 [expr {$side - 0.4}] [expr {$side - 0.4}]
    rect metal4 0.2 0.2 [expr {$side - 0.2}] [expr {$side - 0.2}]
    rect metal4 [expr {$right - 0.2}] -1.6 [expr {$right + 0.2}] 0.2
    rect metal2 1.35 -1.08 1.65 -0.66
    rect via2 1.36 -1.02 1.64 -0.74
    save cap_unit
}

# Draw every unit finger, the dummy and the tap units
proc ::leaf::all {} {
    foreach unit [::pausize::devices::names] {
        finger $unit
    }
    finger n1 1
    tap p
    tap n
}
