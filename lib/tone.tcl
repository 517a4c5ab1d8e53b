# =============================================================================
# tone.tcl    tone amplitude, envelope and settling time
# =============================================================================

package require math::linearalgebra
source [file join [file dirname [file normalize [info script]]] wave.tcl]

package provide tone 1.0

namespace eval tone {
    variable period_tolerance 1e-3
}

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

proc tone::check_record {name times values} {
    wave::check_record $name $times $values 2
}

proc tone::check_positive {name label value} {
    if {![wave::is_number $value] || $value <= 0} {
        error "$name: $label must be a positive number, not '$value'"
    }
}

# Returns the whole number of periods of freq in span, or fails.
proc tone::whole_periods {name span freq} {
    variable period_tolerance
    set periods [expr {$span * $freq}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > $period_tolerance} {
        error "$name: window of [format %.6g $span] s is\
                [format %.4f $periods] periods of $freq Hz, not a whole number"
    }
    return $whole
}

# -----------------------------------------------------------------------------
# Amplitude
# -----------------------------------------------------------------------------

proc tone::amplitude {times values freq from to} {
    return [dict get [fit $times $values $freq $from $to] amplitude]
}

# Least squares of c + a cos(wt) + b sin(wt) in the integral sense, by the
# trapezoid rule on the record's own steps, so uneven steps need no
# resampling. Returns amplitude, phase (of cos(wt + phase)) and offset.
proc tone::fit {times values freq from to} {
    check_record tone::amplitude $times $values
    check_positive tone::amplitude frequency $freq
    foreach limit [list $from $to] {
        if {![wave::is_number $limit]} {
            error "tone::amplitude: window limit '$limit' is not a number"
        }
    }
    if {$from >= $to} {
        error "tone::amplitude: window from $from is not before to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "tone::amplitude: window $from to $to outside the record\
                [lindex $times 0] to [lindex $times end]"
    }
    whole_periods tone::amplitude [expr {$to - $from}] $freq
    return [fit_window $times $values $freq $from $to]
}

# The record and window are checked by the caller.
proc tone::fit_window {times values freq from to} {
    lassign [clip $times $values $from $to] clipped_times clipped_values
    set omega [expr {2 * acos(-1) * $freq}]
    set normal [math::linearalgebra::mkMatrix 3 3 0.0]
    set right [math::linearalgebra::mkVector 3 0.0]
    set previous {}
    foreach t $clipped_times v $clipped_values {
        set basis [list 1.0 [expr {cos($omega * $t)}] [expr {sin($omega * $t)}]]
        if {$previous ne {}} {
            lassign $previous t0 v0 basis0
            set weight [expr {0.5 * ($t - $t0)}]
            for {set i 0} {$i < 3} {incr i} {
                set bi [lindex $basis $i]
                set bi0 [lindex $basis0 $i]
                lset right $i [expr {[lindex $right $i] + $weight * ($bi * $v + $bi0 * $v0)}]
                for {set j 0} {$j < 3} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j] + $weight \
                            * ($bi * [lindex $basis $j] + $bi0 * [lindex $basis0 $j])}]
                }
            }
        }
        set previous [list $t $v $basis]
    }
    lassign [math::linearalgebra::solveGauss $normal $right] offset a b
    return [dict create amplitude [expr {hypot($a, $b)}] \
            phase [expr {atan2(-$b, $a)}] offset $offset cosine $a sine $b]
}

# Returns {times values} inside [from, to], with interpolated end points.
proc tone::clip {times values from to} {
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set last [expr {min([llength $times] - 1, \
            [lsearch -sorted -real -bisect $times $to] + 1)}]
    set clipped_times {}
    set clipped_values {}
    for {set k $first} {$k <= $last} {incr k} {
        set t [lindex $times $k]
        if {$t > $from && $t < $to} {
            lappend clipped_times $t
            lappend clipped_values [lindex $values $k]
        }
    }
    set clipped_times [list $from {*}$clipped_times $to]
    set clipped_values [list [value_at $times $values $from] \
            {*}$clipped_values [value_at $times $values $to]]
    return [list $clipped_times $clipped_values]
}

proc tone::value_at {times values t} {
    return [lindex [wave::interpolate $times $values $t] 0]
}

# -----------------------------------------------------------------------------
# Envelope
# -----------------------------------------------------------------------------

