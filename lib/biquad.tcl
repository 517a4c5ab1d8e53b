# =============================================================================
# biquad.tcl    z-domain model of the LDI-timed UGA biquad
# =============================================================================
#
# Integrator A is updated in phase 1 and B in phase 2, once per period T.
# Each node keeps a fraction 1 - sigma - u of its state, gets r + u of its
# own amplifier output f(x) back from the precharge, and takes u f(x') from
# its undamping branch during the update, so the update is implicit:
#   xA' - uA fA(xA') = (1 - sA - uA) xA + (rA + uA) fA(xA) + inA v - a3 fB(xB)
#   xB' - uB fB(xB') = (1 - sB - uB) xB + (rB + uB) fB(xB) + b1 fA(xA')
#   y = Aout (muA0 fA(xA') + muA1 fA(xA))
# with sA = a1 + a2 + a3 + dA, rA = a1 + a3, sB = b1 + dB, rB = b1 and
# f(x) = A x (1 + k3 x^2). A coefficient set is a dict of fs a1 a2 a3 b1 uA
# uB dA dB AA AB k3A k3B Aout; a2 is a lossy branch with its bottom plate
# on a fixed level. inA, the input term, is a1 unless a measured one is
# given, and y, the mean of A's output over the period, holds fA(xA') alone
# (muA0 1, muA1 0) unless measured weights are given.

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

package provide biquad 1.0

namespace eval biquad {
    variable pi [expr {acos(-1)}]
    variable defaults {AA 1.0 AB 1.0 dA 0.0 dB 0.0 Aout 1.0 a1 0.0 a2 0.0
                       uA 0.0 uB 0.0 k3A 0.0 k3B 0.0 muA0 1.0 muA1 0.0}
    variable keys {fs a1 a2 a3 b1 uA uB AA AB dA dB k3A k3B Aout muA0 muA1}
    # a measured input term, which stands in for a1 in the drive
    variable optional {inA}
    variable newton_steps 4
}

# -----------------------------------------------------------------------------
# Coefficient set
# -----------------------------------------------------------------------------

proc biquad::complete {coefficients} {
    variable defaults
    variable keys
    set full [dict merge $defaults $coefficients]
    foreach key $keys {
        if {![dict exists $full $key]} {
            error "biquad: coefficient $key missing"
        }
        set value [dict get $full $key]
        if {![wave::is_number $value]} {
            error "biquad: coefficient $key is '$value', not a number"
        }
    }
    if {[dict get $full fs] <= 0} {
        error "biquad: clock frequency fs must be positive"
    }
    foreach {node gain} {uA AA uB AB} {
        if {[dict get $full $node] * [dict get $full $gain] >= 1} {
            error "biquad: undamping $node times $gain reaches 1, so the update\
                    has no solution"
        }
    }
    return $full
}

# Returns {sigma refresh undamping gain k3} of node A or B.
proc biquad::node {coefficients name} {
    dict with coefficients {
        if {$name eq "A"} {
            return [list [expr {$a1 + $a2 + $a3 + $dA}] [expr {$a1 + $a3}] $uA $AA $k3A]
        }
        return [list [expr {$b1 + $dB}] $b1 $uB $AB $k3B]
    }
}

# -----------------------------------------------------------------------------
# Implicit update of one node
# -----------------------------------------------------------------------------

proc biquad::amplify {x gain k3} {
    return [expr {$gain * $x * (1 + $k3 * $x * $x)}]
}

# New state x' of a node from its old state x and the charge of its input
# branches (drive), both in volts of the node. Newton steps from the linear
# solution; their count is fixed so that a run costs the same at every k3.
proc biquad::node_update {x sigma refresh undamping gain k3 drive} {
    variable newton_steps
    set right [expr {(1 - $sigma - $undamping) * $x \
            + ($refresh + $undamping) * [amplify $x $gain $k3] + $drive}]
    set next [expr {$right / (1 - $undamping * $gain)}]
    for {set step 0} {$step < $newton_steps} {incr step} {
        set residue [expr {$next - $undamping * [amplify $next $gain $k3] - $right}]
        set slope [expr {1 - $undamping * $gain * (1 + 3 * $k3 * $next * $next)}]
        set next [expr {$next - $residue / $slope}]
    }
    return $next
}

