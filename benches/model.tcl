# =============================================================================
# model.tcl    two-tone IM3 of the real-number model at a corner
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {wave tone trim bench biquad model} {
    source [file join $root lib $library.tcl]
}

set tones   {3.95e6 4.05e6}
set level   [expr {0.05 * sqrt(2)}]
set window  {5e-6 25e-6}

set environment [bench::env]
set trim [bench::trim $environment]
set code [dict get $trim code]
set prepared [model::prepare $environment $code]
set files [dict get $prepared files]
set parameters [dict get $prepared parameters]

# Each tone is set for 50 mVrms of differential output.
set result [model::two_tone $prepared two_tone $tones [list $level $level] 0 $window]
set levels [list [dict get $result tone_low] [dict get $result tone_high]]
set amplitudes [dict get $result amplitudes]

# poles of the model's linear update at the placed code
set linear [biquad::figures [model::network_set [model::read_file [lindex $files 0]] \
        [model::read_file [lindex $files 1]]]]

puts [format "trim_code = %d" $code]
puts [format "trim_clamped = %d" [dict get $trim clamped]]
puts [format "trim_gain = %.5f" [dict get $trim value]]
puts [format "model_aa = %.5f" [dict get $parameters AA]]
puts [format "model_ab = %.5f" [dict get $parameters AB]]
puts [format "model_static_gain = %.5f" [dict get $parameters static_gain]]
puts [format "model_loss_a = %.5f" [dict get $parameters lossA]]
puts [format "model_loss_b = %.5f" [dict get $parameters lossB]]
puts [format "model_in_a = %.5f" [dict get $parameters inA]]
puts [format "model_mu_a0 = %.5f" [dict get $parameters muA0]]
puts [format "model_mu_a1 = %.5f" [dict get $parameters muA1]]
puts [format "model_f0_mhz = %.4f" [expr {[dict get $linear f0_hz] / 1e6}]]
puts [format "model_q = %.3f" [dict get $linear q]]
puts [format "model_k3 = %.4f" [dict get $parameters k3A]]
puts [format "model_swing_v = %.4f" [dict get $parameters swingA]]
puts [format "model_bw_mhz = %.1f" [expr {[dict get $parameters bwA] / 1e6}]]
puts [format "model_aout = %.4f" [dict get $parameters Aout]]
puts [format "model_k3out = %.4f" [dict get $parameters k3out]]
puts [format "tone_low_mvrms = %.2f" [expr {1e3 * [lindex $levels 0] / sqrt(2)}]]
puts [format "tone_high_mvrms = %.2f" [expr {1e3 * [lindex $levels 1] / sqrt(2)}]]
puts [format "input_low_mv = %.2f" [expr {1e3 * [lindex $amplitudes 0]}]]
puts [format "input_high_mv = %.2f" [expr {1e3 * [lindex $amplitudes 1]}]]
puts [format "im3_dbc = %.2f" [dict get $result im3_dbc]]
