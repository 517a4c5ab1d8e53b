# =============================================================================
# bench.tcl    deck assembly and ngspice runs for command benches
# =============================================================================

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# -----------------------------------------------------------------------------
# Sign-off environment
# -----------------------------------------------------------------------------
proc bench::env {} {
    set result {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: run this bench through signoff"
        }
        dict set result $name $::env($name)
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable [dict get $result $name]]} {
            error "$name names [dict get $result $name], which cannot be read"
        }
    }
    return $result
}

# Subcircuits that the sign-off netlist already defines
proc bench::defined_cells {netlist} {
    set handle [open $netlist]
    set cells {}
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend cells [string tolower $name]
        }
    }
    close $handle
    return $cells
}

# The kit's cells must come from their extracted layouts, with junction areas
# and the cell's own wiring. The sign-off netlist also carries the kit's plain
# copy of each cell that a block uses, after the extracted one. ngspice keeps
# the first definition and ignores the later one, so the first must be the
# extraction.
proc bench::check_kit_cells {netlist} {
    set handle [open $netlist]
    set lines [split [read $handle] \n]
    close $handle
    set first {}
    set previous ""
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(sky130_fd_sc_\w+)} $line -> name]} {
            set name [string tolower $name]
            if {![dict exists $first $name]} {
                dict set first $name [regexp {extracted by Magic} $previous]
            }
        }
        if {[string trim $line] ne ""} {
            set previous $line
        }
    }
    set plain [dict keys [dict filter $first value 0]]
    if {[llength $plain] > 0} {
        error "kit cells without their extracted layout in $netlist: [join $plain {, }]\
                (list them in the bench's cell key)"
    }
    return [dict size $first]
}

# -----------------------------------------------------------------------------
# Deck assembly
# -----------------------------------------------------------------------------
# A template deck keeps its own .include lines for the leaf cells, so that it
# also runs by hand. Those lines are dropped here because the sign-off netlist
# carries the cells, and relative includes are made absolute because ngspice
# runs in the bench's own folder.
proc bench::deck {template output params environment} {
    variable root
    set handle [open [file join $root $template]]
    set lines [split [read $handle] \n]
    close $handle

    set cells [defined_cells [dict get $environment SIGNOFF_NETLIST]]
    check_kit_cells [dict get $environment SIGNOFF_NETLIST]
    set body {}
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            set cell [string tolower [file rootname [file tail $path]]]
            if {[file dirname $path] eq "blocks" && $cell in $cells} {
                continue
            }
            if {[file pathtype $path] eq "relative"} {
                set line ".include [file join $root $path]"
            }
        }
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=} $line -> name]
                && [dict exists $params $name]} {
            set line ".param $name=[dict get $params $name]"
            lappend found $name
        }
        lappend body $line
    }
    foreach name [dict keys $params] {
        if {$name ni $found} {
            error "template $template has no .param $name line"
        }
    }

    set handle [open $output w]
    puts $handle [lindex $lines 0]
    puts $handle ".include [dict get $environment SIGNOFF_HEADER]"
    puts $handle ".include [dict get $environment SIGNOFF_NETLIST]"
    puts $handle [join $body \n]
    close $handle
    return $output
}

# -----------------------------------------------------------------------------
# ngspice run
# -----------------------------------------------------------------------------
# Runs one deck in the folder of the deck and returns its figures, the lines
# "name = number" of its log. ngspice exits 0 after many errors, so the log is
# searched for them as well.
proc bench::run {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {
        exec sh -c "cd '$folder' && /usr/bin/time -f 'cpu_seconds %U %S'\
                -o '[file tail $deck].cpu' ngspice -b '[file tail $deck]'" > $log 2>@1
    } message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $deck: $message (log $log)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
                || [regexp {could not find a valid modelname} $line]
                || [regexp {[Tt]imestep too small} $line]} {
            error "ngspice reported '[string trim $line]' in $log"
        }
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name in $log is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc bench::figure {figures name deck} {
    if {![dict exists $figures $name]} {
        error "the run of $deck printed no figure $name"
    }
    return [dict get $figures $name]
}

# -----------------------------------------------------------------------------
# Trim search: static curve, then the retention bench
# -----------------------------------------------------------------------------
# The uga bench prints trim_gain, the UGA gain error that its measured pole
# product pA pB implies; the search aims it at 1. The dc bench gives the
# static gain at every code in one short run, and one clocked run at code 16
# fixes the offset of the clocked gain from it, which places the code.
proc bench::trim_folder {environment} {
    set folder [file join [dict get $environment SIGNOFF_DIR] trim]
    file mkdir $folder
    return $folder
}

# Every clocked run's figures are kept by code, for the model's network at
# the code that the search places (lib/model.tcl runs that code here where
# the search ran none there).
proc bench::trim_gain {environment code} {
    variable clocked
    set deck [file join [trim_folder $environment] uga_$code.sp]
    deck benches/uga.sp $deck [dict create trim $code] $environment
    set figures [run $deck]
    dict set clocked $code $figures
    return [figure $figures trim_gain $deck]
}

proc bench::clocked_runs {} {
    variable clocked
    if {![info exists clocked]} {
        return {}
    }
    return $clocked
}

