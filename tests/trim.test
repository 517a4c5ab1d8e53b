# =============================================================================
# trim.test    trim code search on synthetic gain curves
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# -----------------------------------------------------------------------------
# Synthetic curves
# -----------------------------------------------------------------------------

namespace eval curve {
    variable step 0.00125
    variable calls 0
}

# Rising or falling gain with a slight bow, plus an optional ripple that is
# not monotonic in the code.
proc curve::gain {direction noise code} {
    variable step
    variable calls
    incr calls
    set value [expr {1.0 + $direction * $step * ($code - 15.3) \
            + 2e-6 * ($code - 15.3) ** 2}]
    return [expr {$value + $noise * $step * sin(7.3 * $code)}]
}

# Strongly bowed but monotonic: the line through the ends misses by codes.
proc curve::bowed {code} {
    variable step
    variable calls
    incr calls
    return [expr {1.0 + $step * ($code - 15.3) + 0.03 * $step * ($code - 15.3) ** 2}]
}

proc curve::garbled {bad code} {
    if {$code == 15} {
        return $bad
    }
    return [gain 1 0.0 $code]
}

proc curve::flat {code} {
    return 1.0
}

proc curve::failing {code} {
    if {$code == 15} {
        error "simulation did not converge"
    }
    return [gain 1 0.0 $code]
}

# Code whose value is closest to target, over every code.
proc curve::best {command target} {
    set best {}
    for {set code 0} {$code <= 31} {incr code} {
        set error [expr {abs([{*}$command $code] - $target)}]
        if {$best eq {} || $error < [lindex $best 1]} {
            set best [list $code $error]
        }
    }
    return [lindex $best 0]
}

# Target a fraction of a step from code's value towards code + 1.
proc curve::between {command code fraction} {
    set low [{*}$command $code]
    set high [{*}$command [expr {$code + 1}]]
    return [expr {$low + $fraction * ($high - $low)}]
}

proc curve::pick {command target} {
    variable calls
    set calls 0
    set result [trim::pick $command -target $target]
    return [list [dict get $result code] $calls [dict get $result calls]]
}

# -----------------------------------------------------------------------------
# Picks
# -----------------------------------------------------------------------------

test trim-1.1 {rising curve, target 1.0} -body {
    set command {curve::gain 1 0.0}
    set result [trim::pick $command]
    list [dict get $result code] [curve::best $command 1.0] \
            [within [dict get $result value] [{*}$command [dict get $result code]] 1e-12]
} -result {15 15 ok}

test trim-1.2 {falling curve, target 1.0} -body {
    set command {curve::gain -1 0.0}
    list [dict get [trim::pick $command] code] [curve::best $command 1.0]
} -result {15 15}

test trim-1.3 {calls are counted: two ends and two interpolated codes on a near-straight curve} -body {
    curve::pick {curve::gain 1 0.0} 1.0
} -result {15 4 4}

test trim-1.13 {bowed curve: best code for 20 targets, never more than 9 calls} -body {
    set misses {}
    set most 0
    for {set k 0} {$k < 20} {incr k} {
        set target [curve::between curve::bowed [expr {1 + $k * 3 % 29}] 0.4]
        lassign [curve::pick curve::bowed $target] picked calls
        set most [expr {max($most, $calls)}]
        if {$picked != [curve::best curve::bowed $target]} {
            lappend misses [list $k $picked]
        }
    }
    list $misses [expr {$most <= 9}]
} -result {{} 1}

test trim-1.4 {tried list starts with the two ends and repeats no code} -body {
    set result [trim::pick {curve::gain 1 0.0}]
    set codes [lmap pair [dict get $result tried] {lindex $pair 0}]
    list [lrange $codes 0 1] [expr {[llength [lsort -unique $codes]] == [llength $codes]}]
} -result {{0 31} 1}

test trim-1.5 {lower neighbour closer, rising} -body {
    set command {curve::gain 1 0.0}
    lindex [curve::pick $command [curve::between $command 12 0.3]] 0
} -result 12

test trim-1.6 {upper neighbour closer, rising} -body {
    set command {curve::gain 1 0.0}
    lindex [curve::pick $command [curve::between $command 12 0.7]] 0
} -result 13

test trim-1.7 {lower neighbour closer, falling} -body {
    set command {curve::gain -1 0.0}
    lindex [curve::pick $command [curve::between $command 20 0.3]] 0
} -result 20

test trim-1.8 {upper neighbour closer, falling} -body {
    set command {curve::gain -1 0.0}
    lindex [curve::pick $command [curve::between $command 20 0.7]] 0
} -result 21

