# =============================================================================
# cpu_time.tcl    time spent by each bench of a sign-off run
# =============================================================================
# Command benches record the CPU time of every ngspice run they start
# (/usr/bin/time, user plus system). Decks that sign-off runs itself record
# ngspice's own elapsed time, which equals CPU time for a one-thread run that
# had a core to itself and overstates it on a loaded machine.

set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory [file join $folder spec]]} {
    puts stderr "cpu_time.tcl: no sign-off run in '$folder'"
    exit 1
}

proc files_below {folder pattern} {
    set found [glob -nocomplain -type f -directory $folder $pattern]
    foreach child [glob -nocomplain -type d -directory $folder *] {
        lappend found {*}[files_below $child $pattern]
    }
    return $found
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set total 0.0
puts [format "%-10s %6s %10s  %s" bench runs seconds measure]
foreach bench [lsort [glob -nocomplain -type d -directory [file join $folder spec] *]] {
    set seconds 0.0
    set runs 0
    set measure ""
    set cpu_files [files_below $bench *.cpu]
    if {[llength $cpu_files]} {
        set measure "cpu"
        foreach path $cpu_files {
            if {![regexp {cpu_seconds (\S+) (\S+)} [read_text $path] -> user system]} {
                puts stderr "cpu_time.tcl: no cpu_seconds line in $path"
                exit 1
            }
            set seconds [expr {$seconds + $user + $system}]
            incr runs
        }
    } else {
        set measure "ngspice elapsed"
        foreach path [files_below $bench run.log] {
            if {![regexp {Total elapsed time \(seconds\) = (\S+)} [read_text $path] -> value]} {
                puts stderr "cpu_time.tcl: no elapsed time in $path"
                exit 1
            }
            set seconds [expr {$seconds + $value}]
            incr runs
        }
    }
    if {$runs == 0} {
        puts stderr "cpu_time.tcl: no runs of bench [file tail $bench]"
        exit 1
    }
    set total [expr {$total + $seconds}]
    puts [format "%-10s %6d %10.1f  %s" [file tail $bench] $runs $seconds $measure]
}
puts [format "%-10s %6s %10.1f  (%.1f minutes)" total "" $total [expr {$total / 60}]]
