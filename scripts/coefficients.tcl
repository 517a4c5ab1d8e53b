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
        fs    64e6     Hz   "clock"
        f0    4.00e6   Hz   "centre frequency"
        q     8        {}   "quality factor"
        Aout  0.88     {}   "output follower gain, outbuf bench at tt"
        AA    1.0      {}   "UGA A state-carrying gain"
        AB    1.0      {}   "UGA B state-carrying gain"
        Ctot  1.4e-12  F    "target node total per side"
        CpA   64.15e-15 F   "X node A parasitic: UGA input 41.2 fF extracted, switches and run 22.95 fF estimate"
        CpB   64.15e-15 F   "X node B parasitic, the same"
        CptA  19e-15   F    "branch top plates on node A, estimate"
        CptB  19e-15   F    "branch top plates on node B, estimate"
        pAm   0.96233  {}   "retention of A, uga bench at tt, code 16, C2 one unit"
        pBm   0.98472  {}   "retention of B, same run"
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
        dict set design $name $value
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
# its halves, and every coefficient of that node scales with it, those of
# the drawn C1 and C2 included.
proc coefficients::as_drawn {design result} {
    set density [dict get $design density]
    set coefficients [dict get $result coefficients]
    foreach node {A B} names {{a1 a2 a3 dA} {b1 dB}} {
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

# The gain at f0 goes with a1 alone, and C22 absorbs any change of C1, so
# C1 is set for 0 dB without moving the poles. It is drawn as n1 - 1 units
# and one square cap for the rest. Returns the result with C1 and its side.
proc coefficients::input_branch {design result} {
    set coefficients [dict get $result coefficients]
    set scale [expr {10 ** (-[dict get $result figures gain_db] / 20.0)}]
    set a1 [expr {[dict get $coefficients a1] * $scale}]
    set c1 [expr {$a1 * [dict get $result CtotA]}]
    set n1 [lindex [dict get $result counts] 0]
    set rest [expr {$c1 - ($n1 - 1) * [dict get $design Cu]}]
    if {$rest <= 0} {
        error "input branch of [format %.1f [expr {$c1 * 1e15}]] fF is below $n1 - 1 units"
    }
    lassign [square_cap $rest [dict get $design density]] side square
    set drawn [expr {($n1 - 1) * [dict get $design Cu] + $square}]
    dict set coefficients a1 [expr {$drawn / [dict get $result CtotA]}]
    dict set result coefficients $coefficients
    dict set result C22A [expr {[dict get $result C22A] + 0.5 * ($n1 * [dict get $design Cu] - $drawn)}]
    dict set result C1 $drawn
    dict set result C1_side_um $side
    dict set result figures [biquad::figures $coefficients]
    return $result
}

# -----------------------------------------------------------------------------
# Damping branch from the measured retentions
# -----------------------------------------------------------------------------

# The estimated losses dA and dB leave out what the switches do to the
# state when they open and close; the uga bench, clocked by the phase
# generator, measures the retentions pA and pB instead (pAm, pBm, with C2
# at n2 units). Only the product pA pB sets the pole radius, so C2 is
# redrawn as one square cap that puts pA pB on the radius of f0 and Q with
# the measured rest of the losses, and C22A takes up the difference so that
# the node total stays. The losses of the set become the measured ones.
# Returns the result with C2, its side and the calibrated coefficients.
proc coefficients::damping_branch {design result} {
    set coefficients [dict get $result coefficients]
    lassign [biquad::targets [dict get $design f0] [dict get $design q] \
            [dict get $design fs]] radius
    set ctot_a [dict get $result CtotA]
    set loss_a [expr {1 - [dict get $coefficients a2] - [dict get $design pAm]}]
    set p_b [dict get $design pBm]
    set p_a [expr {$radius ** 2 / $p_b}]
    set a2 [expr {1 - $loss_a - $p_a}]
    if {$a2 <= 0} {
        error "the measured losses of A alone exceed the damping: no C2"
    }
    lassign [square_cap [expr {$a2 * $ctot_a}] [dict get $design density]] side drawn
    set n2 [lindex [dict get $result counts] 1]
    dict set coefficients a2 [expr {$drawn / $ctot_a}]
    dict set coefficients dA $loss_a
    dict set coefficients dB [expr {1 - $p_b}]
    dict set result coefficients $coefficients
    dict set result C22A [expr {[dict get $result C22A] + 0.5 * ($n2 * [dict get $design Cu] - $drawn)}]
    dict set result C2 $drawn
    dict set result C2_side_um $side
    dict set result radius_sq [expr {$radius ** 2}]
    dict set result figures [biquad::figures $coefficients]
    return $result
}

# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

proc coefficients::summary {design result} {
    set coefficients [dict get $result coefficients]
    set figures [dict get $result figures]
    set sensitivity [biquad::gain_sensitivity $coefficients]
    lassign [dict get $result counts] n1 n2 n3 n4
    set summary [dict create fs [dict get $design fs] n1 $n1 n2 $n2 n3 $n3 n4 $n4 Cu [dict get $design Cu] \
            C1 [dict get $result C1] C1_side_um [dict get $result C1_side_um] \
            C2 [dict get $result C2] C2_side_um [dict get $result C2_side_um]]
    foreach key {CtotA CtotB C22A C22B} {
        dict set summary $key [dict get $result $key]
    }
    foreach key {C22A C22B} {
        dict set summary ${key}_side_um [lindex [mim_halves [dict get $result $key] \
                [dict get $design density]] 0]
    }
    foreach key {a1 a2 a3 b1 dA dB} {
        dict set summary $key [dict get $coefficients $key]
    }
    dict with coefficients {
        dict set summary alphaA [expr {$a1 + $a2 + $a3}]
        dict set summary alphaB $b1
        # constants of the uga bench: A's retention at unity gain, its
        # refresh share, the squared pole radius and d(pA pB)/dA there
        set p_a [expr {1 - $a2 - $dA}]
        set p_b [expr {1 - $dB}]
        dict set summary r0 $p_a
        dict set summary arefresh [expr {$a1 + $a3}]
        dict set summary radius_sq [dict get $result radius_sq]
        dict set summary product_slope [expr {($a1 + $a3) * $p_b + $b1 * $p_a}]
    }
    foreach key {f0_hz q gain_db} {
        dict set summary $key [dict get $figures $key]
    }
    dict set summary q_per_gain [dict get $sensitivity q_per_gain]
    dict set summary f0_per_gain [dict get $sensitivity f0_per_gain]
    set low [dict merge $coefficients {AA 0.99 AB 0.99}]
    dict set summary q_change_a099 [expr {[dict get [biquad::poles $low] q] / [dict get $figures q] - 1}]
    return $summary
}

proc coefficients::print_tcl {summary} {
    dict for {key value} $summary {
        puts [format "%-14s %s" $key $value]
    }
}

proc coefficients::display {value unit} {
    switch -- $unit {
        F       { return [list [format %.1f [expr {$value * 1e15}]] fF] }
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
        puts [format "%-8s %10s %-7s %s" $name $shown $unit $note]
    }

    rule "Ideal coefficients"
    set ideal [biquad::ideal [dict get $design f0] [dict get $design q] [dict get $design fs]]
    set seed [dict get $result seed]
    puts [format "%-8s %10s %10s %10s" coeff lossless "at Ctot" units]
    foreach {name count} {a1 n1 a2 n2 a3 n3 b1 n4} {
        set lossless -
        if {[dict exists $ideal $name]} {
            set lossless [format %.5f [dict get $ideal $name]]
        }
        puts [format "%-8s %10s %10.5f %10.3f" $name $lossless \
                [dict get $seed $name] [dict get $seed $count]]
    }

    rule "Chosen unit counts ([dict get $result candidates] candidates searched)"
    set cu [dict get $design Cu]
    puts [format "%-8s %6s %10s %10s" branch units "C (fF)" coeff]
    foreach {name count coefficient} {C1 n1 a1 C2 n2 a2 C3 n3 a3 C4 n4 b1} {
        set units [dict get $summary $count]
        set capacitance [expr {$units * $cu}]
        if {$name in {C1 C2}} {
            set capacitance [dict get $summary $name]
        }
        puts [format "%-8s %6d %10.1f %10.5f" $name $units [expr {$capacitance * 1e15}] \
                [dict get $summary $coefficient]]
    }
    puts [format "C1 is %d units less one, plus a square cap of %.2f um." \
            [dict get $summary n1] [dict get $summary C1_side_um]]
    puts [format "C2 is one square cap of %.2f um, from the measured retentions." \
            [dict get $summary C2_side_um]]
    puts ""
    puts [format "%-22s %10.5f" "radius^2 (pA pB)" [dict get $summary radius_sq]]
    puts [format "%-22s %10.5f" "r0 (pA at unity)" [dict get $summary r0]]
    puts [format "%-22s %10.5f" "refresh a1 + a3" [dict get $summary arefresh]]
    puts [format "%-22s %10.5f" "d(pA pB)/dA" [dict get $summary product_slope]]
    puts ""
    puts [format "%-12s %10s %10s" "" "A" "B"]
    puts [format "%-12s %10.2f %10.2f" "Ctot (fF)" [expr {[dict get $summary CtotA] * 1e15}] \
            [expr {[dict get $summary CtotB] * 1e15}]]
    puts [format "%-12s %10.5f %10.5f" "alpha" [dict get $summary alphaA] [dict get $summary alphaB]]
    puts [format "%-12s %10.5f %10.5f" "d (loss)" [dict get $summary dA] [dict get $summary dB]]
    puts [format "%-12s %10.2f %10.2f" "C22 (fF)" [expr {[dict get $summary C22A] * 1e15}] \
            [expr {[dict get $summary C22B] * 1e15}]]
    set density [dict get $design density]
    lassign [coefficients::mim_halves [dict get $summary C22A] $density] side_a drawn_a
    lassign [coefficients::mim_halves [dict get $summary C22B] $density] side_b drawn_b
    puts [format "%-12s %10s %10s" "C22 halves" [format "2 x %.2f" $side_a] [format "2 x %.2f" $side_b]]
    puts [format "%-12s %10.2f %10.2f" "drawn (fF)" [expr {$drawn_a * 1e15}] [expr {$drawn_b * 1e15}]]
    puts "C22 halves are square cap_mim_m3_1 sides in um, placed in anti-parallel."

    rule "Figures from the z-domain poles"
    set drawn [coefficients::as_drawn $design $result]
    puts [format "%-16s %12s %12s" figure "counts" "C22 drawn"]
    puts [format "%-16s %12.4f %12.4f" "f0 (MHz)" [expr {[dict get $summary f0_hz] / 1e6}] \
            [expr {[dict get $drawn f0_hz] / 1e6}]]
    puts [format "%-16s %12.4f %12.4f" "Q" [dict get $summary q] [dict get $drawn q]]
    puts [format "%-16s %12.4f %12.4f" "gain at f0 (dB)" [dict get $summary gain_db] \
            [dict get $drawn gain_db]]

    rule "Sensitivity to the UGA gain (AA = AB, capacitors fixed)"
    set q_per [dict get $summary q_per_gain]
    set f_per [dict get $summary f0_per_gain]
    puts [format "%-28s %+8.3f %%" "dQ/Q per +1 % of A (slope)" $q_per]
    puts [format "%-28s %+8.3f %%" "df0/f0 per +1 % of A (slope)" $f_per]
    puts [format "%-28s %+8.2f eps" "Q moves by (eps = 1 - A)" [expr {-$q_per}]]
    puts [format "%-28s %+8.2f eps" "f0 moves by (eps = 1 - A)" [expr {-$f_per}]]
    puts [format "%-28s %+8.3f %%" "Q change at A = 0.99" [expr {100 * [dict get $summary q_change_a099]}]]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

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
    set design [design $rows]
    set result [damping_branch $design [input_branch $design [biquad::search $design]]]
    set summary [summary $design $result]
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
