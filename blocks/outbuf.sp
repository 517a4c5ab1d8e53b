* =============================================================================
* outbuf.sp    pfet source-follower output stage
* =============================================================================
* Each follower sits in its own n-well tied to its source, so it has no body
* effect and its gain is gm/(gm + gds + gds of its source), 0.94 to 0.96
* over the corners. It sits above the amplifier output by one VSG, and the
* pfet sources keep their headroom to VDD at ss_cold.

.subckt outbuf inp inn outp outn vbo vdd vss

* -----------------------------------------------------------------------------
* Followers
* -----------------------------------------------------------------------------
* Low-threshold pfets, body at the source. L 0.35 is the kit's minimum for
* this device: the output common mode then stays near 1.18 V at ss_cold, so
* the sources keep 0.3 V at the top of a 0.3 V peak differential swing.
* W 80 carries 50 uA near weak inversion: gm 0.62 to 0.77 mS over the
* corners, a pole near 200 MHz with 0.5 pF of load.
xfp vss inp outp outp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
xfn vss inn outn outn sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------
* One unit of the bias mirror (W=5 L=0.5 carries 25 uA) sets the pfet
* mirror, and each source carries twice the diode's current, 50 uA. L 1
* keeps their gds below a tenth of the follower's, and at ss_cold they keep
* 0.44 V of VDS against 0.085 V of Vdsat at rest. vbo is 0 V in
* power-down: the diode then carries only the unit's leakage, and the
* sources twice that.
xref vbp vbo vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsp  outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xsn  outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

.ends outbuf
