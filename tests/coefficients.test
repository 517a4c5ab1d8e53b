# =============================================================================
# coefficients.test    coefficient script and z-domain network model
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]
source [file join $root scripts coefficients.tcl]

set script [file join $root scripts coefficients.tcl]
set design [exec [info nameofexecutable] $script -format tcl]
set coefficients [dict create fs 64e6 Aout 0.88]
foreach key {a1 a2 a3 b1 uA uB dA dB AA AB} {
    dict set coefficients $key [dict get $design $key]
}

# The chosen design's amplifier gain, and the network solved at a gain of
# 0.86, where the architecture's behavioural runs give known answers
set gain [dict get $design AA]

proc rows_with {changes} {
    set rows [coefficients::estimates]
    foreach {name value} $changes {
        lset rows [expr {[lsearch -exact $rows $name] + 1}] $value
    }
    return $rows
}

lassign [coefficients::solve [rows_with {AA 0.86 AB 0.86}]] estimates86 result86 summary86
set coefficients86 [dict merge [dict get $result86 coefficients] {Aout 0.88}]

# Network as first built: unity-gain amplifiers, lossy C2 on node A and the
# retentions measured at tt (scripts/coefficients.tcl before the undamping
# branches).
set first_built {fs 64e6 a1 0.0538194467 a2 0.0145802100 a3 0.3064452481
                 b1 0.4830152063 dA 0.0185171720 dB 0.0152800000 Aout 0.88}

# Q in percent after one branch capacitor of a node grows by 1 %, from the
# capacitances: the node total grows with it.
proc q_after_branch_error {design estimates key} {
    set branches {}
    foreach name {C1 C3 C4 CUA CUB} {
        lappend branches [dict get $design $name]
    }
    set index [lsearch {C1 C3 C4 CUA CUB} $key]
    lset branches $index [expr {1.01 * [lindex $branches $index]}]
    set node [expr {$key in {C1 C3 CUA} ? "A" : "B"}]
    set ctot(A) [dict get $design CtotA]
    set ctot(B) [dict get $design CtotB]
    set ctot($node) [expr {$ctot($node) + 0.01 * [dict get $design $key]}]
    set shifted [dict get [biquad::realize $estimates $branches $ctot(A) $ctot(B)] coefficients]
    set q [dict get [biquad::poles $shifted] q]
    return [expr {100 * ($q / [dict get $design q] - 1)}]
}

# -----------------------------------------------------------------------------
# Script output
# -----------------------------------------------------------------------------

test coefficients-1.1 {f0 from the poles within 0.1 %} -body {
    within [dict get $design f0_hz] 4.00e6 1e-3
} -result ok

test coefficients-1.2 {Q from the poles within 0.1 %} -body {
    within [dict get $design q] 8.0 1e-3
} -result ok

test coefficients-1.3 {gain at f0 within 0.05 dB} -body {
    within_absolute [dict get $design gain_db] 0.0 0.05
} -result ok

test coefficients-1.4 {printed figures follow from the printed coefficients} -body {
    set figures [biquad::figures $coefficients]
    list [within [dict get $figures f0_hz] [dict get $design f0_hz] 1e-9] \
            [within [dict get $figures q] [dict get $design q] 1e-9] \
            [within_absolute [dict get $figures gain_db] [dict get $design gain_db] 1e-9]
} -result {ok ok ok}

test coefficients-1.5 {coefficients are the drawn capacitors over the node totals} -body {
    dict with design {
        list [within $Cu 32e-15 1e-9] \
                [within $a1 [expr {$C1 / $CtotA}] 1e-9] \
                [within $a3 [expr {$n3 * $Cu / $CtotA}] 1e-9] \
                [within $uA [expr {$nuA * $Cu / $CtotA}] 1e-9] \
                [within $b1 [expr {$n4 * $Cu / $CtotB}] 1e-9] \
                [within $uB [expr {$nuB * $Cu / $CtotB}] 1e-9] \
                [within $dA [expr {19e-15 / $CtotA}] 1e-9] \
                [expr {$a2 == 0}]
    }
} -result {ok ok ok ok ok ok ok 1}

