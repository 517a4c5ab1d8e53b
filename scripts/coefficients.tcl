#!/usr/bin/env tclsh
# =============================================================================
# coefficients.tcl    unit counts and C22 of both integrators
# =============================================================================

source [file join [file dirname [file normalize [info script]]] .. lib biquad.tcl]

namespace eval coefficients {}

# -----------------------------------------------------------------------------
# Estimates
# -----------------------------------------------------------------------------

# Each CpX is the X node's own parasitic (UGA gate, switch junctions,
# wiring). The branch capacitors' top plates (CptX) sit on the node in its
# update phase too and are counted in its total beside CpX, not inside it.
proc coefficients::estimates {} {
    set density 2e-15
    set side 4.0
    set rows {
        fs          64e6      Hz   "clock"
        f0          4.00e6    Hz   "centre frequency"
        q           8         {}   "quality factor"
        Aout        0.88      {}   "output follower gain, outbuf bench at tt"
        AA          0.8206    {}   "UGA A gain at equal overdrive, design value"
        AB          0.8206    {}   "UGA B gain, the same"
        swing       0.7       {}   "swing of node B against node A at f0"
        Ctot        1.4e-12   F    "target node total per side"
        CpA         82.0e-15  F    "X node A parasitic: UGA input 41.2 fF extracted, switches and run 40.8 fF from the f0 of the extracted core"
        CpB         82.0e-15  F    "X node B parasitic, the same"
        CptA        19e-15    F    "branch top plates on node A, estimate"
        CptB        19e-15    F    "branch top plates on node B, estimate"
        trim_span   0.02      {}   "trim reach of the clocked gain each way"
        pA_tt       0.96289   {}   "retention of A, one clocked core copy on its own bias, uga bench at code 16, tt, schematic"
        pB_tt       0.98961   {}   "retention of B, the same run"
        pA_ss_cold  0.96238   {}   "retention of A, the same bench at ss_cold"
        pB_ss_cold  0.99259   {}   "retention of B, the same bench at ss_cold"
        pA_ff_hot   0.95947   {}   "retention of A, the same bench at ff_hot"
        pB_ff_hot   0.99271   {}   "retention of B, the same bench at ff_hot"
    }
    lappend rows density $density F/um2 "cap_mim_m3_1 area capacitance" \
            side $side um "unit cap_mim_m3_1, square side" \
            Cu [expr {$density * $side ** 2}] F \
            "unit capacitor [format %.0f [expr {$side ** 2}]] um2"
    return $rows
}

proc coefficients::design {rows} {
    set design {}
    foreach {name value unit note} $rows {
        if {![string is double -strict $value]} {
            error "estimate $name is '$value', not a number"
        }
        dict set design $name $value
    }
    foreach name {fs f0 q Aout AA AB swing Ctot CpA CpB CptA CptB trim_span
                  pA_tt pB_tt pA_ss_cold pB_ss_cold pA_ff_hot pB_ff_hot density Cu} {
        if {![dict exists $design $name]} {
            error "estimate row $name missing"
        }
    }
    return $design
}

# -----------------------------------------------------------------------------
# Layout of C22
# -----------------------------------------------------------------------------

# A square cap_mim_m3_1 of capacitance c on the 0.01 um grid.
# Returns {side as_drawn}.
proc coefficients::square_cap {c density} {
    set side [expr {round(100 * sqrt($c / $density)) / 100.0}]
    return [list $side [expr {$density * $side ** 2}]]
}

# Two square halves in anti-parallel, so that each X node sees the same
# bottom-plate parasitic. Returns {side as_drawn}.
proc coefficients::mim_halves {c22 density} {
    lassign [square_cap [expr {0.5 * $c22}] $density] side half
    return [list $side [expr {2 * $half}]]
}

# Figures with C22 as drawn: each node total moves by twice the rounding of
# its halves, and every fraction of that node scales with it.
proc coefficients::as_drawn {design result} {
    set density [dict get $design density]
    set coefficients [dict get $result coefficients]
    foreach node {A B} names {{a1 a2 a3 uA dA} {b1 uB dB}} {
        set c22 [dict get $result C22$node]
        set ctot [dict get $result Ctot$node]
        set scale [expr {$ctot / ($ctot + 2 * ([lindex [mim_halves $c22 $density] 1] - $c22))}]
        foreach name $names {
            dict set coefficients $name [expr {[dict get $coefficients $name] * $scale}]
        }
    }
    return [biquad::figures $coefficients]
}

# -----------------------------------------------------------------------------
# Input branch
# -----------------------------------------------------------------------------

