# =============================================================================
# offset.tcl    output offset from the step runs of both signs
# =============================================================================

proc fail {message} {
    puts stderr "offset.tcl: $message"
    exit 1
}

proc figure {log name} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values [regexp -all -inline -line "^$name = (\\S+)$" $text]
    if {[llength $values] != 2} {
        fail "$log holds [expr {[llength $values] / 2}] lines '$name = ...', not one"
    }
    set value [lindex $values 1]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$name in $log is '$value', not a number"
    }
    return $value
}

# usage: tclsh scripts/offset.tcl FOLDER
# FOLDER is the step bench's folder of a signoff sim run with
# --at step_sign=1,-1 (build/untrimmed/tt/spec/step, for example).
if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/offset.tcl FOLDER"
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    fail "no folder $folder"
}

# -----------------------------------------------------------------------------
# Pairs of runs
# -----------------------------------------------------------------------------
# Runs pair by their folder name without its step_sign part, and each log
# must print the sign that its name gives.
set runs {}
foreach log [lsort [glob -nocomplain -directory $folder */command.log]] {
    set name [file tail [file dirname $log]]
    if {![regexp {step_sign_([-+0-9.]+)} $name -> named]
            || ![string is double -strict $named]} {
        fail "run $name has no step_sign in its name"
    }
    regsub {_?step_sign_[-+0-9.]+} $name {} key
    set sign [figure $log step_sign]
    if {($sign != 1 && $sign != -1) || $sign != $named} {
        fail "$log gives step_sign = $sign under the name $name"
    }
    set side [expr {$sign > 0 ? "plus" : "minus"}]
    if {[dict exists $runs $key $side]} {
        fail "two runs of step sign $sign for $key"
    }
    dict set runs $key $side [figure $log offset_mv]
}
if {[dict size $runs] == 0} {
    fail "no step runs under $folder"
}

# -----------------------------------------------------------------------------
# Offsets
# -----------------------------------------------------------------------------
# The baseline of a held step carries the band-pass's own dc response to
# the step, which changes sign with it, so half the sum of the two
# baselines is the offset and half the difference is that response.
puts [format "%-32s %9s %9s %9s %9s" run plus_mv minus_mv offset_mv step_mv]
set samples {}
dict for {key sides} $runs {
    foreach side {plus minus} {
        if {![dict exists $sides $side]} {
            fail "$key has no run of the $side step"
        }
    }
    set plus [dict get $sides plus]
    set minus [dict get $sides minus]
    set offset [expr {0.5 * ($plus + $minus)}]
    if {[regexp {_sample_[0-9]+$} $key]} {
        lappend samples $offset
    }
    puts [format "%-32s %9.3f %9.3f %9.3f %9.3f" $key $plus $minus $offset \
            [expr {0.5 * ($plus - $minus)}]]
}

# mismatch samples, without the nominal run
if {[dict size $runs] == 1} {
    puts [format "offset_mv = %.3f" $offset]
} elseif {[llength $samples] > 1} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]
    set sum 0.0
    foreach offset $samples {
        set sum [expr {$sum + ($offset - $mean) ** 2}]
    }
    puts [format "offset_samples = %d" $count]
    puts [format "offset_mean_mv = %.3f" $mean]
    puts [format "offset_sigma_mv = %.3f" [expr {sqrt($sum / ($count - 1))}]]
}
