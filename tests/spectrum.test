# =============================================================================
# spectrum.test    two-tone intermodulation on synthetic records
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

set lower [wave::read [case_file two_tone_lower.txt]]
set upper [wave::read [case_file two_tone_upper.txt]]

proc im3 {record f1 f2 {from 1e-6} {to 21e-6}} {
    return [spectrum::two_tone [dict get $record time] [dict get $record v(out)] \
            $f1 $f2 $from $to]
}

# -----------------------------------------------------------------------------
# Known levels
# -----------------------------------------------------------------------------

test spectrum-1.1 {lower product 45 dB below equal tones} -body {
    set result [im3 $lower 3.95e6 4.05e6]
    list [within_absolute [dict get $result im3_dbc] -45.0 0.05] \
            [within [dict get $result tone_low] 0.0707 1e-3] \
            [within [dict get $result tone_high] 0.0707 1e-3]
} -result {ok ok ok}

test spectrum-1.2 {tones given in the other order} -body {
    within_absolute [dict get [im3 $lower 4.05e6 3.95e6] im3_dbc] -45.0 0.05
} -result ok

test spectrum-1.3 {upper product worse, against the weaker tone} -body {
    set result [im3 $upper 3.95e6 4.05e6]
    list [within_absolute [dict get $result im3_dbc] -48.0 0.05] \
            [within_absolute [expr {20 * log10([dict get $result tone_high] / 0.0707)}] -3.0 0.02]
} -result {ok ok}

test spectrum-1.4 {upper product, tones in the other order} -body {
    within_absolute [dict get [im3 $upper 4.05e6 3.95e6] im3_dbc] -48.0 0.05
} -result ok

test spectrum-1.5 {both products at their own levels} -body {
    set result [im3 $upper 3.95e6 4.05e6]
    set weak [dict get $result tone_high]
    list [within_absolute [expr {20 * log10([dict get $result im3_low] / $weak)}] -55.0 0.1] \
            [within_absolute [expr {20 * log10([dict get $result im3_high] / $weak)}] -48.0 0.05]
} -result {ok ok}

# -----------------------------------------------------------------------------
# Refused records and windows
# -----------------------------------------------------------------------------

test spectrum-2.1 {missing record} -body {
    wave::read [case_file two_tone_missing.txt]
} -returnCodes error -match glob -result {*no such file*}

test spectrum-2.2 {garbled record} -body {
    wave::read [case_file garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line*}

test spectrum-2.3 {record shorter than the window} -body {
    set times [dict get $lower time]
    set values [dict get $lower v(out)]
    set cut [lsearch -sorted -real -bisect $times 10e-6]
    spectrum::two_tone [lrange $times 0 $cut] [lrange $values 0 $cut] \
            3.95e6 4.05e6 1e-6 21e-6
} -returnCodes error -match glob -result {*outside the record*}

test spectrum-2.4 {window of no whole number of periods} -body {
    im3 $lower 3.95e6 4.05e6 1e-6 11e-6
} -returnCodes error -match glob -result {*not a whole number*}

test spectrum-2.5 {two tones at one frequency} -body {
    im3 $lower 4.05e6 4.05e6
} -returnCodes error -match glob -result {*both tones*}

test spectrum-2.6 {record with no tones} -body {
    set times [dict get $lower time]
    set zeros [lrepeat [llength $times] 0.0]
    spectrum::two_tone $times $zeros 3.95e6 4.05e6 1e-6 21e-6
} -returnCodes error -match glob -result {*no tone*}

cleanupTests