# C1 is drawn as n1 - 1 units and one square cap for the rest, which stays
# above a quarter unit. C1 is part of A's refresh, so the node totals are
# solved again for exact poles with C1 as drawn. Returns the result with C1,
# its side and n1.
proc coefficients::input_branch {design result} {
    set cu [dict get $design Cu]
    set density [dict get $design density]
    lassign [dict get $result branches] c1 c3 c4 cua cub
    set units [expr {int(floor($c1 / $cu))}]
    if {$c1 - $units * $cu < 0.25 * $cu && $units > 0} {
        incr units -1
    }
    lassign [square_cap [expr {$c1 - $units * $cu}] $density] side square
    set drawn [expr {$units * $cu + $square}]
    set branches [list $drawn $c3 $c4 $cua $cub]

    set best {}
    foreach solution [biquad::totals $design $branches] {
        set trial [biquad::realize $design $branches {*}$solution]
        set distance [expr {abs(log([dict get $trial CtotA] / [dict get $result CtotA]))}]
        if {$best eq {} || $distance < [dict get $best distance]} {
            set best [dict merge $trial [dict create distance $distance]]
        }
    }
    if {$best eq {} || [dict get $best C22A] <= 0 || [dict get $best C22B] <= 0} {
        error "C1 as drawn ([format %.1f [expr {$drawn * 1e15}]] fF) leaves no\
                exact poles with positive C22"
    }
    foreach key {coefficients CtotA CtotB C22A C22B} {
        dict set result $key [dict get $best $key]
    }
    dict set result branches $branches
    dict set result C1 $drawn
    dict set result C1_side_um $side
    dict set result n1 [expr {$units + 1}]
    dict set result figures [biquad::figures [dict get $best coefficients]]
    return $result
}

# -----------------------------------------------------------------------------
# Retentions of the clocked core
# -----------------------------------------------------------------------------

# Slopes of the retentions at the design gains. dpX/dX is the change of a
# node's retention per change of its own amplifier gain; product_slope is
# the change of pA pB per relative change of both gains, the divisor by
# which the uga bench turns its measured product into a gain error.
# Returns {pA pB dpA dpB product_slope}.
proc coefficients::retention_slopes {coefficients} {
    set coefficients [biquad::complete $coefficients]
    lassign [biquad::retention $coefficients] p_a p_b
    foreach name {A B} retention [list $p_a $p_b] {
        lassign [biquad::node $coefficients $name] sigma refresh undamping gain
        set slope($name) [expr {($refresh + $undamping + $undamping * $retention) \
                / (1 - $undamping * $gain)}]
    }
    dict with coefficients {
        set product [expr {$AA * $slope(A) * $p_b + $AB * $slope(B) * $p_a}]
    }
    return [list $p_a $p_b $slope(A) $slope(B) $product]
}