proc tone::envelope {times values freq window step args} {
    set options [parse_options tone::envelope $args {-reject {}}]
    check_record tone::envelope $times $values
    check_positive tone::envelope frequency $freq
    check_positive tone::envelope window $window
    check_positive tone::envelope step $step
    whole_periods tone::envelope $window $freq
    set reject [dict get $options -reject]
    if {$reject ne {}} {
        check_positive tone::envelope "rejected frequency" $reject
        whole_periods tone::envelope $window $reject
    }
    return [envelope_points $times $values $freq $window $step \
            [expr {[lindex $times 0] + $window}]]
}

# Returns {t amplitude} pairs for window ends from start to the record's end.
proc tone::envelope_points {times values freq window step start} {
    return [lmap point [phasor_points $times $values $freq $window $step $start] {
        lrange $point 0 1
    }]
}

# Returns {t amplitude real imaginary} for window ends from start to the
# record's end. The phasor real - j imaginary is that of cos(wt).
proc tone::phasor_points {times values freq window step start} {
    set last [lindex $times end]
    if {$start > $last} {
        error "tone::envelope: record of [expr {$last - [lindex $times 0]}] s\
                is shorter than the window of $window s"
    }
    set points {}
    set count [expr {int(floor(($last - $start) / $step + 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$start + $k * $step}]
        set fit [fit_window $times $values $freq [expr {$t - $window}] $t]
        lappend points [list $t [dict get $fit amplitude] [dict get $fit cosine] \
                [expr {-[dict get $fit sine]}]]
    }
    return $points
}

proc tone::parse_options {name arguments defaults} {
    if {[llength $arguments] % 2} {
        error "$name: options must come in pairs: '$arguments'"
    }
    set options [dict create {*}$defaults]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "$name: unknown option '$key' (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    return $options
}

# Shortest whole number of periods of freq that is also whole periods of
# reject (up to 64 periods of freq).
proc tone::common_window {freq reject} {
    variable period_tolerance
    set period [expr {1.0 / $freq}]
    if {$reject eq {}} {
        return $period
    }
    for {set count 1} {$count <= 64} {incr count} {
        set cycles [expr {$count * $reject / $freq}]
        if {abs($cycles - round($cycles)) <= $period_tolerance} {
            return [expr {$count * $period}]
        }
    }
    error "tone::settle: no common window of $freq Hz and $reject Hz\
            within 64 periods"
}

# -----------------------------------------------------------------------------
# Settling time
# -----------------------------------------------------------------------------

proc tone::settle {times values freq t_release tol args} {
    return [dict get [approach $times $values $freq $t_release $tol {*}$args] settle]
}

# The final amplitude comes from a fit of the approach after the transient
# start (-from), so an envelope still moving at the end of the record reads
# unsettled. The band is judged on the measured envelope inside the record
# and on the fit beyond it. Returns settle (after t_release), final, tau,
# detuning, residual (rms misfit over the final amplitude) and extrapolated
# (1 when the last exit from the band lies beyond the record).
# Each envelope value is placed at its window centre. At the window end it
# would lag by half a window (125 ns at 4 MHz, 4 % of a 2.95 us settling).
proc tone::approach {times values freq t_release tol args} {
    set options [parse_options tone::settle $args \
            {-reject {} -from {} -step {} -residual {}}]
    check_record tone::settle $times $values
    check_positive tone::settle frequency $freq
    check_positive tone::settle tolerance $tol
    if {$tol >= 1} {
        error "tone::settle: tolerance $tol is not a fraction below 1"
    }
    set reject [dict get $options -reject]
    if {$reject ne {}} {
        check_positive tone::settle "rejected frequency" $reject
    }
    set window [common_window $freq $reject]
    set step [dict get $options -step]
    if {$step eq {}} {
        set step [expr {$window / 25}]
    }
    check_positive tone::settle step $step
    set limit [dict get $options -residual]
    if {$limit eq {}} {
        set limit [expr {$tol / 4}]
    }
    check_positive tone::settle "residual limit" $limit

    set first [lindex $times 0]
    set last [lindex $times end]
    if {![wave::is_number $t_release] || $t_release < $first || $t_release >= $last} {
        error "tone::settle: release time '$t_release' outside the record\
                $first to $last"
    }
    set from [dict get $options -from]
    if {$from eq {}} {
        set from $t_release
    }
    if {![wave::is_number $from] || $from < $t_release || $from >= $last} {
        error "tone::settle: transient start '$from' is not between the release\
                $t_release and the end of the record $last"
    }

    set start [expr {max($first + $window, $t_release + 0.5 * $window)}]
    set points [phasor_points $times $values $freq $window $step $start]

    # fit on windows wholly after the transient start, five to a window
    set stride [expr {max(1, int(round($window / (5 * $step))))}]
    set fit_points {}
    set index 0
    foreach point $points {
        if {[lindex $point 0] >= $from + $window - 1e-3 * $step} {
            if {$index % $stride == 0} {
                lappend fit_points [lindex $point 0] [lindex $point 2] [lindex $point 3]
            }
            incr index
        }
    }
    set fit [fit_approach $fit_points $freq $window]
    set final [dict get $fit final]
    if {[dict get $fit residual] > $limit} {
        error "tone::settle: fit of the approach leaves an rms residual of\
                [format %.3g [expr {100 * [dict get $fit residual]}]] % of the final\
                amplitude, above [format %.3g [expr {100 * $limit}]] %"
    }

    # measured envelope, then the fit until its mode is within half the band
    set ends {}
    set errors {}
    foreach point $points {
        lappend ends [lindex $point 0]
        lappend errors [expr {abs([lindex $point 1] - $final) / $final - $tol}]
    }
    set measured [llength $errors]
    set t [lindex $ends end]
    for {set count 0} {1} {incr count} {
        if {$count > 100000} {
            error "tone::settle: the fitted approach stays outside half the band\
                    for 100000 steps after the record"
        }
        set t [expr {$t + $step}]
        lassign [approach_at $fit $t] amplitude bound
        lappend ends $t
        lappend errors [expr {abs($amplitude - $final) / $final - $tol}]
        if {$bound < 0.5 * $tol * $final} {
            break
        }
    }

    set outside -1
    for {set k [expr {[llength $errors] - 1}]} {$k >= 0} {incr k -1} {
        if {[lindex $errors $k] > 0} {
            set outside $k
            break
        }
    }
    set half [expr {0.5 * $window}]
    if {$outside < 0} {
        set settled [expr {[lindex $ends 0] - $half}]
    } else {
        set e0 [lindex $errors $outside]
        set e1 [lindex $errors $outside+1]
        set t0 [lindex $ends $outside]
        set t1 [lindex $ends $outside+1]
        set settled [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1) - $half}]
    }
    return [dict create settle [expr {$settled - $t_release}] final $final \
            tau [dict get $fit tau] detuning [dict get $fit detuning] \
            residual [dict get $fit residual] \
            extrapolated [expr {$outside >= $measured - 1}]]
}

