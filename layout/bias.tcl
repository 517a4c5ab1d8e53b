# =============================================================================
# bias.tcl    layout of the bias reference cell
# =============================================================================

# -----------------------------------------------------------------------------
# Device sizes, w and l in um as in blocks/bias.sp
# -----------------------------------------------------------------------------
set size(xn1)     {4.0   2.0}
set size(xn2)     {4.0   2.0}
set size(xc1)     {32.0  0.5}
set size(xc2)     {24.0  1.0}
set size(vp_unit) {8.0   2.0}
set size(vq_unit) {8.0   1.0}
set size(xqs)     {4.0   1.0}
set size(xqf)     {8.0   0.5}
set size(xqk)     {0.42  4.0}
set size(xpc)     {1.0   2.0}
set size(xsp)     {0.42  4.0}
set size(xsd)     {2.0   0.5}
set size(xsc)     {0.42  0.15}
set size(xsk)     {0.42  1.0}
set size(xpi)     {1.0   0.15}
set size(xni)     {0.5   0.15}
set size(xpo)     {1.0   0.15}
set size(xno)     {1.0   0.15}
set size(xnt)     {2.5   0.5}
set size(xnv)     {2.5   0.5}
set size(xna)     {2.0   0.5}
set size(xnw)     {1.5   0.5}
set size(xlb)     {1.93  0.5}
set size(xnr)     {0.42  0.15}
set size(xpd1)    {0.42  8.0}
set size(xnd1)    {0.42  2.0}
set size(xnk)     {0.42  1.0}
set size(xns)     {0.42  1.5}
set size(xnh)     {2.0   0.15}
set size(xpg)     {1.0   0.5}
set size(xng)     {0.5   0.15}
set size(xrr)     {1.41  27.5}
set size(xrt)     {1.41  8.5}
set size(xrc)     {1.41  63}
set size(xrq)     {0.69  116}
set size(xcd)     {20.5  20.5}
set size(xcok)    {7.0   7.0}
set size(xcr)     {20.0  20.0}

# Capacitors over the rows as {name top_plate bottom_plate}, placed upwards
# from the bottom of the substrate ring into the n-well
set size(xcb1)    {30.0  14.0}
set size(xcb2)    {30.0  14.0}
set size(xcbo)    {30.0  14.0}
set row_caps {
    {xcb1 vb1 vss}
    {xcb2 vb2 vss}
    {xcbo vbo vss}
    {xcr  rmp vdd}
}

# Finger counts of the wide devices
set fingers(xc1) 8
set fingers(xc2) 6
set fingers(xqf) 2

# Resistors as {name lower_net upper_net}. One longer than max_segment is
# drawn as a snake of equal fingers.
set resistors {
    {xrr  vr   vss}
    {xrt  vt   vss}
    {xrc  vocm vt}
    {xrq  qg   vss}
}
set max_segment 24.0

# Risers from the left. qd comes first, for short tracks and one neighbour,
# because only the weak trickle of xqk charges it at start-up. vss and cdly
# follow for the capacitor straps. vdd parts the tail reference and replicas
# from the core, so that their swing at start-up stays out of the core nets.
set riser_order {
    qd vss cdly vq qg vb2 vcmi vb1 vocm vt vpwtop vpw vbo
    biasok early rmp pd pdb vdd vp vn n1d n2d vr st
}

# Drains of the pfet units of each mirror array in the order of its first
# row. The second row holds them reversed. Units on vq: xq1, xq2, xpt1,
# xpa1-2, xpb1-2, xpw1-4. Units on vp: xp1, xp2, xpv, xpx.
set vq_drains {vpwtop vb1 vcmi vpwtop vq qd vb2 vpwtop vcmi vb1 vpwtop}
set vp_drains {vbo n1d vp vocm}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
set nfet   sky130_fd_pr__nfet_01v8
set nlvt   sky130_fd_pr__nfet_01v8_lvt
set pfet   sky130_fd_pr__pfet_01v8
set plvt   sky130_fd_pr__pfet_01v8_lvt
set mim    sky130_fd_pr__cap_mim_m3_1

