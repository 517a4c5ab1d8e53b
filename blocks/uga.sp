* =============================================================================
* uga.sp    open-loop fully differential unity-gain amplifier
* =============================================================================
* Gain is gm1/(gm2+gmb2): pair and diode loads at the same current and an
* overdrive near 0.2 V, so their square-law transfers cancel. The loads sit in
* one deep n-well and their p-well (vpw) trims the gain through gmb2.

.subckt uga inp inn outp outn vb1 vb2 vpw vdd vss

* input pair, in the substrate
* W/L of pair over load is about (1+gmb2/gm2)^2 for unity gain at mid trim
xm1  outn inp  tail vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2  outp inn  tail vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* diode loads, deep n-well, gate at the VB1 replica level
* L = 0.5 keeps the pole above 400 MHz; longer L reverses the trim slope.
* W = 10.28 (4 fingers of 2.57) takes back the 1.3 % of clocked gain, uga
* bench at tt and code 16, that the drawn cell showed with 4 fingers of 2.5.
xm3  vdd  vb1  outp vpw  sky130_fd_pr__nfet_01v8_lvt w=10.28 l=0.5 ad=2.98 as=2.98 pd=21.14 ps=21.14
xm4  vdd  vb1  outn vpw  sky130_fd_pr__nfet_01v8_lvt w=10.28 l=0.5 ad=2.98 as=2.98 pd=21.14 ps=21.14

* tail, 8 bias units of 25 uA
xm5  tail vb2  vss  vss  sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends uga
