# =============================================================================
# trim.tcl    trim code search on a monotonic gain curve
# =============================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

package provide trim 1.0

namespace eval trim {}

# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

# Each measurement is one simulation, so every code is measured at most
# once. After the two ends the search keeps a bracket [low, high] with the
# target between its values, narrows it at interpolated codes, and takes the
# closer of the two final neighbours. Noise below a step can bend the curve locally but the bracket still
# ends on two adjacent codes that straddle the target.
proc trim::pick {measure args} {
    set options [dict create -target 1.0 -codes {0 31} -clamp 0]
    if {[llength $args] % 2} {
        error "trim::pick: options must come in pairs: '$args'"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "trim::pick: unknown option '$key' (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    set target [dict get $options -target]
    if {![wave::is_number $target]} {
        error "trim::pick: target '$target' is not a number"
    }
    lassign [check_codes [dict get $options -codes]] low high

    set tried {}
    set low_value [measure_code $measure $low tried]
    set high_value [measure_code $measure $high tried]
    if {$high_value == $low_value} {
        error "trim::pick: trim curve is flat (code $low and code $high\
                both give $low_value)"
    }
    set direction [expr {$high_value > $low_value ? 1 : -1}]
    set below [expr {($target - $low_value) * $direction < 0}]
    set above [expr {($high_value - $target) * $direction < 0}]
    # With -clamp the search stops at the end code nearer the target, as the
    # trim itself saturates there, and says so in the result.
    if {($below || $above) && [dict get $options -clamp]} {
        if {$below} {
            return [dict create code $low value $low_value clamped 1 \
                    calls [llength $tried] tried $tried]
        }
        return [dict create code $high value $high_value clamped 1 \
                calls [llength $tried] tried $tried]
    }
    if {$below || $above} {
        error "trim::pick: target not in trim range: target $target,\
                code $low gives $low_value, code $high gives $high_value"
    }

    set moves {}
    while {$high - $low > 1} {
        set middle [next_code $low $low_value $high $high_value $target $moves]
        set value [measure_code $measure $middle tried]
        if {($value - $target) * $direction < 0} {
            set low $middle
            set low_value $value
            lappend moves low
        } else {
            set high $middle
            set high_value $value
            lappend moves high
        }
    }

    if {abs($low_value - $target) <= abs($high_value - $target)} {
        set code $low
        set value $low_value
    } else {
        set code $high
        set value $high_value
    }
    return [dict create code $code value $value clamped 0 \
            calls [llength $tried] tried $tried]
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Next code inside the bracket, from the straight line through the two
# bracket values. The first guess is rounded; after that the guess is taken
# on the far side of the predicted crossing from the end that moved last, so
# that an accurate line closes the bracket with the next code. Where the
# same end moved in the last three steps, the curve is bowed against the
# line and the middle is taken instead, so the search never creeps along
# one side for long.
proc trim::next_code {low low_value high high_value target moves} {
    if {[llength $moves] >= 3 && [llength [lsort -unique [lrange $moves end-2 end]]] == 1} {
        return [expr {($low + $high) / 2}]
    }
    set fraction [expr {($target - $low_value) / double($high_value - $low_value)}]
    set position [expr {$low + $fraction * ($high - $low)}]
    switch -- [lindex $moves end] {
        low     { set code [expr {int(ceil($position))}] }
        high    { set code [expr {int(floor($position))}] }
        default { set code [expr {int(round($position))}] }
    }
    return [expr {min(max($code, $low + 1), $high - 1)}]
}

proc trim::check_codes {codes} {
    if {[llength $codes] != 2} {
        error "trim::pick: -codes must be {first last}, not '$codes'"
    }
    lassign $codes low high
    if {![string is integer -strict $low] || ![string is integer -strict $high] \
            || $low >= $high} {
        error "trim::pick: -codes must be two integers, first below last,\
                not '$codes'"
    }
    return [list $low $high]
}

proc trim::measure_code {measure code tried_name} {
    upvar 1 $tried_name tried
    if {[catch {uplevel #0 [list {*}$measure $code]} value]} {
        error "trim::pick: measurement at code $code failed: $value"
    }
    set value [string trim $value]
    if {![wave::is_number $value]} {
        error "trim::pick: measurement at code $code returned '$value',\
                not a number"
    }
    lappend tried [list $code $value]
    return $value
}
