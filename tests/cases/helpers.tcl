# =============================================================================
# helpers.tcl    shared set-up of the measurement tests
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
foreach library {wave ring tone trim biquad spectrum} {
    source [file join $root lib $library.tcl]
}

# Returns ok, or what was got against what was expected.
proc within {actual expected relative} {
    if {![string is double -strict $actual]} {
        return "got '$actual', not a number"
    }
    if {abs($actual - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "got $actual, expected $expected within [expr {$relative * 100}] %"
}

proc within_absolute {actual expected tolerance} {
    if {![string is double -strict $actual]} {
        return "got '$actual', not a number"
    }
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "got $actual, expected $expected within $tolerance"
}

proc case_file {name} {
    return [file join $::cases $name]
}
