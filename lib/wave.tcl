# =============================================================================
# wave.tcl    reader for ngspice wrdata files
# =============================================================================

package provide wave 1.0

namespace eval wave {}

# -----------------------------------------------------------------------------
# Numbers
# -----------------------------------------------------------------------------

# Decimal only: [string is double] would also take NaN, Inf and hex.
proc wave::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc wave::check_numbers {name values} {
    set index 0
    foreach value $values {
        if {![is_number $value]} {
            error "$name: sample $index is '$value', not a number"
        }
        incr index
    }
}

# Returns {value index}: the value at t, interpolated linearly, and the
# sample at or before t.
proc wave::interpolate {times values t} {
    set index [lsearch -sorted -real -bisect $times $t]
    set index [expr {max(0, min($index, [llength $times] - 2))}]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    return [list $value $index]
}

# Equal lengths, at least minimum samples, numbers only, time increasing.
proc wave::check_record {name times values minimum} {
    if {[llength $times] != [llength $values]} {
        error "$name: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < $minimum} {
        error "$name: only [llength $times] samples"
    }
    check_numbers "$name times" $times
    check_numbers "$name values" $values
    check_increasing $name $times
}

proc wave::check_increasing {name times} {
    set previous {}
    set index 0
    foreach time $times {
        if {$previous ne {} && $time <= $previous} {
            error "$name: time not increasing at sample $index\
                    ($time after $previous)"
        }
        set previous $time
        incr index
    }
}

# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

# Returns {layout names}. Layout pairs has columns t a t b, layout single
# (wr_singlescale) has t a b.
proc wave::parse_header {path number fields} {
    set scale [lindex $fields 0]
    set count [llength $fields]
    set repeated 0
    for {set i 2} {$i < $count} {incr i 2} {
        if {[lindex $fields $i] eq $scale} {
            incr repeated
        }
    }
    if {$count >= 2 && $count % 2 == 0 && $repeated == $count / 2 - 1} {
        set layout pairs
        set names {}
        for {set i 1} {$i < $count} {incr i 2} {
            lappend names [lindex $fields $i]
        }
    } elseif {$count >= 2 && $repeated == 0} {
        set layout single
        set names [lrange $fields 1 end]
    } else {
        error "$path line $number: header '$fields' is neither\
                'time a time b ...' nor 'time a b ...'"
    }
    foreach name $names {
        if {$name eq "time" || [llength [lsearch -all -exact $names $name]] > 1} {
            error "$path line $number: vector name '$name' is repeated"
        }
    }
    return [list $layout $names]
}

# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

proc wave::read {path} {
    if {![file isfile $path]} {
        error "wave::read: no such file '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set layout {}
    set names {}
    set time {}
    set columns {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }

        if {$layout eq {}} {
            if {![is_number [lindex $fields 0]]} {
                lassign [parse_header $path $number $fields] layout names
                continue
            }
            if {[llength $fields] < 2 || [llength $fields] % 2} {
                error "$path line $number: [llength $fields] columns,\
                        expected pairs of time and value"
            }
            set layout pairs
            for {set i 1} {$i <= [llength $fields] / 2} {incr i} {
                lappend names v$i
            }
        }

        lassign [parse_row $path $number $fields $layout [llength $names]] \
                row_time row_values
        if {[llength $time] && $row_time <= [lindex $time end]} {
            error "$path line $number: time not increasing\
                    ($row_time after [lindex $time end])"
        }
        lappend time $row_time
        lappend columns $row_values
    }

    if {[llength $time] == 0} {
        error "$path: no data rows"
    }
    set result [dict create time $time]
    set index 0
    foreach name $names {
        set values {}
        foreach row $columns {
            lappend values [lindex $row $index]
        }
        dict set result $name $values
        incr index
    }
    return $result
}

# Returns {time values} of one data row.
proc wave::parse_row {path number fields layout vectors} {
    if {$layout eq "pairs"} {
        set expected [expr {2 * $vectors}]
    } else {
        set expected [expr {$vectors + 1}]
    }
    if {[llength $fields] != $expected} {
        error "$path line $number: [llength $fields] columns, expected $expected"
    }
    foreach field $fields {
        if {![is_number $field]} {
            error "$path line $number: '$field' is not a number"
        }
    }

    set time [lindex $fields 0]
    if {$layout eq "single"} {
        return [list $time [lrange $fields 1 end]]
    }
    set values {}
    foreach {column_time value} $fields {
        if {$column_time != $time} {
            error "$path line $number: time columns disagree\
                    ($column_time against $time)"
        }
        lappend values $value
    }
    return [list $time $values]
}