# -----------------------------------------------------------------------------
# Fit of the approach
# -----------------------------------------------------------------------------
# The phasor points (flat t real imaginary) are fitted by Z + K m(t) +
# conj(K) n(t): the final phasor Z and one decaying mode K exp(p t), with
# p = -1/tau + j dw in the frame of the tone, both averaged over the window
# as the tone fit sees them. The mode's image conj(K) exp(conj(p) t - 2jwt)
# keeps about 1/(4Q) of the mode through the window, too much to leave out.
# Its turn at 2w counts from t = 0, not from the first point.
# Z and K are solved linearly, and tau and dw are searched on a grid, then
# by the simplex method.
proc tone::fit_approach {data freq window} {
    set count [expr {[llength $data] / 3}]
    if {$count < 12} {
        error "tone::settle: only $count envelope points after the transient\
                start, too few to fit the approach"
    }
    set omega [expr {2 * acos(-1) * $freq}]
    set origin [lindex $data 0]
    set span [expr {[lindex $data end-2] - $origin}]
    set energy 0.0
    foreach {t real imaginary} $data {
        set energy [expr {$energy + $real ** 2 + $imaginary ** 2}]
    }
    if {$energy <= 0} {
        error "tone::settle: no tone at $freq Hz after the transient start"
    }

    # grid of log tau and dw tau
    set low [expr {log($span / 40)}]
    set high [expr {log(2 * $span)}]
    set best {}
    for {set i 0} {$i <= 17} {incr i} {
        set u [expr {$low + $i * ($high - $low) / 17}]
        for {set j -8} {$j <= 8} {incr j} {
            set v [expr {0.25 * $j}]
            set s [approach_residual $data $omega $window $origin $u $v]
            if {$best eq {} || $s < [lindex $best 2]} {
                set best [list $u $v $s]
            }
        }
    }

    # simplex from the best grid point
    lassign $best u v s
    if {$s == Inf} {
        error "tone::settle: fit of the approach is singular at every grid point"
    }
    set simplex [list [list $u $v $s]]
    foreach {du dv} {0.1 0.0 0.0 0.1} {
        set uu [expr {$u + $du}]
        set vv [expr {$v + $dv}]
        lappend simplex [list $uu $vv [approach_residual $data $omega $window $origin $uu $vv]]
    }
    set converged 0
    for {set iteration 0} {$iteration < 400} {incr iteration} {
        set simplex [lsort -real -index 2 $simplex]
        lassign $simplex b g w
        set size 0.0
        foreach vertex [list $g $w] {
            set size [expr {max($size, hypot([lindex $vertex 0] - [lindex $b 0], \
                    [lindex $vertex 1] - [lindex $b 1]))}]
        }
        if {$size < 1e-6 && [lindex $w 2] - [lindex $b 2] <= 1e-9 * [lindex $b 2] + 1e-14 * $energy} {
            set converged 1
            break
        }
        set cu [expr {0.5 * ([lindex $b 0] + [lindex $g 0])}]
        set cv [expr {0.5 * ([lindex $b 1] + [lindex $g 1])}]
        set r [simplex_point $data $omega $window $origin $cu $cv $w -1.0]
        if {[lindex $r 2] < [lindex $b 2]} {
            set e [simplex_point $data $omega $window $origin $cu $cv $w -2.0]
            if {[lindex $e 2] < [lindex $r 2]} {
                set r $e
            }
            set simplex [list $b $g $r]
        } elseif {[lindex $r 2] < [lindex $g 2]} {
            set simplex [list $b $g $r]
        } else {
            set c [simplex_point $data $omega $window $origin $cu $cv $w 0.5]
            if {[lindex $c 2] < [lindex $w 2]} {
                set simplex [list $b $g $c]
            } else {
                set simplex [list $b]
                foreach vertex [list $g $w] {
                    set uu [expr {0.5 * ([lindex $b 0] + [lindex $vertex 0])}]
                    set vv [expr {0.5 * ([lindex $b 1] + [lindex $vertex 1])}]
                    lappend simplex [list $uu $vv \
                            [approach_residual $data $omega $window $origin $uu $vv]]
                }
            }
        }
    }
    if {!$converged} {
        error "tone::settle: fit of the approach did not converge in 400 iterations"
    }

    lassign $b u v s
    set tau [expr {exp($u)}]
    if {$tau > $span} {
        error "tone::settle: fitted time constant [format %.3g $tau] s is longer\
                than the [format %.3g $span] s fitted, so the final amplitude\
                is not resolved"
    }
    set model [approach_model $data $omega $window $origin $u $v]
    lassign [dict get $model solution] z_real z_imaginary
    set final [expr {hypot($z_real, $z_imaginary)}]
    if {$final <= 0} {
        error "tone::settle: fitted final amplitude is zero"
    }
    dict set model final $final
    dict set model tau $tau
    dict set model detuning [expr {$v / $tau / (2 * acos(-1))}]
    dict set model residual [expr {sqrt(max(0.0, [dict get $model sum]) / $count) / $final}]
    return $model
}

