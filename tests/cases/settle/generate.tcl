# Generator of the wave_*.txt waveforms in this folder

# Pick this folder or the one given
#
# Each waveform is piecewise linear between breakpoints in ns and V, written
# at every breakpoint of any column in the layout of ngspice's wrdata.
set folder [expr {$argc ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]

# Read the shared waveform helpers
source [file join [file dirname [file dirname [file normalize [info script]]]] waveform.tcl]

# Define the base waveform
#
# The up step settles at 76.25 ns (t_up 26.0 ns) and the down step at 325 ns
# (t_down 24.75 ns). Each bias line has a kick in both windows and a larger
# spike outside them.
set base {
    v(vout) {
        0 1.3 50.25 1.3 52 1.6 55 2.5 60 2.32 70 2.297 80 2.3002 90 2.3005 100 2.3 120 2.3 130 2.3 150 2.3
        200 2.3 246 2.3 248 2.3 300.25 2.3 302 2.0 305 1.1 310 1.28 320 1.302 330 1.3 340 1.3 350 1.3 400 1.3
        450 1.3 496 1.3 498 1.3 500 1.3
    }
    v(xdut.vbn) {
        0 0.8 40 0.7 49.9 0.8 50.1 0.802 52 0.815 55 0.805 60 0.802 248 0.802 270 0.9 290 0.802
        299.9 0.802 300.1 0.804 302 0.796 305 0.804 500 0.804
    }
    v(xdut.vbnc) {
        0 1.5 40 1.6 49.9 1.5 50.1 1.5 52 1.503 55 1.5 248 1.5 270 1.4 290 1.5 300 1.5 300.1 1.5 302 1.475
        305 1.498 310 1.5 500 1.5
    }
    v(xdut.vbpc) {
        0 2.2 40 2.3 49.9 2.2 50.1 2.2 52 2.19 55 2.2 248 2.2 270 2.1 290 2.2 300 2.2 300.1 2.2 302 2.208 305 2.2
        500 2.2
    }
}

# Change or add breakpoints of one column
proc change {wave column args} {
    set points [dict get $wave $column]
    foreach {time level} $args {
        dict set points $time $level
    }
    dict set wave $column [lsort -real -stride 2 $points]
    return $wave
}

# Write the waveforms that settle
#
# outside: the up step's last excursion, 1.05 mV at 90 ns, is past the band
# inside: the same excursion is 0.95 mV and inside the band
# down_slower: the down step leaves the band 2 mV low at 340 ns
# creep: the up step enters the band, creeps out to 1.5 mV at 120 ns and
# re-enters at 125 ns
# interpolated: both end values lie between samples, 2.30018 V and 1.29955 V
# flat: the output never moves, so neither step leaves the band
write wave_outside.txt [lines [change $base v(vout) 90 2.30105]]
write wave_inside.txt [lines [change $base v(vout) 90 2.30095]]
write wave_down_slower.txt [lines [change $base v(vout) 340 1.298]]
write wave_creep.txt [lines [change $base v(vout) 90 2.3005 120 2.3015 130 2.3005]]
write wave_interpolated.txt [lines [change $base v(vout) 70 2.297 80 2.296 90 2.3 248 2.3004 300.25 2.3004 \
    498 1.299 500 1.299]]
write wave_flat.txt [lines [dict replace $base v(vout) {0 1.3 500 1.3}]]

# Write the waveforms that must fail
set good [lines $base]
write wave_empty.txt {}
write wave_no_header.txt [lrange $good 1 end]
write wave_garbled_header.txt [lreplace $good 0 0 [string map {v(vout) v(vout} [lindex $good 0]]]
write wave_fields.txt [edit $good 120 3 ""]
write wave_text.txt [edit $good 120 1 2.3V]
write wave_nan.txt [edit $good 120 1 nan]
write wave_inf.txt [edit $good 302 2 -inf]
write wave_backwards.txt [lreplace $good 10 11 [lindex $good 11] [lindex $good 10]]
write wave_repeated.txt [linsert $good 10 [lindex $good 10]]
write wave_short.txt [until $good 490]
write wave_no_vout.txt [lmap line $good {regsub {^(\s*\S+\s+)\S+\s+} $line {\1}}]
write wave_unnamed_line.txt [lreplace $good 0 0 [string map {v(xdut.vbnc) i(vdd)} [lindex $good 0]]]
