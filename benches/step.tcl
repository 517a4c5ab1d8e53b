# =============================================================================
# step.tcl    trim search, then f0 and Q from the step ring
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {wave ring trim bench} {
    source [file join $root lib $library.tcl]
}

set pd_release 20e-9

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