# Simplex vertex mirrored (-1), stretched (-2) or pulled in (0.5) about the
# centre of the other two
proc tone::simplex_point {data omega window origin cu cv worst factor} {
    set u [expr {$cu + $factor * ([lindex $worst 0] - $cu)}]
    set v [expr {$cv + $factor * ([lindex $worst 1] - $cv)}]
    return [list $u $v [approach_residual $data $omega $window $origin $u $v]]
}

proc tone::approach_residual {data omega window origin u v} {
    set model [approach_model $data $omega $window $origin $u $v]
    if {[dict get $model solution] eq {}} {
        return Inf
    }
    return [dict get $model sum]
}

# Window gain (1 - exp(-xT)) / (xT) of a mode exp(x t), x = a + jb, as {re im}
proc tone::window_gain {a b window} {
    set grow [expr {exp(-$a * $window)}]
    set top_real [expr {1 - $grow * cos($b * $window)}]
    set top_imaginary [expr {$grow * sin($b * $window)}]
    set bottom_real [expr {$a * $window}]
    set bottom_imaginary [expr {$b * $window}]
    set norm [expr {$bottom_real ** 2 + $bottom_imaginary ** 2}]
    return [list [expr {($top_real * $bottom_real + $top_imaginary * $bottom_imaginary) / $norm}] \
            [expr {($top_imaginary * $bottom_real - $top_real * $bottom_imaginary) / $norm}]]
}

