* =============================================================================
* uga.sp    estimated wire loads of one UGA
* =============================================================================
* Dropped once the amplifier is drawn and extracted.

.subckt uga_wires inp inn outp outn vss
cwip inp  vss 4f
cwin inn  vss 4f
* outputs run to both integrators and the follower
cwop outp vss 25f
cwon outn vss 25f
.ends uga_wires
