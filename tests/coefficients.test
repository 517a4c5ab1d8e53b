# =============================================================================
# coefficients.test    coefficient script and z-domain pole model
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

set script [file join $root scripts coefficients.tcl]
set design [exec [info nameofexecutable] $script -format tcl]
set coefficients [dict create fs 64e6 AA 1.0 AB 1.0 Aout 0.85]
foreach key {a1 a2 a3 b1 dA dB} {
    dict set coefficients $key [dict get $design $key]
}

# -----------------------------------------------------------------------------
# Script output
# -----------------------------------------------------------------------------

test coefficients-1.1 {f0 from the poles within 0.5 %} -body {
    within [dict get $design f0_hz] 4.00e6 5e-3
} -result ok

test coefficients-1.2 {Q from the poles within 3 %} -body {
    within [dict get $design q] 8.0 3e-2
} -result ok

test coefficients-1.3 {gain at f0 within 0.2 dB} -body {
    within_absolute [dict get $design gain_db] 0.0 0.2
} -result ok

test coefficients-1.4 {printed figures follow from the printed coefficients} -body {
    set poles [biquad::poles $coefficients]
    list [within [dict get $poles f0_hz] [dict get $design f0_hz] 1e-9] \
            [within [dict get $poles q] [dict get $design q] 1e-9]
} -result {ok ok}

test coefficients-1.5 {coefficients are the drawn capacitors over the node totals} -body {
    set cu [dict get $design Cu]
    list [within $cu 32e-15 1e-9] \
            [within [dict get $design a1] [expr {[dict get $design C1] / [dict get $design CtotA]}] 1e-9] \
            [within [dict get $design a2] [expr {[dict get $design C2] / [dict get $design CtotA]}] 1e-9] \
            [within [dict get $design a3] [expr {[dict get $design n3] * $cu / [dict get $design CtotA]}] 1e-9] \
            [within [dict get $design b1] [expr {[dict get $design n4] * $cu / [dict get $design CtotB]}] 1e-9]
} -result {ok ok ok ok ok}

test coefficients-1.6 {C22 is predistorted for alpha, top plates and Cp; losses are the measured ones} -body {
    dict with design {
        set expected_a [expr {0.5 * ((1 - $alphaA) * $CtotA - 19e-15 - 64.15e-15)}]
        set expected_b [expr {0.5 * ((1 - $alphaB) * $CtotB - 19e-15 - 64.15e-15)}]
        set loss_a [expr {1 - $n2 * $Cu / $CtotA - 0.96233}]
        set loss_b [expr {1 - 0.98472}]
    }
    list [within [dict get $design C22A] $expected_a 1e-9] \
            [within [dict get $design C22B] $expected_b 1e-9] \
            [within [dict get $design dA] $loss_a 1e-9] \
            [within [dict get $design dB] $loss_b 1e-9]
} -result {ok ok ok ok}

test coefficients-1.7 {node totals within 0.75 to 1.35 times the 1.4 pF target} -body {
    expr {[dict get $design CtotA] > 1.05e-12 && [dict get $design CtotA] < 1.89e-12
          && [dict get $design CtotB] > 1.05e-12 && [dict get $design CtotB] < 1.89e-12}
} -result 1

test coefficients-1.8 {text format prints every section} -body {
    set text [exec [info nameofexecutable] $script]
    lmap title {Estimates "Ideal coefficients" "Chosen unit counts" \
            "Figures from the z-domain poles" "Sensitivity"} {
        expr {[string first $title $text] >= 0}
    }
} -result {1 1 1 1 1}

test coefficients-1.9 {unknown format fails} -body {
    exec [info nameofexecutable] $script -format csv
} -returnCodes error -match glob -result {*usage:*}

# -----------------------------------------------------------------------------
# Pole model on known cases
# -----------------------------------------------------------------------------

test coefficients-2.1 {a3 = b1 = 0.3855, a2 = 0.0479 give 4.00 MHz and Q 8} -body {
    set poles [biquad::poles {fs 64e6 a2 0.0479 a3 0.3855 b1 0.3855}]
    list [within [dict get $poles f0_hz] 4.00e6 1e-3] [within [dict get $poles q] 8.0 1e-2]
} -result {ok ok}

