# =============================================================================
# deck.tcl    one plain deck run on the sign-off netlist
# =============================================================================
# usage: tclsh benches/deck.tcl benches/NAME.sp
#
# A deck whose blocks hold the kit's cells runs through this command, so that
# its bench can list those cells with their extracted layouts. The deck
# itself stays a plain ngspice deck.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bench.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/deck.tcl benches/NAME.sp"
    exit 1
}
set template [lindex $argv 0]
if {![file readable [file join $root $template]]} {
    puts stderr "deck.tcl: no deck $template"
    exit 1
}

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
# Every sign-off parameter beyond the corner's own must set a .param line of
# the deck, and the supply sets the deck's vdd where it has one.
set handle [open [file join $root $template]]
set names {}
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=} $line -> name]} {
        lappend names [string tolower $name]
    }
}
close $handle

set corner_names {CAP CORNER DIR HBT HEADER NETLIST PROCESS RES SEED TEMP}
set params {}
foreach variable [lsort [array names ::env SIGNOFF_*]] {
    set name [string range $variable 8 end]
    if {$name in $corner_names} {
        continue
    }
    set parameter [string tolower $name]
    if {$parameter ni $names} {
        if {$name eq "VDD"} {
            continue
        }
        puts stderr "deck.tcl: $template has no .param $parameter for $variable"
        exit 1
    }
    dict set params $parameter $::env($variable)
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
if {[catch {
    set environment [bench::env]
    set deck [file join [dict get $environment SIGNOFF_DIR] [file tail $template]]
    bench::deck $template $deck $params $environment
    set figures [bench::run $deck]
} message]} {
    puts stderr "deck.tcl: $message"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