test coefficients-1.6 {C22 is predistorted for alpha with the undamping branches, top plates and Cp} -body {
    dict with design {
        set expected_a [expr {0.5 * ((1 - $a1 - $a3 - $uA) * $CtotA - 19e-15 - 82.0e-15)}]
        set expected_b [expr {0.5 * ((1 - $b1 - $uB) * $CtotB - 19e-15 - 82.0e-15)}]
        list [within $C22A $expected_a 1e-9] [within $C22B $expected_b 1e-9] \
                [within $alphaA [expr {$a1 + $a3 + $uA}] 1e-9]
    }
} -result {ok ok ok}

test coefficients-1.7 {node totals within 0.75 to 1.35 times the 1.4 pF target} -body {
    expr {[dict get $design CtotA] > 1.05e-12 && [dict get $design CtotA] < 1.89e-12
          && [dict get $design CtotB] > 1.05e-12 && [dict get $design CtotB] < 1.89e-12}
} -result 1

test coefficients-1.8 {text format prints every section} -body {
    set text [exec [info nameofexecutable] $script]
    lmap title {Estimates "Seed coefficients" "Chosen unit counts" \
            "Figures from the z-domain poles" "Sensitivity" "Retentions of the clocked core" \
            "Two-tone IM3"} {
        expr {[string first $title $text] >= 0}
    }
} -result {1 1 1 1 1 1 1}

test coefficients-1.9 {unknown format fails} -body {
    exec [info nameofexecutable] $script -format csv
} -returnCodes error -match glob -result {*usage:*}

test coefficients-1.10 {node B swings about 0.7 of node A at f0} -body {
    list [within [dict get $design swing_ratio] 0.7 0.03] \
            [within [biquad::swing_ratio $coefficients [dict get $design f0_hz]] \
                [dict get $design swing_ratio] 1e-9]
} -result {ok ok}

test coefficients-1.11 {amplifier gains are the design value of the estimates} -body {
    set estimates [coefficients::design [coefficients::estimates]]
    list [expr {[dict get $design AA] == [dict get $estimates AA]}] \
            [expr {[dict get $design AB] == [dict get $estimates AB]}] \
            [expr {$gain > 0.78 && $gain < 0.88}]
} -result {1 1 1}

test coefficients-1.12 {uga bench constants are the lines of the retentions through the design point} -body {
    set step 1e-6
    foreach name {A B} key {AA AB} {
        set up [dict replace $coefficients $key [expr {$gain + $step}]]
        set down [dict replace $coefficients $key [expr {$gain - $step}]]
        set index [expr {$name eq "A" ? 0 : 1}]
        set slope($name) [expr {([lindex [biquad::retention [biquad::complete $up]] $index] \
                - [lindex [biquad::retention [biquad::complete $down]] $index]) / (2 * $step)}]
    }
    set up [dict merge $coefficients [list AA [expr {$gain * (1 + $step)}] AB [expr {$gain * (1 + $step)}]]]
    set down [dict merge $coefficients [list AA [expr {$gain * (1 - $step)}] AB [expr {$gain * (1 - $step)}]]]
    set product [expr {([::tcl::mathop::* {*}[lrange [biquad::retention [biquad::complete $up]] 0 1]] \
            - [::tcl::mathop::* {*}[lrange [biquad::retention [biquad::complete $down]] 0 1]]) / (2 * $step)}]
    dict with design {
        list [within $arefresh $slope(A) 1e-5] [within $brefresh $slope(B) 1e-5] \
                [within $r0 [expr {$pA + $arefresh * (1 - $gain)}] 1e-9] \
                [within $r0B [expr {$pB + $brefresh * (1 - $gain)}] 1e-9] \
                [within $product_slope $product 1e-5] \
                [within [expr {$pA * $pB}] $radius_sq 1e-6]
    }
} -result {ok ok ok ok ok ok}

test coefficients-1.13 {measured retentions give the trim gains that the uga bench printed} -body {
    # benches/uga.sp at code 16 printed trim_gain 1.0006 (tt), 1.0025
    # (ss_cold) and 1.0003 (ff_hot) for the retentions of the estimate rows
    dict with design {
        list [within_absolute $trim_gain_tt 1.0006 1e-4] [within_absolute $trim_gain_ss_cold 1.0025 1e-4] \
                [within_absolute $trim_gain_ff_hot 1.0003 1e-4]
    }
} -result {ok ok ok}

test coefficients-1.14 {garbled estimate row fails} -body {
    coefficients::design {AA 0.8x {} "UGA A gain"}
} -returnCodes error -result {estimate AA is '0.8x', not a number}

