# Design record files

namespace eval ::pausize::record {}

# Write a design record
proc ::pausize::record::write {path record} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $record
    close $channel
    return $path
}

# Read a design record and check its main sections
proc ::pausize::record::read {path} {
    if {![file exists $path]} {
        error "no design record at '$path' (run 'pausize size [file tail [file dirname $path]]' first)"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "design record '$path' is garbled: not a dictionary"
    }
    foreach key {devices caps ports corners} {
        if {![dict exists $text $key]} {
            error "design record '$path' is garbled: no '$key' section"
        }
    }
    dict for {name device} [dict get $text devices] {
        foreach field {unit fingers d g s b role} {
            if {![dict exists $device $field]} {
                error "design record '$path' is garbled: device '$name' has no '$field'"
            }
        }
        if {![string is integer -strict [dict get $device fingers]] || [dict get $device fingers] < 1} {
            error "design record '$path' is garbled: device '$name' has [dict get $device fingers] fingers"
        }
    }
    return [string trim $text]
}
