# Sign-off corners

namespace eval ::pausize::corners {
    variable corners [dict create]
    variable derived [dict create]
    variable source ""
}

# Parse one TOML value
#
# Arrays become Tcl lists and inline tables dicts, so that a row such as
# at = {temp = [85]} reads as the signoff command reads it.
proc ::pausize::corners::value {text where} {
    set text [string trim $text]
    set index 0
    set result [element $text index $where]

    # Allow only a comment after the value
    set rest [string trim [string range $text $index end]]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        error "$where: cannot parse value '$text'"
    }
    return $result
}

# Parse the value that starts at index, and move index past it
proc ::pausize::corners::element {text indexName where} {
    upvar 1 $indexName index
    skip $text index
    set head [string index $text $index]

    # Take a quoted string with its escapes
    if {$head eq "\""} {
        if {![regexp -start $index {\A"((?:[^"\\]|\\.)*)"} $text match body]} {
            error "$where: cannot parse value '$text'"
        }
        incr index [string length $match]
        return [subst -nocommands -novariables $body]
    }

    # Take an array of values
    if {$head eq "\["} {
        incr index
        set items {}
        skip $text index
        while {[string index $text $index] ne "\]"} {
            lappend items [element $text index $where]
            skip $text index
            switch -- [string index $text $index] {
                , {incr index; skip $text index}
                \] {}
                default {error "$where: cannot parse value '$text'"}
            }
        }
        incr index
        return $items
    }

    # Take an inline table of keys and values
    if {$head eq "\{"} {
        incr index
        set table [dict create]
        skip $text index
        while {[string index $text $index] ne "\}"} {
            if {![regexp -start $index {\A([A-Za-z0-9_-]+)\s*=} $text match key]} {
                error "$where: cannot parse value '$text'"
            }
            incr index [string length $match]
            if {[dict exists $table $key]} {
                error "$where: key '$key' is given twice"
            }
            dict set table $key [element $text index $where]
            skip $text index
            switch -- [string index $text $index] {
                , {incr index; skip $text index}
                \} {}
                default {error "$where: cannot parse value '$text'"}
            }
        }
        incr index
        return $table
    }

    # Take a bare word up to a separator or comment
    regexp -start $index {\A[^,\]\}#\s]*} $text word
    incr index [string length $word]
    if {$word in {true false}} {
        return $word
    }
    if {[regexp {^[+-]?(0|[1-9][0-9_]*)(\.[0-9_]+)?([eE][+-]?[0-9]+)?$} $word]} {
        set number [string map {_ {}} $word]
        if {[string is double -strict $number]} {
            return $number
        }
    }
    if {$word eq ""} {
        set word $text
    }
    error "$where: cannot parse value '$word'"
}

# Move index past blanks
proc ::pausize::corners::skip {text indexName} {
    upvar 1 $indexName index
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
}

# Read the TOML subset of a limits file
proc ::pausize::corners::parse {path} {
    if {![file readable $path]} {
        error "corner file '$path' is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set top [dict create]
    set arrays [dict create]
    set tables [dict create]
    set current top
    set table [dict create]
    set number 0

    # Collect tables line by line
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(?:#.*)?$} $line -> name]} {
            store $current $table top arrays tables
            set current [list array $name]
            set table [dict create]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(?:#.*)?$} $line -> name]} {
            store $current $table top arrays tables
            if {[dict exists $tables $name]} {
                error "$where: table '$name' is given twice"
            }
            set current [list table $name]
            set table [dict create]
            continue
        }
        if {[regexp {^\[} $line]} {
            error "$where: unsupported table header '$line'"
        }

        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key text]} {
            error "$where: cannot parse line '$line'"
        }
        if {[dict exists $table $key]} {
            error "$where: key '$key' is given twice"
        }
        dict set table $key [value $text $where]
    }

    store $current $table top arrays tables
    return [dict create top $top arrays $arrays tables $tables]
}

# File a finished table as the top level, one entry of an array or a plain table
proc ::pausize::corners::store {current table topVar arraysVar tablesVar} {
    upvar 1 $topVar top $arraysVar arrays $tablesVar tables
    switch -- [lindex $current 0] {
        top {set top $table}
        array {dict lappend arrays [lindex $current 1] $table}
        table {dict set tables [lindex $current 1] $table}
    }
}

# Load the corners of a limits file
proc ::pausize::corners::load {path} {
    variable corners
    variable derived
    variable source

    set parsed [parse $path]
    if {![dict exists $parsed arrays corner]} {
        error "corner file '$path' has no \[\[corner\]\] tables"
    }

    set loaded [dict create]
    set index 0
    foreach corner [dict get $parsed arrays corner] {
        incr index
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "corner $index of '$path' has no '$key'"
            }
        }
        set name [dict get $corner name]
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "corner '$name' of '$path': $key is not a number"
            }
        }
        if {[dict exists $loaded $name]} {
            error "corner '$name' appears twice in '$path'"
        }
        dict set loaded $name $corner
    }

    # Corners that a row adds at other temperatures
    #
    # A row such as settle_slow_hot holds its figure at a corner moved to
    # another temperature. Each such case is named after its corner and
    # temperature (ss_cold_t85) and keeps the corner's other settings.
    set extra [dict create]
    if {[dict exists $parsed arrays spec]} {
        foreach row [dict get $parsed arrays spec] {
            if {![dict exists $row at]} continue
            set at [dict get $row at]
            set keys [dict keys $at]
            if {$keys ne "temp"} {
                error "row '[dict get $row name]' of '$path' moves [join $keys {, }], only temp is read"
            }
            set bases [expr {[dict exists $row corners] ? [dict get $row corners] : [dict keys $loaded]}]
            foreach base $bases {
                if {![dict exists $loaded $base]} {
                    error "row '[dict get $row name]' of '$path' names unknown corner '$base'"
                }
                foreach temp [dict get $at temp] {
                    if {![string is double -strict $temp]} {
                        error "row '[dict get $row name]' of '$path': temp $temp is not a number"
                    }
                    if {$temp == [dict get $loaded $base temp]} continue
                    set name [format "%s_t%s" $base [string map {- m . p} $temp]]
                    set corner [dict get $loaded $base]
                    dict set corner name $name
                    dict set corner temp $temp
                    dict set corner base $base
                    dict set extra $name $corner
                }
            }
        }
    }

    set corners $loaded
    set derived $extra
    set source $path
    return [dict keys $corners]
}

# List the corners that rows add at other temperatures
proc ::pausize::corners::derived {} {
    variable derived
    variable source
    if {$source eq ""} {
        error "no corner file loaded"
    }
    return [dict keys $derived]
}

# List every corner, the signed-off ones first
proc ::pausize::corners::all {} {
    return [list {*}[names] {*}[derived]]
}

# List the corner names in file order
proc ::pausize::corners::names {} {
    variable corners
    variable source
    if {$source eq ""} {
        error "no corner file loaded"
    }
    return [dict keys $corners]
}

# Return one corner as a dict
proc ::pausize::corners::get {name} {
    variable corners
    variable derived
    variable source
    if {$source eq ""} {
        error "no corner file loaded"
    }
    if {[dict exists $derived $name]} {
        return [dict get $derived $name]
    }
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [all] {, }])"
    }
    return [dict get $corners $name]
}

# Tell whether a corner is loaded
proc ::pausize::corners::exists {name} {
    variable corners
    variable derived
    return [expr {[dict exists $corners $name] || [dict exists $derived $name]}]
}
