* =============================================================================
* scnet.sp    switches and capacitors of both integrators
* =============================================================================
* Integrator A takes charge in phase 1 and integrator B in phase 2. Every
* branch capacitor of a side shares one top-plate node (ta, tb). In its
* precharge phase the top plate sits at VCMI and the bottom plate at the
* opposite-side output of its own UGA, so the capacitor leaves carrying the
* state and no common-mode shift. In the update phase the top plate joins the
* X node and the bottom plate moves to the branch input. C22 is floating
* between X+ and X- and carries the state across both phases.

.subckt scnet inp inn xap xan xbp xbn oap oan obp obn tap tan tbp tbn vcmi
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst vdd vss

* -----------------------------------------------------------------------------
* Integrator A, top plates
* -----------------------------------------------------------------------------
* X-side gates: at ss_cold the X nodes sit near 0.85 V, where the nfet is
* nearly off and the pfet carries the conduction; pfet 16 um and nfet 4 um
* settle the update with about 0.8 ns on 0.6 pF there (8 um gave 1.5 ns)
xsa1pn tap p1e  xap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1pp tap p1eb xap vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsa1nn tan p1e  xan vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1np tan p1eb xan vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* precharge to VCMI, with the same gates as the X side
xsa2pn tap p2e  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2pp tap p2eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsa2nn tan p2e  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2np tan p2eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* -----------------------------------------------------------------------------
* Integrator A, input branch C1 (2 units and a 3.6 um cap)
* -----------------------------------------------------------------------------
* input common mode 0.50 V, so an nfet passes it through the 1 kohm source
xsi1p b1p p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi1n b1n p1 inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* refresh from the opposite output
xsi2pn b1p p2  oan vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi2pp b1p p2b oan vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi2nn b1n p2  oap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi2np b1n p2b oap vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xc1p1 tap b1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1p2 tap b1p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* rest of C1 for 0 dB at f0, outside the unit match
xc1p3 tap b1p sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xc1n1 tan b1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n2 tan b1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n3 tan b1n sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* -----------------------------------------------------------------------------
* Integrator A, damping C2 (24 fF)
* -----------------------------------------------------------------------------
* Bottom plate on VSS: charge sharing with a plate held at VCMI damps the
* difference and pulls the X common mode to VCMI. Sized with the retentions
* that the uga bench measures, so that pA pB sits on the pole radius of Q = 8
* at mid code (scripts/coefficients.tcl).
xc2p tap vss sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
xc2n tan vss sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49

* -----------------------------------------------------------------------------
* Integrator A, feedback branch C3 from UGA B (16 units)
* -----------------------------------------------------------------------------
* cross-coupled to UGA B for negative loop gain
xs31pn b3p p1  obn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs31pp b3p p1b obn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs31nn b3n p1  obp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs31np b3n p1b obp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

xs32pn b3p p2  oan vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs32pp b3p p2b oan vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs32nn b3n p2  oap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs32np b3n p2b oap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

xc3p tap b3p mim_unit16
xc3n tan b3n mim_unit16

* -----------------------------------------------------------------------------
* Integrator A, C22
* -----------------------------------------------------------------------------
* predistorted for the extracted UGA input and the estimated switch and run
* parasitics, two halves in anti-parallel so that each X node sees one
* bottom plate
xc22a1 xap xan sky130_fd_pr__cap_mim_m3_1 w=10.96 l=10.96
xc22a2 xan xap sky130_fd_pr__cap_mim_m3_1 w=10.96 l=10.96

* -----------------------------------------------------------------------------
* Integrator B, top plates
* -----------------------------------------------------------------------------
xsb1pn tbp p2e  xbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1pp tbp p2eb xbp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb1nn tbn p2e  xbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1np tbn p2eb xbn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

xsb2pn tbp p1e  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2pp tbp p1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb2nn tbn p1e  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2np tbn p1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* -----------------------------------------------------------------------------
* Integrator B, branch C4 from UGA A (16 units)
* -----------------------------------------------------------------------------
xs41pn b4p p2  oap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs41pp b4p p2b oap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs41nn b4n p2  oan vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs41np b4n p2b oan vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

xs42pn b4p p1  obn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs42pp b4p p1b obn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs42nn b4n p1  obp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs42np b4n p1b obp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

xc4p tbp b4p mim_unit16
xc4n tbn b4n mim_unit16

xc22b1 xbp xbn sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62
xc22b2 xbn xbp sky130_fd_pr__cap_mim_m3_1 w=7.62 l=7.62

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------
* X nodes to VCMI while rst is high, which clears C22 of both integrators
xrinv rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_2
xsrap xap rst  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrapp xap rstb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsran xan rst  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsranp xan rstb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrbp xbp rst  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrbpp xbp rstb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrbn xbn rst  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrbnp xbn rstb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* VCMI decoupling
* -----------------------------------------------------------------------------
* absorbs the top-plate precharge charge of every phase
xcdec vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends scnet

* -----------------------------------------------------------------------------
* Sixteen unit capacitors
* -----------------------------------------------------------------------------
* Units are separate instances so that each takes its own mismatch draw.
.subckt mim_unit16 top bottom
xu1  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu2  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu5  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu6  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu7  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu8  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu9  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu10 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu11 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu12 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu13 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu14 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu15 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu16 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends mim_unit16
