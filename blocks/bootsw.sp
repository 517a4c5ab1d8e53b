* =============================================================================
* bootsw.sp    thick-oxide top-plate switch on a doubled phase
* =============================================================================
* The gate swings from VSS to the pumped rail of blocks/boost.sp, about
* 2 VDD, so the switch keeps over 1 V of overdrive at the X level of every
* corner. Nothing but its own gate touches the top plate or the X node.

.subckt bootsw a b g vss

* 3.5 um for the slow process at 85 C and 1.62 V, where 2 um left 0.8 %
* on the 325 fF top plate; now about 8 time constants in the phase. Wider
* only adds overlap and channel charge.
xsw   a g b vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58

.ends bootsw
