* =============================================================================
* uga.sp    estimated wire loads of one UGA
* =============================================================================
* Routing outside the drawn cell, which its extraction leaves out. The
* wiring inside the cell comes from the extracted netlist.

.subckt uga_wires inp inn outp outn vss
* outputs run to both integrators and the follower
cwop outp vss 25f
cwon outn vss 25f
.ends uga_wires
