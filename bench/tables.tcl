# gm/ID table benchmark

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {devices corners table} {
    source [file join $root lib $name.tcl]
}
set limits [file join $root signoff integrator.limits.toml]

# Folders, relative to the project root
set binary_folder [file join build tables]
set text_folder [file join build bench text]
set outputs [dict create binary [file join build bench binary] \
    text [file join build bench text_size]]

# Report a failure and leave
proc fail {message} {
    puts stderr "bench: $message"
    exit 1
}

# Return the milliseconds since a clock microseconds stamp
proc milliseconds_since {started} {
    return [expr {([clock microseconds] - $started) / 1000.0}]
}

# Convert bytes to MB
proc megabytes {bytes} {
    return [expr {$bytes / 1e6}]
}

# Run pausize in a subprocess and return its output
#
# A run that exits non-zero stops the benchmark with its output on stderr,
# because a time taken from a failed run means nothing.
proc run_pausize {prefix arguments} {
    set command [list {*}$prefix [info nameofexecutable] bin/pausize {*}$arguments]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set reason "exited with status [lindex $code 2]"
            }
            CHILDKILLED {
                set reason "was killed by [lindex $code 2]"
            }
            default {
                set reason "could not run: $output"
                set output ""
            }
        }
        if {$output ne ""} {
            puts stderr $output
        }
        fail "'[join $command]' $reason"
    }
    return $output
}

# Read a file as bytes
proc read_bytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set content [read $channel]
    close $channel
    return $content
}

# Write the text form of every table
proc export_text {folder} {
    puts "bench: exporting the text form into $folder"
    set started [clock microseconds]
    set output [run_pausize {} [list export $folder]]
    set count [regexp -all -line {^export: wrote } $output]
    puts [format "bench: exported %d tables in %.1f s" $count \
        [expr {[milliseconds_since $started] / 1000.0}]]
}

# Time one load of each table in both forms
#
# The cache is dropped before every load so that each one reads and checks
# its file in full.
proc time_loads {corners units folders} {
    set totals [dict create binary_time 0.0 text_time 0.0 binary_bytes 0 text_bytes 0]
    puts "bench: loading [expr {[llength $corners] * [llength $units]}] tables in each form"
    puts [format "  %-8s %-5s %10s %10s %10s %10s" corner unit "binary ms" "text ms" \
        "binary MB" "text MB"]
    foreach corner $corners {
        foreach unit $units {
            foreach form {binary text} {
                set folder [dict get $folders $form]
                set path [::pausize::table::file_of $folder $corner $unit $form]
                ::pausize::table::forget
                set started [clock microseconds]
                if {[catch {::pausize::table::load $folder $corner $unit $form} message]} {
                    fail "cannot load the $form table of $unit at $corner: $message"
                }
                set time($form) [milliseconds_since $started]
                set bytes($form) [file size $path]
                dict set totals ${form}_time [expr {[dict get $totals ${form}_time] + $time($form)}]
                dict incr totals ${form}_bytes $bytes($form)
            }
            puts [format "  %-8s %-5s %10.1f %10.1f %10.2f %10.2f" $corner $unit \
                $time(binary) $time(text) [megabytes $bytes(binary)] [megabytes $bytes(text)]]
        }
    }
    ::pausize::table::forget
    puts [format "  %-14s %10.1f %10.1f %10.2f %10.2f" total \
        [dict get $totals binary_time] [dict get $totals text_time] \
        [megabytes [dict get $totals binary_bytes]] [megabytes [dict get $totals text_bytes]]]
    return $totals
}

# Choose the core pinning of the sizing runs
#
# taskset is tried once before it is used, since a container may not allow
# core 0 and the sizing runs would then fail for a reason of no interest here.
proc pinning {} {
    if {[auto_execok taskset] eq ""} {
        puts "bench: taskset is not on the PATH, the sizing runs are not pinned"
        return {}
    }
    if {[catch {exec taskset -c 0 [info nameofexecutable] << exit} message]} {
        puts "bench: taskset cannot pin to core 0 ($message), the sizing runs are not pinned"
        return {}
    }
    puts "bench: the sizing runs are pinned to core 0 with taskset"
    return {taskset -c 0}
}

