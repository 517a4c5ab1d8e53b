#!/usr/bin/env tclsh
# =============================================================================
# noise.tcl    input-referred noise estimate from kT/C and the UGA
# =============================================================================

foreach library {biquad model} {
    source [file join [file dirname [file normalize [info script]]] .. lib $library.tcl]
}

# usage: tclsh scripts/noise.tcl OUTPUT_NOISE_UV
# OUTPUT_NOISE_UV is the differential output noise of one amplifier under its
# branch load, integrated to 10 GHz (benches/uga_noise.sp at tt).
if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
    puts stderr "usage: tclsh scripts/noise.tcl OUTPUT_NOISE_UV"
    exit 1
}
set amplifier [expr {[lindex $argv 0] * 1e-6}]
set kt [expr {1.380649e-23 * 300.15}]

set design [model::coefficients]
foreach key {fs a1 a2 a3 b1 uA uB dA dB AA AB C1 C3 C4 CUA CUB CtotA CtotB} {
    if {![dict exists $design $key]} {
        error "noise.tcl: the coefficient set has no $key"
    }
    set $key [dict get $design $key]
}

# -----------------------------------------------------------------------------
# Differential noise variance added to each X node per period
# -----------------------------------------------------------------------------
# Every branch capacitor samples kT/C on each side in each of its two phases,
# and the node itself kT/Ctot when its update ends. Each branch also samples
# the noise of the amplifier output it is connected to: the precharge of
# A's refresh and undamping branches and the update of its undamping branch
# from UGA A, the update of C3 from UGA B, and the same on node B with C4's
# update from UGA A.
set thermal_a [expr {2 * $kt * (2 * ($C1 + $C3 + $CUA) / $CtotA ** 2 + 1 / $CtotA)}]
set thermal_b [expr {2 * $kt * (2 * ($C4 + $CUB) / $CtotB ** 2 + 1 / $CtotB)}]
set amplifier_a [expr {$amplifier ** 2 * (($C1 + $C3 + $CUA) ** 2 + $CUA ** 2 + $C3 ** 2) \
        / $CtotA ** 2}]
set amplifier_b [expr {$amplifier ** 2 * (($C4 + $CUB) ** 2 + $CUB ** 2 + $C4 ** 2) \
        / $CtotB ** 2}]

# -----------------------------------------------------------------------------
# Impulse responses from each node to the output
# -----------------------------------------------------------------------------
# Noise charge enters a node's implicit update as its input does, so it is
# divided by 1 - u A like the signal's a1.
set coefficients [biquad::complete [dict create fs $fs a1 $a1 a2 $a2 a3 $a3 b1 $b1 \
        uA $uA uB $uB dA $dA dB $dB AA $AA AB $AB Aout 1.0]]
lassign [biquad::retention $coefficients] pA pB
lassign [biquad::loop_gains $coefficients] gA gB hA
set scale_a [expr {1 / (1 - $uA * $AA)}]
set scale_b [expr {1 / (1 - $uB * $AB)}]

# Returns {energy real imaginary}: the sum of squares of the response to a
# unit step of node A (or B) in one period, and its transform at f0.
proc response {node pA pB gA gB fs f0} {
    set xa 0.0
    set xb 0.0
    set energy 0.0
    set real 0.0
    set imaginary 0.0
    set omega [expr {2 * acos(-1) * $f0 / $fs}]
    for {set n 0} {$n < 20000} {incr n} {
        set kick [expr {$n == 0 ? 1.0 : 0.0}]
        set xa [expr {$pA * $xa - $gA * $xb + ($node eq "A" ? $kick : 0.0)}]
        set xb [expr {$pB * $xb + $gB * $xa + ($node eq "B" ? $kick : 0.0)}]
        set energy [expr {$energy + $xa * $xa}]
        set real [expr {$real + $xa * cos($omega * $n)}]
        set imaginary [expr {$imaginary - $xa * sin($omega * $n)}]
    }
    return [list $energy $real $imaginary]
}

set f0 4e6
lassign [response A $pA $pB $gA $gB $fs $f0] energy_a real_a imaginary_a
lassign [response B $pA $pB $gA $gB $fs $f0] energy_b real_b imaginary_b
set gain_a [expr {$scale_a * hypot($real_a, $imaginary_a)}]
set gain_b [expr {$scale_b * hypot($real_b, $imaginary_b)}]
set energy_a [expr {$scale_a ** 2 * $energy_a}]
set energy_b [expr {$scale_b ** 2 * $energy_b}]
set signal [expr {$hA * hypot($real_a, $imaginary_a)}]

# -----------------------------------------------------------------------------
# Input-referred figures
# -----------------------------------------------------------------------------
# The sampled noise is white over 0 to fs/2, so its one-sided density at the
# output is 2 var |H|^2 / fs. The follower scales signal and noise alike.
set names {thermal amplifier}
foreach part $names {
    set var_a [set ${part}_a]
    set var_b [set ${part}_b]
    set density($part) [expr {sqrt(2.0 / $fs * ($var_a * $gain_a ** 2 + $var_b * $gain_b ** 2)) / $signal}]
    set total($part) [expr {sqrt($var_a * $energy_a + $var_b * $energy_b) / $signal}]
}
set density_all [expr {hypot($density(thermal), $density(amplifier))}]
set total_all [expr {hypot($total(thermal), $total(amplifier))}]

puts "Input-referred noise estimate at 27 C, from kT/C and one UGA's .noise"
puts [format "%-28s %10s %12s" part "nV/rtHz" "uVrms total"]
foreach part $names label {"kT/C of the capacitors" "UGA output noise"} {
    puts [format "%-28s %10.1f %12.1f" $label [expr {1e9 * $density($part)}] [expr {1e6 * $total($part)}]]
}
puts [format "%-28s %10.1f %12.1f" "both" [expr {1e9 * $density_all}] [expr {1e6 * $total_all}]]
puts [format "noise bandwidth of the density at f0: %.0f kHz" \
        [expr {1e-3 * ($total_all / $density_all) ** 2}]]
