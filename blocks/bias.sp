* =============================================================================
* bias.sp    VGS/R tail reference, beta multiplier and replicas
* =============================================================================

* Finger counts are those of the drawn cell, because the kit's models are
* binned by the width of one finger.

.subckt bias vdd vss pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------
* 12.5 uA per branch at tt, 0.65 to 1.5 times over the corners. Its units
* feed the follower sinks, part of the pair VDS, BIASOK and the start of the
* tail reference.
xn1  vn  vn  vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2a n2d vn  vr  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b n2d vn  vr  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c n2d vn  vr  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d n2d vn  vr  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrr  vr  vss vss sky130_fd_pr__res_high_po w=1.41 l=27.5

* Low-voltage cascodes, each gated from the opposite diode, hold both mirrors
* at fixed drain voltages. This cuts the supply sensitivity of the current
* several times, which the supply-ramp case needs. Both are wide so that
* their own gate-source drop leaves the mirror devices saturated at 1.62 V.
xc2  vp  vn  n2d vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
xc1  vn  vp  n1d vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* pfet unit, 12.5 uA: lvt keeps VSG near 0.75 V for headroom at 1.62 V
xp1  n1d vp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2  vp  vp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* A weak pull-up (under 1 uA) raises st while the core is off, and the kick
* device pulls vp low until vn turns the detector on. The kick device is long
* and narrow to limit the overshoot of the first start.
xsp1 sm  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 st  pd  sm  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd  st  vn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc  st  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsk  vp  st  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Power-down gating
* -----------------------------------------------------------------------------
xpi  pdb pd  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni  pdb pd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpo  vp  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno0 vn  pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno1 vb2 pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno2 vbo pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno3 vcmi pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno4 vb1 pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Tail reference
* -----------------------------------------------------------------------------
* The sense device's VGS sits across xrq, so each unit carries VGS/R, about
* 12 uA. VGS and the poly sheet both rise at the slow corner and fall at the
* fast one, and the tail stays within 394 to 407 uA over the three corners.
* Short lvt units and an lvt sense device keep the stack within 1.62 V.
xq1  qd  vq  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xq2  vq  vq  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xqs  qd  qg  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqf  vq  qd  qg  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrq  qg  vss vss sky130_fd_pr__res_high_po w=0.69 l=116
* A trickle from the beta multiplier lifts qd out of the zero-current state.
xqk  qd  vp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqo  vq  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqc  qd  pd  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Tail mirror master
* -----------------------------------------------------------------------------
* one tail-reference unit into W 2.5, the density of the W 80 tail at 400 uA
xpt1 vb2 vq  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt  vb2 vb2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* -----------------------------------------------------------------------------
* Follower sink leg
* -----------------------------------------------------------------------------
* one pfet unit into half a tail unit, the same density as vb2
xpv  vbo vp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnv  vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* -----------------------------------------------------------------------------
* Tail and pair replica
* -----------------------------------------------------------------------------
* An eighth of one pair device at two units sits from vcmi down to vt, the
* amplifier's tail node, about 0.2 V. xrt carries every replica current.
xpa1 vcmi vq  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpa2 vcmi vq  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xna  vcmi vcmi vt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt  vt  vss vss sky130_fd_pr__res_high_po w=1.41 l=8.5

* -----------------------------------------------------------------------------
* Load replica
* -----------------------------------------------------------------------------
* An eighth of one load device at two units, body at vpw, sits on vocm, so
* vb1 = VOCM + VGS2(VPW). xrc carries these two units, whose drop follows
* VGS/R, and one beta-multiplier unit, whose drop rises with temperature.
* The pair's VDS = VOCM - vt is 0.43 V at ss_cold, 0.50 V at tt and 0.56 V
* at ff_hot. The low cold value keeps VB1 0.17 V below 1.62 V at code 0, and
* the rise with temperature makes up the gain that the loads' body factor
* takes when hot.
xpb1 vb1 vq  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb2 vb1 vq  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlb  vb1 vb1 vocm vpw sky130_fd_pr__nfet_01v8_lvt w=1.93 l=0.5 ad=0.56 as=0.56 pd=4.44 ps=4.44
xpx  vocm vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrc  vocm vt vss sky130_fd_pr__res_high_po w=1.41 l=63

* -----------------------------------------------------------------------------
* Trim string top
* -----------------------------------------------------------------------------
* A second pair replica at a higher density puts vpwtop near VCMI, 0.3 to
* 0.46 V above VOCM. Four units feed it, and the string takes about 10 uA.
xpw1 vpwtop vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpw2 vpwtop vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpw3 vpwtop vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpw4 vpwtop vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnw  vpwtop vpwtop vt vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* -----------------------------------------------------------------------------
* Bias-good detector
* -----------------------------------------------------------------------------
* An eighth of a pfet unit charges cdly from the moment the core conducts, and
* cdly is cleared in power-down. The comparator xnd1 trips once cdly reaches
* its gate-source voltage at the current of the other eighth unit, xpd1. Both
* sides are referred to vss and fed from the core, so the delay does not move
* with the supply. Capacitor size: about 0.9 us at ss, 0.35 us at ff.
xpc  cdly vp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd  cdly vss sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
xnr  cdly pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long and narrow, so that its overdrive adds to the threshold where the core
* current is high
xnd1 early cdly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak pull-up of early
xpd1 early vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Supply-ramp hold
* While VDD rises faster than about 0.6 V/us, the current of xcr into rmp
* exceeds the sink xns (a thirtieth of the core diode), rmp stands near the
* clamp xnk's threshold, and xnh keeps cdly cleared. The delay then starts
* only at the end of the ramp, when the reference has settled. At a constant
* supply rmp sits at vss.
xcr  rmp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xnk  rmp rmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns  rmp vb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide, because the kick drives xpc hard while the core starts in the ramp
xnh  cdly rmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* biasok = NOR(early, rmp, pd)
* In a supply ramp with PD low, early sits at the fraction of VDD that its
* capacitance sets until the core runs, while rmp follows VDD up to the
* clamp. xng3 therefore holds biasok low from the supply at which an nfet
* conducts. The pull-ups have L 0.5, and xcok holds biasok low while
* nothing conducts.
xpg3 nor2 rmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg1 nor  early nor2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg2 biasok pd nor vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng1 biasok early vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xng2 biasok pd  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xng3 biasok rmp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 0.1 pF: half of it still let biasok reach 0.13 V in the ramp
xcok biasok vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------
* 0.86 pF on each distributed level holds it against the phase-edge kicks
* coupled through the gates of the amplifiers and followers
xcb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=14
xcb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=14
xcbo vbo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=14

.ends bias