# -----------------------------------------------------------------------------
# Update matrix and poles
# -----------------------------------------------------------------------------

# Returns {pA pB k}: the retention of each node with a linear amplifier and
# the loop product k = gA gB.
proc biquad::retention {coefficients} {
    lassign [loop_gains $coefficients] gA gB
    foreach name {A B} {
        lassign [node $coefficients $name] sigma refresh undamping gain
        set p$name [expr {(1 - $sigma - $undamping + ($refresh + $undamping) * $gain) \
                / (1 - $undamping * $gain)}]
    }
    return [list $pA $pB [expr {$gA * $gB}]]
}

# Returns {gA gB hA}: the feedback of B into A, of A into B and of the input
# into A, each divided by its node's implicit term 1 - u A.
proc biquad::loop_gains {coefficients} {
    dict with coefficients {
        set scale_a [expr {1 - $uA * $AA}]
        set scale_b [expr {1 - $uB * $AB}]
        return [list [expr {$a3 * $AB / $scale_a}] [expr {$b1 * $AA / $scale_b}] \
                [expr {[input_term $coefficients] / $scale_a}]]
    }
}

# The drive of the input into A per volt: the measured inA where the set
# holds one, else the design's a1
proc biquad::input_term {coefficients} {
    if {[dict exists $coefficients inA]} {
        set value [dict get $coefficients inA]
        if {![wave::is_number $value]} {
            error "biquad: coefficient inA is '$value', not a number"
        }
        return $value
    }
    return [dict get $coefficients a1]
}

# State update over one period, state {xA xB}.
proc biquad::update_matrix {coefficients} {
    set coefficients [complete $coefficients]
    lassign [retention $coefficients] pA pB
    lassign [loop_gains $coefficients] gA gB
    return [list [list $pA [expr {-$gA}]] \
            [list [expr {$gB * $pA}] [expr {$pB - $gA * $gB}]]]
}

# Eigenvalues z of the update matrix, mapped by z = exp(sT) to
# s = -sigma +- j omega_d, omega_0 = |s| and Q = omega_0 / (2 sigma).
proc biquad::poles {coefficients} {
    variable pi
    set coefficients [complete $coefficients]
    set fs [dict get $coefficients fs]
    lassign [update_matrix $coefficients] row0 row1
    lassign $row0 m00 m01
    lassign $row1 m10 m11
    set trace [expr {$m00 + $m11}]
    set determinant [expr {$m00 * $m11 - $m01 * $m10}]
    set discriminant [expr {$trace ** 2 - 4 * $determinant}]
    if {$discriminant >= 0 || $determinant <= 0} {
        error "biquad::poles: poles are real (trace $trace, determinant\
                $determinant): no resonance"
    }
    set radius [expr {sqrt($determinant)}]
    set angle [expr {atan2(sqrt(-$discriminant), $trace)}]
    set sigma [expr {-log($radius) * $fs}]
    set omega_d [expr {$angle * $fs}]
    set omega_0 [expr {hypot($sigma, $omega_d)}]
    if {$sigma <= 0} {
        error "biquad::poles: pole radius $radius is not inside the unit\
                circle: unstable"
    }
    return [dict create f0_hz [expr {$omega_0 / (2 * $pi)}] \
            q [expr {$omega_0 / (2 * $sigma)}] \
            fd_hz [expr {$omega_d / (2 * $pi)}] \
            sigma $sigma radius $radius]
}

# -----------------------------------------------------------------------------
# Frequency response
# -----------------------------------------------------------------------------

