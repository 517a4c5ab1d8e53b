* =============================================================================
* ansa_biquad.sp    top netlist of the bandpass biquad macro
* =============================================================================
* Connects the leaf cells only. Benches include the leaf cells and the wire
* files beside this netlist.

.subckt ansa_biquad inp inn clk pd trim0 trim1 trim2 trim3 trim4 outp outn ready
+ vdd vss

* -----------------------------------------------------------------------------
* Bias, trim, clocks, sequencer
* -----------------------------------------------------------------------------
xbias  vdd vss pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xtrim  vdd vss pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac
xclk   vdd vss clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk clkgen
xseq   sclk pd biasok rst ready vdd vss sequencer

* -----------------------------------------------------------------------------
* Filter core
* -----------------------------------------------------------------------------
xnet   inp inn xap xan xbp xbn oap oan obp obn tap tan tbp tbn vcmi
+      p1 p1b p1e p1eb p2 p2b p2e p2eb rst vdd vss scnet
xugaa  xap xan oap oan vb1 vb2 vpw vdd vss uga
xugab  xbp xbn obp obn vb1 vb2 vpw vdd vss uga
xout   oap oan outp outn vbo vdd vss outbuf

* -----------------------------------------------------------------------------
* Estimated wiring
* -----------------------------------------------------------------------------
xwnet  xap xan xbp xbn tap tan tbp tbn vss scnet_wires
xwugaa xap xan oap oan vss uga_wires
xwugab xbp xbn obp obn vss uga_wires
xwbias vdd vss pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias_wires
xwtrim vdd vss pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac_wires
xwclk  vdd vss clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk clkgen_wires
xwseq  sclk pd biasok rst ready vdd vss sequencer_wires
xwout  oap oan outp outn vbo vdd vss outbuf_wires

.ends ansa_biquad