set island_gap   0.8
set track_pitch  0.6
set riser_pitch  0.7

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc cell_box {name} {
    select cell $name
    set corners {}
    foreach value [box values] {
        lappend corners [magic::i2u $value]
    }
    select clear
    return $corners
}

# -----------------------------------------------------------------------------
# Islands
# -----------------------------------------------------------------------------
# An island is one generated device: {name model w l nf strip_nets gate_nets}.
# A resistor lists its lower terminal as its strip and its upper terminal as
# its gate, or both as strips when its snake has an even finger count. Every MOS gate is contacted on top, and a gate
# named tie (a dummy at either end) is joined to its outer strip.
proc mos {name model key nf strips gates} {
    global size
    lassign $size($key) w l
    return [list $name $model [expr {double($w) / $nf}] $l $nf $strips $gates]
}

# Magic extracts a snake of n fingers of length f and width w, spaced by
# 0.48 um, as n f + (n - 1) (0.48 - w) + 1.2 um long. The fingers are cut to
# suit, so that the extracted length is that of blocks/bias.sp.
proc res {name low high} {
    global size max_segment
    lassign $size($name) w l
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set count [expr {int(ceil(double($l) / $max_segment))}]
    if {$count > 1} {
        set l [expr {round(100 * ($l - ($count - 1) * (0.48 - $w) - 1.2) / $count) / 100.0}]
    }
    if {$count % 2} {
        return [list $name $model $w $l $count [list $low] [list $high]]
    }
    return [list $name $model $w $l $count [list $low $high] {}]
}

# Offsets of the generator's MOS with guard 0, from the lower left of its
# bounding box: first strip, diffusion bottom. A pfet carries its own n-well.
proc mos_offsets {model} {
    if {[string match *pfet* $model]} {
        return {0.325 0.31}
    }
    return {0.145 0.13}
}

# Places one island with its lower left at x y. Returns its box and appends
# its strip and gate contacts as {net x y}, y being the end of the metal1
# jumper on the device.
proc place_island {island x y} {
    global strip_contacts gate_contacts
    lassign $island name model w l nf strips gates
    set p [sky130::${model}_defaults]
    dict set p l $l
    dict set p guard 0
    if {[string match *res_high_po* $model]} {
        dict set p nx $nf
        dict set p snake [expr {$nf > 1}]
    } else {
        dict set p w $w
        dict set p nf $nf
        dict set p topc 1
        dict set p botc 0
    }
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $name {*}$p
    set bounds [cell_box $name]
    lassign $bounds x1 y1 x2 y2

    if {[string match *res_high_po* $model]} {
        set first [expr {($x1 + $x2 - ($nf - 1) * ($w + 0.48)) / 2.0}]
        set last [expr {$x1 + $x2 - $first}]
        set ends {}
        foreach net $strips x [lrange [list $first $last] 0 [llength $strips]-1] {
            lappend strip_contacts [list $net $x [expr {$y1 + 0.5}]]
            lappend ends [list $x [expr {$y1 + 0.4}]]
        }
        foreach net $gates {
            lappend gate_contacts [list $net $last [expr {$y2 - 0.5}]]
            lappend ends [list $last [expr {$y2 - 2.16}]]
        }

        # The generator leaves the ends of a snake on local interconnect
        if {$nf > 1} {
            foreach end $ends {
                lassign $end x y
                mcon_along [expr {$x - 0.17}] $y [expr {$x + 0.17}] [expr {$y + 1.76}]
            }
        }
        return $bounds
    }

    lassign [mos_offsets $model] edge diff_low
    set pitch [expr {$l + 0.29}]
    foreach net $strips k [lsearch -all $strips *] {
        lappend strip_contacts [list $net [expr {$x1 + $edge + $k * $pitch}] [expr {$y1 + $diff_low + 0.2}]]
    }
    set diff_top [expr {$y1 + $diff_low + $w}]
    foreach net $gates k [lsearch -all $gates *] {
        set x [expr {$x1 + $edge + ($k + 0.5) * $pitch}]
        if {$net ne "tie"} {
            lappend gate_contacts [list $net $x [expr {$y2 - 0.25}]]
        } elseif {$k == 0} {
            rect m1 [expr {$x1 + $edge - 0.115}] [expr {$diff_top - 0.3}] [expr {$x - 0.1}] [expr {$y2 - 0.07}]
        } else {
            rect m1 [expr {$x + 0.1}] [expr {$diff_top - 0.3}] [expr {$x1 + $edge + ($k + 1) * $pitch + 0.115}] [expr {$y2 - 0.07}]
        }
    }
    return $bounds
}

