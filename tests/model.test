# =============================================================================
# model.test    model parameters and the SystemVerilog update
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]
source [file join $root lib model.tcl]

# A network near the design, typed in so that the answers do not follow the
# coefficient script. The script's set also carries its design retentions,
# pA and pB, which must not stand in for the measured ones.
set network {fs 64e6 a1 0.058 a2 0.0 a3 0.585 b1 0.307 uA 0.130 uB 0.110
             dA 0.0129 dB 0.0130 pA 0.5 pB 0.5}

# Figures that the one-copy clocked run would print for the network with
# the given gains, node losses, input term and output weights
proc clocked_figures {network gain_a gain_b loss_a loss_b {input 0.0611} {now 0.73} {before 0.2}} {
    set full [biquad::complete [dict merge $network [dict create AA $gain_a AB $gain_b \
            dA [expr {[dict get $network dA] + $loss_a}] \
            dB [expr {[dict get $network dB] + $loss_b}] inA $input]]]
    lassign [biquad::retention $full] pA pB
    lassign [biquad::loop_gains $full] gA gB hA
    return [dict create retention_a $pA retention_b $pB loop_a $gA loop_b $gB \
            input_a $hA output_a0 [expr {$now * $gain_a}] output_a1 [expr {$before * $gain_a}]]
}

proc recovered {fit expected} {
    set errors {}
    foreach key {AA AB lossA lossB inA muA0 muA1} value $expected {
        set got [dict get $fit $key]
        if {abs($got - $value) > 1e-9} {
            lappend errors "$key $got, expected $value"
        }
    }
    return [expr {$errors eq {} ? "ok" : [join $errors {; }]}]
}

# -----------------------------------------------------------------------------
# Network from the clocked run
# -----------------------------------------------------------------------------

test model-1.1 {hand case without undamping} -body {
    # gA = a3 AB and gB = b1 AA; pA = 1 - a3 + a3 AA - lossA = 0.89
    set plain {a1 0.0 a2 0.0 a3 0.5 b1 0.25 uA 0.0 uB 0.0 dA 0.0 dB 0.0}
    set fit [model::fit_network {retention_a 0.89 retention_b 0.96 loop_a 0.4 loop_b 0.2
        input_a 0.06 output_a0 0.6 output_a1 0.16} $plain]
    recovered $fit {0.8 0.8 0.01 -0.01 0.06 0.75 0.2}
} -result ok

test model-1.2 {gains and losses of a known set come back, A above B} -body {
    recovered [model::fit_network [clocked_figures $network 0.835 0.812 0.004 -0.002] $network] \
        {0.835 0.812 0.004 -0.002 0.0611 0.73 0.2}
} -result ok

test model-1.3 {gains and losses of a known set come back, B above A} -body {
    recovered [model::fit_network [clocked_figures $network 0.812 0.835 -0.003 0.005 \
        0.0586 0.65 0.29] $network] {0.812 0.835 -0.003 0.005 0.0586 0.65 0.29}
} -result ok

test model-1.4 {the fitted linear update gives the measured figures again} -body {
    set figures [clocked_figures $network 0.8206 0.8206 0.0 0.0]
    dict set figures retention_a 0.9461
    dict set figures loop_b 0.2891
    set fit [model::fit_network $figures $network]
    set again [clocked_figures $network [dict get $fit AA] [dict get $fit AB] \
        [dict get $fit lossA] [dict get $fit lossB] [dict get $fit inA] \
        [dict get $fit muA0] [dict get $fit muA1]]
    set worst 0.0
    foreach name {retention_a retention_b loop_a loop_b input_a output_a0 output_a1} {
        set worst [expr {max($worst, abs([dict get $again $name] - [dict get $figures $name]))}]
    }
    expr {$worst < 1e-12}
} -result 1

test model-1.5 {a missing figure fails} -body {
    model::fit_network [dict remove [clocked_figures $network 0.82 0.82 0 0] loop_b] $network
} -returnCodes error -match glob -result {*printed no loop_b*}

test model-1.6 {a garbled figure fails} -body {
    set figures [clocked_figures $network 0.82 0.82 0 0]
    dict set figures retention_a 0.95x
    model::fit_network $figures $network
} -returnCodes error -match glob -result {*retention_a*'0.95x', not a number*}

test model-1.7 {loop terms of the wrong sign fail} -body {
    set figures [clocked_figures $network 0.82 0.82 0 0]
    dict set figures loop_a [expr {-[dict get $figures loop_a]}]
    dict set figures loop_b [expr {-[dict get $figures loop_b]}]
    model::fit_network $figures $network
} -returnCodes error -match glob -result {*not both positive*}

