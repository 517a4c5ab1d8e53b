* =============================================================================
* two_tone.sp    whole-circuit two-tone run at 3.95 and 4.05 MHz
* =============================================================================
* PD falls at 20 ns, so the bias starts from the zero-current state, and
* both tones run from t = 0. Their differential amplitudes come from
* two_tone.tcl. The differential output and READY are written for the
* intermodulation analysis, whose window of 20 us ends with the record. The
* common modes are averaged over its last microsecond.

.param trim=16
.param amplitude_low=0.07
.param amplitude_high=0.07
.param stop=24u
.param per=15.625n
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)}
+ t2={floor(trim/4)-2*floor(trim/8)} t1={floor(trim/2)-2*floor(trim/4)}
+ t0={trim-2*floor(trim/2)}
.csparam stop={stop}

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

* -----------------------------------------------------------------------------
* Supplies, clock, controls
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p {per/2-100p} {per})
vpd  pd  0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vt0  trim0 0 {t0*vdd}
vt1  trim1 0 {t1*vdd}
vt2  trim2 0 {t2*vdd}
vt3  trim3 0 {t3*vdd}
vt4  trim4 0 {t4*vdd}

* 1 kohm per side at a 0.50 V common mode
vip  sp  0  sin(0.5 {amplitude_low/2} 3.95meg)
vin  sn  0  sin(0.5 {-amplitude_low/2} 3.95meg)
vip2 sp2 sp sin(0 {amplitude_high/2} 4.05meg)
vin2 sn2 sn sin(0 {-amplitude_high/2} 4.05meg)
rip  sp2 inp 1k
rin  sn2 inn 1k

* -----------------------------------------------------------------------------
* Macro and loads
* -----------------------------------------------------------------------------
xdut inp inn clk pd trim0 trim1 trim2 trim3 trim4 outp outn ready vdd 0 ansa_biquad
clp outp 0 0.5p
cln outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(xdut.oap) v(xdut.oan) v(xdut.xap) v(xdut.xan)
tran 0.2n $&stop
let out = v(outp)-v(outn)
let ready_v = v(ready)
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat out ready_v
let xcm_v = (v(xdut.xap)+v(xdut.xan))/2
let ocm_v = (v(xdut.oap)+v(xdut.oan))/2
let outcm_v = (v(outp)+v(outn))/2
let from = stop-1u
meas tran xcm avg xcm_v from=$&from to=$&stop
meas tran ocm avg ocm_v from=$&from to=$&stop
meas tran outcm avg outcm_v from=$&from to=$&stop
echo "x_cm = $&xcm"
echo "uga_out_cm = $&ocm"
echo "out_cm = $&outcm"
.endc
.end
