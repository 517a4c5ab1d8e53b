* =============================================================================
* outbuf.sp    estimated wire loads on the output stage ports
* =============================================================================
* Plain capacitors to vss stand for routing that is not drawn yet. They are
* estimates, not devices, and go when the block is extracted.

.subckt outbuf_wires inp inn outp outn vbo vdd vss

* from the band-pass amplifier outputs
cinp  inp  vss 10f
cinn  inn  vss 10f

* to the pins
coutp outp vss 20f
coutn outn vss 20f

* bias line from the bias block
cvbo  vbo  vss 20f

.ends outbuf_wires