test model-1.8 {a coefficient set without its undamping fails} -body {
    model::fit_network [clocked_figures $network 0.82 0.82 0 0] [dict remove $network uB]
} -returnCodes error -match glob -result {*has no uB*}

test model-1.9 {a run without its output terms fails} -body {
    model::fit_network [dict remove [clocked_figures $network 0.82 0.82 0 0] output_a1] $network
} -returnCodes error -match glob -result {*printed no output_a1*}

test model-1.10 {an input term that is not positive fails} -body {
    set figures [clocked_figures $network 0.82 0.82 0 0]
    dict set figures input_a -0.06
    model::fit_network $figures $network
} -returnCodes error -match glob -result {*input term -0.06 is not positive*}

# -----------------------------------------------------------------------------
# Placed code
# -----------------------------------------------------------------------------

test model-2.1 {the placed code takes the fit of its own run} -body {
    set runs [dict create 16 [clocked_figures $network 0.821 0.823 0.002 0.001] \
        21 [clocked_figures $network 0.825 0.827 0.0025 0.001 0.0605 0.72 0.21]]
    recovered [model::network $runs 21 $network] {0.825 0.827 0.0025 0.001 0.0605 0.72 0.21}
} -result ok

test model-2.2 {a code without its own run fails, naming the runs} -body {
    set runs [dict create 16 [clocked_figures $network 0.82 0.82 0 0]]
    model::network $runs 20 $network
} -returnCodes error -match glob -result {*no clocked run at code 20 (runs at 16)*}

test model-2.3 {no clocked run fails} -body {
    model::network {} 16 $network
} -returnCodes error -match glob -result {*no clocked run at code 16*}

test model-2.4 {a run without its loop terms names its code} -body {
    set runs [dict create 16 {retention_a 0.95 retention_b 0.99 trim_gain 1.0}]
    model::network $runs 16 $network
} -returnCodes error -match glob -result {*printed no loop_a (code 16)}

# -----------------------------------------------------------------------------
# Follower
# -----------------------------------------------------------------------------
set transfers [tcltest::makeDirectory transfers]

proc write_transfer {name gain k3 {header " v-sweep         out"}} {
    set path [file join $::transfers $name]
    set handle [open $path w]
    puts $handle $header
    for {set index -30} {$index <= 30} {incr index} {
        set x [expr {$index * 0.01}]
        puts $handle [format "%.8e %.8e" $x [expr {0.003 + $gain * $x * (1 + $k3 * $x * $x)}]]
    }
    close $handle
    return $path
}

test model-3.1 {gain and third-order term of a known transfer} -body {
    set fit [model::follower_fit [write_transfer known.dat 0.877 -0.05]]
    list [within [dict get $fit gain] 0.877 1e-9] [within [dict get $fit k3] -0.05 1e-6]
} -result {ok ok}

test model-3.2 {a positive third-order term keeps its sign} -body {
    within [dict get [model::follower_fit [write_transfer rising.dat 0.9 0.3]] k3] 0.3 1e-6
} -result ok

test model-3.3 {a transfer without its output column fails} -body {
    model::follower_fit [write_transfer unnamed.dat 0.88 0 " v-sweep other"]
} -returnCodes error -match glob -result {*no column out*}

test model-3.4 {a missing transfer fails} -body {
    model::follower_fit [file join $transfers none.dat]
} -returnCodes error -match glob -result {*no such file*}

