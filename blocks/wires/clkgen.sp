* =============================================================================
* clkgen.sp    estimated wire loads on the clock generator ports
* =============================================================================
* Plain capacitors to vss stand for routing that is not drawn yet. They are
* estimates, not devices, and go when the block is extracted.

.subckt clkgen_wires vdd vss clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk

* inputs
cclk   clk   vss 5f
cpd    pd    vss 5f
cready ready vss 5f

* phases, routed across both integrators
cp1    p1    vss 40f
cp1b   p1b   vss 40f
cp1e   p1e   vss 40f
cp1eb  p1eb  vss 40f
cp2    p2    vss 40f
cp2b   p2b   vss 40f
cp2e   p2e   vss 40f
cp2eb  p2eb  vss 40f

* sequencer clock
csclk  sclk  vss 10f

.ends clkgen_wires
