# =============================================================================
# bench.tcl    sequencer through the stock flow, with its figures
# =============================================================================
# usage: tclsh flow/sequencer/bench.tcl ?FOLDER?
# FOLDER defaults to $SIGNOFF_DIR. A finished run there is read again when the
# sources are unchanged.

set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here .. ..]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Arguments and tools
# -----------------------------------------------------------------------------
if {[llength $argv] > 1} {
    fail "usage: bench.tcl ?FOLDER?"
}
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set folder $::env(SIGNOFF_DIR)
} else {
    fail "no run folder: give one or set SIGNOFF_DIR"
}
set folder [file normalize $folder]
file mkdir $folder

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}

# Yosys's abc hangs under a long TMPDIR.
set ::env(TMPDIR) /tmp

set config  [file join $here config.mk]
set work    [file join $folder orfs]
set logs    [file join $work logs sky130hd sequencer base]
set reports [file join $work reports sky130hd sequencer base]
set stamp   [file join $folder sources.sha256]

# -----------------------------------------------------------------------------
# Sources of the run
# -----------------------------------------------------------------------------
set sources {}
foreach path {rtl/sequencer.sv flow/sequencer/config.mk flow/sequencer/constraint.sdc
              flow/sequencer/sta.tcl} {
    lappend sources [file join $root $path]
}
if {[catch {exec sha256sum {*}$sources} sums]} {
    fail "cannot hash the sources: $sums"
}
set sums [string map [list $root/ ""] $sums]
append sums "\nflow $::env(FLOW_HOME)\nkit $::env(PDK_ROOT)\n"

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------
proc flow_make {log args} {
    global config work
    set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work {*}$args]
    # CPU time of the step and its children, for make cpu
    set timer [list /usr/bin/time -f {cpu_seconds %U %S} -o $log.cpu]
    if {[catch {exec {*}$timer {*}$command >& $log}]} {
        fail "make [lindex $args 0] failed, see $log"
    }
}

set reuse [expr {[file readable $stamp] && [read_file $stamp] eq $sums
                 && [file readable [file join $logs sta.log]]}]
if {$reuse} {
    puts "flow: reading the finished run in $folder"
} else {
    file delete -force $work $stamp
    file mkdir $work
    puts "flow: running the stock flow in $work"
    flow_make [file join $folder route.log] route
    flow_make [file join $folder sta.log] run RUN_SCRIPT=[file join $here sta.tcl] \
        RUN_LOG_NAME_STEM=sta
    write_file $stamp $sums
}

# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------
# The last count that the detailed router logged must match its report.
set route_log [file join $logs 5_2_route.log]
set drc_report [file join $reports 5_route_drc.rpt]
foreach path [list $route_log $drc_report] {
    if {![file readable $path]} {
        fail "missing report $path"
    }
}
set counts [regexp -all -inline {Number of violations = (\d+)\.} [read_file $route_log]]
if {[llength $counts] == 0} {
    fail "no violation count in $route_log"
}
set drc [lindex $counts end]
set listed [regexp -all -line {^\s*violation type:} [read_file $drc_report]]
if {$listed != $drc} {
    fail "$drc_report lists $listed violations, the router logged $drc"
}

# -----------------------------------------------------------------------------
# Antennas and slack
# -----------------------------------------------------------------------------
set sta_log [file join $logs sta.log]
set antennas ""
set constrained ""
set slack {}
set ended 0
foreach line [split [read_file $sta_log] \n] {
    if {![string match "result *" $line]} {
        continue
    }
    if {[regexp {^result antennas (\d+)$} $line -> value]} {
        set antennas $value
    } elseif {[regexp {^result constrained ([01])$} $line -> value]} {
        set constrained $value
    } elseif {[regexp {^result (setup|hold) (\w+) (-?\d+\.\d+)$} $line -> check corner value]} {
        dict set slack $check $corner $value
    } elseif {$line eq "result end"} {
        set ended 1
    } else {
        fail "unparsed line in $sta_log: $line"
    }
}
if {!$ended || $antennas eq "" || $constrained eq ""} {
    fail "$sta_log is incomplete"
}
if {!$constrained} {
    fail "check_setup finds unconstrained or unclocked paths, see $sta_log"
}

set worst {}
foreach check {setup hold} {
    set values {}
    foreach corner {slow fast} {
        if {![dict exists $slack $check $corner]} {
            fail "no $check slack at the $corner corner in $sta_log"
        }
        lappend values [dict get $slack $check $corner]
    }
    # An unconstrained check reads as a huge slack.
    set value [tcl::mathfunc::min {*}$values]
    if {abs($value) > 1e3} {
        fail "$check slack of $value ns: nothing is timed"
    }
    dict set worst $check $value
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
puts "flow: $drc routing and $antennas antenna violations"
dict for {check corners} $slack {
    dict for {corner value} $corners {
        puts "flow: $check slack $value ns at $corner"
    }
}
puts "violations = [expr {$drc + $antennas}]"
puts "setup_slack_ns = [dict get $worst setup]"
puts "hold_slack_ns = [dict get $worst hold]"
