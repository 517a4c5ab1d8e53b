# =============================================================================
# wave.test    ngspice wrdata reader
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------

test wave-1.1 {pairs without header take names v1 v2 ...} -body {
    set wave [wave::read [case_file ring_4.00_8.0_clean.txt]]
    list [dict keys $wave] [llength [dict get $wave time]] [llength [dict get $wave v1]]
} -result {{time v1} 1801 1801}

test wave-1.2 {pairs with wr_vecnames header keep the names in order} -body {
    set wave [wave::read [case_file tones.txt]]
    set cosine [lindex [dict get $wave cosine] 0]
    set sine [lindex [dict get $wave sine] 0]
    list [dict keys $wave] [within $cosine [expr {1.0 + 0.2 * cos(0.4)}] 1e-8] \
            [within_absolute $sine 0.0 1e-8]
} -result {{time cosine sine} ok ok}

test wave-1.3 {wr_singlescale header gives one time column} -body {
    set wave [wave::read [case_file single.txt]]
    set a [lindex [dict get $wave v(a) ] 3]
    set b [lindex [dict get $wave v(b)] 3]
    list [dict keys $wave] [within [lindex [dict get $wave time] 3] 30e-9 1e-9] \
            [within $b [expr {0.5 * $a}] 1e-8]
} -result {{time v(a) v(b)} ok ok}

test wave-1.4 {time values are read, not row numbers} -body {
    set wave [wave::read [case_file single.txt]]
    list [within [lindex [dict get $wave time] end] 100e-9 1e-9] \
            [within_absolute [lindex [dict get $wave time] 0] 0.0 1e-18]
} -result {ok ok}

# -----------------------------------------------------------------------------
# Refused input
# -----------------------------------------------------------------------------

test wave-2.1 {missing file} -body {
    wave::read [case_file no_such_case.txt]
} -returnCodes error -match glob -result {wave::read: no such file*no_such_case.txt*}

test wave-2.2 {file with no rows} -body {
    wave::read [case_file empty.txt]
} -returnCodes error -match glob -result {*empty.txt: no data rows}

test wave-2.3 {garbled number names its line} -body {
    wave::read [case_file garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 8: '5.000000000x-08' is not a number}

test wave-2.4 {short row names its line} -body {
    wave::read [case_file short_row.txt]
} -returnCodes error -match glob -result {*short_row.txt line 7: 3 columns, expected 4}

test wave-2.5 {nan from a failed run is refused} -body {
    wave::read [case_file not_a_number.txt]
} -returnCodes error -match glob -result {*line 9: 'nan' is not a number}

test wave-2.6 {time columns of a row must agree} -body {
    wave::read [case_file time_mismatch.txt]
} -returnCodes error -match glob -result {*line 6: time columns disagree*}

test wave-2.7 {repeated time} -body {
    wave::read [case_file time_repeated.txt]
} -returnCodes error -match glob -result {*line 10: time not increasing*}

test wave-2.8 {rows in reverse order} -body {
    wave::read [case_file ring_swapped.txt]
} -returnCodes error -match glob -result {*ring_swapped.txt line 4: time not increasing*}

test wave-2.9 {header with an odd column} -body {
    wave::read [case_file bad_header.txt]
} -returnCodes error -match glob -result {*line 2: header*}

test wave-3.1 {number check refuses NaN, Inf and hex} -body {
    lmap text {1 -2.5e-9 .5 NaN Inf 0x10 1,5 {}} {wave::is_number $text}
} -result {1 1 1 0 0 0 0 0}

cleanupTests
