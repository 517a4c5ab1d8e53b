# =============================================================================
# spectrum.tcl    two-tone intermodulation of a record
# =============================================================================

source [file join [file dirname [file normalize [info script]]] tone.tcl]

package provide spectrum 1.0

namespace eval spectrum {}

# Amplitudes of both tones and of both third-order products 2 f_low - f_high
# and 2 f_high - f_low, each fitted alone over [from, to]. The window must hold
# whole periods of all four, which makes the fits orthogonal. im3_dbc is the
# larger product against the weaker tone, so unequal sidebands and unequal
# tones both read at their worst.
proc spectrum::two_tone {times values f1 f2 from to} {
    foreach frequency [list $f1 $f2] {
        if {![wave::is_number $frequency] || $frequency <= 0} {
            error "spectrum::two_tone: tone frequency '$frequency' is not positive"
        }
    }
    if {$f1 == $f2} {
        error "spectrum::two_tone: both tones are at $f1 Hz"
    }
    set low [expr {min($f1, $f2)}]
    set high [expr {max($f1, $f2)}]
    set product_low [expr {2 * $low - $high}]
    set product_high [expr {2 * $high - $low}]
    if {$product_low <= 0} {
        error "spectrum::two_tone: tones at $low and $high Hz put the lower\
                product at $product_low Hz"
    }

    set result [dict create]
    foreach {name frequency} [list tone_low $low tone_high $high \
            im3_low $product_low im3_high $product_high] {
        dict set result $name [tone::amplitude $times $values $frequency $from $to]
    }
    set tone [expr {min([dict get $result tone_low], [dict get $result tone_high])}]
    set product [expr {max([dict get $result im3_low], [dict get $result im3_high])}]
    if {$tone <= 0} {
        error "spectrum::two_tone: no tone in the record"
    }
    if {$product <= 0} {
        error "spectrum::two_tone: both products read zero, so the level is unbounded"
    }
    dict set result im3_dbc [expr {20 * log10($product / $tone)}]
    return $result
}
