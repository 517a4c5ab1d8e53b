# =============================================================================
# run.tcl    sequencer testbench and reset test in Icarus
# =============================================================================
# usage: tclsh tests/sequencer/run.tcl ?-model FILE? ?FOLDER?
# FOLDER defaults to $SIGNOFF_DIR and FILE to model/biquad.sv.

set root [file normalize [file join [file dirname [info script]] .. ..]]

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------
set model [file join $root model biquad.sv]
set folder ""
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -model {
            if {[llength $argv] == 0} {
                fail "-model needs a file"
            }
            set argv [lassign $argv model]
            set model [file normalize $model]
        }
        default {
            if {$folder ne ""} {
                fail "usage: run.tcl ?-model FILE? ?FOLDER?"
            }
            set folder $word
        }
    }
}
if {$folder eq ""} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "no run folder: give one or set SIGNOFF_DIR"
    }
    set folder $::env(SIGNOFF_DIR)
}
set folder [file normalize $folder]
file mkdir $folder

if {![file readable $model]} {
    fail "model not found: $model"
}

# network coefficients for the model
set coefficients [file join $folder coefficients.txt]
if {[catch {
    exec [info nameofexecutable] [file join $root scripts coefficients.tcl] -format tcl \
            > $coefficients 2>@1
} message]} {
    fail "scripts/coefficients.tcl failed: $message"
}

set sources [list \
    [file join $root tests sequencer clock_gate.sv] \
    [file join $root rtl sequencer.sv] \
    $model]

# -----------------------------------------------------------------------------
# Compile and run one testbench
# -----------------------------------------------------------------------------
proc write_log {name text} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel $text
    close $channel
}

# Returns the value of the one line "FIGURE = N" that the run printed, after
# checking that it is zero exactly when no line says FAIL.
proc bench {name figure} {
    global root folder sources coefficients

    set image [file join $folder $name.vvp]
    set testbench [file join $root tests sequencer $name.sv]
    file delete $image

    set status [catch {
        exec /usr/bin/time -f {cpu_seconds %U %S} -o $image.compile.cpu \
            iverilog -g2012 -o $image {*}$sources $testbench 2>@1
    } output]
    write_log $name.compile.log $output
    if {$status} {
        fail "$name does not compile:\n$output"
    }

    set status [catch {exec /usr/bin/time -f {cpu_seconds %U %S} -o $image.cpu \
        vvp -n $image +coefficients=$coefficients 2>@1} output]
    write_log $name.log $output
    if {$status} {
        fail "$name ended abnormally:\n$output"
    }

    set values {}
    set failed 0
    foreach line [split $output \n] {
        if {[regexp "^$figure = (\\d+)\$" $line -> value]} {
            lappend values $value
        } elseif {[regexp {^FAIL } $line]} {
            incr failed
        } elseif {[regexp {^(ERROR|FATAL|VVP error)} $line]} {
            fail "$name reported an error: $line"
        }
        if {[regexp {^(PASS|FAIL) } $line]} {
            puts "$name: $line"
        }
    }
    if {[llength $values] != 1} {
        fail "$name printed [llength $values] lines of $figure, not one"
    }
    set value [lindex $values 0]
    if {($value == 0) != ($failed == 0)} {
        fail "$name gives $figure = $value with $failed FAIL lines"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# The figures are printed only once both runs have ended normally, so a
# compile error, a crash or a missing line never reads as zero.
set shown $model
if {[string first $root/ $model] == 0} {
    set shown [string range $model [string length $root/] end]
}
puts "sequencer: model from $shown"
set failures [bench sequencer_tb failures]
set unknowns [bench reset_tb unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknowns"
