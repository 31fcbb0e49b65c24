# Unit fingers of the leaf cells

namespace eval ::pausize::devices {
    # Each unit finger is one gate of width w over its own source and drain
    # diffusions, which reach sd um past the gate on either side. nv06 is the
    # pixel's native follower, which the pixel group draws in its own strip.
    variable units [dict create \
        n05 {model sky130_fd_pr__nfet_g5v0d10v5 type n w 5 l 0.5 sd 0.61} \
        n1  {model sky130_fd_pr__nfet_g5v0d10v5 type n w 5 l 1   sd 0.61} \
        n2  {model sky130_fd_pr__nfet_g5v0d10v5 type n w 5 l 2   sd 0.61} \
        p05 {model sky130_fd_pr__pfet_g5v0d10v5 type p w 5 l 0.5 sd 0.61} \
        p1  {model sky130_fd_pr__pfet_g5v0d10v5 type p w 5 l 1   sd 0.61} \
        p2  {model sky130_fd_pr__pfet_g5v0d10v5 type p w 5 l 2   sd 0.61} \
        p8  {model sky130_fd_pr__pfet_g5v0d10v5 type p w 2 l 8   sd 0.61} \
        nv06 {model sky130_fd_pr__nfet_03v3_nvt type n w 1 l 0.6 sd 0.45} \
    ]
}

# List the unit finger names
proc ::pausize::devices::names {} {
    variable units
    return [dict keys $units]
}

# Return one field of a unit finger
proc ::pausize::devices::get {unit field} {
    variable units
    if {![dict exists $units $unit]} {
        error "unknown unit finger '$unit'"
    }
    return [dict get $units $unit $field]
}

# Return the diffusion areas and perimeters of one finger
proc ::pausize::devices::geometry {unit} {
    set w [get $unit w]
    set sd [get $unit sd]
    set area [expr {$w * $sd}]
    set perimeter [expr {2.0 * ($w + $sd)}]
    return [dict create ad $area as $area pd $perimeter ps $perimeter]
}

# Finger cell outline and pin centres
#
# The cell origin is the lower-left corner of the diffusion. Each pin is a
# via1 landing with a met2 pad; the tiler runs met2 upward from the pad top.
proc ::pausize::devices::pins {unit} {
    set w [get $unit w]
    set l [get $unit l]
    set sd [get $unit sd]
    set width [expr {2.0 * $sd + $l}]
    set source [list 0.255 [expr {$w - 0.07}]]
    set drain [list [expr {$width - 0.255}] [expr {$w - 0.07}]]
    set gate [list [expr {$sd + $l / 2.0}] [expr {$w + 1.05}]]
    return [dict create s $source d $drain g $gate]
}

# Return the finger pitch and the cell extent in y
proc ::pausize::devices::outline {unit} {
    set w [get $unit w]
    set l [get $unit l]
    set sd [get $unit sd]
    set width [expr {2.0 * $sd + $l}]
    return [dict create width $width pitch [expr {$width + 0.6}] \
        bottom -0.3 top [expr {$w + 1.05}]]
}
