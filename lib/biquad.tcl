# =============================================================================
# biquad.tcl    z-domain model of the LDI-timed UGA biquad
# =============================================================================
#
# One clock period T = 1/fs, integrator A updated in phase 1, B in phase 2:
#   xA(n) = pA xA(n-1) - a3 AB xB(n-1) + a1 u(n)
#   xB(n) = pB xB(n-1) + b1 AA xA(n)
#   y(n)  = Aout AA xA(n)
# with pA = 1 - a2 - (a1 + a3)(1 - AA) - dA and pB = 1 - b1 (1 - AB) - dB.
# A coefficient set is a dict of fs a1 a2 a3 b1 AA AB dA dB Aout.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

package provide biquad 1.0

namespace eval biquad {
    variable pi [expr {acos(-1)}]
    variable defaults {AA 1.0 AB 1.0 dA 0.0 dB 0.0 Aout 1.0 a1 0.0}
}

# -----------------------------------------------------------------------------
# Update matrix and poles
# -----------------------------------------------------------------------------

proc biquad::complete {coefficients} {
    variable defaults
    set full [dict merge $defaults $coefficients]
    foreach key {fs a1 a2 a3 b1 AA AB dA dB Aout} {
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
    return $full
}

# Returns {pA pB k}: the diagonal retention of each integrator and the loop
# product k = a3 b1 AA AB.
proc biquad::retention {coefficients} {
    dict with coefficients {
        set pA [expr {1 - $a2 - ($a1 + $a3) * (1 - $AA) - $dA}]
        set pB [expr {1 - $b1 * (1 - $AB) - $dB}]
        set k [expr {$a3 * $b1 * $AA * $AB}]
    }
    return [list $pA $pB $k]
}

# State update over one period, state {xA xB}.
proc biquad::update_matrix {coefficients} {
    set coefficients [complete $coefficients]
    lassign [retention $coefficients] pA pB
    dict with coefficients {
        return [list [list $pA [expr {-$a3 * $AB}]] \
                [list [expr {$b1 * $AA * $pA}] [expr {$pB - $a3 * $AB * $b1 * $AA}]]]
    }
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

# H(z) = y/u = Aout AA a1 (1 - pB/z) / ((1 - pA/z)(1 - pB/z) + k/z)
# at z = exp(j 2 pi freq / fs).
proc biquad::response {coefficients freq} {
    variable pi
    set coefficients [complete $coefficients]
    lassign [retention $coefficients] pA pB k
    set phase [expr {2 * $pi * $freq / [dict get $coefficients fs]}]
    set inverse [list [expr {cos($phase)}] [expr {-sin($phase)}]]
    lassign $inverse re im
    set numerator_b [list [expr {1 - $pB * $re}] [expr {-$pB * $im}]]
    set factor_a [list [expr {1 - $pA * $re}] [expr {-$pA * $im}]]
    set denominator [cmul $factor_a $numerator_b]
    set denominator [list [expr {[lindex $denominator 0] + $k * $re}] \
            [expr {[lindex $denominator 1] + $k * $im}]]
    dict with coefficients {
        set scale [expr {$Aout * $AA * $a1}]
    }
    set h [cdiv [list [expr {$scale * [lindex $numerator_b 0]}] \
            [expr {$scale * [lindex $numerator_b 1]}]] $denominator]
    set magnitude [expr {hypot([lindex $h 0], [lindex $h 1])}]
    if {$magnitude <= 0} {
        return [dict create magnitude 0.0 gain_db -Inf phase 0.0]
    }
    return [dict create magnitude $magnitude gain_db [expr {20 * log10($magnitude)}] \
            phase [expr {atan2([lindex $h 1], [lindex $h 0])}]]
}

# Runs the difference equations on an input list, returns the output list.
proc biquad::simulate {coefficients inputs} {
    set coefficients [complete $coefficients]
    lassign [retention $coefficients] pA pB
    dict with coefficients {
        set xa 0.0
        set xb 0.0
        set outputs {}
        foreach u $inputs {
            set xa [expr {$pA * $xa - $a3 * $AB * $xb + $a1 * $u}]
            set xb [expr {$pB * $xb + $b1 * $AA * $xa}]
            lappend outputs [expr {$Aout * $AA * $xa}]
        }
    }
    return $outputs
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

# Node totals that put the poles exactly on f0 and q for given unit counts.
# With xA = 1/CtotA and xB = 1/CtotB the retentions are pA = 1 - LA xA and
# pB = 1 - LB xB, and k = G xA xB. The pole conditions pA pB = r^2 and
# pA + pB - k = trace then make pA and pB the two roots of
# p^2 - S p + r^2 with S = (trace + K (1 + r^2)) / (1 + K), K = G / (LA LB).
# Returns a list of {CtotA CtotB}, one for each assignment of the roots.
proc biquad::totals {design counts} {
    lassign $counts n1 n2 n3 n4
    dict with design {
        lassign [targets $f0 $q $fs] radius trace
        set loss_a [expr {$Cu * ($n2 + ($n1 + $n3) * (1 - $AA)) + $CptA}]
        set loss_b [expr {$Cu * $n4 * (1 - $AB) + $CptB}]
        set gain [expr {$AA * $AB * $n3 * $n4 * $Cu ** 2}]
    }
    if {$loss_a <= 0 || $loss_b <= 0} {
        error "biquad::totals: an integrator has no loss, so its total is free"
    }
    set ratio [expr {$gain / ($loss_a * $loss_b)}]
    set sum [expr {($trace + $ratio * (1 + $radius ** 2)) / (1 + $ratio)}]
    set discriminant [expr {$sum ** 2 - 4 * $radius ** 2}]
    if {$discriminant < 0} {
        return {}
    }
    set low [expr {0.5 * ($sum - sqrt($discriminant))}]
    set high [expr {0.5 * ($sum + sqrt($discriminant))}]
    set solutions {}
    foreach {pA pB} [list $low $high $high $low] {
        if {$pA > 0 && $pA < 1 && $pB > 0 && $pB < 1} {
            lappend solutions [list [expr {$loss_a / (1 - $pA)}] \
                    [expr {$loss_b / (1 - $pB)}]]
        }
    }
    return $solutions
}

# Coefficient set and capacitors of unit counts at given node totals.
proc biquad::realize {design counts ctot_a ctot_b} {
    lassign $counts n1 n2 n3 n4
    dict with design {
        set coefficients [dict create fs $fs AA $AA AB $AB Aout $Aout \
                a1 [expr {$n1 * $Cu / $ctot_a}] a2 [expr {$n2 * $Cu / $ctot_a}] \
                a3 [expr {$n3 * $Cu / $ctot_a}] b1 [expr {$n4 * $Cu / $ctot_b}] \
                dA [expr {$CptA / $ctot_a}] dB [expr {$CptB / $ctot_b}]]
        set c22_a [expr {0.5 * ($ctot_a - ($n1 + $n2 + $n3) * $Cu - $CptA - $CpA)}]
        set c22_b [expr {0.5 * ($ctot_b - $n4 * $Cu - $CptB - $CpB)}]
    }
    return [dict create coefficients $coefficients CtotA $ctot_a CtotB $ctot_b \
            C22A $c22_a C22B $c22_b]
}

# Figures of a coefficient set: poles, and H at the pole frequency omega_0.
proc biquad::figures {coefficients} {
    set poles [poles $coefficients]
    set response [response $coefficients [dict get $poles f0_hz]]
    return [dict merge $poles [dict create gain_db [dict get $response gain_db]]]
}

# Unit counts of the lossy coefficients at the target total.
proc biquad::seed {design} {
    dict with design {
        lassign [targets $f0 $q $fs] radius trace
        set dA [expr {$CptA / $Ctot}]
        set dB [expr {$CptB / $Ctot}]
        set pB [expr {1 - $dB}]
        set pA [expr {$radius ** 2 / $pB}]
        set a2 [expr {1 - $pA - $dA}]
        set a3 [expr {sqrt(($pA + $pB - $trace) / ($AA * $AB))}]
        set trial [dict create fs $fs a1 1.0 a2 $a2 a3 $a3 b1 $a3 AA $AA AB $AB \
                dA $dA dB $dB Aout $Aout]
        set a1 [expr {1.0 / [dict get [response $trial $f0] magnitude]}]
        set seed [dict create a1 $a1 a2 $a2 a3 $a3 b1 $a3 dA $dA dB $dB]
        foreach {name coefficient} {n1 a1 n2 a2 n3 a3 n4 b1} {
            dict set seed $name [expr {[dict get $seed $coefficient] * $Ctot / $Cu}]
        }
    }
    return $seed
}

# Relative errors are weighed against a 0.1 % f0 step, a 1 % Q step, a
# 0.1 dB gain step and a 25 % departure of a node total from its target.
proc biquad::cost {design candidate} {
    set figures [dict get $candidate figures]
    set f0_error [expr {[dict get $figures f0_hz] / [dict get $design f0] - 1}]
    set q_error [expr {[dict get $figures q] / [dict get $design q] - 1}]
    set gain_error [dict get $figures gain_db]
    set target [dict get $design Ctot]
    set spread_a [expr {log([dict get $candidate CtotA] / $target)}]
    set spread_b [expr {log([dict get $candidate CtotB] / $target)}]
    return [expr {($f0_error / 0.001) ** 2 + ($q_error / 0.01) ** 2 \
            + ($gain_error / 0.1) ** 2 + ($spread_a / 0.25) ** 2 \
            + ($spread_b / 0.25) ** 2}]
}

# Exhaustive search of the unit counts around the seed. Every candidate's
# node totals are solved for exact poles, so the ranking falls to the gain
# at f0 and the distance of the totals from their target.
proc biquad::search {design} {
    set seed [seed $design]
    set ranges {}
    foreach {name reach} {n1 2 n2 2 n3 3 n4 3} {
        set centre [expr {int(round([dict get $seed $name]))}]
        lappend ranges [list [expr {max(1, $centre - $reach)}] [expr {$centre + $reach}]]
    }
    lassign $ranges r1 r2 r3 r4

    set best {}
    set count 0
    for {set n1 [lindex $r1 0]} {$n1 <= [lindex $r1 1]} {incr n1} {
    for {set n2 [lindex $r2 0]} {$n2 <= [lindex $r2 1]} {incr n2} {
    for {set n3 [lindex $r3 0]} {$n3 <= [lindex $r3 1]} {incr n3} {
    for {set n4 [lindex $r4 0]} {$n4 <= [lindex $r4 1]} {incr n4} {
        # Equal loop branches keep both integrators at the same refresh
        # share, so one trim serves both amplifiers.
        if {$n3 != $n4} {
            continue
        }
        set counts [list $n1 $n2 $n3 $n4]
        foreach solution [totals $design $counts] {
            set candidate [realize $design $counts {*}$solution]
            if {[dict get $candidate C22A] <= 0 || [dict get $candidate C22B] <= 0} {
                continue
            }
            dict set candidate counts $counts
            dict set candidate figures [figures [dict get $candidate coefficients]]
            dict set candidate cost [cost $design $candidate]
            incr count
            if {$best eq {} || [dict get $candidate cost] < [dict get $best cost]} {
                set best $candidate
            }
        }
    }}}}
    if {$best eq {}} {
        error "biquad::search: no unit counts near the seed give positive C22"
    }
    return [dict merge $best [dict create seed $seed candidates $count]]
}

# -----------------------------------------------------------------------------
# Sensitivity
# -----------------------------------------------------------------------------

# Relative change of Q and f0 per relative change of AA = AB, by a central
# difference of +-step at fixed capacitors. A small gain error eps = 1 - A
# moves Q by -q_per_gain * eps. 1/Q is close to linear in eps, so a step of
# 1 % would already overstate the slope by several percent.
proc biquad::gain_sensitivity {coefficients {step 1e-4}} {
    set coefficients [complete $coefficients]
    set nominal [poles $coefficients]
    foreach sign {1 -1} {
        set shifted $coefficients
        foreach key {AA AB} {
            dict set shifted $key [expr {[dict get $coefficients $key] * (1 + $sign * $step)}]
        }
        set figures($sign) [poles $shifted]
    }
    set result {}
    foreach {name key} {q_per_gain q f0_per_gain f0_hz} {
        set up [dict get $figures(1) $key]
        set down [dict get $figures(-1) $key]
        dict set result $name [expr {($up - $down) / (2 * $step * [dict get $nominal $key])}]
    }
    return $result
}
