# =============================================================================
# trim.test    trim placement on synthetic gain curves
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# -----------------------------------------------------------------------------
# Synthetic curves
# -----------------------------------------------------------------------------

namespace eval curve {
    variable step 0.0005
    variable calls 0
}

# Static gain, rising or falling with a slight bow
proc curve::static {direction code} {
    variable step
    return [expr {0.98 + $direction * $step * ($code - 15.3) + 1e-6 * ($code - 15.3) ** 2}]
}

proc curve::static_list {direction {codes 32}} {
    set curve {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend curve $code [static $direction $code]
    }
    return $curve
}

# Clocked gain: the static curve scaled about code 16 and offset, with an
# optional bend that the static curve does not have
proc curve::clocked {direction scale offset bend code} {
    variable calls
    incr calls
    set base [static $direction 16]
    return [expr {$base + $offset + $scale * ([static $direction $code] - $base)
                  + $bend * ($code - 16) ** 2}]
}

proc curve::garbled {bad code} {
    if {$code != 16} {
        return $bad
    }
    return [clocked 1 1.0 0.02 0.0 $code]
}

proc curve::failing {code} {
    if {$code != 16} {
        error "simulation did not converge"
    }
    return [clocked 1 1.0 0.02 0.0 $code]
}

# Code whose clocked value is closest to target, over every code
proc curve::best {command target} {
    variable calls
    set best {}
    for {set code 0} {$code <= 31} {incr code} {
        set error [expr {abs([{*}$command $code] - $target)}]
        if {$best eq {} || $error < [lindex $best 1]} {
            set best [list $code $error]
        }
    }
    set calls 0
    return [lindex $best 0]
}

# Target a fraction of a step from code's clocked value towards code + 1
proc curve::between {command code fraction} {
    variable calls
    set low [{*}$command $code]
    set high [{*}$command [expr {$code + 1}]]
    set calls 0
    return [expr {$low + $fraction * ($high - $low)}]
}

