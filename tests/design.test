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

# Unit capacitors inside one array subcircuit
proc array_units {text name} {
    if {![regexp -- "\\.subckt $name top bottom\n(.*?)\\.ends $name" $text -> body]} {
        return "no subcircuit $name"
    }
    llength [regexp -all -inline -line {^xu\d+ +top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4$} $body]
}

# Array subcircuit of a branch instance pair, or the pair's mismatch
proc branch_array {text prefix} {
    set names [lmap {line name} [regexp -all -inline -line "^$prefix\[pn\] \\S+ \\S+ (\\S+)\$" $text] {
        set name
    }]
    if {[llength $names] != 2 || [lindex $names 0] ne [lindex $names 1]} {
        return "instances $prefix p and n use '$names'"
    }
    return [lindex $names 0]
}

tcltest::test design-1.2 {undamping branches are unit arrays of the coefficient set} -body {
    lmap prefix {xcua xcub} key {nuA nuB} {
        array_units $scnet [branch_array $scnet $prefix]
    }
} -result [list [dict get $coefficients nuA] [dict get $coefficients nuB]]

tcltest::test design-1.3 {loop branches are unit arrays of the coefficient set} -body {
    lmap prefix {xc3 xc4} {
        array_units $scnet [branch_array $scnet $prefix]
    }
} -result [list [dict get $coefficients n3] [dict get $coefficients n4]]

tcltest::test design-1.3b {no damping capacitor is left on node A} -body {
    regexp -all -line {^xc2[pn] } $scnet
} -result 0

tcltest::test design-1.4 {C22 halves have the predistorted sides} -body {
    list [regexp -all "w=[dict get $coefficients C22A_side_um] l=[dict get $coefficients C22A_side_um]" $scnet] \
        [regexp -all "w=[dict get $coefficients C22B_side_um] l=[dict get $coefficients C22B_side_um]" $scnet]
} -result {2 2}

tcltest::test design-2.1 {uga bench constants match the coefficient set} -body {
    set text [read_text benches/uga.sp]
    regexp -line {^\.param r0=(\S+) arefresh=(\S+)$} $text -> r0 refresh
    regexp -line {^\.param radius_sq=(\S+) product_slope=(\S+)$} $text -> radius_sq slope
    list [within $r0 [dict get $coefficients r0] 1e-4] \
        [within $refresh [dict get $coefficients arefresh] 1e-4] \
        [within $radius_sq [dict get $coefficients radius_sq] 1e-4] \
        [within $slope [dict get $coefficients product_slope] 1e-4]
} -result {ok ok ok ok}

tcltest::cleanupTests
