* =============================================================================
* scnet.sp    estimated wire loads of the switched-capacitor network
* =============================================================================
* Dropped once the network is drawn and extracted. The top-plate nodes carry
* the capm plate and its strap, the X nodes the run to the UGA gates.

.subckt scnet_wires xap xan xbp xbn tap tan tbp tbn vss
cwxap xap vss 6f
cwxan xan vss 6f
cwxbp xbp vss 6f
cwxbn xbn vss 6f
cwtap tap vss 5f
cwtan tan vss 5f
cwtbp tbp vss 5f
cwtbn tbn vss 5f
.ends scnet_wires