# Time the sizing of the integrator from each form
proc time_sizing {prefix outputs text_folder} {
    set arguments [dict create \
        binary [list size integrator -out [dict get $outputs binary]] \
        text [list size integrator -tables $text_folder -text -out [dict get $outputs text]]]
    set walls [dict create]
    foreach form {binary text} {
        set output [dict get $outputs $form]
        set record [file join $output record.dict]

        # Drop the records of an earlier run
        file delete $record [file join $output record.txt]

        puts "bench: sizing the integrator from the $form tables"
        set started [clock microseconds]
        run_pausize $prefix [dict get $arguments $form]
        set seconds [expr {[milliseconds_since $started] / 1000.0}]
        if {![file exists $record]} {
            fail "the $form sizing run wrote no record at $record"
        }
        puts [format "bench: %s sizing done in %.2f s" $form $seconds]
        dict set walls $form $seconds
    }
    puts [format "  %-14s %10s %10s" "" binary text]
    puts [format "  %-14s %10.2f %10.2f" "size wall s" [dict get $walls binary] \
        [dict get $walls text]]
    return $walls
}

# Compare the records of the two sizing runs
proc compare_records {outputs} {
    set paths {}
    foreach form {binary text} {
        set path [file join [dict get $outputs $form] record.dict]
        if {![file readable $path]} {
            fail "the $form record '$path' is missing"
        }
        lappend paths $path
    }
    lassign $paths first second
    set first_text [read_bytes $first]
    set second_text [read_bytes $second]
    if {$first_text eq $second_text} {
        puts "bench: the records are byte-identical"
        return "byte-identical"
    }

    # Count the differing lines, a missing line counting as differing
    set first_lines [split [string trimright $first_text \n] \n]
    set second_lines [split [string trimright $second_text \n] \n]
    set count [expr {max([llength $first_lines], [llength $second_lines])}]
    set differing 0
    for {set i 0} {$i < $count} {incr i} {
        if {$i >= [llength $first_lines] || $i >= [llength $second_lines]
                || [lindex $first_lines $i] ne [lindex $second_lines $i]} {
            incr differing
        }
    }
    if {$differing == 0} {
        puts "bench: the records differ only in their final newlines ($first, $second)"
        return "differ only in their final newlines"
    }
    puts "bench: the records differ in $differing of $count lines ($first, $second)"
    return "differ in $differing of $count lines"
}

# Print the block to paste
proc summary {totals walls records pinned} {
    puts ""
    puts "bench: summary"
    puts [format "  binary tables on disk  %8.2f MB" [megabytes [dict get $totals binary_bytes]]]
    puts [format "  text tables on disk    %8.2f MB" [megabytes [dict get $totals text_bytes]]]
    puts [format "  binary load total      %8.2f s" [expr {[dict get $totals binary_time] / 1000.0}]]
    puts [format "  text load total        %8.2f s" [expr {[dict get $totals text_time] / 1000.0}]]
    puts [format "  size wall, binary      %8.2f s" [dict get $walls binary]]
    puts [format "  size wall, text        %8.2f s" [dict get $walls text]]
    puts "  sizing pinned to core 0   [expr {$pinned ? "yes" : "no"}]"
    puts "  records                   $records"
}

# Run the benchmark
try {
    cd $root
    ::pausize::corners::load $limits
    set corners [::pausize::corners::names]
    set units [::pausize::devices::names]

    export_text $text_folder
    set totals [time_loads $corners $units \
        [dict create binary $binary_folder text $text_folder]]
    set prefix [pinning]
    set walls [time_sizing $prefix $outputs $text_folder]
    set records [compare_records $outputs]
    summary $totals $walls $records [expr {[llength $prefix] > 0}]
} on error {message} {
    fail $message
}