test trim-1.9 {targets near each end} -body {
    set command {curve::gain 1 0.0}
    list [lindex [curve::pick $command [curve::between $command 0 0.6]] 0] \
            [lindex [curve::pick $command [curve::between $command 0 0.4]] 0] \
            [lindex [curve::pick $command [curve::between $command 30 0.6]] 0] \
            [lindex [curve::pick $command [curve::between $command 30 0.4]] 0]
} -result {1 0 31 30}

test trim-1.10 {targets on the end values} -body {
    set command {curve::gain -1 0.0}
    list [lindex [curve::pick $command [{*}$command 0]] 0] \
            [lindex [curve::pick $command [{*}$command 31]] 0]
} -result {0 31}

test trim-1.11 {ripple of a tenth of a step, 40 targets each way} -body {
    set misses {}
    foreach direction {1 -1} {
        set command [list curve::gain $direction 0.1]
        for {set k 0} {$k < 40} {incr k} {
            set target [curve::between $command [expr {$k * 3 % 31}] [expr {0.05 + 0.9 * $k / 39.0}]]
            set picked [dict get [trim::pick $command -target $target] code]
            set best [curve::best $command $target]
            if {$picked != $best} {
                lappend misses [list $direction $k $picked $best]
            }
        }
    }
    set misses
} -result {}

test trim-1.12 {restricted code range} -body {
    set command {curve::gain 1 0.0}
    set result [trim::pick $command -codes {4 27} -target [curve::between $command 9 0.2]]
    list [dict get $result code] [lindex [dict get $result tried] 0 0] \
            [lindex [dict get $result tried] 1 0]
} -result {9 4 27}

# -----------------------------------------------------------------------------
# Refused input
# -----------------------------------------------------------------------------

test trim-2.1 {target above a rising range} -body {
    trim::pick {curve::gain 1 0.0} -target 1.05
} -returnCodes error -match glob -result {*target not in trim range: target 1.05, code 0 gives 0.9813*, code 31 gives 1.0201*}

test trim-2.2 {target below a falling range} -body {
    trim::pick {curve::gain -1 0.0} -target 0.95
} -returnCodes error -match glob -result {*target not in trim range: target 0.95, code 0 gives 1.0195*, code 31 gives 0.9808*}

# -----------------------------------------------------------------------------
# Saturated trim
# -----------------------------------------------------------------------------

test trim-3.1 {clamp to the high end of a rising range} -body {
    set result [trim::pick {curve::gain 1 0.0} -target 1.05 -clamp 1]
    dict get $result code
} -result 31

test trim-3.2 {clamp to the low end of a rising range} -body {
    set result [trim::pick {curve::gain 1 0.0} -target 0.95 -clamp 1]
    list [dict get $result code] [dict get $result clamped]
} -result {0 1}

test trim-3.3 {clamp to the high end of a falling range} -body {
    set result [trim::pick {curve::gain -1 0.0} -target 0.95 -clamp 1]
    dict get $result code
} -result 31

test trim-3.4 {clamp to the low end of a falling range} -body {
    set result [trim::pick {curve::gain -1 0.0} -target 1.05 -clamp 1]
    dict get $result code
} -result 0

test trim-3.5 {a target in range is not clamped} -body {
    set result [trim::pick {curve::gain 1 0.0} -target 1.0 -clamp 1]
    list [dict get $result clamped] [expr {[dict get $result code] in {15 16}}]
} -result {0 1}

test trim-2.3 {measurement returns text} -body {
    trim::pick {curve::garbled abc}
} -returnCodes error -match glob -result {*measurement at code 15 returned 'abc', not a number}

test trim-2.4 {measurement returns nothing} -body {
    trim::pick {curve::garbled {}}
} -returnCodes error -match glob -result {*measurement at code 15 returned '', not a number}

test trim-2.5 {measurement returns NaN} -body {
    trim::pick {curve::garbled NaN}
} -returnCodes error -match glob -result {*code 15 returned 'NaN', not a number}

test trim-2.6 {measurement fails} -body {
    trim::pick curve::failing
} -returnCodes error -match glob -result {*measurement at code 15 failed: simulation did not converge}

test trim-2.7 {flat curve} -body {
    trim::pick curve::flat
} -returnCodes error -match glob -result {*trim curve is flat*}

test trim-2.8 {codes in the wrong order} -body {
    trim::pick {curve::gain 1 0.0} -codes {31 0}
} -returnCodes error -match glob -result {*first below last*}

test trim-2.9 {target not a number} -body {
    trim::pick {curve::gain 1 0.0} -target one
} -returnCodes error -match glob -result {*target 'one' is not a number}

cleanupTests
