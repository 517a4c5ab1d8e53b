* =============================================================================
* bias.sp    estimated wire loads of the bias distribution
* =============================================================================
* Routing outside the drawn cell. Nets local to the cell come from its
* extracted netlist.

.subckt bias_wires vdd vss pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok

* long distribution to both amplifiers and the followers
cvb1    vb1    vss 40f
cvb2    vb2    vss 40f
cvcmi   vcmi   vss 50f
cvbo    vbo    vss 30f

* lines to the trim string and sequencer
cvpwtop vpwtop vss 5f
cpd     pd     vss 5f
cbiasok biasok vss 10f

.ends bias_wires
