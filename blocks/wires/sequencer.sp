* =============================================================================
* sequencer.sp    estimated wire loads on the sequencer ports
* =============================================================================
* Plain capacitors to vss stand for routing that is not drawn yet. They are
* estimates, not devices, and go when the block is extracted.

.subckt sequencer_wires clk pd biasok rst ready vdd vss

* inputs
cclk    clk    vss 5f
cpd     pd     vss 5f
cbiasok biasok vss 10f

* reset runs to every integrator reset switch
crst    rst    vss 30f

* ready runs to the pin and to clkgen
cready  ready  vss 15f

.ends sequencer_wires
