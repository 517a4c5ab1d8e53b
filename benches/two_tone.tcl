# =============================================================================
# two_tone.tcl    two-tone IM3 of the whole circuit and of the model
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {wave tone trim bench biquad model} {
    source [file join $root lib $library.tcl]
}

set tones      {3.95e6 4.05e6}
set level      [expr {0.05 * sqrt(2)}]
set pd_release 20e-9
set stop       24e-6
set window     [list [expr {$stop - 20e-6}] $stop]

set environment [bench::env]
set folder [dict get $environment SIGNOFF_DIR]
set trim [bench::trim $environment]
set code [dict get $trim code]
set prepared [model::prepare $environment $code]

# inputs that give the model 50 mVrms of differential output per tone
set setting [model::two_tone $prepared setting $tones [list $level $level] 0 $window]
lassign [dict get $setting amplitudes] amplitude_low amplitude_high

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------
set deck [file join $folder two_tone.sp]
bench::deck benches/two_tone.sp $deck [dict create trim $code \
        amplitude_low $amplitude_low amplitude_high $amplitude_high stop $stop] $environment
set figures [bench::run $deck]
set record [wave::read [file join $folder two_tone.dat]]
set times [dict get $record time]
set ready [bench::crossing $times [dict get $record ready_v] [expr {$::env(SIGNOFF_VDD) / 2.0}] rise]
if {$ready > [lindex $window 0] - 2e-6} {
    error "two_tone: READY rose at [format %.2f [expr {$ready * 1e6}]] us, less than\
            2 us before the analysis window"
}
set circuit [spectrum::two_tone $times [dict get $record out] {*}$tones {*}$window]

set handle [open $deck.cpu]
set cpu [read $handle]
close $handle
if {![regexp {cpu_seconds (\S+) (\S+)} $cpu -> user system]} {
    error "two_tone: $deck.cpu holds no cpu_seconds line"
}

# -----------------------------------------------------------------------------
# Model at the same release and output levels
# -----------------------------------------------------------------------------
set model [model::two_tone $prepared two_tone $tones \
        [list [dict get $circuit tone_low] [dict get $circuit tone_high]] $ready $window]

puts [format "trim_code = %d" $code]
puts [format "trim_clamped = %d" [dict get $trim clamped]]
puts [format "trim_gain = %.5f" [dict get $trim value]]
foreach name {x_cm uga_out_cm out_cm} {
    puts [format "%s = %.4f" $name [bench::figure $figures $name $deck]]
}
puts [format "ready_us = %.4f" [expr {($ready - $pd_release) * 1e6}]]
puts [format "input_low_mv = %.2f" [expr {1e3 * $amplitude_low}]]
puts [format "input_high_mv = %.2f" [expr {1e3 * $amplitude_high}]]
puts [format "tone_low_mvrms = %.2f" [expr {1e3 * [dict get $circuit tone_low] / sqrt(2)}]]
puts [format "tone_high_mvrms = %.2f" [expr {1e3 * [dict get $circuit tone_high] / sqrt(2)}]]
puts [format "im3_dbc = %.2f" [dict get $circuit im3_dbc]]
puts [format "model_tone_low_mvrms = %.2f" [expr {1e3 * [dict get $model tone_low] / sqrt(2)}]]
puts [format "model_tone_high_mvrms = %.2f" [expr {1e3 * [dict get $model tone_high] / sqrt(2)}]]
puts [format "model_im3_dbc = %.2f" [dict get $model im3_dbc]]
puts [format "cpu_s = %.1f" [expr {$user + $system}]]
