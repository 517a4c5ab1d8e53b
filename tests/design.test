# =============================================================================
# design.test    netlists and bench constants against the coefficient set
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

set coefficients [exec [info nameofexecutable] [file join $root scripts coefficients.tcl] -format tcl]

proc read_text {path} {
    set handle [open [file join $::root $path]]
    set text [read $handle]
    close $handle
    return $text
}

# Unit capacitors of one branch on the + side, by the instance prefix
proc units {text prefix} {
    llength [regexp -all -inline -line "^$prefix\\d+ .*cap_mim_m3_1 w=4 l=4" $text]
}

set scnet [read_text blocks/scnet.sp]

tcltest::test design-1.1 {input branch units match the coefficient set} -body {
    list [units $scnet xc1p] [units $scnet xc1n]
} -result [list [expr {[dict get $coefficients n1] - 1}] [expr {[dict get $coefficients n1] - 1}]]

tcltest::test design-1.1b {input branch rest cap has the computed side} -body {
    set side [dict get $coefficients C1_side_um]
    llength [regexp -all -inline -line "^xc1\[pn\]\\d+ .*cap_mim_m3_1 w=$side l=$side" $scnet]
} -result 2

tcltest::test design-1.2 {damping cap has the side from the measured retentions} -body {
    set side [dict get $coefficients C2_side_um]
    llength [regexp -all -inline -line "^xc2\[pn\] .*cap_mim_m3_1 w=$side l=$side" $scnet]
} -result 2

tcltest::test design-1.3 {loop branches are sixteen-unit arrays} -body {
    set unit16 [units $scnet xu]
    set arrays [llength [regexp -all -inline -line {^xc[34][pn] \S+ \S+ mim_unit16} $scnet]]
    list $unit16 $arrays
} -result [list [dict get $coefficients n3] 4]

tcltest::test design-1.4 {C22 halves have the predistorted sides} -body {
    list [regexp -all "w=[dict get $coefficients C22A_side_um] l=[dict get $coefficients C22A_side_um]" $scnet] \
        [regexp -all "w=[dict get $coefficients C22B_side_um] l=[dict get $coefficients C22B_side_um]" $scnet]
} -result {2 2}

tcltest::test design-2.1 {uga bench constants match the coefficient set} -body {
    set text [read_text benches/uga.sp]
    regexp -line {^\.param r0=(\S+) arefresh=(\S+)$} $text -> r0 refresh
    regexp -line {^\.param radius_sq=(\S+) product_slope=(\S+)$} $text -> radius_sq slope
    set expected_r0 [expr {1 - [dict get $coefficients a2] - [dict get $coefficients dA]}]
    set expected_refresh [expr {[dict get $coefficients a1] + [dict get $coefficients a3]}]
    list [within $r0 $expected_r0 1e-4] [within $refresh $expected_refresh 1e-4] \
        [within $radius_sq [dict get $coefficients radius_sq] 1e-4] \
        [within $slope [dict get $coefficients product_slope] 1e-4]
} -result {ok ok ok ok}

tcltest::cleanupTests
