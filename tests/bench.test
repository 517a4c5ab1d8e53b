# =============================================================================
# bench.test    edge times, time averages and deck assembly
# =============================================================================

source [file join [file dirname [file normalize [info script]]] cases helpers.tcl]
source [file join $::root lib bench.tcl]

# -----------------------------------------------------------------------------
# Edge time
# -----------------------------------------------------------------------------
# A ramp with uneven steps: rise through 0.9 V at 1.5 us, fall back at 3.2 us.
set ramp_times  {0 1e-6 1.4e-6 1.6e-6 3e-6 3.1e-6 3.3e-6 4e-6}
set ramp_values {0 0 0.18 1.62 1.8 1.8 0 0}

tcltest::test bench-1.1 {rising edge interpolated between uneven steps} -body {
    format %.4g [bench::crossing $ramp_times $ramp_values 0.9 rise]
} -result 1.5e-06

tcltest::test bench-1.2 {falling edge is not taken for a rising one} -body {
    format %.4g [bench::crossing $ramp_times $ramp_values 0.9 fall]
} -result 3.2e-06

tcltest::test bench-1.3 {no edge fails} -body {
    bench::crossing {0 1 2} {0 0.1 0.2} 0.9 rise
} -returnCodes error -match glob -result {no rise crossing*}

# -----------------------------------------------------------------------------
# Time average
# -----------------------------------------------------------------------------
tcltest::test bench-2.1 {mean of a ramp over a partial window} -body {
    # v = t on 0..10 with uneven steps, mean over [2, 6] is 4
    format %.6f [bench::mean {0 1 2.5 3 7 10} {0 1 2.5 3 7 10} 2 6]
} -result 4.000000

tcltest::test bench-2.2 {mean weights by time, not by sample} -body {
    # 1 for 1 s then 3 for 3 s, dense samples in the first second
    format %.4f [bench::mean {0 0.25 0.5 0.75 1 1 4} {1 1 1 1 1 3 3} 0 4]
} -result 2.5000

tcltest::test bench-2.3 {window beyond the record fails} -body {
    bench::mean {0 1 2} {1 1 1} 0 5
} -returnCodes error -match glob -result {the record covers*}

tcltest::test bench-2.4 {empty window fails} -body {
    bench::mean {0 1 2} {1 1 1} 1 1
} -returnCodes error -match glob -result {empty window*}

# -----------------------------------------------------------------------------
# Deck assembly
# -----------------------------------------------------------------------------
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set folder [tcltest::makeDirectory deck]
write_file [file join $folder header.spice] "* header\n"
write_file [file join $folder cells.spice] ".subckt uga a b\n.ends uga\n"
set environment [dict create SIGNOFF_HEADER [file join $folder header.spice] \
    SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_DIR $folder SIGNOFF_CORNER tt]

tcltest::test bench-3.1 {cell includes dropped, top netlist kept, trim set} -body {
    set output [file join $folder out.sp]
    bench::deck benches/uga.sp $output [dict create trim 7] $environment
    set handle [open $output]
    set text [read $handle]
    close $handle
    list [regexp {\.include \S+/blocks/uga\.sp} $text] \
        [regexp {\.include \S+/blocks/scnet\.sp} $text] \
        [regexp -line {^\.param trim=7$} $text] \
        [regexp -line {^\.param per=15\.625n$} $text]
} -result {0 1 1 1}

tcltest::test bench-3.2 {a parameter the template lacks fails} -body {
    bench::deck benches/uga.sp [file join $folder out2.sp] [dict create nosuch 1] $environment
} -returnCodes error -match glob -result {*has no .param nosuch*}

tcltest::test bench-3.3 {missing sign-off environment fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch bench::env message]
    array set ::env $saved
    list $code [string match {SIGNOFF_HEADER is not set*} $message]
} -result {1 1}

tcltest::test bench-3.4 {a kit cell whose plain copy comes first fails} -body {
    set netlist [file join $folder plain.spice]
    write_file $netlist [join {
        "* clkgen"
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
        ".ends sky130_fd_sc_hd__inv_1"
        "* sky130_fd_sc_hd__inv_1, extracted by Magic"
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
        ".ends sky130_fd_sc_hd__inv_1"
    } \n]
    bench::check_kit_cells $netlist
} -returnCodes error -match glob -result {*without their extracted layout*sky130_fd_sc_hd__inv_1*}

tcltest::test bench-3.5 {extracted kit cells ahead of their plain copies pass} -body {
    set netlist [file join $folder extracted.spice]
    write_file $netlist [join {
        "* sky130_fd_sc_hd__inv_1, extracted by Magic"
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
        "Cw0 A Y 1e-17"
        ".ends sky130_fd_sc_hd__inv_1"
        "* clkgen"
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
        ".ends sky130_fd_sc_hd__inv_1"
    } \n]
    bench::check_kit_cells $netlist
} -result 1

# -----------------------------------------------------------------------------
# Trim of a mismatch sample
# -----------------------------------------------------------------------------
proc header_environment {name text} {
    set path [file join $::folder $name]
    write_file $path $text
    set sample_folder [file join $::folder $name.run]
    file mkdir $sample_folder
    return [dict create SIGNOFF_HEADER $path SIGNOFF_NETLIST [file join $::folder cells.spice] \
        SIGNOFF_DIR $sample_folder SIGNOFF_CORNER tt]
}

tcltest::test bench-4.1 {a sample searches on a copy with the mismatch switch off} -body {
    set sample [header_environment sample.spice \
        "* run\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n"]
    lassign [bench::corner_environment $sample] searched from_corner
    set handle [open [dict get $searched SIGNOFF_HEADER]]
    set text [read $handle]
    close $handle
    list $from_corner [regexp -line {^\.param MC_MM_SWITCH=0$} $text] \
        [regexp -line {MC_MM_SWITCH=1} $text] [regexp -line {^\.option seed=3$} $text] \
        [expr {[dict get $searched SIGNOFF_HEADER] ne [dict get $sample SIGNOFF_HEADER]}]
} -result {1 1 0 1 1}

tcltest::test bench-4.2 {a corner run searches on its own header} -body {
    set corner [header_environment corner.spice "* run\n.param MC_MM_SWITCH=0\n"]
    lassign [bench::corner_environment $corner] searched from_corner
    list $from_corner [expr {[dict get $searched SIGNOFF_HEADER] eq [dict get $corner SIGNOFF_HEADER]}]
} -result {0 1}

tcltest::test bench-4.3 {a header without the mismatch switch fails} -body {
    bench::corner_environment [header_environment bare.spice "* run\n.option seed=1\n"]
} -returnCodes error -match glob -result {*0 lines setting MC_MM_SWITCH=1 and 0 setting it to 0*}

tcltest::test bench-4.4 {a header that sets the switch twice fails} -body {
    bench::corner_environment [header_environment twice.spice \
        "* run\n.param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n"]
} -returnCodes error -match glob -result {*1 lines setting MC_MM_SWITCH=1 and 1 setting it to 0*}

tcltest::cleanupTests