proc curve::place {direction command target} {
    variable calls
    set calls 0
    set result [trim::place [static_list $direction] $command -target $target -start 16]
    return [list [dict get $result code] $calls [dict get $result calls] \
            [dict get $result confirmed] [dict get $result clamped]]
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

test trim-1.1 {offset only: best code in two calls, confirmed} -body {
    set command {curve::clocked 1 1.0 0.012 0.0}
    set target [curve::between $command 9 0.3]
    list [curve::place 1 $command $target] [curve::best $command $target]
} -result {{9 2 2 1 0} 9}

test trim-1.2 {falling curve} -body {
    set command {curve::clocked -1 1.0 -0.008 0.0}
    set target [curve::between $command 23 0.7]
    list [curve::place -1 $command $target] [curve::best $command $target]
} -result {{24 2 2 1 0} 24}

test trim-1.3 {start code already nearest: its neighbour towards the target is measured} -body {
    set command {curve::clocked 1 1.0 0.0 0.0}
    list [curve::place 1 $command [curve::between $command 16 0.2]] \
            [curve::place 1 $command [curve::between $command 15 0.8]]
} -result {{16 2 2 1 0} {16 2 2 1 0}}

test trim-1.8 {start code at the end of the range with the target beyond: one call} -body {
    set command {curve::clocked 1 1.0 0.0 0.0}
    set result [trim::place [curve::static_list 1] $command -target 1.1 -start 31]
    list [dict get $result code] [dict get $result calls] [dict get $result clamped]
} -result {31 1 1}

test trim-1.4 {scale 0.6 and 1.5 of the static slope, 30 targets each} -body {
    set misses {}
    foreach scale {0.6 1.5} {
        foreach direction {1 -1} {
            set command [list curve::clocked $direction $scale 0.01 0.0]
            for {set k 0} {$k < 30} {incr k} {
                set target [curve::between $command [expr {$k * 7 % 31}] [expr {0.05 + 0.9 * $k / 29.0}]]
                set picked [lindex [curve::place $direction $command $target] 0]
                set best [curve::best $command $target]
                if {$picked != $best} {
                    lappend misses [list $scale $direction $k $picked $best]
                }
            }
        }
    }
    set misses
} -result {}

test trim-1.5 {value returned is the measured one at a confirmed code} -body {
    set command {curve::clocked 1 1.0 0.01 0.0}
    set target [curve::between $command 5 0.4]
    set result [trim::place [curve::static_list 1] $command -target $target -start 16]
    list [dict get $result confirmed] \
            [within [dict get $result value] [{*}$command [dict get $result code]] 1e-12]
} -result {1 ok}

test trim-1.6 {a bend off the static shape leaves the code unconfirmed but near} -body {
    set command {curve::clocked 1 1.0 0.0 2e-5}
    set target [curve::between $command 2 0.5]
    set result [trim::place [curve::static_list 1] $command -target $target -start 16]
    list [dict get $result calls] [dict get $result confirmed] \
            [expr {abs([dict get $result code] - [curve::best $command $target]) <= 2}]
} -result {2 0 1}

test trim-1.7 {clocked slope against the curve's sense keeps the closer measured code} -body {
    set command {curve::clocked 1 -1.0 0.0 0.0}
    set target [curve::between $command 10 0.5]
    set result [trim::place [curve::static_list 1] $command -target $target -start 16]
    list [dict get $result code] [dict get $result confirmed] [dict get $result calls]
} -result {16 1 2}

# -----------------------------------------------------------------------------
# Saturated trim
# -----------------------------------------------------------------------------

test trim-1.9 {one run: offset only, best code from the start code's measurement} -body {
    set misses {}
    foreach direction {1 -1} offset {0.012 -0.008} {
        set command [list curve::clocked $direction 1.0 $offset 0.0]
        for {set k 0} {$k < 30} {incr k} {
            set target [curve::between $command [expr {$k * 7 % 31}] [expr {0.05 + 0.9 * $k / 29.0}]]
            set curve::calls 0
            set result [trim::place [curve::static_list $direction] $command -target $target \
                    -start 16 -runs 1]
            set best [curve::best $command $target]
            if {[dict get $result code] != $best || [dict get $result calls] != 1} {
                lappend misses [list $direction $k [dict get $result code] $best]
            }
        }
    }
    set misses
} -result {}

test trim-1.10 {one run: the value is the prediction, confirmed only at the start code} -body {
    set command {curve::clocked 1 1.0 0.01 0.0}
    set target [curve::between $command 5 0.4]
    set result [trim::place [curve::static_list 1] $command -target $target -start 16 -runs 1]
    set predicted [expr {[curve::clocked 1 1.0 0.01 0.0 16] + [curve::static 1 5] - [curve::static 1 16]}]
    list [dict get $result code] [dict get $result confirmed] \
            [expr {abs([dict get $result value] - $predicted) < 1e-12}]
} -result {5 0 1}

test trim-1.11 {one run: a clocked scale of 1.5 leaves the code off by the scale error} -body {
    set command {curve::clocked 1 1.5 0.01 0.0}
    set target [curve::between $command 6 0.3]
    set result [trim::place [curve::static_list 1] $command -target $target -start 16 -runs 1]
    list [dict get $result code] [curve::best $command $target]
} -result {1 6}

test trim-2.1 {target above a rising range clamps at code 31} -body {
    curve::place 1 {curve::clocked 1 1.0 0.0 0.0} 1.05
} -result {31 2 2 1 1}

test trim-2.2 {target below a rising range clamps at code 0} -body {
    curve::place 1 {curve::clocked 1 1.0 0.0 0.0} 0.9
} -result {0 2 2 1 1}

test trim-2.3 {target beyond a falling range clamps at code 31} -body {
    curve::place -1 {curve::clocked -1 1.0 0.0 0.0} 0.9
} -result {31 2 2 1 1}

test trim-2.4 {target at an end value is not clamped} -body {
    set command {curve::clocked 1 1.0 0.0 0.0}
    set target [{*}$command 31]
    lindex [curve::place 1 $command $target] 4
} -result 0

# -----------------------------------------------------------------------------
# Refused input
# -----------------------------------------------------------------------------

test trim-3.1 {static curve not monotonic} -body {
    set curve [curve::static_list 1]
    lset curve 21 0.5
    trim::place $curve {curve::clocked 1 1.0 0.0 0.0}
} -returnCodes error -match glob -result {*not monotonic between codes 9 and 10}

test trim-3.2 {static curve flat between two codes} -body {
    set curve [curve::static_list 1]
    lset curve 7 [lindex $curve 5]
    trim::place $curve {curve::clocked 1 1.0 0.0 0.0}
} -returnCodes error -match glob -result {*not monotonic between codes 2 and 3}

test trim-3.3 {static gain that is text} -body {
    set curve [curve::static_list 1]
    lset curve 9 abc
    trim::place $curve {curve::clocked 1 1.0 0.0 0.0}
} -returnCodes error -match glob -result {*static gain at code 4 is 'abc', not a number}

test trim-3.4 {static curve of one code} -body {
    trim::place {16 0.98} {curve::clocked 1 1.0 0.0 0.0}
} -returnCodes error -match glob -result {*at least two codes*}

test trim-3.5 {static curve with a code and no value} -body {
    trim::place {3 0.97 4 0.98 3} {curve::clocked 1 1.0 0.0 0.0}
} -returnCodes error -match glob -result {*pairs*}

test trim-3.6 {static curve with a repeated code} -body {
    trim::place {3 0.97 4 0.98 3 0.99 5 1.0} {curve::clocked 1 1.0 0.0 0.0}
} -returnCodes error -match glob -result {*code 3 appears twice*}

test trim-3.7 {measurement returns text} -body {
    curve::place 1 {curve::garbled abc} 0.99
} -returnCodes error -match glob -result {*measurement at code * returned 'abc', not a number}

test trim-3.8 {measurement returns NaN} -body {
    curve::place 1 {curve::garbled NaN} 0.99
} -returnCodes error -match glob -result {*returned 'NaN', not a number}

test trim-3.9 {measurement returns nothing} -body {
    curve::place 1 {curve::garbled {}} 0.99
} -returnCodes error -match glob -result {*returned '', not a number}

test trim-3.10 {measurement fails} -body {
    curve::place 1 curve::failing 0.99
} -returnCodes error -match glob -result {*measurement at code * failed: simulation did not converge}

test trim-3.11 {target not a number} -body {
    trim::place [curve::static_list 1] {curve::clocked 1 1.0 0.0 0.0} -target one
} -returnCodes error -match glob -result {*target 'one' is not a number}

test trim-3.12 {start code off the curve} -body {
    trim::place [curve::static_list 1] {curve::clocked 1 1.0 0.0 0.0} -start 40
} -returnCodes error -match glob -result {*start code '40' is not on the curve}

test trim-3.14 {runs other than one or two} -body {
    trim::place [curve::static_list 1] {curve::clocked 1 1.0 0.0 0.0} -runs 3
} -returnCodes error -match glob -result {*-runs must be 1 or 2*}

test trim-3.13 {unknown option} -body {
    trim::place [curve::static_list 1] {curve::clocked 1 1.0 0.0 0.0} -codes {0 31}
} -returnCodes error -match glob -result {*unknown option '-codes'*}

cleanupTests