proc bench::static_curve {environment} {
    set deck [file join [trim_folder $environment] uga_dc.sp]
    deck benches/uga_dc.sp $deck {} $environment
    set figures [run $deck]
    set curve {}
    for {set code 0} {$code < 32} {incr code} {
        lappend curve $code [figure $figures static_gain_$code $deck]
    }
    return $curve
}

# A mismatch sample takes the trim code of its corner: the search runs on a
# copy of the header with the mismatch switch off. The uga bench's devices
# are other instances than the macro's, so a search inside the sample would
# trim on an unrelated draw. Returns the environment to search in and
# whether the header was a mismatch sample.
proc bench::corner_environment {environment} {
    set handle [open [dict get $environment SIGNOFF_HEADER]]
    set text [read $handle]
    close $handle
    set switch_on {^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$}
    set on [regexp -all -line $switch_on $text]
    set off [regexp -all -line {^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$} $text]
    if {$on + $off != 1} {
        error "the sign-off header has $on lines setting MC_MM_SWITCH=1 and\
                $off setting it to 0, so the mismatch state is unknown"
    }
    if {$off} {
        return [list $environment 0]
    }
    set header [file join [trim_folder $environment] corner_header.spice]
    regsub -line $switch_on $text {.param MC_MM_SWITCH=0} text
    set handle [open $header w]
    puts -nonewline $handle $text
    close $handle
    dict set environment SIGNOFF_HEADER $header
    return [list $environment 1]
}

# Returns the search result; a target outside the trim range gives the end
# code nearer to it, with clamped set.
proc bench::trim {environment} {
    lassign [corner_environment $environment] search_environment from_corner
    set curve [static_curve $search_environment]
    set result [trim::place $curve [list bench::trim_gain $search_environment] -target 1.0 \
            -start 16 -runs 1]
    dict set result from_corner $from_corner
    return $result
}

# -----------------------------------------------------------------------------
# Edge time
# -----------------------------------------------------------------------------
# First crossing of level in the given direction, interpolated.
proc bench::crossing {times values level direction} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            return [expr {$previous_time + ($level - $previous)
                          * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    error "no $direction crossing of $level in the record"
}

# -----------------------------------------------------------------------------
# Time average
# -----------------------------------------------------------------------------
# Trapezoid mean over [from, to], since ngspice steps are uneven.
proc bench::mean {times values from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set area 0.0
    set covered 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $previous_time
                && $time > $from && $previous_time < $to} {
            set start [expr {max($previous_time, $from)}]
            set stop [expr {min($time, $to)}]
            set slope [expr {($value - $previous) / ($time - $previous_time)}]
            set left [expr {$previous + $slope * ($start - $previous_time)}]
            set right [expr {$previous + $slope * ($stop - $previous_time)}]
            set area [expr {$area + 0.5 * ($left + $right) * ($stop - $start)}]
            set covered [expr {$covered + $stop - $start}]
        }
        set previous_time $time
        set previous $value
    }
    if {abs($covered - ($to - $from)) > 1e-3 * ($to - $from)} {
        error "the record covers [format %.3g $covered] s of the window from $from to $to"
    }
    return [expr {$area / $covered}]
}

# -----------------------------------------------------------------------------
# Whole-circuit run after the trim search
# -----------------------------------------------------------------------------
# Searches the trim code at this corner, runs the named template deck with it
# and reads the record the deck writes (NAME.dat). Returns a dict of the
# trim result, the deck's figures and the record.
# A run given the parameter trim (signoff sim --at trim=N) takes that code
# without a search, for the figures before trim.
proc bench::trimmed {name} {
    set environment [env]
    if {[info exists ::env(SIGNOFF_TRIM)]} {
        set code $::env(SIGNOFF_TRIM)
        if {![string is double -strict $code] || $code != round($code)
                || $code < 0 || $code > 31} {
            error "trim code '$code' is not a whole number from 0 to 31"
        }
        set code [expr {int(round($code))}]
        set trim [dict create code $code clamped 0 confirmed 0 from_corner 0 \
                value {} calls 0]
    } else {
        set trim [trim $environment]
    }
    set folder [dict get $environment SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    deck benches/$name.sp $deck [dict create trim [dict get $trim code]] $environment
    set figures [run $deck]
    set record [wave::read [file join $folder $name.dat]]
    return [dict create trim $trim figures $figures record $record deck $deck]
}

# Figures that every whole-circuit bench prints beside its own
proc bench::report_trim {result} {
    set trim [dict get $result trim]
    puts [format "trim_code = %d" [dict get $trim code]]
    puts [format "trim_clamped = %d" [dict get $trim clamped]]
    puts [format "trim_confirmed = %d" [dict get $trim confirmed]]
    puts [format "trim_from_corner = %d" [dict get $trim from_corner]]
    if {[dict get $trim value] ne ""} {
        puts [format "trim_gain = %.5f" [dict get $trim value]]
    }
    puts [format "trim_runs = %d" [dict get $trim calls]]
    foreach name {x_cm uga_out_cm out_cm} {
        puts [format "%s = %.4f" $name \
            [figure [dict get $result figures] $name [dict get $result deck]]]
    }
}
