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
# Every sign-off parameter beyond the corner's own goes to the deck, where
# bench::deck refuses one with no .param line. The supply sets the deck's vdd
# only where it has one, because most decks take vdd from the header.
set handle [open [file join $root $template]]
set has_vdd [regexp -nocase -line {^\s*\.param\s+vdd\s*=} [read $handle]]
close $handle

set corner_names {CAP CORNER DIR HBT HEADER NETLIST PROCESS RES SEED TEMP}
set params {}
foreach variable [lsort [array names ::env SIGNOFF_*]] {
    set name [string range $variable 8 end]
    if {$name in $corner_names || ($name eq "VDD" && !$has_vdd)} {
        continue
    }
    dict set params [string tolower $name] $::env($variable)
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