# The gain error that each corner's measured pole product implies, as the
# uga bench computes it, and whether the trim reaches it.
# Returns a dict by corner of pA pB product trim_gain reached.
proc coefficients::corners {design coefficients} {
    lassign [biquad::targets [dict get $design f0] [dict get $design q] \
            [dict get $design fs]] radius
    lassign [retention_slopes $coefficients] p_a p_b slope_a slope_b product_slope
    set result {}
    foreach corner {tt ss_cold ff_hot} {
        set measured_a [dict get $design pA_$corner]
        set measured_b [dict get $design pB_$corner]
        set product [expr {$measured_a * $measured_b}]
        set gain [expr {1 + ($product - $radius ** 2) / $product_slope}]
        dict set result $corner [dict create pA $measured_a pB $measured_b \
                product $product trim_gain $gain \
                reached [expr {abs($gain - 1) <= [dict get $design trim_span]}]]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

proc coefficients::summary {design result} {
    set coefficients [dict get $result coefficients]
    set figures [dict get $result figures]
    set cu [dict get $design Cu]
    set density [dict get $design density]
    lassign [dict get $result units] n3 n4 nua nub
    lassign [dict get $result branches] c1 c3 c4 cua cub
    set summary [dict create fs [dict get $design fs] n1 [dict get $result n1] \
            n3 $n3 n4 $n4 nuA $nua nuB $nub Cu $cu \
            C1 $c1 C1_side_um [dict get $result C1_side_um] \
            C3 $c3 C4 $c4 CUA $cua CUB $cub]
    foreach key {CtotA CtotB C22A C22B} {
        dict set summary $key [dict get $result $key]
    }
    foreach key {C22A C22B} {
        dict set summary ${key}_side_um [lindex [mim_halves [dict get $result $key] $density] 0]
    }
    foreach key {a1 a2 a3 b1 uA uB dA dB AA AB} {
        dict set summary $key [dict get $coefficients $key]
    }

    # constants of the uga bench: each retention as a straight line of its
    # own gain through the design point, written as the retention that the
    # line gives at a gain of one and the line's slope
    lassign [biquad::targets [dict get $design f0] [dict get $design q] \
            [dict get $design fs]] radius
    lassign [retention_slopes $coefficients] p_a p_b slope_a slope_b product_slope
    dict with coefficients {
        dict set summary alphaA [expr {$a1 + $a2 + $a3 + $uA}]
        dict set summary alphaB [expr {$b1 + $uB}]
        dict set summary pA $p_a
        dict set summary pB $p_b
        dict set summary r0 [expr {$p_a + $slope_a * (1 - $AA)}]
        dict set summary arefresh $slope_a
        dict set summary r0B [expr {$p_b + $slope_b * (1 - $AB)}]
        dict set summary brefresh $slope_b
    }
    dict set summary radius_sq [expr {$radius ** 2}]
    dict set summary product_slope $product_slope

    foreach key {f0_hz q gain_db swing_ratio} {
        dict set summary $key [dict get $figures $key]
    }
    set gain [biquad::gain_sensitivity $coefficients]
    dict set summary q_per_gain [dict get $gain q_per_gain]
    dict set summary f0_per_gain [dict get $gain f0_per_gain]
    dict set summary q_per_mismatch [dict get [biquad::mismatch_sensitivity $coefficients] q_per_mismatch]
    foreach key {uA uB} {
        dict set summary q_per_$key [dict get [biquad::branch_sensitivity $coefficients $key] q_per_error]
    }
    set low $coefficients
    foreach key {AA AB} {
        dict set low $key [expr {0.99 * [dict get $coefficients $key]}]
    }
    dict set summary q_change_low [expr {[dict get [biquad::poles $low] q] / [dict get $figures q] - 1}]
    dict for {corner figures} [corners $design $coefficients] {
        dict set summary trim_gain_$corner [dict get $figures trim_gain]
    }
    return $summary
}

proc coefficients::print_tcl {summary} {
    dict for {key value} $summary {
        puts [format "%-16s %s" $key $value]
    }
}

proc coefficients::display {value unit} {
    switch -- $unit {
        F       { return [list [format %.2f [expr {$value * 1e15}]] fF] }
        F/um2   { return [list [format %.2f [expr {$value * 1e15}]] fF/um2] }
        Hz      { return [list [format %.3f [expr {$value * 1e-6}]] MHz] }
        default { return [list [format %g $value] $unit] }
    }
}

proc coefficients::rule {title} {
    puts ""
    puts "# [string repeat - 70]"
    puts "# $title"
    puts "# [string repeat - 70]"
}

proc coefficients::print_text {rows design result summary} {
    rule "Estimates"
    foreach {name value unit note} $rows {
        lassign [display $value $unit] shown unit
        puts [format "%-11s %10s %-7s %s" $name $shown $unit $note]
    }

    rule "Seed coefficients at the target total"
    set seed [dict get $result seed]
    puts [format "%-8s %10s %10s" coeff "at Ctot" units]
    foreach {name count} {a1 n1 a3 n3 b1 n4 uA nuA uB nuB} {
        puts [format "%-8s %10.5f %10.3f" $name [dict get $seed $name] [dict get $seed $count]]
    }

    rule "Chosen unit counts ([dict get $result candidates] candidates searched)"
    puts [format "%-22s %6s %10s %10s" branch units "C (fF)" coeff]
    foreach {name label count coefficient} {
        C1  "C1 input"          n1  a1
        C3  "C3 feedback of B"  n3  a3
        CUA "undamping of A"    nuA uA
        C4  "C4 from A"         n4  b1
        CUB "undamping of B"    nuB uB
    } {
        puts [format "%-22s %6d %10.2f %10.5f" $label [dict get $summary $count] \
                [expr {[dict get $summary $name] * 1e15}] [dict get $summary $coefficient]]
    }
    puts [format "C1 is %d units less one, plus a square cap of %.2f um." \
            [dict get $summary n1] [dict get $summary C1_side_um]]
    puts ""
    puts [format "%-14s %10s %10s" "" "A" "B"]
    puts [format "%-14s %10.2f %10.2f" "Ctot (fF)" [expr {[dict get $summary CtotA] * 1e15}] \
            [expr {[dict get $summary CtotB] * 1e15}]]
    puts [format "%-14s %10.5f %10.5f" "alpha" [dict get $summary alphaA] [dict get $summary alphaB]]
    puts [format "%-14s %10.5f %10.5f" "top plates" [dict get $summary dA] [dict get $summary dB]]
    puts [format "%-14s %10.5f %10.5f" "retention" [dict get $summary pA] [dict get $summary pB]]
    puts [format "%-14s %10.5f %10.5f" "dp per gain" [dict get $summary arefresh] [dict get $summary brefresh]]
    puts [format "%-14s %10.5f %10.5f" "p at gain 1" [dict get $summary r0] [dict get $summary r0B]]
    puts [format "%-14s %10.2f %10.2f" "C22 (fF)" [expr {[dict get $summary C22A] * 1e15}] \
            [expr {[dict get $summary C22B] * 1e15}]]
    set density [dict get $design density]
    lassign [mim_halves [dict get $summary C22A] $density] side_a drawn_a
    lassign [mim_halves [dict get $summary C22B] $density] side_b drawn_b
    puts [format "%-14s %10s %10s" "C22 halves" [format "2 x %.2f" $side_a] [format "2 x %.2f" $side_b]]
    puts [format "%-14s %10.2f %10.2f" "drawn (fF)" [expr {$drawn_a * 1e15}] [expr {$drawn_b * 1e15}]]
    puts "C22 halves are square cap_mim_m3_1 sides in um, placed in anti-parallel."
    puts ""
    puts [format "%-24s %10.5f" "radius^2 (pA pB)" [dict get $summary radius_sq]]
    puts [format "%-24s %10.5f" "d(pA pB) per gain (rel)" [dict get $summary product_slope]]

    rule "Figures from the z-domain poles"
    set drawn [as_drawn $design $result]
    puts [format "%-18s %12s %12s" figure "counts" "C22 drawn"]
    puts [format "%-18s %12.4f %12.4f" "f0 (MHz)" [expr {[dict get $summary f0_hz] / 1e6}] \
            [expr {[dict get $drawn f0_hz] / 1e6}]]
    puts [format "%-18s %12.4f %12.4f" "Q" [dict get $summary q] [dict get $drawn q]]
    puts [format "%-18s %12.4f %12.4f" "gain at f0 (dB)" [dict get $summary gain_db] \
            [dict get $drawn gain_db]]
    puts [format "%-18s %12.4f %12.4f" "swing B / A" [dict get $summary swing_ratio] \
            [dict get $drawn swing_ratio]]

    rule "Sensitivity of Q (capacitors fixed unless named)"
    puts [format "%-40s %+8.2f" "Q per common gain error (eps)" [dict get $summary q_per_gain]]
    puts [format "%-40s %+8.3f" "f0 per common gain error (eps)" [dict get $summary f0_per_gain]]
    puts [format "%-40s %+8.2f" "Q per gain mismatch AA/AB - 1" [dict get $summary q_per_mismatch]]
    puts [format "%-40s %+8.2f %%" "Q per 1 % error of the undamping of A" [dict get $summary q_per_uA]]
    puts [format "%-40s %+8.2f %%" "Q per 1 % error of the undamping of B" [dict get $summary q_per_uB]]
    puts [format "%-40s %+8.2f %%" "Q change at 1 % below the design gain" \
            [expr {100 * [dict get $summary q_change_low]}]]

    rule "Retentions of the clocked core by corner"
    puts [format "%-10s %10s %10s %10s %10s %s" corner pA pB "pA pB" "gain err" "trim"]
    dict for {corner figures} [corners $design [dict get $result coefficients]] {
        dict with figures {
            puts [format "%-10s %10.5f %10.5f %10.5f %+9.2f%% %s" $corner $pA $pB $product \
                    [expr {100 * ($trim_gain - 1)}] [expr {$reached ? "within span" : "OUTSIDE span"}]]
        }
    }

    rule "Two-tone IM3 of the behavioural network"
    puts "y = A x (1 + k3 x^2) in both amplifiers, one sample per phase, tones at"
    puts "3.95 and 4.05 MHz of 50 mVrms differential output each."
    puts [format "%-10s %10s" "k3 (1/V2)" "IM3 (dBc)"]
    foreach k3 {0 0.05 -0.05 0.08 -0.08} {
        set record [dict merge [dict get $result coefficients] [list k3A $k3 k3B $k3]]
        puts [format "%-10s %10.1f" $k3 [dict get [biquad::two_tone $record] im3_dbc]]
    }
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc coefficients::solve {rows} {
    set design [design $rows]
    set result [input_branch $design [biquad::search $design]]
    return [list $design $result [summary $design $result]]
}

proc coefficients::main {arguments} {
    set format text
    foreach {key value} $arguments {
        if {$key ne "-format" || $value ni {tcl text}} {
            error "usage: tclsh scripts/coefficients.tcl ?-format tcl|text?"
        }
        set format $value
    }
    if {[llength $arguments] % 2} {
        error "usage: tclsh scripts/coefficients.tcl ?-format tcl|text?"
    }
    set rows [estimates]
    lassign [solve $rows] design result summary
    if {$format eq "tcl"} {
        print_tcl $summary
    } else {
        print_text $rows $design $result $summary
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {coefficients::main $argv} message]} {
        puts stderr "coefficients.tcl: $message"
        exit 1
    }
}
