# =============================================================================
# tone.test    tone amplitude, envelope and settling on synthetic records
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

set tones [wave::read [case_file tones.txt]]
set tone_times [dict get $tones time]
set cosine [dict get $tones cosine]
set sine [dict get $tones sine]

set wake [wave::read [case_file wake.txt]]
set wake_times [dict get $wake time]
set wake_values [dict get $wake v(out)]

set bursts {}
foreach name {burst_q8 burst_q20} {
    set record [wave::read [case_file $name.txt]]
    dict set bursts $name [list [dict get $record time] [dict get $record v(out)] \
            [dict get $record envelope]]
}

# Settling of 1 - exp(-t/tau) to tol of its final value
proc expected_settle {tau tol} {
    return [expr {-$tau * log($tol)}]
}

# Steady amplitude at freq of the case's band-pass, unit gain at f0
proc burst_final {amplitude f0 q freq} {
    set omega_0 [expr {2 * acos(-1) * $f0}]
    set omega [expr {2 * acos(-1) * $freq}]
    set bandwidth [expr {$omega_0 / $q}]
    return [expr {$amplitude * $bandwidth * $omega \
            / hypot($omega_0 ** 2 - $omega ** 2, $bandwidth * $omega)}]
}

# Last exit of the exact envelope from the band of tol about final
proc envelope_settle {times envelope final tol} {
    set exit {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            e0 [lrange $envelope 0 end-1] e1 [lrange $envelope 1 end] {
        set d0 [expr {abs($e0 - $final) / $final - $tol}]
        set d1 [expr {abs($e1 - $final) / $final - $tol}]
        if {$d0 > 0 && $d1 <= 0} {
            set exit [expr {$t0 + ($t1 - $t0) * $d0 / ($d0 - $d1)}]
        }
    }
    return $exit
}

proc burst {name} {
    return [dict get $::bursts $name]
}

# -----------------------------------------------------------------------------
# Amplitude
# -----------------------------------------------------------------------------

test tone-1.1 {amplitude of the 4 MHz cosine among 8 MHz and offset} -body {
    within [tone::amplitude $tone_times $cosine 4e6 0.1e-6 1.1e-6] 0.7 1e-3
} -result ok

test tone-1.2 {amplitude of the 8 MHz tone} -body {
    within [tone::amplitude $tone_times $cosine 8e6 0.1e-6 1.1e-6] 0.2 1e-3
} -result ok

test tone-1.3 {a sine has the amplitude of a cosine} -body {
    within [tone::amplitude $tone_times $sine 4e6 0.3e-6 1.8e-6] 0.7 1e-3
} -result ok

test tone-1.4 {phase and offset keep their signs} -body {
    set cos_fit [tone::fit $tone_times $cosine 4e6 0.1e-6 1.1e-6]
    set tone_fit [tone::fit $tone_times $cosine 8e6 0.1e-6 1.1e-6]
    set sin_fit [tone::fit $tone_times $sine 4e6 0.1e-6 1.1e-6]
    list [within_absolute [dict get $cos_fit phase] 0.0 1e-3] \
            [within_absolute [dict get $tone_fit phase] 0.4 1e-3] \
            [within_absolute [dict get $sin_fit phase] [expr {-acos(-1) / 2}] 1e-3] \
            [within_absolute [dict get $cos_fit offset] 0.3 1e-4]
} -result {ok ok ok ok}

test tone-1.5 {no 12 MHz component} -body {
    within_absolute [tone::amplitude $tone_times $cosine 12e6 0.1e-6 1.1e-6] 0.0 1e-3
} -result ok

test tone-1.6 {window within a thousandth of a period is whole} -body {
    within [tone::amplitude $tone_times $cosine 4e6 0.1e-6 [expr {1.1e-6 + 0.2e-9}]] 0.7 2e-3
} -result ok

# -----------------------------------------------------------------------------
# Refused amplitude input
# -----------------------------------------------------------------------------

test tone-2.1 {window of 4.4 periods} -body {
    tone::amplitude $tone_times $cosine 4e6 0.1e-6 1.2e-6
} -returnCodes error -match glob -result {*4.4000 periods of 4e6 Hz, not a whole number}

test tone-2.2 {window 2e-3 of a period off} -body {
    tone::amplitude $tone_times $cosine 4e6 0.1e-6 [expr {1.1e-6 + 0.5e-9}]
} -returnCodes error -match glob -result {*not a whole number}

test tone-2.3 {garbled sample} -body {
    tone::amplitude $tone_times [lreplace $cosine 10 10 abc] 4e6 0.1e-6 1.1e-6
} -returnCodes error -match glob -result {*values: sample 10 is 'abc', not a number}

test tone-2.4 {unequal lengths} -body {
    tone::amplitude $tone_times [lrange $cosine 1 end] 4e6 0.1e-6 1.1e-6
} -returnCodes error -match glob -result {*times but * values}

test tone-2.5 {time order swapped} -body {
    tone::amplitude [lreverse $tone_times] [lreverse $cosine] 4e6 0.1e-6 1.1e-6
} -returnCodes error -match glob -result {*time not increasing*}

test tone-2.6 {negative frequency} -body {
    tone::amplitude $tone_times $cosine -4e6 0.1e-6 1.1e-6
} -returnCodes error -match glob -result {*frequency must be a positive number*}

test tone-2.7 {window limits swapped} -body {
    tone::amplitude $tone_times $cosine 4e6 1.1e-6 0.1e-6
} -returnCodes error -match glob -result {*is not before*}

test tone-2.8 {window outside the record} -body {
    tone::amplitude $tone_times $cosine 4e6 1.5e-6 2.5e-6
} -returnCodes error -match glob -result {*outside the record*}

# -----------------------------------------------------------------------------
# Envelope
# -----------------------------------------------------------------------------

test tone-3.1 {envelope points step from one window into the record} -body {
    set points [tone::envelope $wake_times $wake_values 4e6 250e-9 250e-9 -reject 8e6]
    set last [lindex $wake_times end]
    set end [lindex $points end 0]
    list [llength $points] [within [lindex $points 0 0] 250e-9 1e-9] \
            [expr {$end <= $last && $end > $last - 250e-9}]
} -result {27 ok 1}

test tone-3.2 {envelope rejects the 2 f0 tone before release} -body {
    set points [tone::envelope $wake_times $wake_values 4e6 250e-9 250e-9 -reject 8e6]
    within_absolute [lindex $points 2 1] 0.0 1e-3
} -result ok

test tone-3.3 {envelope value is the window mean of the true envelope} -body {
    set points [tone::envelope $wake_times $wake_values 4e6 250e-9 250e-9 -reject 8e6]
    # window 1.75 to 2.0 us: 1 - mean of exp(-(t - 1 us)/0.64 us)
    set tau 0.64e-6
    set mean [expr {$tau / 250e-9 * (exp(-0.75e-6 / $tau) - exp(-1.0e-6 / $tau))}]
    within [lindex $points 7 1] [expr {1 - $mean}] 2e-3
} -result ok

test tone-3.4 {window not whole periods of the rejected tone} -body {
    tone::envelope $wake_times $wake_values 4e6 250e-9 50e-9 -reject 6e6
} -returnCodes error -match glob -result {*1.5000 periods of 6e6 Hz*}

test tone-3.5 {window not whole periods of the tone} -body {
    tone::envelope $wake_times $wake_values 4e6 300e-9 50e-9
} -returnCodes error -match glob -result {*periods of 4e6 Hz, not a whole number}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

test tone-4.1 {settling to 1 % at 4.6 tau after release} -body {
    set settle [tone::settle $wake_times $wake_values 4e6 1.0e-6 0.01 -reject 8e6]
    within $settle [expected_settle 0.64e-6 0.01] 0.01
} -result ok

test tone-4.2 {settling to 5 % at 3 tau} -body {
    set settle [tone::settle $wake_times $wake_values 4e6 1.0e-6 0.05 -reject 8e6]
    within $settle [expected_settle 0.64e-6 0.05] 0.01
} -result ok

test tone-4.3 {settling counts from the release, the fit from the transient start} -body {
    set settle [tone::settle $wake_times $wake_values 4e6 0.5e-6 0.01 -reject 8e6 \
            -from 1.0e-6]
    within $settle [expr {[expected_settle 0.64e-6 0.01] + 0.5e-6}] 0.01
} -result ok

test tone-4.4 {a later transient start gives the same settling} -body {
    set settle [tone::settle $wake_times $wake_values 4e6 1.0e-6 0.01 -reject 8e6 \
            -from 2.0e-6]
    within $settle [expected_settle 0.64e-6 0.01] 0.01
} -result ok

test tone-4.5 {a record that ends unsettled settles beyond its end, by the fit} -body {
    set last [expr {[lsearch -sorted -real -bisect $wake_times 2.5e-6] + 1}]
    set approach [tone::approach [lrange $wake_times 0 $last] [lrange $wake_values 0 $last] \
            4e6 1.0e-6 0.01 -reject 8e6]
    list [within [dict get $approach settle] [expected_settle 0.64e-6 0.01] 0.01] \
            [within [dict get $approach final] 1.0 1e-3] [dict get $approach extrapolated]
} -result {ok ok 1}

test tone-4.6 {record too short for the fit} -body {
    set last [lsearch -sorted -real -bisect $wake_times 1.5e-6]
    tone::settle [lrange $wake_times 0 $last] [lrange $wake_values 0 $last] \
            4e6 1.0e-6 0.01 -reject 8e6
} -returnCodes error -match glob -result {*too few to fit the approach}

test tone-4.7 {a flat wait before the transient start leaves a residual} -body {
    tone::settle $wake_times $wake_values 4e6 0.5e-6 0.01 -reject 8e6
} -returnCodes error -match glob -result {*leaves an rms residual of *above 0.25 %}

test tone-4.8 {release outside the record} -body {
    tone::settle $wake_times $wake_values 4e6 8.0e-6 0.01
} -returnCodes error -match glob -result {*release time '8.0e-6' outside the record*}

test tone-4.9 {tolerance given in percent} -body {
    tone::settle $wake_times $wake_values 4e6 1.0e-6 1
} -returnCodes error -match glob -result {*not a fraction below 1}

test tone-4.10 {garbled sample} -body {
    tone::settle $wake_times [lreplace $wake_values 99 99 0..1] 4e6 1.0e-6 0.01
} -returnCodes error -match glob -result {*sample 99 is '0..1', not a number}

test tone-4.11 {transient start before the release} -body {
    tone::settle $wake_times $wake_values 4e6 1.0e-6 0.01 -from 0.5e-6
} -returnCodes error -match glob -result {*transient start '0.5e-6' is not between*}

test tone-4.12 {a burst of tone in the settled envelope leaves a residual} -body {
    set bumped {}
    foreach t $wake_times v $wake_values {
        if {$t > 4.0e-6 && $t < 4.5e-6} {
            set v [expr {$v + 0.05 * sin(2 * acos(-1) * 4e6 * $t)}]
        }
        lappend bumped $v
    }
    tone::settle $wake_times $bumped 4e6 1.0e-6 0.01 -reject 8e6
} -returnCodes error -match glob -result {*leaves an rms residual*}

# -----------------------------------------------------------------------------
# Settling of tone bursts through a band-pass
# -----------------------------------------------------------------------------
# Both cases release at 1.0 us after a PD release at 20 ns, and end at
# 5.25 us, as in the wake bench.

test tone-5.1 {Q 8 burst settles within the record, 1 % off tune} -body {
    lassign [burst burst_q8] times values envelope
    set final [burst_final 0.04 4.04e6 8.0 4e6]
    set approach [tone::approach $times $values 4e6 20e-9 0.01 -reject 8e6 -from 1.0e-6]
    set expected [expr {[envelope_settle $times $envelope $final 0.01] - 20e-9}]
    list [within [dict get $approach settle] $expected 0.01] \
            [expr {[dict get $approach settle] < 4.0e-6}] \
            [within [dict get $approach final] $final 1e-3] \
            [within [dict get $approach tau] [expr {16 / (2 * acos(-1) * 4.04e6)}] 0.01] \
            [dict get $approach extrapolated]
} -result {ok 1 ok ok 0}

test tone-5.2 {Q 20 burst still moving at 5 us reads unsettled} -body {
    lassign [burst burst_q20] times values envelope
    set final [burst_final 0.04 3.98e6 20.0 4e6]
    set approach [tone::approach $times $values 4e6 20e-9 0.01 -reject 8e6 -from 1.0e-6]
    set at_5us [lindex $envelope [lsearch -sorted -real -bisect $times 5.0e-6]]
    list [expr {$at_5us < 0.95 * $final}] [expr {[dict get $approach settle] > 5.0e-6}] \
            [within [dict get $approach final] $final 2e-3] \
            [within [dict get $approach tau] [expr {40 / (2 * acos(-1) * 3.98e6)}] 0.01] \
            [dict get $approach extrapolated]
} -result {1 1 ok ok 1}

test tone-5.3 {Q 20 burst cut at 2.5 us has too short a record for its time constant} -body {
    lassign [burst burst_q20] times values envelope
    set last [expr {[lsearch -sorted -real -bisect $times 2.5e-6] + 1}]
    tone::settle [lrange $times 0 $last] [lrange $values 0 $last] 4e6 20e-9 0.01 \
            -reject 8e6 -from 1.0e-6
} -returnCodes error -match glob -result {*time constant * is longer than the * fitted*}

cleanupTests
