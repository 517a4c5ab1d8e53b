* =============================================================================
* uga.sp    open-loop fully differential unity-gain amplifier
* =============================================================================
* Gain is gm1/(gm2+gmb2+gds1+gds2), about 0.83. Pair and diode loads carry
* the same current at the same overdrive, near 0.2 V, so the cubic terms of
* their transfers cancel. The loads sit in one deep n-well and their p-well
* (vpw) trims the gain through gmb2.
* Finger counts are those of the drawn cell, because the kit's models are
* binned by the width of one finger.

.subckt uga inp inn outp outn vb1 vb2 vpw vdd vss

* input pair, in the substrate
* W 16 gives 0.2 V of overdrive at 200 uA and 8 um2 of gate for matching.
xm1  outn inp  tail vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2  outp inn  tail vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* diode loads, deep n-well, gate at the VB1 replica level
* W 15.45 holds k3 at +0.01 to +0.03 /V2 over the corners at code 16.
xm3  vdd  vb1  outp vpw  sky130_fd_pr__nfet_01v8_lvt w=15.45 l=0.5 nf=4 ad=4.48 as=4.48 pd=31.48 ps=31.48
xm4  vdd  vb1  outn vpw  sky130_fd_pr__nfet_01v8_lvt w=15.45 l=0.5 nf=4 ad=4.48 as=4.48 pd=31.48 ps=31.48

* tail, 400 uA: 32 tail-reference units into W 80 at the density of vb2
xm5  tail vb2  vss  vss  sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=10 ad=23.2 as=23.2 pd=160.58 ps=160.58

.ends uga
