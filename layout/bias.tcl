# =============================================================================
# bias.tcl    layout of the bias reference cell
# =============================================================================

# -----------------------------------------------------------------------------
# Device sizes, w and l in um as in blocks/bias.sp
# -----------------------------------------------------------------------------
set size(xn1)   {4.0   2.0}
set size(xn2)   {4.0   2.0}
set size(xc1)   {32.0  0.5}
set size(xc2)   {24.0  1.0}
set size(punit) {8.0   2.0}
set size(xpc)   {1.0   2.0}
set size(xsp)   {0.42  4.0}
set size(xsd)   {2.0   0.5}
set size(xsc)   {0.42  0.15}
set size(xsk)   {0.42  1.0}
set size(xpi)   {1.0   0.15}
set size(xni)   {0.5   0.15}
set size(xpo)   {1.0   0.15}
set size(xno)   {1.0   0.15}
set size(xnt)   {5.0   0.5}
set size(xnv)   {2.5   0.5}
set size(xna)   {4.0   0.5}
set size(xlb)   {2.5   0.5}
set size(xnr)   {0.42  0.15}
set size(xpd1)  {0.42  8.0}
set size(xnd1)  {0.42  2.0}
set size(xnk)   {0.42  1.0}
set size(xns)   {0.42  1.5}
set size(xnh)   {2.0   0.15}
set size(xpg)   {1.0   0.5}
set size(xng)   {0.5   0.15}
set size(xrr)   {1.41  27.5}
set size(xrt)   {1.41  18.5}
set size(xro1)  {1.41  31}
set size(xro2)  {1.41  46}
set size(xcd)   {20.5  20.5}
set size(xcok)  {7.0   7.0}
set size(xcr)   {20.0  20.0}

# Decoupling capacitors to vss, one of size(xcdec) for each net listed. They
# must be listed in blocks/bias.sp as well before they are drawn.
set size(xcdec) {30.0  14.0}
set decoupling  {vb1 vb2 vbo}

# Finger counts of the wide devices
set fingers(xc1) 8
set fingers(xc2) 6
set fingers(xnt) 2
set fingers(xna) 2

# Resistors as {name lower_net upper_net}. One longer than max_segment is
# drawn as equal segments in series.
set resistors {
    {xrr  vr     vss}
    {xrt  vt     vss}
    {xro1 vocm   vpwtop}
    {xro2 vpwtop vt}
}
set max_segment 32.0

# Wide lvt diode xdo, drain and gate on the first of diode_nets and source
# on the second, drawn as fingers(xdo) fingers over islands(xdo) islands.
# blocks/bias.sp holds no such diode at present, so islands(xdo) is 0.
set size(xdo)    {960   0.5}
set fingers(xdo) 96
set islands(xdo) 0
set diode_nets   {nd vt}

# Drains of the pfet units (xp1, xp2, xpt1-2, xpv, xpa1-2, xpb1-2) in the
# order of the first array row. The second row holds them reversed.
set unit_drains {n1d vb1 vcmi vb2 vbo vp vb2 vcmi vb1}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
set nfet   sky130_fd_pr__nfet_01v8
set nlvt   sky130_fd_pr__nfet_01v8_lvt
set pfet   sky130_fd_pr__pfet_01v8
set plvt   sky130_fd_pr__pfet_01v8_lvt
set hipo   sky130_fd_pr__res_high_po_1p41
set mim    sky130_fd_pr__cap_mim_m3_1

set island_gap   0.8
set track_pitch  0.6
set riser_pitch  0.8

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
# A resistor lists its lower terminal as its one strip and its upper
# terminal as its one gate. Every MOS gate is contacted on top, and a gate
# named tie (a dummy at either end) is joined to its outer strip.
proc mos {name model key nf strips gates} {
    global size
    lassign $size($key) w l
    return [list $name $model [expr {double($w) / $nf}] $l $nf $strips $gates]
}

