# =============================================================================
# ring.tcl    f0 and Q fit of a bandpass step-response ring
# =============================================================================

package require math::linearalgebra
source [file join [file dirname [file normalize [info script]]] wave.tcl]

package provide ring 1.0

namespace eval ring {
    variable clock_period 15.625e-9
    variable grid_points 4000
    variable minimum_cycles 4
}

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

proc ring::fit {times values args} {
    variable clock_period
    variable minimum_cycles

    set options [dict create -from {} -to {} -clock $clock_period \
            -baseline constant]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "ring::fit: unknown option '$key'\
                    (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    if {[dict get $options -baseline] ni {constant linear}} {
        error "ring::fit: -baseline must be constant or linear"
    }
    lassign [window $times $values [dict get $options -from] \
            [dict get $options -to] [dict get $options -clock]] start stop

    set grid [smooth $times $values $start $stop [dict get $options -clock]]
    set baseline_kind [dict get $options -baseline]

    # Baseline refinement
    # The first pass takes the plain mean, which a decaying ring biases. Each
    # later pass refits the baseline with the damped cosine of the pass
    # before, and only the last pass must find evenly spaced crossings.
    set baseline [constant_baseline $grid]
    for {set pass 1} {$pass <= 4} {incr pass} {
        set strict [expr {$pass == 4}]
        set estimate [estimate $grid $baseline $strict]
        if {!$strict} {
            if {[dict get $estimate omega_d] > 0} {
                set baseline [fit_baseline $grid $estimate $baseline_kind]
            }
            continue
        }
        if {[dict get $estimate cycles] < $minimum_cycles} {
            error "ring::fit: fewer than $minimum_cycles full cycles in the\
                    window ([format %.1f [dict get $estimate cycles]] found)"
        }
        if {[dict get $estimate sigma] <= 0} {
            error "ring::fit: ring grows: not a stable bandpass\
                    (sigma [format %.4g [dict get $estimate sigma]] 1/s)"
        }
    }

    set sigma [dict get $estimate sigma]
    set omega_d [dict get $estimate omega_d]
    set omega_0 [expr {sqrt($omega_d ** 2 + $sigma ** 2)}]
    return [dict create \
            f0_hz    [expr {$omega_0 / (2 * acos(-1))}] \
            q        [expr {$omega_0 / (2 * $sigma)}] \
            fd_hz    [expr {$omega_d / (2 * acos(-1))}] \
            sigma    $sigma \
            cycles   [dict get $estimate cycles] \
            baseline [lindex $baseline 0]]
}

# -----------------------------------------------------------------------------
# Input checks and window
# -----------------------------------------------------------------------------

# Returns {start stop} of the smoothed grid. The clock average reaches one
# clock period back, so the grid starts that late when the record does.
proc ring::window {times values from to period} {
    wave::check_record ring::fit $times $values 16
    if {![wave::is_number $period] || $period < 0} {
        error "ring::fit: -clock must be a period >= 0, not '$period'"
    }

    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from eq {}} {
        set from $first
    }
    if {$to eq {}} {
        set to $last
    }
    foreach value [list $from $to] {
        if {![wave::is_number $value]} {
            error "ring::fit: window limit '$value' is not a number"
        }
    }
    if {$from >= $to} {
        error "ring::fit: window from $from is not before to $to"
    }
    if {$from < $first || $to > $last} {
        error "ring::fit: window $from to $to outside the record\
                $first to $last"
    }
    set start [expr {max($from, $first + $period)}]
    if {$start >= $to} {
        error "ring::fit: window shorter than one clock period"
    }
    return [list $start $to]
}

# -----------------------------------------------------------------------------
# Uniform grid with the clock ripple removed
# -----------------------------------------------------------------------------

