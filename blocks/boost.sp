* =============================================================================
* boost.sp    doubled-phase drivers and their charge pump
* =============================================================================
* Every device is g5v0d10v5, so the cell holds no thin oxide at all.

.subckt boost p1 p1b p1e p1eb p2e p2eb g1 g2 vdd vss

* -----------------------------------------------------------------------------
* Flying-capacitor drivers
* -----------------------------------------------------------------------------
* Thick oxide as well, although they run from VDD: the phase lines overshoot
* VDD, and at 1.98 V any thin gate on them or on a node kicked by them would
* exceed 1.98 V. p1 and p1b run through matched paths, so the two bottom
* plates stay complementary to within the clkgen complement skew. The pfets
* are three times the nfets for the weaker thick pfet at ss_cold.
xpna  pra p1  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppa  pra p1  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpnb  prb p1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppb  prb p1b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 1 pF bottom plates, edges well inside the 7.8 ns half period at ss_cold
xdna  bota pra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdpa  bota pra vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdnb  botb prb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdpb  botb prb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* -----------------------------------------------------------------------------
* Cross-coupled doubler
* -----------------------------------------------------------------------------
* 1 pF each; the rail settles near 1.77 VDD under both drivers
xcfa  fla bota sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcfb  flb botb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* refill to VDD; wide because VSB = VDD leaves little overdrive at ss_cold
xmna  vdd flb fla vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb  vdd fla flb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* transfer to the rail with VGS = VDD, n-well on the rail
xmpa  rail flb fla rail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpb  rail fla flb rail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* -----------------------------------------------------------------------------
* Reservoir
* -----------------------------------------------------------------------------
* 2 pF against about 0.25 pC drawn at each gate edge, 0.10 to 0.15 V of
* ripple
xcres rail vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* -----------------------------------------------------------------------------
* Phase 1 level shifter and driver
* -----------------------------------------------------------------------------
* input pair on the early phases, 4 um for VDD of gate drive at ss_cold
x1na  h1a p1e  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
x1nb  h1b p1eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a quarter of the pull-down, which has only VDD on its gate
x1pa  h1a h1b rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1pb  h1b h1a rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* g1 follows h1b, which falls directly with p1eb, so the switches open
* fast and close late. Minimum nfet, pfet doubled for a balanced inverter
* on the full rail.
x1bn  k1 h1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
x1bp  k1 h1b rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um each for four switch gates and 30 fF of run
x1on  g1 k1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
x1op  g1 k1 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Phase 2 level shifter and driver
* -----------------------------------------------------------------------------
* sizes as phase 1
x2na  h2a p2e  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2nb  h2b p2eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2pa  h2a h2b rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2pb  h2b h2a rail rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2bn  k2 h2b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2bp  k2 h2b rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
x2on  g2 k2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2op  g2 k2 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends boost
