* =============================================================================
* trimdac.sp    estimated wire loads of the trim selector
* =============================================================================

.subckt trimdac_wires vdd vss pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw

* p-well feed runs to both amplifiers and the load replica
cvpw    vpw    vss 30f

* code and control inputs
ctrim0  trim0  vss 3f
ctrim1  trim1  vss 3f
ctrim2  trim2  vss 3f
ctrim3  trim3  vss 3f
ctrim4  trim4  vss 3f
cpd     pd     vss 3f
cvpwtop vpwtop vss 5f

.ends trimdac_wires
