#!/usr/bin/env tclsh
# =============================================================================
# integrator_timing.tcl    LDI network as built against a bilinear one
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts coefficients.tcl]

namespace eval timing {
    variable pi [expr {acos(-1)}]
}

# -----------------------------------------------------------------------------
# Bilinear network
# -----------------------------------------------------------------------------

# Two bilinear integrators in the paper's form, A C/(C + Cp) alpha
# (1 + 1/z)/(1 - 1/z), close the loop of the analog band-pass prototype with
# every integrator gain scaled by the UGA gain A. The gain scales the loop
# and the damping together. This form refreshes no state through the UGA,
# which a built network cannot avoid, so its figures are the best that a
# bilinear timing could reach. Prewarped at f0.
proc timing::bilinear_poles {f0 q fs gain} {
    variable pi
    set warped [expr {2 * $fs * tan($pi * $f0 / $fs)}]
    set damping [expr {$gain * $warped / $q}]
    set loop [expr {($gain * $warped) ** 2}]
    set c [expr {2 * $fs}]
    # (c^2 + damping c + loop) z^2 + 2 (loop - c^2) z + (c^2 - damping c + loop)
    set a [expr {$c ** 2 + $damping * $c + $loop}]
    set b [expr {2 * ($loop - $c ** 2)}]
    set d [expr {$c ** 2 - $damping * $c + $loop}]
    set real [expr {-$b / (2 * $a)}]
    set imag [expr {sqrt(4 * $a * $d - $b ** 2) / (2 * $a)}]
    set radius [expr {hypot($real, $imag)}]
    set angle [expr {atan2($imag, $real)}]
    set sigma [expr {-log($radius) * $fs}]
    set omega_d [expr {$angle * $fs}]
    set omega_0 [expr {hypot($sigma, $omega_d)}]
    return [dict create f0_hz [expr {$omega_0 / (2 * $pi)}] q [expr {$omega_0 / (2 * $sigma)}]]
}

proc timing::bilinear_sensitivity {f0 q fs {step 1e-4}} {
    set up [bilinear_poles $f0 $q $fs [expr {1 + $step}]]
    set down [bilinear_poles $f0 $q $fs [expr {1 - $step}]]
    set nominal [bilinear_poles $f0 $q $fs 1.0]
    set result {}
    foreach {name key} {q_per_gain q f0_per_gain f0_hz} {
        dict set result $name [expr {([dict get $up $key] - [dict get $down $key])
                                    / (2 * $step * [dict get $nominal $key])}]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

proc timing::main {} {
    variable pi
    lassign [coefficients::solve [coefficients::estimates]] design result summary
    foreach key {f0 q fs} {
        set $key [dict get $design $key]
    }

    set ldi [dict create q_per_gain [dict get $summary q_per_gain] \
            f0_per_gain [dict get $summary f0_per_gain]]
    set bilinear [bilinear_sensitivity $f0 $q $fs]
    set pB [dict get $summary pB]
    set unwarped [expr {$fs / $pi * atan($pi * $f0 / $fs)}]

    puts [format "%-34s %14s %14s" "" "LDI as built" "bilinear"]
    puts [format "%-34s %14.2f %14.2f" "Q change per UGA gain error" \
            [dict get $ldi q_per_gain] [dict get $bilinear q_per_gain]]
    puts [format "%-34s %14.3f %14.3f" "f0 change per UGA gain error" \
            [dict get $ldi f0_per_gain] [dict get $bilinear f0_per_gain]]
    puts [format "%-34s %14s %14s" "zeros of the band-pass output" \
            [format "0 and %.4f" $pB] "1 and -1"]
    puts [format "%-34s %14s %14s" "f0 of unprewarped coefficients" "exact" \
            [format "%.3f MHz" [expr {$unwarped / 1e6}]]]
}

timing::main
