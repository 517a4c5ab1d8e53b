# =============================================================================
# model.tcl    block parameters and Icarus runs of the biquad model
# =============================================================================

package require math::linearalgebra

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# -----------------------------------------------------------------------------
# Network
# -----------------------------------------------------------------------------

# Lines of "name value", as scripts/coefficients.tcl -format tcl prints them
# and write_parameters writes them.
proc model::pairs {text} {
    set result {}
    foreach line [split $text \n] {
        if {[llength $line] == 2} {
            dict set result {*}$line
        }
    }
    return $result
}

proc model::coefficients {} {
    variable root
    set result [pairs [exec [info nameofexecutable] \
            [file join $root scripts coefficients.tcl] -format tcl]]
    foreach key {fs a1 a2 a3 b1 dA dB r0 arefresh} {
        if {![dict exists $result $key]} {
            error "model::coefficients: scripts/coefficients.tcl printed no $key"
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Amplifier gains from the clocked runs of the trim search
# -----------------------------------------------------------------------------
# AA from A's retention, pA = r0 - arefresh (1 - AA), and AB from B's,
# pB = 1 - dB - b1 (1 - AB), at the code of the clocked run. A code that
# the search placed without running it moves both gains by the step of the
# static curve between the two codes, as the placement itself assumes.
# Returns {AA AB measured}.
proc model::state_gains {runs code coefficients static} {
    if {[dict size $runs] == 0} {
        error "model::state_gains: the trim search ran no clocked amplifier bench"
    }
    dict for {run figures} $runs {
        foreach name {retention_a retention_b} {
            if {![dict exists $figures $name]} {
                error "model::state_gains: the clocked run at code $run printed no $name"
            }
        }
    }
    set measured [dict exists $runs $code]
    set run [expr {$measured ? $code : [lindex [lsort -integer [dict keys $runs]] 0]}]
    set shift 0.0
    if {!$measured} {
        if {![dict exists $static $code] || ![dict exists $static $run]} {
            error "model::state_gains: code $code was not run and the static curve\
                    does not hold it and code $run"
        }
        set shift [expr {[dict get $static $code] - [dict get $static $run]}]
    }
    set pa [dict get $runs $run retention_a]
    set pb [dict get $runs $run retention_b]
    dict with coefficients {
        set gain_a [expr {1 - ($r0 - $pa) / $arefresh + $shift}]
        set gain_b [expr {1 - (1 - $dB - $pb) / $b1 + $shift}]
    }
    return [list $gain_a $gain_b $measured]
}

# -----------------------------------------------------------------------------
# Third-order term
# -----------------------------------------------------------------------------
# Least squares of y = c0 + c1 x + c2 x^2 + c3 x^3 over |x| <= span; the
# even terms take the offset and asymmetry, so that k3 = c3 / c1 is the odd
# compression that the model's y = A x (1 + k3 x^2) carries.
proc model::cubic_fit {inputs outputs span} {
    set normal [math::linearalgebra::mkMatrix 4 4 0.0]
    set right [math::linearalgebra::mkVector 4 0.0]
    set used 0
    foreach x $inputs y $outputs {
        if {abs($x) > $span} {
            continue
        }
        incr used
        set basis [list 1.0 $x [expr {$x * $x}] [expr {$x * $x * $x}]]
        for {set i 0} {$i < 4} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $y}]
            for {set j 0} {$j < 4} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] \
                        + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    if {$used < 8} {
        error "model::cubic_fit: $used points within $span V, at least 8 needed"
    }
    lassign [math::linearalgebra::solveGauss $normal $right] c0 c1 c2 c3
    if {$c1 <= 0} {
        error "model::cubic_fit: the transfer has no positive slope ($c1)"
    }
    return [dict create gain $c1 k3 [expr {$c3 / $c1}] offset $c0]
}

# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------
# One amplifier's transfer and step, and the follower, at the corner and
# code. Both amplifiers are the same cell, so their k3, swing and bandwidth
# are read once. Returns the model's amplifier and follower parameters.
proc model::block_parameters {environment code runs coefficients} {
    set folder [file join [dict get $environment SIGNOFF_DIR] blocks]
    file mkdir $folder

    set large_deck [file join $folder uga_large.sp]
    bench::deck benches/uga_large.sp $large_deck [dict create trim $code] $environment
    set large [bench::run $large_deck]
    set transfer [wave::read [file join $folder uga_large.dat]]
    set fit [cubic_fit [dict get $transfer time] [dict get $transfer out] 0.2]

    set settle_deck [file join $folder uga_settle.sp]
    bench::deck benches/uga_settle.sp $settle_deck [dict create trim $code] $environment
    set settle [bench::run $settle_deck]

    set follower_deck [file join $folder outbuf.sp]
    bench::deck benches/outbuf.sp $follower_deck [dict create vdd $::env(SIGNOFF_VDD) \
            vocm [bench::figure $large vocm_v $large_deck]] $environment
    set follower [bench::run $follower_deck]

    lassign [state_gains $runs $code $coefficients [bench::static_gains]] gain_a gain_b measured
    set swing [bench::figure $large swing_v $large_deck]
    set k3 [dict get $fit k3]
    set bandwidth [expr {1e6 * [bench::figure $settle bw_mhz $settle_deck]}]
    return [dict create AA $gain_a AB $gain_b k3A $k3 k3B $k3 \
            swingA $swing swingB $swing bwA $bandwidth bwB $bandwidth \
            Aout [bench::figure $follower gain $follower_deck] measured $measured]
}

# Block runs at the code of this run's trim search, both parameter files in
# the folder model/ of the run, and the compiled model. Returns a dict of
# binary, files (coefficients and parameters) and parameters.
proc model::prepare {environment code} {
    set folder [file join [dict get $environment SIGNOFF_DIR] model]
    file mkdir $folder
    set coefficients [coefficients]
    set parameters [block_parameters $environment $code [bench::clocked_runs] $coefficients]
    set files [list \
        [write_parameters [file join $folder coefficients.txt] $coefficients] \
        [write_parameters [file join $folder parameters.txt] [dict remove $parameters measured]]]
    return [dict create binary [compile $folder] files $files parameters $parameters \
            folder $folder]
}

proc model::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle [format "%-8s %.10g" $name $value]
    }
    close $handle
    return $path
}

# -----------------------------------------------------------------------------
# Icarus
# -----------------------------------------------------------------------------

proc model::compile {folder} {
    variable root
    file mkdir $folder
    set binary [file join $folder biquad.vvp]
    if {[catch {exec iverilog -g2012 -o $binary \
            [file join $root model biquad.sv] [file join $root model biquad_tb.sv] 2>@1} message]} {
        error "model::compile: iverilog failed: $message"
    }
    return $binary
}

# Runs the model with tones {frequency amplitude ...} and returns its record.
proc model::simulate {binary folder name files tones release stop} {
    lassign $files coefficients parameters
    set record [file join $folder $name.dat]
    file delete $record
    set arguments [list +coefficients=$coefficients +params=$parameters \
            +fs=[dict get [read_file $coefficients] fs] \
            +release=$release +stop=$stop +record=$record]
    set index 0
    foreach {frequency amplitude} $tones {
        lappend arguments +tone[incr index]=$frequency,$amplitude
    }
    set status [catch {exec vvp -n $binary {*}$arguments 2>@1} output]
    set handle [open [file join $folder $name.log] w]
    puts $handle $output
    close $handle
    if {$status || [regexp -nocase {fatal|error} $output]} {
        error "model::simulate: the model run $name failed: $output"
    }
    return [wave::read $record]
}

proc model::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [pairs $text]
}
