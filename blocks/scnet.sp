* =============================================================================
* scnet.sp    switches and capacitors of both integrators
* =============================================================================
* Integrator A takes charge in phase 1 and integrator B in phase 2. Every
* branch capacitor of a side shares one top-plate node (ta, tb). In its
* precharge phase the top plate sits at VCMI and the bottom plate at the
* opposite-side output of its own UGA, so the capacitor leaves carrying the
* state and no common-mode shift. In the update phase the top plate joins the
* X node and the bottom plate moves to the branch input. C22 is floating
* between X+ and X- and carries the state across both phases. The undamping
* branches move their bottom plate from the opposite-side to the same-side
* output of their own UGA, which returns the refresh loss of a UGA gain
* below one.

.subckt scnet inp inn xap xan xbp xbn oap oan obp obn tap tan tbp tbn vcmi
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst vdd vss

* -----------------------------------------------------------------------------
* Integrator A, top plates
* -----------------------------------------------------------------------------
* X-side gates: at ss_cold the X nodes sit near 0.97 V, where the nfet is
* nearly off and the pfet carries the conduction. A's branches hold 1.15 pF,
* twice B's, so its gates are twice B's width: with B's size the loop term
* of A read 7.6 % below tt at ss_cold on the uga bench, with this one 2.2 %
xsa1pn tap p1e  xap vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsa1pp tap p1eb xap vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsa1nn tan p1e  xan vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsa1np tan p1eb xan vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* precharge to VCMI, with the same gates as the X side
xsa2pn tap p2e  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsa2pp tap p2eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsa2nn tan p2e  vcmi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsa2np tan p2eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* -----------------------------------------------------------------------------
* Integrator A, input branch C1 (2 units and a 3.3 um cap)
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
xc1p3 tap b1p sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xc1n1 tan b1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n2 tan b1n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n3 tan b1n sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* -----------------------------------------------------------------------------
* Integrator A, undamping branch (6 units)
* -----------------------------------------------------------------------------
* The bottom plate steps by twice the output inside the update, in a loop
* through UGA A, so its switches get twice the conductance per fF of C1's.
* precharge on the opposite output
xsu2pn buap p2  oan vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsu2pp buap p2b oan vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsu2nn buan p2  oap vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsu2np buan p2b oap vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* update on the same-side output
xsu1pn buap p1  oap vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsu1pp buap p1b oap vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsu1nn buan p1  oan vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsu1np buan p1b oan vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

xcuap tap buap mim_units6
xcuan tan buan mim_units6

* -----------------------------------------------------------------------------
* Integrator A, feedback branch C3 from UGA B (27 units)
* -----------------------------------------------------------------------------
* cross-coupled to UGA B for negative loop gain; W 6.5 keeps the settling
* time of the 16-unit branch with W 4
xs31pn b3p p1  obn vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xs31pp b3p p1b obn vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 ad=1.885 as=1.885 pd=13.58 ps=13.58
xs31nn b3n p1  obp vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xs31np b3n p1b obp vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 ad=1.885 as=1.885 pd=13.58 ps=13.58

xs32pn b3p p2  oan vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xs32pp b3p p2b oan vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 ad=1.885 as=1.885 pd=13.58 ps=13.58
xs32nn b3n p2  oap vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xs32np b3n p2b oap vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 ad=1.885 as=1.885 pd=13.58 ps=13.58

xc3p tap b3p mim_units27
xc3n tan b3n mim_units27

* -----------------------------------------------------------------------------
* Integrator A, C22
* -----------------------------------------------------------------------------
* predistorted for the UGA input, switch and run parasitics that the f0 of
* the extracted core gives, two halves in anti-parallel so that each X node
* sees one bottom plate
xc22a1 xap xan sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
xc22a2 xan xap sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42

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
* Integrator B, branch C4 from UGA A (14 units)
* -----------------------------------------------------------------------------
xs41pn b4p p2  oap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs41pp b4p p2b oap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs41nn b4n p2  oan vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs41np b4n p2b oan vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

xs42pn b4p p1  obn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs42pp b4p p1b obn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs42nn b4n p1  obp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs42np b4n p1b obp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

xc4p tbp b4p mim_units14
xc4n tbn b4n mim_units14

* -----------------------------------------------------------------------------
* Integrator B, undamping branch (5 units)
* -----------------------------------------------------------------------------
* precharge on the opposite output
xsv1pn bubp p1  obn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsv1pp bubp p1b obn vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsv1nn bubn p1  obp vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsv1np bubn p1b obp vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58

* update on the same-side output
xsv2pn bubp p2  obp vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsv2pp bubp p2b obp vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsv2nn bubn p2  obn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsv2np bubn p2b obn vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58

xcubp tbp bubp mim_units5
xcubn tbn bubn mim_units5

* -----------------------------------------------------------------------------
* Integrator B, C22
* -----------------------------------------------------------------------------
xc22b1 xbp xbn sky130_fd_pr__cap_mim_m3_1 w=9.68 l=9.68
xc22b2 xbn xbp sky130_fd_pr__cap_mim_m3_1 w=9.68 l=9.68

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
* Unit arrays
* -----------------------------------------------------------------------------
* Units are separate instances so that each takes its own mismatch draw.
.subckt mim_units27 top bottom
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
xu17 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu18 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu19 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu20 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu21 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu22 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu23 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu24 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu25 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu26 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu27 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends mim_units27

.subckt mim_units14 top bottom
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
.ends mim_units14

.subckt mim_units6 top bottom
xu1  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu2  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu5  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu6  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends mim_units6

.subckt mim_units5 top bottom
xu1  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu2  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu3  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu4  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xu5  top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends mim_units5
