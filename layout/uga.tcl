# =============================================================================
# uga.tcl    layout of the unity-gain amplifier cell
# =============================================================================

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------
set pair_w       16.0
set pair_l       0.5
set load_w       15.45
set load_l       0.5
set tail_w       80.0
set tail_l       0.5
set tail_fingers 10

# Every pair and load row holds the units A B B A, each unit two fingers on a
# shared drain or source, with one dummy finger at either end.
set pair_finger_w [expr {$pair_w / 8.0}]
set load_finger_w [expr {$load_w / 4.0}]
set tail_finger_w [expr {$tail_w / $tail_fingers}]

# Three metal2 tracks run over every pair and load row at a 0.6 um pitch, so
# a finger narrower than 2 um leaves no room for them.
if {$pair_finger_w < 2.0 || $load_finger_w < 2.0} {
    error "pair and load fingers must be at least 2 um wide"
}

# -----------------------------------------------------------------------------
# Geometry of the generated devices
# -----------------------------------------------------------------------------
# Offsets of the kit generator's nfet with nf fingers, guard 0 and a gate
# contact on one side, measured from the lower left of its instance.
set strip_edge   0.145
set strip_space  0.29
set gate_end     0.13
set contact_side 0.44
set pad_low      0.16
set pad_high     0.39
set track_pitch  0.6
set poly_space   0.21

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Places one row and returns the x of its strips, the x of its fingers and
# the y of its diffusion edges.
proc row {name model w l nf x y side} {
    global strip_edge strip_space gate_end contact_side
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc [expr {$side eq "top"}]
    dict set p botc [expr {$side eq "bottom"}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $name {*}$p

    set pitch [expr {$l + $strip_space}]
    set strips {}
    set fingers {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + $strip_edge + $k * $pitch}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$x + $strip_edge + ($k + 0.5) * $pitch}]
    }
    set bottom [expr {$y + ($side eq "top" ? $gate_end : $contact_side)}]
    return [list $strips $fingers $bottom [expr {$bottom + $w}]]
}

# Gate pad of one finger, as y1 y2
proc pad {side bottom top} {
    global pad_low pad_high
    if {$side eq "top"} {
        return [list [expr {$top + $pad_low}] [expr {$top + $pad_high}]]
    }
    return [list [expr {$bottom - $pad_high}] [expr {$bottom - $pad_low}]]
}

# Metal2 track across a row, as tall as the via pads on it so that no
# notch is left between them
proc track {strips y} {
    rect m2 [expr {[lindex $strips 0] - 0.18}] [expr {$y - 0.19}] \
        [expr {[lindex $strips end] + 0.18}] [expr {$y + 0.19}]
}

# Ties a dummy gate at either end of a row to its outer strip
proc dummy_gates {strips fingers side bottom top} {
    lassign [pad $side $bottom $top] y1 y2
    if {$side eq "top"} {
        set y1 [expr {$top - 0.3}]
    } else {
        set y2 [expr {$bottom + 0.3}]
    }
    rect m1 [expr {[lindex $strips 0] - 0.115}] $y1 [expr {[lindex $fingers 0] - 0.1}] $y2
    rect m1 [expr {[lindex $fingers end] + 0.1}] $y1 [expr {[lindex $strips end] + 0.115}] $y2
}

load uga
cellname delete (UNNAMED)
snap internal
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# The stack is built upwards from the substrate ring at y = 0. Each gate
# track pair needs 0.33 um of clearance to the metal1 next to it.
set gate_stack [expr {$pad_high + 0.2 + $track_pitch + 0.33}]
set tail_y  0.5
set pair2_y [expr {$tail_y + $gate_end + $tail_finger_w + $gate_stack + $pad_high - $contact_side}]
set pair1_y [expr {$pair2_y + $pair_finger_w + $gate_end + $contact_side + $poly_space}]
set ring_top [expr {$pair1_y + $gate_end + $pair_finger_w + $gate_stack + 0.17}]

set tail_row [row tail sky130_fd_pr__nfet_01v8 $tail_finger_w $tail_l $tail_fingers 0 $tail_y top]
set pair2 [row pair2 sky130_fd_pr__nfet_01v8_lvt $pair_finger_w $pair_l 10 0 $pair2_y bottom]
set pair1 [row pair1 sky130_fd_pr__nfet_01v8_lvt $pair_finger_w $pair_l 10 0 $pair1_y top]

