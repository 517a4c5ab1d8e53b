# =============================================================================
# trim.tcl    trim code placed on a static gain curve
# =============================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

package provide trim 1.0

namespace eval trim {}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

# The static curve (code value pairs for every code, from one dc run) gives
# the shape of the trim, and each clocked measurement costs a simulation.
# The first measurement at the start code fixes the offset of the clocked
# gain from the static curve, which places the second code (a neighbour,
# where that is the start code itself). The two measurements then fix
# offset and scale, and the code nearest the target on the scaled curve is
# taken. It has been measured when it is one of the two, which the result
# tells as confirmed. With -runs 1 the clocked gain is taken to follow the
# static curve at its own scale, and the start code's measurement alone
# places the code.
proc trim::place {curve measure args} {
    set options [dict create -target 1.0 -start {} -runs 2]
    if {[llength $args] % 2} {
        error "trim::place: options must come in pairs: '$args'"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "trim::place: unknown option '$key' (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    set target [dict get $options -target]
    set runs [dict get $options -runs]
    if {$runs ni {1 2}} {
        error "trim::place: -runs must be 1 or 2, not '$runs'"
    }
    if {![wave::is_number $target]} {
        error "trim::place: target '$target' is not a number"
    }
    set static [check_curve $curve]
    set codes [lsort -integer [dict keys $static]]
    set start [dict get $options -start]
    if {$start eq ""} {
        set start [lindex $codes [expr {[llength $codes] / 2}]]
    }
    if {![dict exists $static $start]} {
        error "trim::place: start code '$start' is not on the curve"
    }

    set tried {}
    set first [measure_code $measure $start tried]
    set offset [expr {$first - [dict get $static $start]}]
    set second_code [nearest $static $codes $target $first 1.0 $start]

    # A start code that already looks nearest still gets a neighbour on the
    # target's side, because the scale of the clocked gain is not known yet.
    if {$second_code == $start && $runs == 2} {
        set second_code [neighbour $static $codes $start [expr {$target - $offset}]]
    }
    if {$runs == 1} {
        set code $second_code
        set value [predict $static $code $first 1.0 $start]
        set slope 1.0
    } elseif {$second_code eq ""} {
        set code $start
        set value $first
        set slope 1.0
    } else {
        set second [measure_code $measure $second_code tried]
        set span [expr {[dict get $static $second_code] - [dict get $static $start]}]
        set slope [expr {($second - $first) / $span}]
        if {$slope <= 0} {
            # the clocked runs disagree with the curve's sense, so only the
            # two measured codes are trusted
            if {abs($first - $target) <= abs($second - $target)} {
                set code $start
                set value $first
            } else {
                set code $second_code
                set value $second
            }
        } else {
            set code [nearest $static $codes $target $first $slope $start]
            set value [predict $static $code $first $slope $start]
            foreach pair $tried {
                if {[lindex $pair 0] == $code} {
                    set value [lindex $pair 1]
                }
            }
        }
    }

    set confirmed [expr {$code in [lmap pair $tried {lindex $pair 0}]}]
    set clamped [clamped $static $codes $code $target $first $slope $start]
    return [dict create code $code value $value confirmed $confirmed \
            clamped $clamped calls [llength $tried] tried $tried slope $slope]
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Clocked gain at code from the measurement first at code start, with the
# static curve scaled by slope
proc trim::predict {static code first slope start} {
    return [expr {$first + $slope * ([dict get $static $code] - [dict get $static $start])}]
}

# Code whose predicted value lies nearest the target
proc trim::nearest {static codes target first slope start} {
    set best {}
    foreach code $codes {
        set error [expr {abs([predict $static $code $first $slope $start] - $target)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $code $error]
        }
    }
    return [lindex $best 0]
}

# Next code from start towards the target on the static curve, or none at
# the end of the range
proc trim::neighbour {static codes start target} {
    set index [lsearch -exact $codes $start]
    set rising [expr {[dict get $static [lindex $codes end]] > [dict get $static [lindex $codes 0]]}]
    set up [expr {($target > [dict get $static $start]) == $rising}]
    set index [expr {$up ? $index + 1 : $index - 1}]
    if {$index < 0 || $index >= [llength $codes]} {
        return ""
    }
    return [lindex $codes $index]
}

# An end code is clamped when the target lies beyond its predicted value.
proc trim::clamped {static codes code target first slope start} {
    if {$code != [lindex $codes 0] && $code != [lindex $codes end]} {
        return 0
    }
    set low [predict $static [lindex $codes 0] $first $slope $start]
    set high [predict $static [lindex $codes end] $first $slope $start]
    set inside_low [expr {min($low, $high)}]
    set inside_high [expr {max($low, $high)}]
    return [expr {$target < $inside_low || $target > $inside_high}]
}

# The curve must hold at least two codes, each once with a number, and be
# strictly monotonic in the code.
proc trim::check_curve {curve} {
    if {[llength $curve] % 2 || [llength $curve] < 4} {
        error "trim::place: the static curve needs code and value pairs for\
                at least two codes, not '$curve'"
    }
    set static {}
    foreach {code value} $curve {
        if {![string is integer -strict $code]} {
            error "trim::place: code '$code' of the static curve is not an integer"
        }
        if {[dict exists $static $code]} {
            error "trim::place: code $code appears twice in the static curve"
        }
        if {![wave::is_number $value]} {
            error "trim::place: static gain at code $code is '$value', not a number"
        }
        dict set static $code $value
    }
    set codes [lsort -integer [dict keys $static]]
    set sense 0
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        set step [expr {[dict get $static $high] - [dict get $static $low]}]
        set direction [expr {$step > 0 ? 1 : ($step < 0 ? -1 : 0)}]
        if {$direction == 0 || ($sense != 0 && $direction != $sense)} {
            error "trim::place: the static curve is not monotonic between\
                    codes $low and $high"
        }
        set sense $direction
    }
    return $static
}

proc trim::measure_code {measure code tried_name} {
    upvar 1 $tried_name tried
    if {[catch {uplevel #0 [list {*}$measure $code]} value]} {
        error "trim::place: measurement at code $code failed: $value"
    }
    set value [string trim $value]
    if {![wave::is_number $value]} {
        error "trim::place: measurement at code $code returned '$value',\
                not a number"
    }
    lappend tried [list $code $value]
    return $value
}
