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
            phase [expr {atan2(-$b, $a)}] offset $offset]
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
    set last [lindex $times end]
    if {$start > $last} {
        error "tone::envelope: record of [expr {$last - [lindex $times 0]}] s\
                is shorter than the window of $window s"
    }
    set points {}
    set count [expr {int(floor(($last - $start) / $step + 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$start + $k * $step}]
        set amplitude [dict get [fit_window $times $values $freq \
                [expr {$t - $window}] $t] amplitude]
        lappend points [list $t $amplitude]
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

# Each envelope value is placed at its window centre. At the window end it
# would lag by half a window (125 ns at 4 MHz, 4 % of a 2.95 us settling).
proc tone::settle {times values freq t_release tol args} {
    set options [parse_options tone::settle $args {-reject {} -final {} -step {}}]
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

    set first [lindex $times 0]
    set last [lindex $times end]
    if {![wave::is_number $t_release] || $t_release < $first || $t_release >= $last} {
        error "tone::settle: release time '$t_release' outside the record\
                $first to $last"
    }
    lassign [final_window $options $window $last] final_from final_to
    if {$final_from < $t_release + $window || $final_to > $last} {
        error "tone::settle: record too short: final window $final_from to\
                $final_to must lie after release plus one window and in the record"
    }
    whole_periods tone::settle [expr {$final_to - $final_from}] $freq
    if {$reject ne {}} {
        whole_periods tone::settle [expr {$final_to - $final_from}] $reject
    }
    set final [dict get [fit_window $times $values $freq $final_from $final_to] amplitude]
    if {$final <= 0} {
        error "tone::settle: no tone at $freq Hz in the final window"
    }

    set start [expr {max($first + $window, $t_release + 0.5 * $window)}]
    set points [envelope_points $times $values $freq $window $step $start]
    return [expr {[settle_time $points $final $tol $window] - $t_release}]
}

# Returns {from to}: -final as given, else the last whole windows in 1 us.
proc tone::final_window {options window last} {
    set final [dict get $options -final]
    if {$final ne {}} {
        if {[llength $final] != 2 || ![wave::is_number [lindex $final 0]] \
                || ![wave::is_number [lindex $final 1]] \
                || [lindex $final 0] >= [lindex $final 1]} {
            error "tone::settle: -final must be {from to} with from < to, not '$final'"
        }
        return $final
    }
    set count [expr {max(1, int(floor(1e-6 / $window + 1e-6)))}]
    return [list [expr {$last - $count * $window}] $last]
}

# Centre time where the error last comes within tol, interpolated between
# the last envelope point outside and the first one after it.
proc tone::settle_time {points final tol window} {
    set errors {}
    foreach point $points {
        lappend errors [expr {abs([lindex $point 1] - $final) / $final - $tol}]
    }
    if {[lindex $errors end] > 0} {
        error "tone::settle: envelope not within $tol of the final amplitude\
                [format %.4g $final] at the end of the record"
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
        return [expr {[lindex $points 0 0] - $half}]
    }
    set e0 [lindex $errors $outside]
    set e1 [lindex $errors $outside+1]
    set t0 [lindex $points $outside 0]
    set t1 [lindex $points $outside+1 0]
    return [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1) - $half}]
}
