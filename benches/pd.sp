* =============================================================================
* pd.sp    whole-circuit supply current in power-down, clock running
* =============================================================================
* PD stays high and CLK keeps toggling at 64 MHz. The current is the mean of
* a transient over whole clock periods, never an operating point, because a
* failed operating point leaves latches in an undefined state. At tt the
* current between clock edges is a few nA and the mean is set by the edge
* charge, so the step is held to 0.2 ns and the edges set their own steps.
* A 20 ps step read 0.829 uA against 0.763 uA at tt.

.param per=15.625n

.include blocks/uga.sp
.include blocks/scnet.sp
.include blocks/bias.sp
.include blocks/trimdac.sp
.include blocks/clkgen.sp
.include blocks/sequencer.sp
.include blocks/outbuf.sp
.include blocks/ansa_biquad.sp
.include blocks/wires/uga.sp
.include blocks/wires/scnet.sp
.include blocks/wires/bias.sp
.include blocks/wires/trimdac.sp
.include blocks/wires/clkgen.sp
.include blocks/wires/sequencer.sp
.include blocks/wires/outbuf.sp

vdd  vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p {per/2-100p} {per})
vpd  pd  0 {vdd}
vt0  trim0 0 0
vt1  trim1 0 0
vt2  trim2 0 0
vt3  trim3 0 0
vt4  trim4 0 {vdd}
vip  sp 0 0.5
vin  sn 0 0.5
rip  sp inp 1k
rin  sn inn 1k

xdut inp inn clk pd trim0 trim1 trim2 trim3 trim4 outp outn ready vdd 0 ansa_biquad
clp outp 0 0.5p
cln outn 0 0.5p

.control
set num_threads=1
save i(vdd)
tran 0.2n 500n
meas tran ipd avg i(vdd) from=187.5n to=500n
let idd_ua = -ipd*1e6
echo "idd_ua = $&idd_ua"
rusage totalcputime
.endc
.end
