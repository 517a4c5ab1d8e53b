# =============================================================================
# ring.test    f0 and Q fit of synthetic rings
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

proc ring_case {name} {
    set wave [wave::read [case_file $name]]
    set names [lrange [dict keys $wave] 1 end]
    return [list [dict get $wave time] [dict get $wave [lindex $names 0]]]
}

# Checks a fit against the generator's f0 and q. The f0 tolerance of 0.1 %
# sits below the 0.2 % between omega_d and omega_0 at Q = 8, so a fit that
# reports the damped frequency as f0 fails every case.
proc ring_check {name f0 q args} {
    lassign [ring_case $name] times values
    set fit [ring::fit $times $values {*}$args]
    set pi [expr {acos(-1)}]
    set sigma [expr {2 * $pi * $f0 / (2 * $q)}]
    set fd [expr {$f0 * sqrt(1 - 1 / (4.0 * $q ** 2))}]
    return [list [within [dict get $fit f0_hz] $f0 1e-3] \
            [within [dict get $fit q] $q 1e-2] \
            [within [dict get $fit fd_hz] $fd 1e-3] \
            [within [dict get $fit sigma] $sigma 1e-2]]
}

# -----------------------------------------------------------------------------
# Known rings
# -----------------------------------------------------------------------------

test ring-1.1 {clean 4.00 MHz Q 8, uniform steps} -body {
    ring_check ring_4.00_8.0_clean.txt 4.00e6 8.0 -from 0.6e-6 -to 3.5e-6
} -result {ok ok ok ok}

test ring-1.2 {4.00 MHz Q 8 with 2 % clock ripple} -body {
    ring_check ring_4.00_8.0_ripple.txt 4.00e6 8.0 -from 0.6e-6 -to 3.5e-6
} -result {ok ok ok ok}

test ring-1.3 {4.00 MHz Q 8, ripple and uneven steps} -body {
    ring_check ring_4.00_8.0_uneven.txt 4.00e6 8.0 -from 0.6e-6 -to 3.5e-6
} -result {ok ok ok ok}

test ring-1.4 {3.90 MHz Q 6.9, ripple, uneven steps, offset} -body {
    ring_check ring_3.90_6.9_uneven.txt 3.90e6 6.9 -from 0.6e-6 -to 3.5e-6
} -result {ok ok ok ok}

test ring-1.5 {4.10 MHz Q 9.1, ripple, uneven steps, negative offset} -body {
    ring_check ring_4.10_9.1_uneven.txt 4.10e6 9.1 -from 0.6e-6 -to 3.5e-6
} -result {ok ok ok ok}

test ring-1.6 {Q 3, where omega_d is 1.4 % below omega_0} -body {
    ring_check ring_4.00_3.0_clean.txt 4.00e6 3.0 -from 0.6e-6 -to 2.0e-6
} -result {ok ok ok ok}

test ring-1.7 {clean ring without the clock average} -body {
    ring_check ring_4.00_8.0_clean.txt 4.00e6 8.0 -from 0.6e-6 -to 3.5e-6 -clock 0
} -result {ok ok ok ok}

test ring-1.8 {inverted ring gives the same f0 and Q} -body {
    lassign [ring_case ring_4.00_8.0_uneven.txt] times values
    set fit [ring::fit $times [lmap v $values {expr {-$v}}] -from 0.6e-6 -to 3.5e-6]
    list [within [dict get $fit f0_hz] 4.00e6 1e-3] [within [dict get $fit q] 8.0 1e-2]
} -result {ok ok}

test ring-1.9 {cycles counted from the crossings} -body {
    lassign [ring_case ring_4.00_8.0_clean.txt] times values
    dict get [ring::fit $times $values -from 0.6e-6 -to 3.5e-6] cycles
} -result 11.0

test ring-1.10 {baseline follows the offset and its sign} -body {
    lassign [ring_case ring_3.90_6.9_uneven.txt] times values
    set positive [dict get [ring::fit $times $values -from 0.6e-6 -to 3.5e-6] baseline]
    lassign [ring_case ring_4.10_9.1_uneven.txt] times values
    set negative [dict get [ring::fit $times $values -from 0.6e-6 -to 3.5e-6] baseline]
    list [within_absolute $positive 0.02 5e-4] [within_absolute $negative -0.01 5e-4]
} -result {ok ok}

test ring-1.11 {linear baseline on a drifting ring} -body {
    lassign [ring_case ring_4.00_8.0_uneven.txt] times values
    set drifted [lmap t $times v $values {expr {$v + 0.02 * $t / 3.6e-6}}]
    set fit [ring::fit $times $drifted -from 0.6e-6 -to 3.5e-6 -baseline linear]
    list [within [dict get $fit f0_hz] 4.00e6 1e-3] [within [dict get $fit q] 8.0 2e-2]
} -result {ok ok}

# -----------------------------------------------------------------------------
# Refused input
# -----------------------------------------------------------------------------

test ring-2.1 {growing ring} -body {
    lassign [ring_case ring_growing.txt] times values
    ring::fit $times $values -from 0.6e-6 -to 3.5e-6
} -returnCodes error -match glob -result {*ring grows: not a stable bandpass*}

test ring-2.2 {record of 2 cycles} -body {
    lassign [ring_case ring_truncated.txt] times values
    ring::fit $times $values -from 0.5e-6
} -returnCodes error -match glob -result {*fewer than 4 full cycles*}

test ring-2.3 {garbled sample} -body {
    lassign [ring_case ring_4.00_8.0_clean.txt] times values
    ring::fit $times [lreplace $values 700 700 0.31x2]
} -returnCodes error -match glob -result {*values: sample 700 is '0.31x2', not a number}

test ring-2.4 {unequal lengths} -body {
    lassign [ring_case ring_4.00_8.0_clean.txt] times values
    ring::fit $times [lrange $values 0 end-1]
} -returnCodes error -match glob -result {*1801 times but 1800 values}

test ring-2.5 {time order swapped} -body {
    lassign [ring_case ring_4.00_8.0_clean.txt] times values
    ring::fit [lreverse $times] [lreverse $values]
} -returnCodes error -match glob -result {*time not increasing at sample 1*}

test ring-2.6 {window limits swapped} -body {
    lassign [ring_case ring_4.00_8.0_clean.txt] times values
    ring::fit $times $values -from 3.5e-6 -to 0.6e-6
} -returnCodes error -match glob -result {*window from 3.5e-6 is not before to 0.6e-6}

test ring-2.7 {window outside the record} -body {
    lassign [ring_case ring_4.00_8.0_clean.txt] times values
    ring::fit $times $values -from 0.6e-6 -to 5e-6
} -returnCodes error -match glob -result {*outside the record*}

test ring-2.8 {unknown option} -body {
    lassign [ring_case ring_4.00_8.0_clean.txt] times values
    ring::fit $times $values -form 0.6e-6
} -returnCodes error -match glob -result {*unknown option '-form'*}

cleanupTests