test coefficients-2.8 {Q 2 case separates omega_0 from omega_d} -body {
    # Worked by hand: sigma T = pi/32, a2 = 1 - exp(-2 sigma T),
    # a3 = b1 = sqrt(2 - a2 - 2 exp(-sigma T) cos(omega_d T)).
    set poles [biquad::poles {fs 64e6 a2 0.178275 a3 0.371790 b1 0.371790}]
    list [within [dict get $poles f0_hz] 4.00e6 1e-4] [within [dict get $poles q] 2.0 1e-3] \
            [within [dict get $poles fd_hz] [expr {4.00e6 * sqrt(15.0) / 4}] 1e-4]
} -result {ok ok ok}

test coefficients-2.2 {the old a2 = 0.128 gives Q between 1.5 and 3} -body {
    set q [dict get [biquad::poles {fs 64e6 a2 0.128 a3 0.3855 b1 0.3855}] q]
    expr {$q > 1.5 && $q < 3.0}
} -result 1

test coefficients-2.3 {lossless ideal coefficients} -body {
    set ideal [biquad::ideal 4.00e6 8.0 64e6]
    list [within [dict get $ideal a3] 0.38544 1e-4] [within [dict get $ideal a2] 0.04790 1e-3]
} -result {ok ok}

test coefficients-2.4 {update matrix agrees with the difference equations} -body {
    # After an impulse every output obeys y(n) = trace y(n-1) - det y(n-2).
    set outputs [biquad::simulate $coefficients [list 1.0 {*}[lrepeat 40 0.0]]]
    set poles [biquad::poles $coefficients]
    set radius [dict get $poles radius]
    set trace [expr {2 * $radius * cos(2 * acos(-1) * [dict get $poles fd_hz] / 64e6)}]
    set worst 0.0
    for {set n 2} {$n < 40} {incr n} {
        set predicted [expr {$trace * [lindex $outputs $n-1] - $radius ** 2 * [lindex $outputs $n-2]}]
        set worst [expr {max($worst, abs($predicted - [lindex $outputs $n]))}]
    }
    expr {$worst < 1e-12}
} -result 1

test coefficients-2.5 {H at f0 agrees with a simulated 4 MHz tone} -body {
    set inputs {}
    set times {}
    for {set n 0} {$n < 4000} {incr n} {
        lappend inputs [expr {cos(2 * acos(-1) * $n / 16.0)}]
        lappend times [expr {$n / 64e6}]
    }
    set outputs [biquad::simulate $coefficients $inputs]
    set amplitude [tone::amplitude $times $outputs 4e6 [lindex $times 3200] [lindex $times 3984]]
    set expected [dict get [biquad::response $coefficients 4e6] gain_db]
    within_absolute [expr {20 * log10($amplitude)}] $expected 0.01
} -result ok

test coefficients-2.6 {a growing loop is refused} -body {
    biquad::poles {fs 64e6 a2 -0.02 a3 0.3855 b1 0.3855}
} -returnCodes error -match glob -result {*unstable*}

test coefficients-2.7 {garbled coefficient} -body {
    biquad::poles {fs 64e6 a2 0.0479 a3 0.38x b1 0.3855}
} -returnCodes error -match glob -result {*coefficient a3 is '0.38x', not a number}

# -----------------------------------------------------------------------------
# Gain sensitivity
# -----------------------------------------------------------------------------

test coefficients-3.1 {Q falls with the UGA gain, about as the sampling loss predicts} -body {
    # First order: 1/Q grows by (a1 + a3 + b1) eps / (2 sigma T), and the f0
    # shift adds its own share.
    dict with design {
        set sigma_t [expr {acos(-1) * $f0_hz / $q / 64e6}]
        set estimate [expr {($a1 + $a3 + $b1) / (2 * $sigma_t) + $f0_per_gain}]
    }
    within [dict get $design q_per_gain] $estimate 0.1
} -result ok

test coefficients-3.2 {printed slope matches a 0.1 % gain step} -body {
    set low [dict merge $coefficients {AA 0.999 AB 0.999}]
    set q_low [dict get [biquad::poles $low] q]
    within [expr {1 - $q_low / [dict get $design q]}] [expr {0.001 * [dict get $design q_per_gain]}] 0.02
} -result ok

test coefficients-3.3 {printed Q change at A = 0.99} -body {
    set low [dict merge $coefficients {AA 0.99 AB 0.99}]
    set change [expr {[dict get [biquad::poles $low] q] / [dict get $design q] - 1}]
    list [within [dict get $design q_change_a099] $change 1e-6] [expr {$change < 0}]
} -result {ok 1}

cleanupTests