# Rings are drawn around the widest row, risers within the narrowest
proc row_width {l nf} {
    global strip_edge strip_space
    return [expr {2 * $strip_edge + $nf * ($l + $strip_space)}]
}
set widths [list [row_width $tail_l $tail_fingers] [row_width $pair_l 10] [row_width $load_l 10]]
set right [tcl::mathfunc::max {*}$widths]
set narrow [tcl::mathfunc::min {*}$widths]

# Substrate ring, vss
box values [um -0.5] [um 0] [um [expr {$right + 0.5}]] [um $ring_top]
sky130::subconn_guard_draw
mcon_along 0.0 -0.085 $right 0.085
rect m1 -0.5 -0.15 [expr {$right + 0.5}] 0.15
port_label vss m1 -0.5 -0.15 [expr {$right + 0.5}] 0.15

# Deep n-well around the loads, ring at vdd
set dnwell_y1 [expr {$ring_top + 1.1}]
set well_margin 1.63
set load_y [expr {$dnwell_y1 + $well_margin + 0.5}]
set load_top_y [expr {$load_y + $load_finger_w + 0.57}]
set vpw_y1 [expr {$load_y - 0.5}]
set vpw_y2 [expr {$load_top_y + 0.5}]
set dnwell_y2 [expr {$vpw_y2 + $well_margin}]
set dnwell_x1 [expr {-0.5 - $well_margin}]
set dnwell_x2 [expr {$right + 0.5 + $well_margin}]
box values [um $dnwell_x1] [um $dnwell_y1] [um $dnwell_x2] [um $dnwell_y2]
sky130::deep_nwell_draw
set nwell_x [expr {$dnwell_x1 - 0.03}]

# Load p-well ring, vpw
box values [um -0.5] [um $vpw_y1] [um [expr {$right + 0.5}]] [um $vpw_y2]
sky130::subconn_guard_draw
mcon_along 0.0 [expr {$vpw_y2 - 0.085}] $right [expr {$vpw_y2 + 0.085}]
rect m1 -0.5 [expr {$vpw_y2 - 0.15}] [expr {$right + 0.5}] [expr {$vpw_y2 + 0.15}]
port_label vpw m1 -0.5 [expr {$vpw_y2 - 0.15}] [expr {$right + 0.5}] [expr {$vpw_y2 + 0.15}]

set loads [row loads sky130_fd_pr__nfet_01v8_lvt $load_finger_w $load_l 10 0 $load_y top]

# -----------------------------------------------------------------------------
# Tail: drains to the tail track, sources down to the ring, gates to vb2
# -----------------------------------------------------------------------------
lassign $tail_row strips fingers bottom top
set tail_track [expr {($bottom + $top) / 2.0}]
track $strips $tail_track
foreach x $strips k [lsearch -all $strips *] {
    if {$k % 2} {
        via1_at $x $tail_track
    } else {
        rect m1 [expr {$x - 0.115}] 0.0 [expr {$x + 0.115}] $bottom
    }
}
lassign [pad top $bottom $top] y1 y2
set x1 [expr {[lindex $fingers 0] - 0.23}]
set x2 [expr {[lindex $fingers end] + 0.23}]
rect m1 $x1 $y1 $x2 $y2
port_label vb2 m1 $x1 $y1 $x2 $y2

# -----------------------------------------------------------------------------
# Pair: ABBA in the upper row, BAAB below it
# -----------------------------------------------------------------------------
# Drains of A (xm1, gate inp) are outn, drains of B (xm2, gate inn) are outp.
set pair_tracks {}
foreach rowname {pair1 pair2} units {{A B B A} {B A A B}} side {top bottom} {
    lassign [set $rowname] strips fingers bottom top
    set tracks [dict create tail [expr {$bottom + 0.4}] outn [expr {$bottom + 1.0}] outp [expr {$bottom + 1.6}]]
    dict for {net y} $tracks {
        track $strips $y
    }
    foreach k {0 1 3 5 7 9 10} {
        via1_at [lindex $strips $k] [dict get $tracks tail]
    }
    foreach unit $units k {2 4 6 8} {
        set net [expr {$unit eq "A" ? "outn" : "outp"}]
        via1_at [lindex $strips $k] [dict get $tracks $net]
    }
    dummy_gates $strips $fingers $side $bottom $top

    # Gate tracks beyond the pads, inp next to the row
    lassign [pad $side $bottom $top] y1 y2
    if {$side eq "top"} {
        set edge $y1
        set near [expr {$y2 + 0.2}]
        set far [expr {$near + $track_pitch}]
    } else {
        set edge $y2
        set near [expr {$y1 - 0.2}]
        set far [expr {$near - $track_pitch}]
    }
    track $strips $near
    track $strips $far
    foreach unit $units first {1 3 5 7} {
        set y [expr {$unit eq "A" ? $near : $far}]
        foreach finger [list $first [expr {$first + 1}]] {
            set x [lindex $fingers $finger]
            rect m1 [expr {$x - 0.18}] [expr {min($edge, $y)}] [expr {$x + 0.18}] [expr {max($edge, $y)}]
            via1_at $x $y
        }
    }
    dict set tracks inp $near
    dict set tracks inn $far
    lappend pair_tracks $tracks
}