test model-3.5 {a garbled transfer fails} -body {
    model::follower_fit [case_file garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

# -----------------------------------------------------------------------------
# SystemVerilog update against the z-domain model
# -----------------------------------------------------------------------------
# Both run the same files: 4 MHz at 10 mV from t = 0, released at once. The
# first update of A is at 1/fs, and the record holds the output after each
# update at 1/fs + 1 ps.
set folder [tcltest::makeDirectory sv]
set binary [model::compile $folder]

# Output after each update n = 1 .. periods, with the tones of stimulus
proc run_model {name coefficients parameters stimulus periods} {
    set files [list [model::write_parameters [file join $::folder $name.coefficients] $coefficients] \
        [model::write_parameters [file join $::folder $name.parameters] $parameters]]
    set fs [dict get $coefficients fs]
    set record [model::simulate $::binary $::folder $name $files $stimulus 0 \
        [expr {($periods + 0.5) / $fs}]]
    set times [dict get $record time]
    set values [dict get $record vout]
    set sampled {}
    set index 0
    for {set n 1} {$n <= $periods} {incr n} {
        set at [expr {($n + 0.25) / $fs}]
        while {$index + 1 < [llength $times] && [lindex $times $index+1] <= $at} {
            incr index
        }
        lappend sampled [lindex $values $index]
    }
    return [list $sampled [model::network_set [model::read_file [lindex $files 0]] \
        [model::read_file [lindex $files 1]]]]
}

proc run_both {name coefficients parameters periods} {
    lassign [run_model $name $coefficients $parameters {4e6 0.01} $periods] sampled merged
    set fs [dict get $coefficients fs]
    set inputs {}
    for {set n 1} {$n <= $periods} {incr n} {
        lappend inputs [expr {0.01 * sin(2 * acos(-1) * 4e6 * $n / $fs)}]
    }
    set expected [biquad::simulate $merged $inputs]
    set largest 0.0
    set worst 0.0
    foreach got $sampled want $expected {
        set largest [expr {max($largest, abs($want))}]
        set worst [expr {max($worst, abs($got - $want))}]
    }
    return [expr {$worst / $largest}]
}

set design_set [dict merge $network {AA 0.8206 AB 0.8206}]

test model-4.1 {linear update equals the z-domain model within 1e-6} -body {
    set parameters {AA 0.8191 AB 0.8223 lossA 0.0015 lossB -0.0007 Aout 0.88}
    expr {[run_both linear $design_set $parameters 400] < 1e-6}
} -result 1

test model-4.2 {cubic amplifiers, same Newton steps, equal within 1e-6} -body {
    set parameters {AA 0.8206 AB 0.8206 k3A 0.4 k3B -0.3 Aout 0.88}
    expr {[run_both cubic $design_set $parameters 400] < 1e-6}
} -result 1

test model-4.5 {measured input term and output weights, equal within 1e-6} -body {
    set parameters {AA 0.8191 AB 0.8223 lossA 0.0015 lossB -0.0007 Aout 0.88
                    inA 0.0601 muA0 0.65 muA1 0.29 k3A 0.3}
    expr {[run_both weighted $design_set $parameters 400] < 1e-6}
} -result 1

# The record is a staircase; its fundamental is the sampled amplitude times
# sin(pi f / fs) / (pi f / fs), which tone::amplitude must read from it.
test model-4.6 {the staircase record reads the z-domain gain at 4 MHz within 1e-4} -body {
    set parameters {AA 0.8191 AB 0.8223 lossA 0.0015 lossB -0.0007 Aout 0.88
                    inA 0.0601 muA0 0.65 muA1 0.29}
    set files [list [model::write_parameters [file join $folder read.coefficients] $design_set] \
        [model::write_parameters [file join $folder read.parameters] $parameters]]
    set record [model::simulate $binary $folder read $files {4e6 0.01} 0 10e-6]
    set read [tone::amplitude [dict get $record time] [dict get $record vout] 4e6 9e-6 10e-6]
    set merged [biquad::complete [model::network_set $design_set $parameters]]
    set x [expr {acos(-1) / 16}]
    set expected [expr {0.01 * [dict get [biquad::response $merged 4e6] magnitude] * sin($x) / $x}]
    within $read $expected 1e-4
} -result ok

test model-4.3 {a coefficient file without uB fails} -body {
    set path [model::write_parameters [file join $folder bare.coefficients] \
        [dict remove $design_set uB]]
    model::simulate $binary $folder bare [list $path [file join $folder linear.parameters]] \
        {4e6 0.01} 0 1e-7
} -returnCodes error -match glob -result {*lacks some of*}

test model-4.4 {the comparison sees a clipped amplifier} -body {
    set parameters {AA 0.8206 AB 0.8206 swingA 0.004 Aout 0.88}
    expr {[run_both clipped $design_set $parameters 400] > 0.05}
} -result 1

# -----------------------------------------------------------------------------
# Poles of the SystemVerilog update
# -----------------------------------------------------------------------------
# A linear network of two states gives y[n] = t y[n-1] - d y[n-2]
# + c0 v[n] + c1 v[n-1] exactly, so a least squares fit of t and d to the
# model's own output gives its poles, z^2 - t z + d = 0. The input tone is at
# 2 MHz, away from the ring, so that the four columns stay independent, and
# the fit takes the first 160 periods, while the ring still carries weight.
#
# Tolerance of f0 and Q: 1e-6 relative. The parameter files and the record
# hold ten significant digits, which leave t and d within about 1e-10, and
# Q, the more sensitive of the two, within about 1e-10 / (1 - sqrt(d)), some
# 4e-9. A slip of the update is far larger: a 1e-4 error of uA alone moves
# Q by 2e-4 (scripts/coefficients.tcl prints 1.99 % per 1 %).
proc fitted_poles {name coefficients parameters} {
    set periods 160
    set frequency 2e6
    set fs [dict get $coefficients fs]
    lassign [run_model $name $coefficients $parameters [list $frequency 0.01] $periods] \
        outputs merged
    set inputs {}
    for {set n 1} {$n <= $periods} {incr n} {
        lappend inputs [expr {0.01 * sin(2 * acos(-1) * $frequency * $n / $fs)}]
    }
    set rows {}
    set targets {}
    for {set n 2} {$n < $periods} {incr n} {
        lappend rows [list [lindex $outputs $n-1] [expr {-[lindex $outputs $n-2]}] \
            [lindex $inputs $n] [lindex $inputs $n-1]]
        lappend targets [lindex $outputs $n]
    }
    lassign [math::linearalgebra::leastSquaresSVD $rows $targets] trace determinant
    set radius [expr {sqrt($determinant)}]
    set sigma [expr {-log($radius) * $fs}]
    set omega_d [expr {acos($trace / (2 * $radius)) * $fs}]
    set omega_0 [expr {hypot($sigma, $omega_d)}]
    set fitted [dict create f0_hz [expr {$omega_0 / (2 * acos(-1))}] \
        q [expr {$omega_0 / (2 * $sigma)}]]
    return [list $fitted [biquad::poles $merged]]
}

proc same_poles {fitted expected} {
    set errors {}
    foreach key {f0_hz q} {
        set check [within [dict get $fitted $key] [dict get $expected $key] 1e-6]
        if {$check ne "ok"} {
            lappend errors "$key: $check"
        }
    }
    return [expr {$errors eq {} ? "ok" : [join $errors {; }]}]
}

set design [model::coefficients]

test model-5.1 {design coefficients: the model's poles are the z-domain poles} -body {
    lassign [fitted_poles design $design {Aout 0.88}] fitted expected
    same_poles $fitted $expected
} -result ok

test model-5.2 {design coefficients: the model's poles are on 4.00 MHz and Q 8} -body {
    lassign [fitted_poles design_target $design {Aout 0.88}] fitted
    list [within [dict get $fitted f0_hz] 4e6 1e-6] [within [dict get $fitted q] 8 1e-6]
} -result {ok ok}

test model-5.3 {design coefficients with fitted gains and node losses} -body {
    set parameters {AA 0.8207 AB 0.8205 lossA -0.0106 lossB 0.0128 Aout 0.88}
    lassign [fitted_poles fitted $design $parameters] fitted expected
    same_poles $fitted $expected
} -result ok

test model-5.4 {the comparison sees a node loss that the model leaves out} -body {
    set parameters {AA 0.8206 AB 0.8206 lossA 0.001 Aout 0.88}
    lassign [fitted_poles lossy $design $parameters] fitted
    lassign [fitted_poles lossless $design {AA 0.8206 AB 0.8206 Aout 0.88}] expected
    expr {[same_poles $fitted $expected] ne "ok"}
} -result 1

# -----------------------------------------------------------------------------
# Two tones at set levels
# -----------------------------------------------------------------------------
proc prepared {name parameters} {
    set files [list [model::write_parameters [file join $::folder $name.coefficients] $::design] \
        [model::write_parameters [file join $::folder $name.parameters] $parameters]]
    return [dict create binary $::binary folder $::folder files $files]
}

test model-6.1 {each tone reaches its own level} -body {
    set result [model::two_tone [prepared levels {AA 0.8206 AB 0.8206 k3A 0.05 k3B 0.05 Aout 0.88}] \
        levels {3.95e6 4.05e6} {0.07 0.06} 0 {5e-6 25e-6}]
    list [within [dict get $result tone_low] 0.07 0.01] [within [dict get $result tone_high] 0.06 0.01] \
        [expr {[dict get $result im3_dbc] < -20}]
} -result {ok ok 1}

test model-6.2 {a level beyond the amplifier swing fails} -body {
    model::two_tone [prepared clipped {AA 0.8206 AB 0.8206 swingA 0.02 Aout 0.88}] \
        clipped {3.95e6 4.05e6} {0.07 0.07} 0 {5e-6 25e-6}
} -returnCodes error -match glob -result {*still off their targets*after eight passes}

test model-6.3 {tones out of order fail} -body {
    model::two_tone [prepared order {Aout 0.88}] order {4.05e6 3.95e6} {0.07 0.07} 0 {5e-6 25e-6}
} -returnCodes error -match glob -result {*not two rising frequencies}

tcltest::cleanupTests