# -----------------------------------------------------------------------------
# Channels and risers
# -----------------------------------------------------------------------------
# Every row has a channel of metal2 tracks below it for its strips and one
# above it for its gates. A net that leaves its channel climbs a metal3 riser
# in the bus at the right of the cell.
set tracks {}
set riser_points {}

proc net_refs {net} {
    global refs
    if {[info exists refs($net)]} {
        return $refs($net)
    }
    return 0
}

# Nets of a contact list that need a track in its channel
proc channel_nets {contacts} {
    set nets {}
    foreach contact $contacts {
        set net [lindex $contact 0]
        set count [llength [lsearch -all -index 0 $contacts $net]]
        if {($count > 1 || [net_refs $net] > $count) && $net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# Draws the jumpers and vias of one channel and records its tracks. Nets
# that start further right get the tracks nearer the row, so that few
# jumpers cross a track of another net.
proc channel {contacts nets base direction} {
    global tracks track_pitch
    set starts {}
    foreach net $nets {
        set xs [lmap contact [lsearch -all -inline -index 0 $contacts $net] {lindex $contact 1}]
        lappend starts [list $net [tcl::mathfunc::min {*}$xs]]
    }
    set ys {}
    foreach start [lsort -real -decreasing -index 1 $starts] k [lsearch -all $nets *] {
        dict set ys [lindex $start 0] [expr {$base + $direction * $k * $track_pitch}]
    }
    foreach contact $contacts {
        lassign $contact net x yend
        if {![dict exists $ys $net]} {
            continue
        }
        set y [dict get $ys $net]
        set half [expr {$direction < 0 ? 0.115 : 0.13}]
        rect m1 [expr {$x - $half}] [expr {min($y, $yend)}] [expr {$x + $half}] [expr {max($y, $yend)}]
        via1_at $x $y
    }
    foreach net $nets {
        set xs [lmap contact [lsearch -all -inline -index 0 $contacts $net] {lindex $contact 1}]
        lappend tracks [list $net [dict get $ys $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}

# Places a row of islands from x, with its strip channel starting at y.
# Returns the row's box, channels included.
proc place_row {islands x y} {
    global strip_contacts gate_contacts island_gap track_pitch
    set strip_contacts {}
    set gate_contacts {}

    # Count the strip tracks first, so that the row sits above them
    foreach island $islands {
        foreach net [lindex $island 5] {
            lappend strip_contacts [list $net 0 0]
        }
    }
    set count [llength [channel_nets $strip_contacts]]
    set strip_contacts {}
    set row_y [expr {$y + 0.4 + $count * $track_pitch + 0.3}]

    set left $x
    set top $row_y
    foreach island $islands {
        lassign [place_island $island $x $row_y] x1 y1 x2 y2
        set x [expr {$x2 + $island_gap}]
        set top [expr {max($top, $y2)}]
    }
    set right [expr {$x - $island_gap}]

    channel $strip_contacts [channel_nets $strip_contacts] [expr {$row_y - 0.55}] -1
    set gate_nets [channel_nets $gate_contacts]
    channel $gate_contacts $gate_nets [expr {$top + 0.55}] 1
    set row_top [expr {$top + 0.4 + [llength $gate_nets] * $track_pitch + 0.2}]
    return [list $left $y $right $row_top]
}

# Places rows upwards from the bottom edge y of their ring or well. Returns
# the top of the last row, the right end of the widest and the heights of
# the tap strips between them.
proc row_stack {rows y} {
    set taps {}
    set right 0.0
    set y [expr {$y + 0.6}]
    foreach row $rows {
        if {$right > 0.0} {
            lappend taps [expr {$y + 0.2}]
            set y [expr {$y + 0.6}]
        }
        lassign [place_row $row 0.5 $y] x1 y1 x2 y
        set right [expr {max($right, $x2)}]
    }
    return [list $y $right $taps]
}

# Tap strips between the rows, on the local interconnect of the ring or well
# at either end, keep every diffusion within the latch-up distance of a tap.
proc tap_strips {ys x2 contact diffusion} {
    foreach y $ys {
        rect $diffusion 0.18 $y [expr {$x2 - 0.68}] [expr {$y + 0.17}]
        rect $contact 0.3 $y [expr {$x2 - 0.8}] [expr {$y + 0.17}]
        rect li -0.5 $y $x2 [expr {$y + 0.17}]
    }
}

# MIM capacitor of size(name) with its lower left at x y. Returns its box.
proc mim_at {name x y} {
    global size mim
    box values [um $x] [um $y] [um $x] [um $y]
    set p [sky130::${mim}_defaults]
    dict set p w [lindex $size($name) 0]
    dict set p l [lindex $size($name) 1]
    magic::gencell sky130::$mim $name {*}$p
    return [cell_box $name]
}

# Metal2 track of a ring or plate, joined to its riser like a channel track
proc side_track {net y x1 x2} {
    global tracks
    rect m2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
    lappend tracks [list $net $y $x1 $x2]
}

load bias
cellname delete (UNNAMED)
snap internal
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Floorplan, bottom to top
# -----------------------------------------------------------------------------
# Load replica in its deep n-well, n-channel rows (replicas and the rest,
# then the core pair and tail reference) in the substrate ring, p-channel
# rows in one n-well, resistors and the delay and hold capacitors on top.
set load_row [list \
    [mos xlb $nlvt xlb 1 {vocm vb1} {vb1}]]

# Start-up devices sit at the right end of their rows, next to the risers,
# because wiring capacitance on st and vp delays the first start.
set nmisc_row [list \
    [mos xc2  $nlvt xc2 $fingers(xc2) {n2d vp n2d vp n2d vp n2d} {vn vn vn vn vn vn}] \
    [mos xna  $nlvt xna 1 {vt vcmi} {vcmi}] \
    [mos xnw  $nlvt xnw 1 {vt vpwtop} {vpwtop}] \
    [mos xnv  $nfet xnv 1 {vss vbo} {vbo}] \
    [mos xnt  $nfet xnt 1 {vss vb2} {vb2}] \
    [mos xng2 $nfet xng 1 {biasok vss} {pd}] \
    [mos xng1 $nfet xng 1 {vss biasok} {early}] \
    [mos xng3 $nfet xng 1 {biasok vss} {rmp}] \
    [mos xnd1 $nfet xnd1 1 {vss early} {cdly}] \
    [mos xnk  $nfet xnk 1 {vss rmp} {rmp}] \
    [mos xns  $nfet xns 1 {vss rmp} {vb2}] \
    [mos xnh  $nfet xnh 1 {vss cdly} {rmp}] \
    [mos xnr  $nfet xnr 1 {vss cdly} {pd}] \
    [mos xno4 $nfet xno 1 {vss vb1} {pd}] \
    [mos xno3 $nfet xno 1 {vss vcmi} {pd}] \
    [mos xno2 $nfet xno 1 {vss vbo} {pd}] \
    [mos xno1 $nfet xno 1 {vss vb2} {pd}] \
    [mos xno0 $nfet xno 1 {vss vn} {pd}] \
    [mos xni  $nfet xni 1 {vss pdb} {pd}] \
    [mos xsk  $nfet xsk 1 {vss vp} {st}] \
    [mos xsc  $nfet xsc 1 {vss st} {pd}] \
    [mos xsd  $nfet xsd 1 {vss st} {vn}]]

# Strap along a tap or well edge at y from x = -0.5 to x2: li contacts,
# metal1 with vias every 4 um, and the net's metal2 track.
proc rail_strap {net y x2} {
    mcon_along 0.0 [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect m1 -0.5 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    for {set x 1.0} {$x < $x2 - 0.5} {set x [expr {$x + 4.0}]} {
        via1_at $x $y
    }
    side_track $net $y 0.8 [expr {$x2 - 0.5}]
}

# Core pair in common centroid: every device is split in two single-finger
# halves placed symmetrically about the centre, with a dummy at either end.
foreach name {xn1 xn2} {
    lassign $size($name) w l
    set size(${name}_half) [list [expr {$w / 2.0}] $l]
}
set core_row [list [mos xdum0 $nfet xn2_half 1 {vss vss} {tie}]]
foreach half {a b c d} {
    lappend core_row [mos xn2${half}0 $nfet xn2_half 1 {vr n2d} {vn}]
}
lappend core_row [mos xn10 $nfet xn1_half 1 {vss vn} {vn}]
lappend core_row [mos xn11 $nfet xn1_half 1 {vn vss} {vn}]
foreach half {d c b a} {
    lappend core_row [mos xn2${half}1 $nfet xn2_half 1 {n2d vr} {vn}]
}
lappend core_row [mos xdum1 $nfet xn2_half 1 {vss vss} {tie}]

# Tail reference beside the core pair
lappend core_row \
    [mos xqc  $nfet xno 1 {vss qd} {pd}] \
    [mos xqs  $nlvt xqs 1 {vss qd} {qg}] \
    [mos xqf  $nlvt xqf $fingers(xqf) {qg vq qg} {qd qd}]

set pmisc_row [list \
    [mos xc1  $plvt xc1 $fingers(xc1) {n1d vn n1d vn n1d vn n1d vn n1d} {vp vp vp vp vp vp vp vp}] \
    [mos xpd1 $pfet xpd1 1 {vdd early} {vss}] \
    [mos xpg3 $pfet xpg 1 {vdd nor2} {rmp}] \
    [mos xpg1 $pfet xpg 1 {nor2 nor} {early}] \
    [mos xpg2 $pfet xpg 1 {nor biasok} {pd}] \
    [mos xpi  $pfet xpi 1 {vdd pdb} {pd}] \
    [mos xpo  $pfet xpo 1 {vdd vp} {pdb}] \
    [mos xqo  $pfet xpo 1 {vdd vq} {pdb}] \
    [mos xqk  $plvt xqk 1 {vdd qd} {vp}] \
    [mos xpc  $plvt xpc 1 {vdd cdly} {vp}] \
    [list xsp $pfet [lindex $size(xsp) 0] [lindex $size(xsp) 1] 2 {vdd sm st} {pd pd}]]

# Mirror arrays, one for each gate net: every pfet unit is two fingers on a
# shared drain in each of the two rows, in reversed order in the second row,
# with a dummy finger at either end of a row.
proc array_row {name gate order} {
    global size plvt
    lassign $size(${gate}_unit) w l
    set strips {vdd vdd}
    set gates {tie}
    foreach drain $order {
        lappend strips $drain vdd
        lappend gates $gate $gate
    }
    lappend strips vdd
    lappend gates tie
    set nf [llength $gates]
    return [list $name $plvt [expr {$w / 4.0}] $l $nf $strips $gates]
}
set array1_row [list \
    [array_row xpu1 vp $vp_drains] \
    [array_row xqu1 vq $vq_drains]]
set array2_row [list \
    [array_row xpu2 vp [lreverse $vp_drains]] \
    [array_row xqu2 vq [lreverse $vq_drains]]]

set res_row [lmap resistor $resistors {res {*}$resistor}]

# -----------------------------------------------------------------------------
# Net references
# -----------------------------------------------------------------------------
# A net is routed when it has two references or more. Rings, plates and
# ports count as references.
set ports {vdd vss pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok}
foreach row [list $load_row $core_row $nmisc_row $pmisc_row $array1_row $array2_row $res_row] {
    foreach island $row {
        foreach net [concat [lindex $island 5] [lindex $island 6]] {
            incr refs($net)
        }
    }
}
foreach net [concat $ports cdly rmp vss vdd] {
    incr refs($net)
}

# -----------------------------------------------------------------------------
# Load replica in deep n-well, p-well at vpw
# -----------------------------------------------------------------------------
set well_margin 1.63
set dnwell_x1 [expr {-0.5 - $well_margin}]
set dnwell_y1 0.0
set vpw_y1 [expr {$dnwell_y1 + $well_margin}]
lassign [place_row $load_row 0.5 [expr {$vpw_y1 + 0.3}]] x1 y1 load_right load_top
set vpw_x2 [expr {$load_right + 1.0}]
set vpw_y2 [expr {$load_top + 0.3}]
set dnwell_x2 [expr {$vpw_x2 + $well_margin}]
set dnwell_y2 [expr {$vpw_y2 + $well_margin}]

box values [um $dnwell_x1] [um $dnwell_y1] [um $dnwell_x2] [um $dnwell_y2]
sky130::deep_nwell_draw
box values [um -0.5] [um $vpw_y1] [um $vpw_x2] [um $vpw_y2]
sky130::subconn_guard_draw

mcon_along 0.0 [expr {$vpw_y2 - 0.085}] [expr {$vpw_x2 - 0.5}] [expr {$vpw_y2 + 0.085}]
rect m1 -0.5 [expr {$vpw_y2 - 0.15}] $vpw_x2 [expr {$vpw_y2 + 0.15}]
via1_at [expr {$vpw_x2 - 0.3}] $vpw_y2
side_track vpw $vpw_y2 [expr {$vpw_x2 - 0.5}] [expr {$vpw_x2 + 0.5}]

set nwell_x [expr {$dnwell_x2 + 0.03}]
mcon_along [expr {$nwell_x - 0.085}] [expr {$dnwell_y1 + 0.5}] [expr {$nwell_x + 0.085}] [expr {$dnwell_y2 - 0.5}]
rect m1 [expr {$nwell_x - 0.115}] [expr {$dnwell_y1 + 0.3}] [expr {$nwell_x + 0.115}] [expr {$dnwell_y2 - 0.3}]
set y [expr {$dnwell_y1 + 0.8}]
via1_at $nwell_x $y
side_track vdd $y [expr {$nwell_x - 0.2}] [expr {$nwell_x + 0.2}]

set right [expr {$dnwell_x2 + 0.4}]

# -----------------------------------------------------------------------------
# N-channel rows in the substrate ring, vss
# -----------------------------------------------------------------------------
set ring_y1 [expr {$dnwell_y2 + 2.0}]
lassign [row_stack [list $nmisc_row $core_row] $ring_y1] y nmos_right tap_ys
set ring_y2 [expr {$y + 0.5}]
set ring_x2 [expr {$nmos_right + 1.0}]
box values [um -0.5] [um $ring_y1] [um $ring_x2] [um $ring_y2]
sky130::subconn_guard_draw
tap_strips $tap_ys $ring_x2 psc psd
rail_strap vss $ring_y1 $ring_x2
set right [expr {max($right, $ring_x2 + 0.4)}]

# -----------------------------------------------------------------------------
# P-channel rows in one n-well, vdd
# -----------------------------------------------------------------------------
set well_y1 [expr {$ring_y2 + 2.0}]
lassign [row_stack [list $pmisc_row $array2_row $array1_row] $well_y1] y pmos_right tap_ys
set well_y2 [expr {$y + 0.5}]
set well_x2 [expr {$pmos_right + 1.0}]
box values [um -0.5] [um $well_y1] [um $well_x2] [um $well_y2]
sky130::nwell_draw
tap_strips $tap_ys $well_x2 nsc nsd
rail_strap vdd $well_y2 $well_x2
set right [expr {max($right, $well_x2 + 0.7)}]

# -----------------------------------------------------------------------------
# Resistors, delay and hold capacitors
# -----------------------------------------------------------------------------
set band_y [expr {$well_y2 + 2.0}]
set island_gap 2.0
lassign [place_row $res_row 0.5 $band_y] x1 y1 res_right
set island_gap 0.8

# The BIASOK hold capacitor sits above the delay capacitor, where its straps
# cross none of the start-up tracks in the rows.
set delay_cap [concat cdly [mim_at xcd [expr {$res_right + 3.0}] [expr {$band_y + 2.0}]]]
lassign $delay_cap net x1 y1 x2 y2
set hold_cap [concat biasok [mim_at xcok $x1 [expr {$y2 + 2.0}]]]
set right [expr {max($right, $x2 + 1.0)}]

# -----------------------------------------------------------------------------
# Capacitors over the rows
# -----------------------------------------------------------------------------
# The rows use metal1 and metal2 only, so the capacitors sit above them.
# Each leaves room for its top plate strap.
set caps [list $delay_cap $hold_cap]
set regions [list $ring_y1 $ring_y2 $well_y1 $well_y2]
set y [expr {$ring_y1 + 1.0}]
foreach cap $row_caps {
    lassign $cap name net bottom
    set height [expr {[lindex $size($name) 1] + 2.5}]
    while {$y + $height >= [lindex $regions 1]} {
        set regions [lrange $regions 2 end]
        if {$regions eq ""} {
            error "no room over the rows for $name"
        }
        set y [expr {[lindex $regions 0] + 1.0}]
    }
    lappend caps [concat $net [mim_at $name 0.5 $y] $bottom]
    set y [expr {$y + $height}]
}

# -----------------------------------------------------------------------------
# Risers
# -----------------------------------------------------------------------------
set riser_nets {}
foreach track $tracks {
    set net [lindex $track 0]
    if {$net ni $riser_nets} {
        set count [llength [lsearch -all -index 0 $tracks $net]]
        if {$count > 1 || $net in $ports} {
            lappend riser_nets $net
        }
    }
}
set riser_nets [concat \
    [lmap net $riser_order {if {$net ni $riser_nets} continue; set net}] \
    [lmap net $riser_nets {if {$net in $riser_order} continue; set net}]]
set bus_x [expr {$right + 1.0}]
foreach net $riser_nets k [lsearch -all $riser_nets *] {
    set riser_x($net) [expr {$bus_x + $k * $riser_pitch}]
}

# Capacitor straps on metal4: bottom plate (vss unless named) from its
# contact strip on the right, top plate out above the capacitor.
foreach cap $caps {
    lassign $cap net x1 y1 x2 y2 bottom
    if {$bottom eq ""} {
        set bottom vss
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    rect m4 [expr {$x2 - 0.5}] [expr {$cy - 0.25}] [expr {$riser_x($bottom) + 0.25}] [expr {$cy + 0.25}]
    via3_at $riser_x($bottom) $cy
    lappend riser_points [list $bottom $cy]
    set y [expr {$y2 + 0.8}]
    rect m4 [expr {$cx - 0.5}] $cy [expr {$cx + 0.5}] [expr {$y + 0.25}]
    rect m4 [expr {$cx - 0.5}] [expr {$y - 0.25}] [expr {$riser_x($net) + 0.25}] [expr {$y + 0.25}]
    via3_at $riser_x($net) $y
    lappend riser_points [list $net $y]
}

foreach track $tracks {
    lassign $track net y x1 x2
    if {[info exists riser_x($net)]} {
        set x2 [expr {max($x2, $riser_x($net))}]
        via2_at $riser_x($net) $y
        lappend riser_points [list $net $y]
    }
    rect m2 [expr {$x1 - 0.25}] [expr {$y - 0.19}] [expr {$x2 + 0.25}] [expr {$y + 0.19}]
}

foreach net $riser_nets {
    set ys [lsort -real [lmap point [lsearch -all -inline -index 0 $riser_points $net] {lindex $point 1}]]
    set x $riser_x($net)
    rect m3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.5}]
    if {$net in $ports} {
        set y [lindex $ys 0]
        port_label $net m3 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
select top cell
set size_um [box size]
puts "bias size [magic::i2u [lindex $size_um 0]] x [magic::i2u [lindex $size_um 1]] um"
gds write bias.gds
writeall force

# The full rule set includes the latch-up tap distance. Selecting it after
# the GDS is written matters, because the style change also alters what
# gds write produces for the poly resistors.
drc style drc(full)
drc check
drc catchup
puts "bias magic drc [drc list count total]"
quit -noprompt
