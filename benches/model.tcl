# =============================================================================
# model.tcl    two-tone IM3 of the real-number model at a corner
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {wave tone trim bench spectrum model} {
    source [file join $root lib $library.tcl]
}

set tones   {3.95e6 4.05e6}
set level   [expr {0.05 * sqrt(2)}]
set window  {5e-6 25e-6}

set environment [bench::env]
set trim [bench::trim $environment]
set code [dict get $trim code]
set prepared [model::prepare $environment $code]
# binary, files, parameters and folder of the prepared model
dict with prepared {}

# Each tone is set for 50 mVrms of differential output, from the model's own
# gain at its frequency, and set again from the levels that the full run
# reads, until both are within 1 %.
set amplitudes {0.01 0.01}
set stimulus [list [lindex $tones 0] [lindex $amplitudes 0] [lindex $tones 1] [lindex $amplitudes 1]]
set record [model::simulate $binary $folder small $files $stimulus 0 [lindex $window 1]]
set times [dict get $record time]
set gains {}
foreach frequency $tones amplitude $amplitudes {
    lappend gains [expr {[tone::amplitude $times [dict get $record vout] $frequency {*}$window] / $amplitude}]
}
set amplitudes [lmap gain $gains {expr {$level / $gain}}]

for {set pass 1} {$pass <= 4} {incr pass} {
    set stimulus [list [lindex $tones 0] [lindex $amplitudes 0] [lindex $tones 1] [lindex $amplitudes 1]]
    set record [model::simulate $binary $folder two_tone $files $stimulus 0 [lindex $window 1]]
    set result [spectrum::two_tone [dict get $record time] [dict get $record vout] {*}$tones {*}$window]
    set levels [list [dict get $result tone_low] [dict get $result tone_high]]
    set worst [tcl::mathfunc::max {*}[lmap measured $levels {expr {abs($measured / $level - 1)}}]]
    if {$worst <= 0.01} {
        break
    }
    set amplitudes [lmap amplitude $amplitudes measured $levels {expr {$amplitude * $level / $measured}}]
}
if {$worst > 0.01} {
    error "model: tone levels [join $levels {, }] V still off 50 mVrms by\
            [format %.1f [expr {100 * $worst}]] % after four passes"
}

puts [format "trim_code = %d" $code]
puts [format "trim_clamped = %d" [dict get $trim clamped]]
puts [format "trim_gain = %.5f" [dict get $trim value]]
puts [format "model_gains_measured = %d" [dict get $parameters measured]]
puts [format "model_aa = %.5f" [dict get $parameters AA]]
puts [format "model_ab = %.5f" [dict get $parameters AB]]
puts [format "model_k3 = %.4f" [dict get $parameters k3A]]
puts [format "model_swing_v = %.4f" [dict get $parameters swingA]]
puts [format "model_bw_mhz = %.1f" [expr {[dict get $parameters bwA] / 1e6}]]
puts [format "model_aout = %.4f" [dict get $parameters Aout]]
puts [format "tone_low_mvrms = %.2f" [expr {1e3 * [lindex $levels 0] / sqrt(2)}]]
puts [format "tone_high_mvrms = %.2f" [expr {1e3 * [lindex $levels 1] / sqrt(2)}]]
puts [format "input_low_mv = %.2f" [expr {1e3 * [lindex $amplitudes 0]}]]
puts [format "input_high_mv = %.2f" [expr {1e3 * [lindex $amplitudes 1]}]]
puts [format "im3_dbc = %.2f" [dict get $result im3_dbc]]
