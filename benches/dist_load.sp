* =============================================================================
* dist_load.sp    bias distribution load of the bias benches
* =============================================================================
* Tail and reference drains sit at their operating levels (tt) on bench
* sources. The load sources follow VOCM, as the amplifier outputs do.
.subckt dist_load vddl vss vpw vb1 vb2 vbo vcmi vocm
vtail ntail vss 0.19
vref  nref  vss 0.72
eout  nout  vss vocm vss 1
* amplifier tails, W = 80 each
xta ntail vb2 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtb ntail vb2 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=10 ad=23.2 as=23.2 pd=160.58 ps=160.58
* the output stage's reference unit, W = 5, into its pfet diode (0.72 V)
xsa nref  vbo vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* amplifier loads on vb1, two of W = 15.45 in each amplifier
xla vddl vb1 nout vpw sky130_fd_pr__nfet_01v8_lvt w=15.45 l=0.5 nf=4 ad=4.48 as=4.48 pd=31.48 ps=31.48
xlb vddl vb1 nout vpw sky130_fd_pr__nfet_01v8_lvt w=15.45 l=0.5 nf=4 ad=4.48 as=4.48 pd=31.48 ps=31.48
xlc vddl vb1 nout vpw sky130_fd_pr__nfet_01v8_lvt w=15.45 l=0.5 nf=4 ad=4.48 as=4.48 pd=31.48 ps=31.48
xld vddl vb1 nout vpw sky130_fd_pr__nfet_01v8_lvt w=15.45 l=0.5 nf=4 ad=4.48 as=4.48 pd=31.48 ps=31.48
* vcmi decoupling in the network, 2 pF
xca vcmi vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcb vcmi vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* load p-well to deep n-well, estimated from the well area
cwell vpw vss 0.5p
.ends dist_load
