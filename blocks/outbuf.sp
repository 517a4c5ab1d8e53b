* =============================================================================
* outbuf.sp    native source-follower output stage
* =============================================================================

.subckt outbuf inp inn outp outn vbo vdd vss

* -----------------------------------------------------------------------------
* Followers
* -----------------------------------------------------------------------------
* Native devices, L at the kit's minimum of 0.5 um for this model. Their
* threshold is near zero, so the output sits close to the input common mode
* and the sinks keep their headroom at ss_cold. W=20 keeps the gate load on
* the amplifier output near 30 fF.
xfp vdd inp outp vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfn vdd inn outn vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* -----------------------------------------------------------------------------
* Sinks
* -----------------------------------------------------------------------------
* Four units of the bias mirror (W=5 L=0.5 carries 25 uA), 100 uA per side.
* vbo is 0 V in power-down, which turns them off.
xsp outp vbo vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn outn vbo vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends outbuf