# -----------------------------------------------------------------------------
# Loads: ABBA, A is xm3 (source outp), B is xm4 (source outn)
# -----------------------------------------------------------------------------
lassign $loads strips fingers bottom top
set load_tracks [dict create vdd [expr {$bottom + 0.4}] outp [expr {$bottom + 1.0}] outn [expr {$bottom + 1.6}]]
dict for {net y} $load_tracks {
    track $strips $y
}
foreach k {0 1 3 5 7 9 10} {
    via1_at [lindex $strips $k] [dict get $load_tracks vdd]
}
foreach unit {A B B A} k {2 4 6 8} {
    set net [expr {$unit eq "A" ? "outp" : "outn"}]
    via1_at [lindex $strips $k] [dict get $load_tracks $net]
}
dummy_gates $strips $fingers top $bottom $top
lassign [pad top $bottom $top] y1 y2
set x1 [expr {[lindex $fingers 1] - 0.23}]
set x2 [expr {[lindex $fingers end-1] + 0.23}]
rect m1 $x1 $y1 $x2 $y2
port_label vb1 m1 $x1 $y1 $x2 $y2

# Drains to the n-well ring on the left
set y [dict get $load_tracks vdd]
rect m2 $nwell_x [expr {$y - 0.19}] [lindex $strips 0] [expr {$y + 0.19}]
mcon_along [expr {$nwell_x - 0.085}] [expr {$dnwell_y1 + 0.5}] [expr {$nwell_x + 0.085}] [expr {$dnwell_y2 - 0.5}]
rect m1 [expr {$nwell_x - 0.115}] [expr {$dnwell_y1 + 0.3}] [expr {$nwell_x + 0.115}] [expr {$dnwell_y2 - 0.3}]
via1_at $nwell_x $y
port_label vdd m1 [expr {$nwell_x - 0.115}] [expr {$dnwell_y1 + 0.3}] [expr {$nwell_x + 0.115}] [expr {$dnwell_y2 - 0.3}]

# -----------------------------------------------------------------------------
# Metal3 risers between the rows
# -----------------------------------------------------------------------------
lassign $pair_tracks upper lower
# Five risers spread evenly over the row width
proc riser_x {index} {
    global narrow
    return [expr {round($narrow * ($index + 1) / 6.0 * 100.0) / 100.0}]
}
set risers [dict create \
    outn [list [riser_x 0] [list [dict get $lower outn] [dict get $upper outn] [dict get $load_tracks outn]]] \
    inp  [list [riser_x 1] [list [dict get $lower inp] [dict get $upper inp]]] \
    tail [list [riser_x 2] [list $tail_track [dict get $lower tail] [dict get $upper tail]]] \
    inn  [list [riser_x 3] [list [dict get $lower inn] [dict get $upper inn]]] \
    outp [list [riser_x 4] [list [dict get $lower outp] [dict get $upper outp] [dict get $load_tracks outp]]]]
dict for {net riser} $risers {
    lassign $riser x ys
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        via2_at $x $y
    }
    if {$net ne "tail"} {
        port_label $net m3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys 1]
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
select top cell
set size [box size]
puts "uga size [magic::i2u [lindex $size 0]] x [magic::i2u [lindex $size 1]] um"
drc check
drc catchup
puts "uga magic drc [drc list count total]"
gds write uga.gds
writeall force
quit -noprompt