# Every grid value is the mean of the linearly interpolated record over the
# clock period before it. That cancels the ripple and all its harmonics on
# uneven ngspice steps. A damped cosine stays a damped cosine with the same
# sigma and frequency, only scaled and delayed by half a clock period.
proc ring::smooth {times values start stop period} {
    variable grid_points

    set cumulative [list 0.0]
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set total [expr {$total + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
        lappend cumulative $total
    }

    set step [expr {($stop - $start) / ($grid_points - 1)}]
    set grid_times {}
    set grid_values {}
    for {set k 0} {$k < $grid_points} {incr k} {
        set t [expr {$start + $k * $step}]
        if {$period > 0} {
            set upper [integral $times $values $cumulative $t]
            set lower [integral $times $values $cumulative \
                    [expr {$t - $period}]]
            set value [expr {($upper - $lower) / $period}]
        } else {
            set value [lindex [interpolate $times $values $t] 0]
        }
        lappend grid_times $t
        lappend grid_values $value
    }
    return [dict create times $grid_times values $grid_values step $step]
}

# Returns {value index}: the interpolated value at t and the sample at or
# before t.
proc ring::interpolate {times values t} {
    return [wave::interpolate $times $values $t]
}

proc ring::integral {times values cumulative t} {
    lassign [interpolate $times $values $t] value index
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    return [expr {[lindex $cumulative $index] + 0.5 * ($t - $t0) * ($v0 + $value)}]
}

# -----------------------------------------------------------------------------
# Baseline
# -----------------------------------------------------------------------------

# A baseline is {offset slope centre}: offset + slope * (t - centre).
proc ring::constant_baseline {grid} {
    set sum 0.0
    foreach value [dict get $grid values] {
        set sum [expr {$sum + $value}]
    }
    set times [dict get $grid times]
    set centre [expr {0.5 * ([lindex $times 0] + [lindex $times end])}]
    return [list [expr {$sum / [llength $times]}] 0.0 $centre]
}

proc ring::residual {grid baseline} {
    lassign $baseline offset slope centre
    set result {}
    foreach t [dict get $grid times] value [dict get $grid values] {
        lappend result [expr {$value - $offset - $slope * ($t - $centre)}]
    }
    return $result
}

# Least squares of offset (and slope) with the damped cosine and sine of the
# current estimate.
proc ring::fit_baseline {grid estimate kind} {
    set times [dict get $grid times]
    set start [lindex $times 0]
    set centre [expr {0.5 * ($start + [lindex $times end])}]
    set sigma [dict get $estimate sigma]
    set omega [dict get $estimate omega_d]

    set rows {}
    set targets {}
    foreach t $times value [dict get $grid values] {
        set decay [expr {exp(-$sigma * ($t - $start))}]
        set phase [expr {$omega * ($t - $start)}]
        set row [list 1.0 [expr {$decay * cos($phase)}] \
                [expr {$decay * sin($phase)}]]
        if {$kind eq "linear"} {
            lappend row [expr {$t - $centre}]
        }
        lappend rows $row
        lappend targets $value
    }
    set solution [least_squares $rows $targets]
    set slope [expr {$kind eq "linear" ? [lindex $solution 3] : 0.0}]
    return [list [lindex $solution 0] $slope $centre]
}

proc ring::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    set normal [math::linearalgebra::mkMatrix $size $size 0.0]
    set right [math::linearalgebra::mkVector $size 0.0]
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set ri [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $ri * $target}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] \
                        + $ri * [lindex $row $j]}]
            }
        }
    }
    return [math::linearalgebra::solveGauss $normal $right]
}

# -----------------------------------------------------------------------------
# Crossings and peaks
# -----------------------------------------------------------------------------

# Returns a dict of omega_d, sigma and cycles. With strict set, every
# half period between crossings must lie within 25 % of their mean, which
# catches crossings lost in noise at the tail or a second tone.
proc ring::estimate {grid baseline strict} {
    set times [dict get $grid times]
    set step [dict get $grid step]
    set signal [residual $grid $baseline]

    set crossings {}
    set indices {}
    set count [llength $signal]
    for {set k 1} {$k < $count} {incr k} {
        set y0 [lindex $signal $k-1]
        set y1 [lindex $signal $k]
        if {($y0 < 0) != ($y1 < 0)} {
            set t0 [lindex $times $k-1]
            lappend crossings [expr {$t0 + $step * $y0 / ($y0 - $y1)}]
            lappend indices $k
        }
    }
    if {[llength $crossings] < 3} {
        return [dict create cycles [expr {max(0, [llength $crossings] - 1) / 2.0}] \
                omega_d 0.0 sigma 0.0]
    }

    set intervals {}
    foreach c0 [lrange $crossings 0 end-1] c1 [lrange $crossings 1 end] {
        lappend intervals [expr {$c1 - $c0}]
    }
    set halves [expr {[llength $crossings] - 1}]
    if {$strict} {
        set half [expr {([lindex $crossings end] - [lindex $crossings 0]) / $halves}]
        foreach interval $intervals {
            if {abs($interval / $half - 1) > 0.25} {
                error "ring::fit: uneven zero crossings (half period\
                        [format %.4g $interval] s against mean [format %.4g $half] s):\
                        noise or a second tone in the window"
            }
        }
    } else {
        set half [lindex [lsort -real $intervals] [expr {$halves / 2}]]
    }
    set omega_d [expr {acos(-1) / $half}]

    # Peak magnitudes, one per half period
    set peak_times {}
    set peak_logs {}
    foreach k0 [lrange $indices 0 end-1] k1 [lrange $indices 1 end] {
        lassign [peak $signal $k0 $k1] position magnitude
        if {$magnitude <= 0} {
            continue
        }
        lappend peak_times [expr {[lindex $times 0] + $position * $step}]
        lappend peak_logs [expr {log($magnitude)}]
    }
    set sigma [expr {-[slope $peak_times $peak_logs]}]
    return [dict create omega_d $omega_d sigma $sigma cycles [expr {$halves / 2.0}]]
}

# Returns {position magnitude} of the largest |y| in samples k0 to k1 - 1,
# refined by a parabola through the three samples around it.
proc ring::peak {signal k0 k1} {
    set best $k0
    for {set k $k0} {$k < $k1} {incr k} {
        if {abs([lindex $signal $k]) > abs([lindex $signal $best])} {
            set best $k
        }
    }
    set b [expr {abs([lindex $signal $best])}]
    if {$best == 0 || $best >= [llength $signal] - 1} {
        return [list $best $b]
    }
    set a [expr {abs([lindex $signal $best-1])}]
    set c [expr {abs([lindex $signal $best+1])}]
    set curvature [expr {$a - 2 * $b + $c}]
    if {$curvature >= 0} {
        return [list $best $b]
    }
    set offset [expr {0.5 * ($a - $c) / $curvature}]
    return [list [expr {$best + $offset}] [expr {$b - 0.25 * ($a - $c) * $offset}]]
}

proc ring::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2} {
        error "ring::fit: fewer than two peaks"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    return [expr {$sxy / $sxx}]
}