# Linear part of the fit at log tau u and dw tau v. Returns the solution
# {Z real, Z imaginary, K real, K imaginary}, empty when singular, the sum
# of squared misfits and what the mode needs beyond the record.
proc tone::approach_model {data omega window origin u v} {
    set sigma [expr {exp(-$u)}]
    set shift [expr {$v * $sigma}]
    set image [expr {$shift + 2 * $omega}]
    lassign [window_gain [expr {-$sigma}] $shift $window] pr pi
    lassign [window_gain [expr {-$sigma}] [expr {-$image}] $window] qr qi

    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} n02 n03 n12 n13 n22 n23 n33 count
    lassign {0.0 0.0 0.0 0.0 0.0} r0 r1 r2 r3 energy
    foreach {t yr yi} $data {
        set age [expr {$t - $origin}]
        set decay [expr {exp(-$sigma * $age)}]
        set er [expr {$decay * cos($shift * $age)}]
        set ei [expr {$decay * sin($shift * $age)}]
        set mr [expr {$er * $pr - $ei * $pi}]
        set mi [expr {$er * $pi + $ei * $pr}]
        set turn [expr {$shift * $age + 2 * $omega * $t}]
        set fr [expr {$decay * cos($turn)}]
        set fi [expr {-$decay * sin($turn)}]
        set nr [expr {$fr * $qr - $fi * $qi}]
        set ni [expr {$fr * $qi + $fi * $qr}]
        # columns of K real (m + n) and K imaginary j (m - n)
        set ar [expr {$mr + $nr}]
        set ai [expr {$mi + $ni}]
        set br [expr {$ni - $mi}]
        set bi [expr {$mr - $nr}]
        set n02 [expr {$n02 + $ar}]
        set n03 [expr {$n03 + $br}]
        set n12 [expr {$n12 + $ai}]
        set n13 [expr {$n13 + $bi}]
        set n22 [expr {$n22 + $ar * $ar + $ai * $ai}]
        set n23 [expr {$n23 + $ar * $br + $ai * $bi}]
        set n33 [expr {$n33 + $br * $br + $bi * $bi}]
        set r0 [expr {$r0 + $yr}]
        set r1 [expr {$r1 + $yi}]
        set r2 [expr {$r2 + $ar * $yr + $ai * $yi}]
        set r3 [expr {$r3 + $br * $yr + $bi * $yi}]
        set energy [expr {$energy + $yr * $yr + $yi * $yi}]
        set count [expr {$count + 1}]
    }
    set normal [list [list $count 0.0 $n02 $n03] [list 0.0 $count $n12 $n13] \
            [list $n02 $n12 $n22 $n23] [list $n03 $n13 $n23 $n33]]
    set model [dict create sigma $sigma shift $shift omega $omega origin $origin \
            gains [list $pr $pi $qr $qi] solution {} sum Inf]
    if {[catch {math::linearalgebra::solveGauss $normal [list $r0 $r1 $r2 $r3]} solution]
            || [llength $solution] != 4} {
        return $model
    }
    foreach x $solution {
        if {![string is double -strict $x] || $x != $x} {
            return $model
        }
    }
    set sum 0.0
    foreach {t yr yi} $data {
        lassign [approach_phasor [dict replace $model solution $solution] $t] zr zi
        set sum [expr {$sum + ($yr - $zr) ** 2 + ($yi - $zi) ** 2}]
    }
    dict set model solution $solution
    dict set model sum $sum
    return $model
}

# Fitted phasor at window end t, as {re im}
proc tone::approach_phasor {model t} {
    dict with model {}
    lassign $solution zr zi kr ki
    lassign $gains pr pi qr qi
    set age [expr {$t - $origin}]
    set decay [expr {exp(-$sigma * $age)}]
    set er [expr {$decay * cos($shift * $age)}]
    set ei [expr {$decay * sin($shift * $age)}]
    set mr [expr {$er * $pr - $ei * $pi}]
    set mi [expr {$er * $pi + $ei * $pr}]
    set turn [expr {$shift * $age + 2 * $omega * $t}]
    set fr [expr {$decay * cos($turn)}]
    set fi [expr {-$decay * sin($turn)}]
    set nr [expr {$fr * $qr - $fi * $qi}]
    set ni [expr {$fr * $qi + $fi * $qr}]
    return [list [expr {$zr + $kr * ($mr + $nr) + $ki * ($ni - $mi)}] \
            [expr {$zi + $kr * ($mi + $ni) + $ki * ($mr - $nr)}]]
}

# Fitted amplitude at window end t and a bound on the mode's share of it
proc tone::approach_at {model t} {
    lassign [approach_phasor $model $t] real imaginary
    lassign [dict get $model solution] zr zi kr ki
    lassign [dict get $model gains] pr pi qr qi
    set decay [expr {exp(-[dict get $model sigma] * ($t - [dict get $model origin]))}]
    return [list [expr {hypot($real, $imaginary)}] \
            [expr {hypot($kr, $ki) * $decay * (hypot($pr, $pi) + hypot($qr, $qi))}]]
}
