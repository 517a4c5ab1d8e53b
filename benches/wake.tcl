# =============================================================================
# wake.tcl    trim search, then wake-up, gain and selectivity
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {wave tone trim bench model} {
    source [file join $root lib $library.tcl]
}

set f0        4e6
set release   20e-9
set amplitude 0.04
set final     {5e-6 5.25e-6}

set result [bench::trimmed wake]
set record [dict get $result record]
set times [dict get $record time]
set out [dict get $record out]
set vdd $::env(SIGNOFF_VDD)

set ready [bench::crossing $times [dict get $record ready_v] [expr {$vdd / 2.0}] rise]

# The integrators are released with READY, where the approach starts. A fit
# that fails or leaves a large residual gives no settling time, and the
# settle row then gets no value, while the other figures still print.
set settled [expr {![catch {
    tone::approach $times $out $f0 $release 0.01 -reject [expr {2 * $f0}] -from $ready
} approach]}]
if {!$settled} {
    puts stderr "wake: no settling time: $approach"
}
# The gain window starts at the settle limit and holds whole periods of
# both tones and of the clock.
set at_f0 [tone::amplitude $times $out $f0 {*}$final]
set at_2f0 [tone::amplitude $times $out [expr {2 * $f0}] {*}$final]
set gain [expr {20 * log10($at_f0 / $amplitude)}]
set selectivity [expr {20 * log10($at_f0 / $at_2f0)}]

# mean supply current over whole clock periods of the final window
set idd [bench::mean $times [dict get $record idd] {*}$final]

# The model runs with this run's tones, code and release, and with block
# parameters read at this corner and code, the clocked one-copy run among
# them at the placed code.
set prepared [model::prepare [bench::env] [dict get $result trim code]]
set model_record [model::simulate [dict get $prepared binary] [dict get $prepared folder] wake \
    [dict get $prepared files] [list $f0 $amplitude [expr {2 * $f0}] $amplitude] \
    $ready [lindex $final 1]]
set model_gain [expr {20 * log10([tone::amplitude [dict get $model_record time] \
    [dict get $model_record vout] $f0 {*}$final] / $amplitude)}]

bench::report_trim $result
puts [format "ready_us = %.4f" [expr {($ready - $release) * 1e6}]]
if {$settled} {
    puts [format "settle_us = %.4f" [expr {[dict get $approach settle] * 1e6}]]
    puts [format "settle_tau_us = %.4f" [expr {[dict get $approach tau] * 1e6}]]
    puts [format "settle_residual_pct = %.4f" [expr {[dict get $approach residual] * 100}]]
    puts [format "settle_extrapolated = %d" [dict get $approach extrapolated]]
}
puts [format "gain_db = %.3f" $gain]
puts [format "selectivity_db = %.3f" $selectivity]
puts [format "power_mw = %.4f" [expr {$vdd * $idd * 1e3}]]
puts [format "model_gain_db = %.3f" $model_gain]
puts [format "gain_match_db = %.3f" [expr {abs($model_gain - $gain)}]]