test coefficients-1.15 {missing estimate row fails} -body {
    set rows [coefficients::estimates]
    set index [lsearch -exact $rows CptB]
    coefficients::solve [lreplace $rows $index [expr {$index + 3}]]
} -returnCodes error -match glob -result {*CptB*}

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

test coefficients-2.4 {update matrix agrees with the implicit updates} -body {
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

test coefficients-2.9 {missing coefficient} -body {
    biquad::poles {a2 0.0479 a3 0.3855 b1 0.3855}
} -returnCodes error -result {biquad: coefficient fs missing}

test coefficients-2.10 {undamping beyond the losses is refused as unstable} -body {
    biquad::poles [dict merge $coefficients {uA 0.2}]
} -returnCodes error -match glob -result {*unstable*}

test coefficients-2.11 {undamping with u A at 1 has no update and is refused} -body {
    biquad::poles [dict merge $coefficients {uA 1.2 AA 0.86}]
} -returnCodes error -match glob -result {*reaches 1*}

test coefficients-2.12 {implicit update, linear, worked by hand} -body {
    # sigma 0.4, r 0.35, u 0.1, A 0.86, x 0.1, drive 0.01:
    # x' = (0.5 * 0.1 + 0.45 * 0.086 + 0.01) / (1 - 0.086) = 0.0987 / 0.914
    within [biquad::node_update 0.1 0.4 0.35 0.1 0.86 0.0 0.01] 0.10798687089715535 1e-12
} -result ok

test coefficients-2.13 {implicit update, cubic, worked by hand} -body {
    # k3 -0.5: f(0.1) = 0.08557, right side 0.0985065, and x' is the root of
    # 0.914 x + 0.043 x^3 = 0.0985065 (bisection to 1e-16: 0.1077163654667115)
    set next [biquad::node_update 0.1 0.4 0.35 0.1 0.86 -0.5 0.01]
    list [within $next 0.1077163654667115 1e-12] \
            [expr {abs(0.914 * $next + 0.043 * $next ** 3 - 0.0985065) < 1e-15}]
} -result {ok 1}

test coefficients-2.14 {full compensation u = r (1 - A) / (2A - 1) holds the state} -body {
    # r 0.35 at A 0.86 gives u = 0.049 / 0.72; no other loss
    set u [expr {0.35 * 0.14 / 0.72}]
    list [within [biquad::node_update 0.1 0.35 0.35 $u 0.86 0.0 0.0] 0.1 1e-12] \
            [within [lindex [biquad::retention [biquad::complete \
                [list fs 64e6 a1 0.05 a3 0.30 b1 0.35 uA [expr {0.35 * 0.14 / 0.72}] \
                uB $u AA 0.86 AB 0.86]]] 1] 1.0 1e-12]
} -result {ok ok}

test coefficients-2.15 {one step from rest: the input reaches A through 1 - uA AA} -body {
    set outputs [biquad::simulate $coefficients {1.0 0.0}]
    dict with coefficients {
        within [lindex $outputs 0] [expr {$Aout * $AA * $a1 / (1 - $uA * $AA)}] 1e-12
    }
} -result ok

test coefficients-2.16 {node totals solved for exact poles at any unit counts} -body {
    set cu 32e-15
    set branches [list 80e-15 [expr {24 * $cu}] [expr {14 * $cu}] [expr {3 * $cu}] [expr {4 * $cu}]]
    set solution [lindex [biquad::totals $estimates86 $branches] 0]
    set figures [biquad::figures [dict get [biquad::realize $estimates86 $branches {*}$solution] coefficients]]
    list [within [dict get $figures f0_hz] 4.00e6 1e-9] [within [dict get $figures q] 8.0 1e-9]
} -result {ok ok}

# -----------------------------------------------------------------------------
# Sensitivity
# -----------------------------------------------------------------------------

test coefficients-3.1 {Q moves by about 25.5 eps for a common gain error at a gain of 0.86} -body {
    within [dict get $summary86 q_per_gain] 25.5 0.05
} -result ok

test coefficients-3.1b {Q moves by more at the chosen, lower gain} -body {
    expr {[dict get $design q_per_gain] > [dict get $summary86 q_per_gain]}
} -result 1

test coefficients-3.2 {printed slope matches a 0.01 % gain step} -body {
    # Q moves by 2.4 % at a 0.1 % step already, where the curvature of 1/Q
    # takes 2 % off the slope.
    set low [dict merge $coefficients [list AA [expr {$gain * 0.9999}] AB [expr {$gain * 0.9999}]]]
    set q_low [dict get [biquad::poles $low] q]
    within [expr {1 - $q_low / [dict get $design q]}] [expr {0.0001 * [dict get $design q_per_gain]}] 0.005
} -result ok

test coefficients-3.3 {printed Q change at 1 % below the design gain} -body {
    set low [dict merge $coefficients [list AA [expr {$gain * 0.99}] AB [expr {$gain * 0.99}]]]
    set change [expr {[dict get [biquad::poles $low] q] / [dict get $design q] - 1}]
    list [within [dict get $design q_change_low] $change 1e-6] [expr {$change < 0}]
} -result {ok 1}

test coefficients-3.4 {printed A-to-B mismatch slope matches a 0.1 % mismatch} -body {
    set shifted [dict merge $coefficients [list AA [expr {$gain * 1.0005}] AB [expr {$gain * 0.9995}]]]
    set change [expr {[dict get [biquad::poles $shifted] q] / [dict get $design q] - 1}]
    within $change [expr {0.001 * [dict get $design q_per_mismatch]}] 0.02
} -result ok

test coefficients-3.5 {1 % of the undamping of A moves Q by about 1 to 1.5 % at a gain of 0.86} -body {
    set change [q_after_branch_error $summary86 $estimates86 CUA]
    list [within $change [dict get $summary86 q_per_uA] 0.03] [expr {$change > 0.9 && $change < 1.6}]
} -result {ok 1}

test coefficients-3.6 {1 % of the undamping of B moves Q by about 1 % at a gain of 0.86} -body {
    set change [q_after_branch_error $summary86 $estimates86 CUB]
    list [within $change [dict get $summary86 q_per_uB] 0.03] [expr {$change > 0.9 && $change < 1.6}]
} -result {ok 1}

test coefficients-3.7 {the network as first built moves Q by 18.3 eps} -body {
    within [dict get [biquad::gain_sensitivity $first_built] q_per_gain] 18.3 0.01
} -result ok

test coefficients-3.8 {undamping at equal swings moves Q by about 24.6 eps at a gain of 0.86} -body {
    lassign [coefficients::solve [rows_with {AA 0.86 AB 0.86 swing 1.0}]] estimates result summary
    list [within [dict get $summary q_per_gain] 24.6 0.05] \
            [within [dict get $summary swing_ratio] 1.0 0.03]
} -result {ok ok}

# -----------------------------------------------------------------------------
# Two-tone IM3 of the behavioural network
# -----------------------------------------------------------------------------

test coefficients-4.1 {network as first built with k3 -0.73 reads about -23 dBc} -body {
    set result [biquad::two_tone [dict merge $first_built {k3A -0.73 k3B -0.73}]]
    list [within_absolute [dict get $result im3_dbc] -23.4 0.5] \
            [within [dict get $result tone_low] [expr {0.05 * sqrt(2)}] 0.005] \
            [within [dict get $result tone_high] [expr {0.05 * sqrt(2)}] 0.005]
} -result {ok ok ok}

test coefficients-4.2 {a linear amplifier makes no products} -body {
    expr {[dict get [biquad::two_tone $coefficients] im3_dbc] < -100}
} -result 1

test coefficients-4.3 {network at a gain of 0.86 reaches about -40 dBc at k3 of +-0.08} -body {
    lmap k3 {0.08 -0.08} {
        within_absolute [dict get [biquad::two_tone [dict merge $coefficients86 \
                [list k3A $k3 k3B $k3]]] im3_dbc] -40.0 1.0
    }
} -result {ok ok}

test coefficients-4.4 {products fall by 6 dB when k3 is halved} -body {
    set full [dict get [biquad::two_tone [dict merge $coefficients {k3A -0.08 k3B -0.08}]] im3_dbc]
    set half [dict get [biquad::two_tone [dict merge $coefficients {k3A -0.04 k3B -0.04}]] im3_dbc]
    within_absolute [expr {$full - $half}] 6.0 0.3
} -result ok

test coefficients-4.5 {tone frequencies out of order read the same} -body {
    set record [dict merge $coefficients {k3A -0.05 k3B -0.05}]
    within_absolute [dict get [biquad::two_tone $record 0.05 4.05e6 3.95e6] im3_dbc] \
            [dict get [biquad::two_tone $record] im3_dbc] 0.05
} -result ok

cleanupTests
