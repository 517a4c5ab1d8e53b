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
dict with design {}
set C3 [expr {$n3 * $Cu}]
set C4 [expr {$n4 * $Cu}]

# -----------------------------------------------------------------------------
# Differential noise variance added to each X node per period
# -----------------------------------------------------------------------------
# Every branch capacitor samples kT/C on each side in each of its two phases,
# and the node itself kT/Ctot when its update ends. Each branch also samples
# the noise of the amplifier output it is connected to: A's refresh branches
# and B's update from UGA A, A's feedback and B's refresh from UGA B.
set thermal_a [expr {2 * $kt * (2 * ($C1 + $C2 + $C3) / $CtotA ** 2 + 1 / $CtotA)}]
set thermal_b [expr {2 * $kt * (2 * $C4 / $CtotB ** 2 + 1 / $CtotB)}]
set amplifier_a [expr {$amplifier ** 2 * (($C1 + $C3) ** 2 + $C3 ** 2) / $CtotA ** 2}]
set amplifier_b [expr {$amplifier ** 2 * 2 * $C4 ** 2 / $CtotB ** 2}]

# -----------------------------------------------------------------------------
# Impulse responses from each node to the output
# -----------------------------------------------------------------------------
set coefficients [dict create fs $fs a1 $a1 a2 $a2 a3 $a3 b1 $b1 dA $dA dB $dB \
        AA 1.0 AB 1.0 Aout 1.0]
lassign [biquad::retention [biquad::complete $coefficients]] pA pB

# Returns {energy real imaginary}: the sum of squares of the response to a
# unit step of node A (or B) in one period, and its transform at f0.
proc response {node pA pB a3 b1 fs f0} {
    set xa 0.0
    set xb 0.0
    set energy 0.0
    set real 0.0
    set imaginary 0.0
    set omega [expr {2 * acos(-1) * $f0 / $fs}]
    for {set n 0} {$n < 20000} {incr n} {
        set kick [expr {$n == 0 ? 1.0 : 0.0}]
        set xa [expr {$pA * $xa - $a3 * $xb + ($node eq "A" ? $kick : 0.0)}]
        set xb [expr {$pB * $xb + $b1 * $xa + ($node eq "B" ? $kick : 0.0)}]
        set energy [expr {$energy + $xa * $xa}]
        set real [expr {$real + $xa * cos($omega * $n)}]
        set imaginary [expr {$imaginary - $xa * sin($omega * $n)}]
    }
    return [list $energy $real $imaginary]
}

set f0 4e6
lassign [response A $pA $pB $a3 $b1 $fs $f0] energy_a real_a imaginary_a
lassign [response B $pA $pB $a3 $b1 $fs $f0] energy_b real_b imaginary_b
set gain_a [expr {hypot($real_a, $imaginary_a)}]
set gain_b [expr {hypot($real_b, $imaginary_b)}]
set signal [expr {$a1 * $gain_a}]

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
