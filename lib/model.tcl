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
    foreach key {fs a1 a2 a3 b1 uA uB dA dB} {
        if {![dict exists $result $key]} {
            error "model::coefficients: scripts/coefficients.tcl printed no $key"
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Network from a clocked one-copy run
# -----------------------------------------------------------------------------
# The one-copy run fits xA[n+1] = pA xA[n] - gA xB[n] + hA u[n+1] and
# xB[n] = pB xB[n-1] + gB xA[n], and the mean of A's output over period n
# as cA0 xA[n] + cA1 xA[n-1]. The model's linear update gives
#   gA = a3 AB / (1 - uA AA)             gB = b1 AA / (1 - uB AB)
#   pA = (1 - sA - lA - uA + (rA + uA) AA) / (1 - uA AA)
#   pB = (1 - sB - lB - uB + (rB + uB) AB) / (1 - uB AB)
#   hA = inA / (1 - uA AA)               cA0 = muA0 AA, cA1 = muA1 AA
# so the loop terms fix both amplifier gains, the retentions then fix a
# loss lA, lB of each node beyond the design's, each a fraction of its node
# total with its bottom plate at a fixed level, and the input and output
# terms fix inA, muA0 and muA1. The capacitor fractions stay those of the
# design. Returns AA AB lossA lossB inA muA0 muA1.
proc model::fit_network {figures coefficients} {
    foreach name {retention_a retention_b loop_a loop_b input_a output_a0 output_a1} {
        if {![dict exists $figures $name]} {
            error "model::fit_network: the clocked run printed no $name"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "model::fit_network: $name of the clocked run is\
                    '[dict get $figures $name]', not a number"
        }
    }
    foreach key {a1 a2 a3 b1 uA uB dA dB} {
        if {![dict exists $coefficients $key]} {
            error "model::fit_network: the coefficient set has no $key"
        }
    }
    set pA [dict get $figures retention_a]
    set pB [dict get $figures retention_b]
    set gA [dict get $figures loop_a]
    set gB [dict get $figures loop_b]

    # not dict with: the coefficient set carries the design's own pA and pB
    foreach key {a1 a2 a3 b1 uA uB dA dB} {
        set $key [dict get $coefficients $key]
    }
    set divisor [expr {$a3 * $b1 - $gA * $gB * $uA * $uB}]
    if {$divisor == 0} {
        error "model::fit_network: loop terms $gA and $gB leave the gains free"
    }
    set gain_a [expr {$gB * ($a3 - $uB * $gA) / $divisor}]
    set gain_b [expr {$gA * ($b1 - $uA * $gB) / $divisor}]
    if {$gain_a <= 0 || $gain_b <= 0} {
        error "model::fit_network: loop terms $gA and $gB give amplifier\
                gains [format %.4g $gain_a] and [format %.4g $gain_b],\
                not both positive"
    }
    if {$uA * $gain_a >= 1 || $uB * $gain_b >= 1} {
        error "model::fit_network: loop terms $gA and $gB give gains whose\
                undamping update has no solution"
    }
    set loss_a [expr {1 - ($a1 + $a2 + $a3 + $dA) - $uA + ($a1 + $a3 + $uA) * $gain_a \
            - $pA * (1 - $uA * $gain_a)}]
    set loss_b [expr {1 - ($b1 + $dB) - $uB + ($b1 + $uB) * $gain_b \
            - $pB * (1 - $uB * $gain_b)}]
    set input [expr {[dict get $figures input_a] * (1 - $uA * $gain_a)}]
    if {$input <= 0} {
        error "model::fit_network: input term [dict get $figures input_a] is not positive"
    }
    return [dict create AA $gain_a AB $gain_b lossA $loss_a lossB $loss_b inA $input \
            muA0 [expr {[dict get $figures output_a0] / $gain_a}] \
            muA1 [expr {[dict get $figures output_a1] / $gain_a}]]
}

# The network at the placed code, from the clocked run at that code. The
# node losses move with the code by as much as Q needs (at ss_cold, lossA
# by 4.5e-4 from code 16 to 21, which moved Q by 1.6 %), so no run at
# another code stands in. Returns AA AB lossA lossB inA muA0 muA1.
proc model::network {runs code coefficients} {
    if {![dict exists $runs $code]} {
        error "model::network: no clocked run at code $code\
                (runs at [join [lsort -integer [dict keys $runs]] {, }])"
    }
    if {[catch {fit_network [dict get $runs $code] $coefficients} result]} {
        error "$result (code $code)"
    }
    return $result
}

# The model's network as a coefficient set of lib/biquad.tcl, with each
# node's loss added to its top-plate fraction, for its poles and response
proc model::network_set {coefficients parameters} {
    set result {}
    foreach key [concat $::biquad::keys $::biquad::optional] {
        foreach source [list $parameters $coefficients] {
            if {[dict exists $source $key]} {
                dict set result $key [dict get $source $key]
                break
            }
        }
    }
    foreach {node loss} {dA lossA dB lossB} {
        if {[dict exists $parameters $loss]} {
            dict set result $node [expr {[dict get $result $node] + [dict get $parameters $loss]}]
        }
    }
    return $result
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
# code, and the one-copy clocked run at the code where the trim search ran
# none there (it runs on the corner without mismatch, as the search does).
# Both amplifiers are the same cell, so their k3, swing and bandwidth are
# read once. Returns the model's amplifier, network and follower
# parameters.
proc model::block_parameters {environment code runs coefficients} {
    if {![dict exists $runs $code]} {
        bench::trim_gain [lindex [bench::corner_environment $environment] 0] $code
        set runs [bench::clocked_runs]
    }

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
    set follower_fit [follower_fit [file join $folder outbuf_dc.dat]]

    set network [network $runs $code $coefficients]
    set swing [bench::figure $large swing_v $large_deck]
    set k3 [dict get $fit k3]
    set bandwidth [expr {1e6 * [bench::figure $settle bw_mhz $settle_deck]}]
    return [dict merge $network [dict create \
            k3A $k3 k3B $k3 swingA $swing swingB $swing bwA $bandwidth bwB $bandwidth \
            Aout [bench::figure $follower gain $follower_deck] \
            k3out [dict get $follower_fit k3] \
            static_gain [dict get $fit gain]]]
}

# Third-order term of the follower from its dc transfer, over the input
# that two tones of 50 mVrms of output each reach with some margin. The
# record's scale is the differential input of the sweep.
proc model::follower_fit {path} {
    set transfer [wave::read $path]
    if {![dict exists $transfer out]} {
        error "model::follower_fit: $path holds no column out"
    }
    return [cubic_fit [dict get $transfer time] [dict get $transfer out] 0.2]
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
        [write_parameters [file join $folder parameters.txt] \
            [dict remove $parameters static_gain]]]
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

# -----------------------------------------------------------------------------
# Two tones at set output levels
# -----------------------------------------------------------------------------
# Each tone's input is set from the model's gain at its frequency in a run
# of 10 mV tones, then set again from the levels that the full run reads,
# until both are within 1 % of their targets (peak differential output).
# A strongly compressing output moves each correction less than it asks, so
# up to eight passes are taken. Returns the spectrum::two_tone result of the
# last run with the input amplitudes, or fails after eight passes.
proc model::two_tone {prepared name tones targets release window} {
    set binary [dict get $prepared binary]
    set folder [dict get $prepared folder]
    set files [dict get $prepared files]
    lassign $window from to
    if {[llength $tones] != 2 || [lindex $tones 0] >= [lindex $tones 1]} {
        error "model::two_tone: tones '$tones' are not two rising frequencies"
    }

    set amplitudes {0.01 0.01}
    set record [simulate $binary $folder ${name}_small $files \
            [interleave $tones $amplitudes] $release $to]
    set amplitudes [lmap frequency $tones amplitude $amplitudes target $targets {
        set gain [expr {[tone::amplitude [dict get $record time] [dict get $record vout] \
                $frequency $from $to] / $amplitude}]
        expr {$target / $gain}
    }]

    for {set pass 1} {$pass <= 8} {incr pass} {
        set record [simulate $binary $folder $name $files [interleave $tones $amplitudes] \
                $release $to]
        set result [spectrum::two_tone [dict get $record time] [dict get $record vout] \
                {*}$tones $from $to]
        set levels [list [dict get $result tone_low] [dict get $result tone_high]]
        set worst [tcl::mathfunc::max {*}[lmap measured $levels target $targets {
            expr {abs($measured / $target - 1)}
        }]]
        if {$worst <= 0.01} {
            return [dict merge $result [dict create amplitudes $amplitudes]]
        }
        set amplitudes [lmap amplitude $amplitudes measured $levels target $targets {
            expr {$amplitude * $target / $measured}
        }]
    }
    error "model::two_tone: tone levels [join $levels {, }] V still off their\
            targets [join $targets {, }] V by [format %.1f [expr {100 * $worst}]] %\
            after eight passes"
}

proc model::interleave {tones amplitudes} {
    set result {}
    foreach frequency $tones amplitude $amplitudes {
        lappend result $frequency $amplitude
    }
    return $result
}

proc model::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [pairs $text]
}