proc biquad::cmul {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc biquad::cdiv {x y} {
    lassign $x a b
    lassign $y c d
    set norm [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

proc biquad::polar {h} {
    set magnitude [expr {hypot([lindex $h 0], [lindex $h 1])}]
    if {$magnitude <= 0} {
        return [dict create magnitude 0.0 gain_db -Inf phase 0.0]
    }
    return [dict create magnitude $magnitude gain_db [expr {20 * log10($magnitude)}] \
            phase [expr {atan2([lindex $h 1], [lindex $h 0])}]]
}

# H(z) = y/v = Aout AA hA (muA0 + muA1/z) (1 - pB/z) / ((1 - pA/z)(1 - pB/z) + k/z)
# at z = exp(j 2 pi freq / fs).
proc biquad::response {coefficients freq} {
    variable pi
    set coefficients [complete $coefficients]
    lassign [retention $coefficients] pA pB k
    lassign [loop_gains $coefficients] gA gB hA
    set phase [expr {2 * $pi * $freq / [dict get $coefficients fs]}]
    set re [expr {cos($phase)}]
    set im [expr {-sin($phase)}]
    set numerator_b [list [expr {1 - $pB * $re}] [expr {-$pB * $im}]]
    set factor_a [list [expr {1 - $pA * $re}] [expr {-$pA * $im}]]
    set denominator [cmul $factor_a $numerator_b]
    set denominator [list [expr {[lindex $denominator 0] + $k * $re}] \
            [expr {[lindex $denominator 1] + $k * $im}]]
    set scale [expr {[dict get $coefficients Aout] * [dict get $coefficients AA] * $hA}]
    set mean [list [expr {[dict get $coefficients muA0] + [dict get $coefficients muA1] * $re}] \
            [expr {[dict get $coefficients muA1] * $im}]]
    set numerator [cmul $mean $numerator_b]
    return [polar [cdiv [list [expr {$scale * [lindex $numerator 0]}] \
            [expr {$scale * [lindex $numerator 1]}]] $denominator]]
}

# |xB / xA| at freq: xB = gB xA / (1 - pB/z).
proc biquad::swing_ratio {coefficients freq} {
    variable pi
    set coefficients [complete $coefficients]
    lassign [retention $coefficients] pA pB
    lassign [loop_gains $coefficients] gA gB
    set phase [expr {2 * $pi * $freq / [dict get $coefficients fs]}]
    return [expr {abs($gB) / hypot(1 - $pB * cos($phase), $pB * sin($phase))}]
}

# -----------------------------------------------------------------------------
# Time domain
# -----------------------------------------------------------------------------

# Runs the updates on an input list, one value per period, and returns the
# output list. With k3A and k3B at zero this is the linear network.
proc biquad::simulate {coefficients inputs} {
    set coefficients [complete $coefficients]
    lassign [node $coefficients A] sigma_a refresh_a undamping_a gain_a k3_a
    lassign [node $coefficients B] sigma_b refresh_b undamping_b gain_b k3_b
    set input [input_term $coefficients]
    set a3 [dict get $coefficients a3]
    set b1 [dict get $coefficients b1]
    set out [dict get $coefficients Aout]
    set now [dict get $coefficients muA0]
    set before [dict get $coefficients muA1]
    set xa 0.0
    set xb 0.0
    set oa 0.0
    set outputs {}
    foreach v $inputs {
        set drive [expr {$input * $v - $a3 * [amplify $xb $gain_b $k3_b]}]
        set previous $oa
        set xa [node_update $xa $sigma_a $refresh_a $undamping_a $gain_a $k3_a $drive]
        set oa [amplify $xa $gain_a $k3_a]
        set xb [node_update $xb $sigma_b $refresh_b $undamping_b $gain_b $k3_b \
                [expr {$b1 * $oa}]]
        lappend outputs [expr {$out * ($now * $oa + $before * $previous)}]
    }
    return $outputs
}

# Two tones of equal output level (rms, differential) through the network
# with its k3A and k3B. The input amplitudes start from the linear response
# and are corrected four times from the measured output tones, so that
# compression does not lower the level. The record settles for settle_periods and is
# read over whole periods of both tones and products.
proc biquad::two_tone {coefficients {level 0.05} {f1 3.95e6} {f2 4.05e6}
                       {settle_periods 640} {window_periods 1280}} {
    variable pi
    set coefficients [complete $coefficients]
    set fs [dict get $coefficients fs]
    set target [expr {$level * sqrt(2)}]
    set passes 5
    set amplitudes {}
    foreach frequency [list $f1 $f2] {
        lappend amplitudes [expr {$target / [dict get [response $coefficients $frequency] magnitude]}]
    }
    set last [expr {$settle_periods + $window_periods}]
    set times {}
    for {set n 0} {$n <= $last} {incr n} {
        lappend times [expr {double($n) / $fs}]
    }
    set from [lindex $times $settle_periods]
    set to [lindex $times end]

    for {set pass 0} {$pass < $passes} {incr pass} {
        lassign $amplitudes amplitude1 amplitude2
        set inputs {}
        foreach t $times {
            lappend inputs [expr {$amplitude1 * cos(2 * $pi * $f1 * $t) \
                    + $amplitude2 * cos(2 * $pi * $f2 * $t)}]
        }
        set outputs [simulate $coefficients $inputs]
        set result [spectrum::two_tone $times $outputs $f1 $f2 $from $to]
        if {$pass < $passes - 1} {
            set measured [list [tone::amplitude $times $outputs $f1 $from $to] \
                    [tone::amplitude $times $outputs $f2 $from $to]]
            set amplitudes [lmap amplitude $amplitudes out $measured {
                expr {$amplitude * $target / $out}
            }]
        }
    }
    dict set result input_low [lindex $amplitudes 0]
    dict set result input_high [lindex $amplitudes 1]
    return $result
}

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

# Returns {r trace}: pole radius and the trace 2 r cos(omega_d T) that put
# the poles on f0 and q.
proc biquad::targets {f0 q fs} {
    variable pi
    set omega_0 [expr {2 * $pi * $f0}]
    set sigma [expr {$omega_0 / (2 * $q)}]
    set omega_d [expr {sqrt($omega_0 ** 2 - $sigma ** 2)}]
    set radius [expr {exp(-$sigma / $fs)}]
    return [list $radius [expr {2 * $radius * cos($omega_d / $fs)}]]
}

# Lossless unity-gain coefficients: pB = 1 and pA = 1 - a2, so
# det = 1 - a2 = r^2 and trace = 2 - a2 - a3 b1 with a3 = b1.
proc biquad::ideal {f0 q fs} {
    lassign [targets $f0 $q $fs] radius trace
    set a2 [expr {1 - $radius ** 2}]
    set k [expr {2 - $a2 - $trace}]
    return [dict create a2 $a2 a3 [expr {sqrt($k)}] b1 [expr {sqrt($k)}]]
}

# Net loss and undamping of each node, in farads, for branch capacitors
# {C1 C3 C4 CUA CUB}. In y = x / (1 - U x), x = 1/Ctot, the retention is
# p = 1 - lambda y with lambda = L - U, and gA gB = G yA yB.
proc biquad::losses {design branches} {
    lassign $branches c1 c3 c4 cua cub
    dict with design {
        set undamp_a [expr {$cua * $AA}]
        set undamp_b [expr {$cub * $AB}]
        set net_a [expr {($c1 + $c3 + $cua) * (1 - $AA) + $CptA - $undamp_a}]
        set net_b [expr {($c4 + $cub) * (1 - $AB) + $CptB - $undamp_b}]
        set loop [expr {$AA * $AB * $c3 * $c4}]
    }
    return [list $net_a $undamp_a $net_b $undamp_b $loop]
}

# Node totals that put the poles exactly on f0 and q. The pole conditions
# pA pB = r^2 and pA + pB - gA gB = trace make pA and pB the two roots of
# p^2 - S p + r^2 with S = (trace + K (1 + r^2)) / (1 + K) and
# K = G / (lambdaA lambdaB). Returns a list of {CtotA CtotB}, one for each
# assignment of the roots that gives positive totals.
proc biquad::totals {design branches} {
    dict with design {
        lassign [targets $f0 $q $fs] radius trace
    }
    lassign [losses $design $branches] net_a undamp_a net_b undamp_b loop
    if {$net_a == 0 || $net_b == 0} {
        error "biquad::totals: a node has no net loss, so its total is free"
    }
    set ratio [expr {$loop / ($net_a * $net_b)}]
    if {$ratio == -1} {
        return {}
    }
    set sum [expr {($trace + $ratio * (1 + $radius ** 2)) / (1 + $ratio)}]
    set discriminant [expr {$sum ** 2 - 4 * $radius ** 2}]
    if {$discriminant < 0} {
        return {}
    }
    set low [expr {0.5 * ($sum - sqrt($discriminant))}]
    set high [expr {0.5 * ($sum + sqrt($discriminant))}]
    set solutions {}
    foreach {pA pB} [list $low $high $high $low] {
        set y_a [expr {(1 - $pA) / $net_a}]
        set y_b [expr {(1 - $pB) / $net_b}]
        if {$pA <= 0 || $pB <= 0 || $y_a <= 0 || $y_b <= 0} {
            continue
        }
        lappend solutions [list [expr {1 / $y_a + $undamp_a}] [expr {1 / $y_b + $undamp_b}]]
    }
    return $solutions
}

# Coefficient set and C22 of branch capacitors at given node totals.
proc biquad::realize {design branches ctot_a ctot_b} {
    lassign $branches c1 c3 c4 cua cub
    dict with design {
        set coefficients [dict create fs $fs AA $AA AB $AB Aout $Aout a2 0.0 \
                a1 [expr {$c1 / $ctot_a}] a3 [expr {$c3 / $ctot_a}] \
                uA [expr {$cua / $ctot_a}] dA [expr {$CptA / $ctot_a}] \
                b1 [expr {$c4 / $ctot_b}] uB [expr {$cub / $ctot_b}] \
                dB [expr {$CptB / $ctot_b}]]
        set c22_a [expr {0.5 * ($ctot_a - $c1 - $c3 - $cua - $CptA - $CpA)}]
        set c22_b [expr {0.5 * ($ctot_b - $c4 - $cub - $CptB - $CpB)}]
    }
    return [dict create coefficients $coefficients CtotA $ctot_a CtotB $ctot_b \
            C22A $c22_a C22B $c22_b]
}

# Figures of a coefficient set: poles, H at the pole frequency omega_0 and
# the swing of node B against node A there.
proc biquad::figures {coefficients} {
    set poles [poles $coefficients]
    set f0 [dict get $poles f0_hz]
    return [dict merge $poles [dict create \
            gain_db [dict get [response $coefficients $f0] gain_db] \
            swing_ratio [swing_ratio $coefficients $f0]]]
}

# Continuous coefficients at the target total of both nodes, with node B
# neither losing nor gaining on its own (pB = 1), so that node A carries
# the damping of Q, and B's swing at the design ratio.
proc biquad::seed {design} {
    variable pi
    dict with design {
        lassign [targets $f0 $q $fs] radius trace
        set dA [expr {$CptA / $Ctot}]
        set dB [expr {$CptB / $Ctot}]
        set k [expr {1 + $radius ** 2 - $trace}]
        set gB [expr {2 * $swing * sin($pi * $f0 / $fs)}]
        set gA [expr {$k / $gB}]
        set uB [expr {($gB * (1 - $AB) / $AA + $dB) \
                / (2 * $AB - 1 + $gB * $AB * (1 - $AB) / $AA)}]
        set b1 [expr {$gB * (1 - $uB * $AB) / $AA}]
        set c [expr {$radius ** 2 + $gA * (1 - $AA) / $AB}]
        set a1 0.0
        for {set pass 0} {$pass < 3} {incr pass} {
            set uA [expr {(1 - $dA - $a1 * (1 - $AA) - $c) / (1 - $AA - $AA * $c)}]
            set a3 [expr {$gA * (1 - $uA * $AA) / $AB}]
            set trial [dict create fs $fs a1 [expr {max($a1, 0.01)}] a3 $a3 b1 $b1 \
                    uA $uA uB $uB AA $AA AB $AB dA $dA dB $dB Aout $Aout]
            set a1 [expr {[dict get $trial a1] / [dict get [response $trial $f0] magnitude]}]
        }
        set seed [dict create a1 $a1 a3 $a3 b1 $b1 uA $uA uB $uB dA $dA dB $dB]
        foreach {name coefficient} {n1 a1 n3 a3 n4 b1 nuA uA nuB uB} {
            dict set seed $name [expr {[dict get $seed $coefficient] * $Ctot / $Cu}]
        }
    }
    return $seed
}

# Input branch of a candidate: C1 is set for 0 dB at f0 with the node
# totals solved again each time, because with a gain below one C1 is part
# of A's refresh and moves its retention. Returns the candidate or {}.
proc biquad::candidate {design units c1} {
    lassign $units n3 n4 nua nub
    set cu [dict get $design Cu]
    set best {}
    for {set pass 0} {$pass < 4} {incr pass} {
        set branches [list $c1 [expr {$n3 * $cu}] [expr {$n4 * $cu}] \
                [expr {$nua * $cu}] [expr {$nub * $cu}]]
        set solutions [totals $design $branches]
        if {$solutions eq {}} {
            return {}
        }
        set best {}
        foreach solution $solutions {
            set trial [realize $design $branches {*}$solution]
            if {[dict get $trial C22A] <= 0 || [dict get $trial C22B] <= 0} {
                continue
            }
            set spread [expr {abs(log([dict get $trial CtotA] / [dict get $design Ctot]))}]
            if {$best eq {} || $spread < [dict get $best spread]} {
                set best [dict merge $trial [dict create spread $spread branches $branches]]
            }
        }
        if {$best eq {}} {
            return {}
        }
        set gain_db [dict get [figures [dict get $best coefficients]] gain_db]
        set c1 [expr {$c1 * 10 ** (-$gain_db / 20.0)}]
    }
    dict set best figures [figures [dict get $best coefficients]]
    dict set best C1 [lindex [dict get $best branches] 0]
    return $best
}

# Relative errors are weighed against a 0.1 % f0 step, a 1 % Q step, a
# 0.1 dB gain step, a 25 % departure of a node total from its target, a
# 3 % departure of B's swing from its ratio and a 1 % retention of B away
# from one.
proc biquad::cost {design candidate} {
    set figures [dict get $candidate figures]
    set f0_error [expr {[dict get $figures f0_hz] / [dict get $design f0] - 1}]
    set q_error [expr {[dict get $figures q] / [dict get $design q] - 1}]
    set gain_error [dict get $figures gain_db]
    set target [dict get $design Ctot]
    set spread_a [expr {log([dict get $candidate CtotA] / $target)}]
    set spread_b [expr {log([dict get $candidate CtotB] / $target)}]
    set swing_error [expr {[dict get $figures swing_ratio] / [dict get $design swing] - 1}]
    lassign [retention [complete [dict get $candidate coefficients]]] pA pB
    return [expr {($f0_error / 0.001) ** 2 + ($q_error / 0.01) ** 2 \
            + ($gain_error / 0.1) ** 2 + ($spread_a / 0.25) ** 2 \
            + ($spread_b / 0.25) ** 2 + ($swing_error / 0.03) ** 2 \
            + ((1 - $pB) / 0.01) ** 2}]
}

# Exhaustive search of the unit counts of C3, C4 and both undamping
# branches around the seed. Every candidate's node totals are solved for
# exact poles and its C1 for 0 dB, so the ranking falls to the distance of
# the totals from their target, B's swing and B's own retention.
proc biquad::search {design} {
    set seed [seed $design]
    set ranges {}
    foreach {name reach} {n3 3 n4 3 nuA 2 nuB 2} {
        set centre [expr {int(round([dict get $seed $name]))}]
        lappend ranges [list [expr {max(1, $centre - $reach)}] [expr {$centre + $reach}]]
    }
    lassign $ranges r3 r4 ra rb
    set c1 [expr {[dict get $seed a1] * [dict get $design Ctot]}]

    set best {}
    set count 0
    for {set n3 [lindex $r3 0]} {$n3 <= [lindex $r3 1]} {incr n3} {
    for {set n4 [lindex $r4 0]} {$n4 <= [lindex $r4 1]} {incr n4} {
    for {set nua [lindex $ra 0]} {$nua <= [lindex $ra 1]} {incr nua} {
    for {set nub [lindex $rb 0]} {$nub <= [lindex $rb 1]} {incr nub} {
        set units [list $n3 $n4 $nua $nub]
        set candidate [candidate $design $units $c1]
        if {$candidate eq {}} {
            continue
        }
        dict set candidate units $units
        dict set candidate cost [cost $design $candidate]
        incr count
        if {$best eq {} || [dict get $candidate cost] < [dict get $best cost]} {
            set best $candidate
        }
    }}}}
    if {$best eq {}} {
        error "biquad::search: no unit counts near the seed give exact poles\
                and positive C22"
    }
    return [dict merge $best [dict create seed $seed candidates $count]]
}

# -----------------------------------------------------------------------------
# Sensitivity
# -----------------------------------------------------------------------------

# Relative change of Q and f0 per relative change of a coefficient set's
# parameters, by a central difference of +-step. change is a list of
# {key weight}: each key moves by weight * step relative. 1/Q is close to
# linear in a gain error, so a step of 1 % would already overstate the
# slope by several percent.
proc biquad::slope {coefficients change {step 1e-4}} {
    set coefficients [complete $coefficients]
    set nominal [poles $coefficients]
    foreach sign {1 -1} {
        set shifted $coefficients
        foreach {key weight} $change {
            dict set shifted $key [expr {[dict get $coefficients $key] \
                    * (1 + $sign * $weight * $step)}]
        }
        set figures($sign) [poles $shifted]
    }
    set result {}
    foreach {name key} {q q f0 f0_hz} {
        set up [dict get $figures(1) $key]
        set down [dict get $figures(-1) $key]
        dict set result $name [expr {($up - $down) / (2 * $step * [dict get $nominal $key])}]
    }
    return $result
}

# Common gain error of both amplifiers at fixed capacitors. A small error
# eps of A moves Q by q_per_gain * eps.
proc biquad::gain_sensitivity {coefficients {step 1e-4}} {
    set result [slope $coefficients {AA 1 AB 1} $step]
    return [dict create q_per_gain [dict get $result q] f0_per_gain [dict get $result f0]]
}

# AA up and AB down by half the mismatch each.
proc biquad::mismatch_sensitivity {coefficients {step 1e-4}} {
    set result [slope $coefficients {AA 0.5 AB -0.5} $step]
    return [dict create q_per_mismatch [dict get $result q] \
            f0_per_mismatch [dict get $result f0]]
}

# One branch capacitor of a node off by a relative error: its own fraction
# grows and every fraction of that node shrinks with the node total.
proc biquad::branch_sensitivity {coefficients key {step 1e-4}} {
    set coefficients [complete $coefficients]
    if {$key in {a1 a2 a3 uA dA}} {
        set members {a1 a2 a3 uA dA}
    } else {
        set members {b1 uB dB}
    }
    set share [dict get $coefficients $key]
    set change {}
    foreach member $members {
        if {$member eq $key} {
            lappend change $member [expr {1 - $share}]
        } else {
            lappend change $member [expr {-$share}]
        }
    }
    set result [slope $coefficients $change $step]
    return [dict create q_per_error [dict get $result q] f0_per_error [dict get $result f0]]
}
