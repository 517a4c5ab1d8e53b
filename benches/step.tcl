# =============================================================================
# step.tcl    trim search, then f0 and Q from the step ring
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {wave ring trim bench} {
    source [file join $root lib $library.tcl]
}

set pd_release 20e-9

# The offset runs (signoff sim --at step_sign=-1) pass the sign into the step
# deck beside the trim code. The trim search keeps its own decks as they are.
if {[info exists ::env(SIGNOFF_STEP_SIGN)]} {
    set step_sign $::env(SIGNOFF_STEP_SIGN)
    if {![string is double -strict $step_sign] || abs($step_sign) != 1} {
        error "step sign '$step_sign' is not 1 or -1"
    }
    set step_sign [expr {int($step_sign)}]
    rename bench::deck bench::deck_unsigned
    proc bench::deck {template output params environment} {
        if {$template eq "benches/step.sp"} {
            dict set params step_sign $::step_sign
        }
        return [bench::deck_unsigned $template $output $params $environment]
    }
}

set result [bench::trimmed step]
set record [dict get $result record]
set times [dict get $record time]
set release [bench::crossing $times [dict get $record ready_v] \
    [expr {$::env(SIGNOFF_VDD) / 2.0}] rise]

# The first 100 ns after release carry the reset glitch. The window then
# holds five to six cycles of the ring, and a release later than 1.0 us
# shortens it to the end of the record.
set fit [ring::fit $times [dict get $record out] \
    -from [expr {$release + 100e-9}] -to [expr {min($release + 1.6e-6, [lindex $times end])}]]

bench::report_trim $result
puts [format "f0_mhz = %.4f" [expr {[dict get $fit f0_hz] / 1e6}]]
puts [format "q = %.3f" [dict get $fit q]]
puts [format "release_us = %.4f" [expr {($release - $pd_release) * 1e6}]]
puts [format "offset_mv = %.3f" [expr {1e3 * [dict get $fit baseline]}]]
if {[info exists step_sign]} {
    puts [format "step_sign = %d" $step_sign]
}
