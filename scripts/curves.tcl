#!/usr/bin/env tclsh
# =============================================================================
# curves.tcl    datasheet curves from the records of a sign-off run
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {wave tone spectrum} {
    source [file join $root lib $library.tcl]
}

# usage: tclsh scripts/curves.tcl RUNS OUTPUT
# RUNS is the spec folder of a sign-off run (build/signoff/biquad/spec), and
# the PNGs go to OUTPUT.
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/curves.tcl RUNS OUTPUT"
    exit 1
}
lassign $argv runs output
set data [file join $root build curves]
file mkdir $data $output

proc write_columns {path header args} {
    set handle [open $path w]
    puts $handle "# $header"
    foreach row [lindex $args 0] {
        puts $handle $row
    }
    close $handle
}

# -----------------------------------------------------------------------------
# Step ring and wake-up at tt
# -----------------------------------------------------------------------------
foreach {bench columns} {step {out ready_v} wake {out ready_v}} {
    set record [wave::read [file join $runs $bench tt $bench.dat]]
    set rows {}
    set last -1.0
    foreach t [dict get $record time] out [dict get $record out] ready [dict get $record ready_v] {
        # one point every 2 ns keeps the file small and the envelope whole
        if {$t - $last < 2e-9} {
            continue
        }
        set last $t
        lappend rows [format "%.5f %.4f %.4f" [expr {$t * 1e6}] [expr {$out * 1e3}] $ready]
    }
    write_columns [file join $data $bench.dat] "time_us out_mv ready_v" $rows
}

# -----------------------------------------------------------------------------
# Two-tone spectrum of the model at tt
# -----------------------------------------------------------------------------
# Single-bin amplitudes every 50 kHz over the 20 us window, whose whole
# periods make the bins orthogonal.
set record [wave::read [file join $runs model tt model two_tone.dat]]
set rows {}
for {set bin 60} {$bin <= 100} {incr bin} {
    set frequency [expr {$bin * 50e3}]
    set amplitude [tone::amplitude [dict get $record time] [dict get $record vout] \
            $frequency 5e-6 25e-6]
    set level [expr {20 * log10(max($amplitude / sqrt(2), 1e-9))}]
    lappend rows [format "%.3f %.2f" [expr {$frequency / 1e6}] $level]
}
write_columns [file join $data two_tone.dat] "frequency_mhz level_dbvrms" $rows

# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------
exec gnuplot -e "data='$data'; output='$output'" [file join $root scripts curves.gp]