# Segments of a long resistor alternate in direction, joined through their
# own nets name_1, name_2 and so on.
proc res {name low high} {
    global size hipo max_segment
    lassign $size($name) w l
    set count [expr {int(ceil(double($l) / $max_segment))}]
    set nets [list $low]
    for {set k 1} {$k < $count} {incr k} {
        lappend nets ${name}_$k
    }
    lappend nets $high
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set ends [lrange $nets $k [expr {$k + 1}]]
        if {$k % 2} {
            set ends [lreverse $ends]
        }
        lappend result [list ${name}$k $hipo $w [expr {double($l) / $count}] 1 [lindex $ends 0] [lindex $ends 1]]
    }
    return $result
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
    if {![string match *res_high_po* $model]} {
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
        set center [expr {($x1 + $x2) / 2.0}]
        lappend strip_contacts [list [lindex $strips 0] $center [expr {$y1 + 0.5}]]
        lappend gate_contacts [list [lindex $gates 0] $center [expr {$y2 - 0.5}]]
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

# Draws the jumpers and vias of one channel and records its tracks
proc channel {contacts nets base direction} {
    global tracks track_pitch
    set ys {}
    foreach net $nets k [lsearch -all $nets *] {
        dict set ys $net [expr {$base + $direction * $k * $track_pitch}]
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
# Load replica in its deep n-well, n-channel rows (diode, core pair, the
# rest) in the substrate ring, p-channel rows in one n-well, resistors and
# the delay and hold capacitors on top.
set load_row [list \
    [mos xlb $nlvt xlb 1 {vocm vb1} {vb1}]]

# Start-up devices sit at the right end of their rows, next to the risers,
# because wiring capacitance on st and vp delays the first start.
set nmisc_row [list \
    [mos xc2 $nlvt xc2 $fingers(xc2) {n2d vp n2d vp n2d vp n2d} {vn vn vn vn vn vn}] \
    [mos xna $nlvt xna $fingers(xna) {vt vcmi vt} {vcmi vcmi}] \
    [mos xnv $nfet xnv 1 {vss vbo} {vbo}] \
    [mos xnt $nfet xnt $fingers(xnt) {vss vb2 vss} {vb2 vb2}] \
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

# Diode islands, sources on the outer strips
proc diode_island {name} {
    global size fingers islands nlvt diode_nets
    lassign $size(xdo) w l
    lassign $diode_nets drain source
    set nf [expr {$fingers(xdo) / $islands(xdo)}]
    set strips [list $source]
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $source : $drain}]
        lappend gates $drain
    }
    return [list $name $nlvt [expr {double($w) / $fingers(xdo)}] $l $nf $strips $gates]
}
if {$islands(xdo) > 0 && $fingers(xdo) % $islands(xdo)} {
    error "fingers(xdo) must be a multiple of islands(xdo)"
}
set diode_rows {}
for {set k 0} {$k < $islands(xdo)} {incr k 2} {
    set row [list [diode_island xdo$k]]
    if {$k + 1 < $islands(xdo)} {
        lappend row [diode_island xdo[expr {$k + 1}]]
    }
    lappend diode_rows $row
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

set pmisc_row [list \
    [mos xc1  $plvt xc1 $fingers(xc1) {n1d vn n1d vn n1d vn n1d vn n1d} {vp vp vp vp vp vp vp vp}] \
    [mos xpd1 $pfet xpd1 1 {vdd early} {vss}] \
    [mos xpg3 $pfet xpg 1 {vdd nor2} {rmp}] \
    [mos xpg1 $pfet xpg 1 {nor2 nor} {early}] \
    [mos xpg2 $pfet xpg 1 {nor biasok} {pd}] \
    [mos xpi  $pfet xpi 1 {vdd pdb} {pd}] \
    [mos xpo  $pfet xpo 1 {vdd vp} {pdb}] \
    [list xsp $pfet [lindex $size(xsp) 0] [lindex $size(xsp) 1] 2 {vdd sm st} {pd pd}]]

# Mirror array: every pfet unit is two fingers on a shared drain in each of
# the two rows, in reversed order in the second row, with a dummy finger at
# either end of a row.
proc array_row {name order} {
    global size plvt
    lassign $size(punit) w l
    set strips {vdd vdd}
    set gates {tie}
    foreach drain $order {
        lappend strips $drain vdd
        lappend gates vp vp
    }
    lappend strips vdd
    lappend gates tie
    set nf [llength $gates]
    return [list $name $plvt [expr {$w / 4.0}] $l $nf $strips $gates]
}
set array1_row [list [array_row xpu1 $unit_drains]]
set array2_row [list [array_row xpu2 [lreverse $unit_drains]] [mos xpc $plvt xpc 1 {vdd cdly} {vp}]]

set res_row {}
foreach resistor $resistors {
    set res_row [concat $res_row [res {*}$resistor]]
}

# -----------------------------------------------------------------------------
# Net references
# -----------------------------------------------------------------------------
# A net is routed when it has two references or more. Rings, plates and
# ports count as references.
set ports {vdd vss pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok}
foreach row [concat [list $load_row $nmisc_row $core_row $pmisc_row $array1_row $array2_row $res_row] $diode_rows] {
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
set y [expr {$ring_y1 + 0.6}]
set nmos_right 0.0
set tap_ys {}
foreach row [concat $diode_rows [list $core_row $nmisc_row]] {
    if {$y > $ring_y1 + 1.0} {
        lappend tap_ys [expr {$y + 0.2}]
        set y [expr {$y + 0.6}]
    }
    lassign [place_row $row 0.5 $y] x1 y1 x2 y
    set nmos_right [expr {max($nmos_right, $x2)}]
}
set ring_y2 [expr {$y + 0.5}]
set ring_x2 [expr {$nmos_right + 1.0}]
box values [um -0.5] [um $ring_y1] [um $ring_x2] [um $ring_y2]
sky130::subconn_guard_draw

# Substrate taps between the rows, on the ring's local interconnect at
# either end, keep every n-diffusion within the latch-up distance of a tap.
foreach y $tap_ys {
    box values [um 0.3] [um $y] [um [expr {$ring_x2 - 0.8}]] [um [expr {$y + 0.17}]]
    sky130::subconn_draw
    rect li -0.5 $y $ring_x2 [expr {$y + 0.17}]
}
rail_strap vss $ring_y1 $ring_x2
set right [expr {max($right, $ring_x2 + 0.4)}]

# -----------------------------------------------------------------------------
# P-channel rows in one n-well, vdd
# -----------------------------------------------------------------------------
set well_y1 [expr {$ring_y2 + 2.0}]
set y [expr {$well_y1 + 0.6}]
set pmos_right 0.0
foreach row [list $pmisc_row $array2_row $array1_row] {
    lassign [place_row $row 0.5 $y] x1 y1 x2 y
    set pmos_right [expr {max($pmos_right, $x2)}]
}
set well_y2 [expr {$y + 0.5}]
set well_x2 [expr {$pmos_right + 1.0}]
box values [um -0.5] [um $well_y1] [um $well_x2] [um $well_y2]
sky130::nwell_draw
rail_strap vdd $well_y2 $well_x2
set right [expr {max($right, $well_x2 + 0.7)}]

# -----------------------------------------------------------------------------
# Resistors, delay, hold and ramp capacitors
# -----------------------------------------------------------------------------
set band_y [expr {$well_y2 + 2.0}]
set island_gap 2.0
lassign [place_row $res_row 0.5 $band_y] x1 y1 res_right
set island_gap 0.8

box values [um [expr {$res_right + 3.0}]] [um [expr {$band_y + 2.0}]] [um [expr {$res_right + 3.0}]] [um [expr {$band_y + 2.0}]]
set p [sky130::${mim}_defaults]
dict set p w [lindex $size(xcd) 0]
dict set p l [lindex $size(xcd) 1]
magic::gencell sky130::$mim xcd {*}$p
lassign [cell_box xcd] cap_x1 cap_y1 cap_x2 cap_y2
set right [expr {max($right, $cap_x2 + 1.0)}]

# The BIASOK hold capacitor sits above the delay capacitor, where its straps
# cross none of the start-up tracks in the rows.
box values [um $cap_x1] [um [expr {$cap_y2 + 2.0}]] [um $cap_x1] [um [expr {$cap_y2 + 2.0}]]
set p [sky130::${mim}_defaults]
dict set p w [lindex $size(xcok) 0]
dict set p l [lindex $size(xcok) 1]
magic::gencell sky130::$mim xcok {*}$p
set hold_cap [concat biasok [cell_box xcok]]

# The ramp capacitor above them has its bottom plate on vdd.
lassign [cell_box xcok] x1 y1 x2 y2
box values [um $cap_x1] [um [expr {$y2 + 2.0}]] [um $cap_x1] [um [expr {$y2 + 2.0}]]
set p [sky130::${mim}_defaults]
dict set p w [lindex $size(xcr) 0]
dict set p l [lindex $size(xcr) 1]
magic::gencell sky130::$mim xcr {*}$p
set ramp_cap [concat rmp [cell_box xcr] vdd]

# -----------------------------------------------------------------------------
# Decoupling capacitors over the rows
# -----------------------------------------------------------------------------
# The rows use metal1 and metal2 only, so the capacitors sit above them with
# their bottom plates at vss. Each slot leaves room for the top plate strap.
set slots {}
foreach {y1 y2} [list $ring_y1 $ring_y2 $well_y1 $well_y2] {
    set y [expr {$y1 + 1.0}]
    while {$y + [lindex $size(xcdec) 1] + 2.5 < $y2} {
        lappend slots $y
        set y [expr {$y + [lindex $size(xcdec) 1] + 2.5}]
    }
}
if {[llength $decoupling] > [llength $slots]} {
    error "room for [llength $slots] decoupling capacitors only"
}
set caps {}
foreach net $decoupling y $slots k [lsearch -all $decoupling *] {
    if {$net eq ""} {
        break
    }
    box values [um 0.5] [um $y] [um 0.5] [um $y]
    set p [sky130::${mim}_defaults]
    dict set p w [lindex $size(xcdec) 0]
    dict set p l [lindex $size(xcdec) 1]
    magic::gencell sky130::$mim xcdec$k {*}$p
    lappend caps [concat $net [cell_box xcdec$k]]
}
lappend caps [list cdly $cap_x1 $cap_y1 $cap_x2 $cap_y2] $hold_cap $ramp_cap

# -----------------------------------------------------------------------------
# Risers
# -----------------------------------------------------------------------------
# vss and cdly come first, so the capacitor straps cross no other riser
# before their own.
set riser_nets {vss cdly}
foreach track $tracks {
    set net [lindex $track 0]
    if {$net ni $riser_nets} {
        set count [llength [lsearch -all -index 0 $tracks $net]]
        if {$count > 1 || $net in $ports} {
            lappend riser_nets $net
        }
    }
}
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
