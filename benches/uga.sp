* =============================================================================
* uga.sp    loop terms of one core copy, clocked on its own bias
* =============================================================================
* One filter core runs on its own bias, trim string and phase generator, as
* in the macro, so that its common-mode current loads VCMI and VOCM as the
* macro's does. A differential input pulse starts the ring, and the X states
* of both integrators are read once a period at their hold times. A least
* squares fit of the LDI update to the samples gives both retentions and
* both loop terms:
*   xA[n+1] = pA xA[n] - gA xB[n]
*   xB[n]   = pB xB[n-1] + gB xA[n]
* xA[n] is read 12 ns into period n (A holds after phase 1) and xB[n] 4 ns
* into period n + 1 (B holds after phase 2).
*
* The same samples give the two terms that reach the macro's output beside
* the loop. The pulse periods give the input term hA of
*   xA[n+1] = pA xA[n] - gA xB[n] + hA u[n+1]
* as the charge that the residual of row A carries over the pulse, per volt
* of differential source u. The X node of A steps when its update switches
* open (up by 13 % of its state at tt in the wake deck), so UGA A's output
* is lower in the update phase than in the hold. The mean of the output
* over period n, from one clock edge to the next, is fitted as
*   mean oA[n] = cA0 xA[n] + cA1 xA[n-1]
* since the previous state holds until phase 1 begins.
*
* The transient runs twice, with pulses of both signs, and each state is
* half the difference of the two runs. That cancels the amplifier offsets,
* the common-mode settling and the even-order terms.
*
* Figures:
*   retention_a, retention_b  pA, pB per period
*   loop_a, loop_b            gA, gB
*   pole_product              pA pB, the squared pole radius of the biquad
*   f0_core_mhz, q_core       poles of the fitted update
*   trim_gain                 the UGA gain error that the product implies,
*                             1 + (pA pB - radius_sq) / product_slope; the
*                             trim search aims it at 1, which puts the poles
*                             on the radius of f0 = 4.00 MHz, Q = 8
*   fit_residual              rms residual of both rows over the rms state
*   input_a                   hA, per volt of differential source
*   output_a0, output_a1      cA0, cA1
*   output_residual           rms residual of the output fit over its rms

* design values from scripts/coefficients.tcl (tests/design.test keeps them
* equal): r0 is pA at a gain of one on the straight line of pA against the
* UGA gain through the design point, arefresh that line's slope, radius_sq
* from f0 and Q, product_slope the relative change of pA pB per gain
.param r0=1.12973 arefresh=1.00301
.param radius_sq=0.95210 product_slope=1.27608
.csparam r0={r0}
.csparam arefresh={arefresh}
.csparam radius_sq={radius_sq}
.csparam product_slope={product_slope}
.param trim=16
.param sign=1
.param per=15.625n
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)}
+ t2={floor(trim/4)-2*floor(trim/8)} t1={floor(trim/2)-2*floor(trim/4)}
+ t0={trim-2*floor(trim/2)}

.include blocks/uga.sp
.include blocks/scnet.sp
.include blocks/bias.sp
.include blocks/trimdac.sp
.include blocks/clkgen.sp
.include blocks/outbuf.sp
.include blocks/wires/uga.sp
.include blocks/wires/scnet.sp
.include blocks/wires/bias.sp
.include blocks/wires/trimdac.sp
.include blocks/wires/clkgen.sp
.include blocks/wires/outbuf.sp

* -----------------------------------------------------------------------------
* Supplies, clock, controls
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vpd  pd  0 0
vrdy ready 0 0
vclk clk 0 pulse(0 {vdd} 0 100p 100p {per/2-100p} {per})
vt0  trim0 0 {t0*vdd}
vt1  trim1 0 {t1*vdd}
vt2  trim2 0 {t2*vdd}
vt3  trim3 0 {t3*vdd}
vt4  trim4 0 {t4*vdd}
vrst rst 0 pwl(0 {vdd} 260n {vdd} 260.1n 0)

xbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac
xwbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias_wires
xwtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac_wires

* -----------------------------------------------------------------------------
* Core copy, input pulse of 150 mV for three periods
* -----------------------------------------------------------------------------
* The integrators are held in reset for 16 periods, as the sequencer holds
* them in the macro. The first phases pull VCMI down by about 0.15 V at
* ss_cold, and it takes about 250 ns to come back, so a ring read earlier
* sees a moving common mode.
vip sp 0 pwl(0 0.5 265.6n 0.5 265.7n {0.5+0.075*sign} 312.4n {0.5+0.075*sign} 312.5n 0.5)
vin sn 0 pwl(0 0.5 265.6n 0.5 265.7n {0.5-0.075*sign} 312.4n {0.5-0.075*sign} 312.5n 0.5)
rip sp inp 1k
rin sn inn 1k

xclk  vdd 0 clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk clkgen
xwclk vdd 0 clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk clkgen_wires
xnet  inp inn xap xan xbp xbn oap oan obp obn tap tan tbp tbn vcmi
+     p1 p1b p1e p1eb p2 p2b p2e p2eb rst vdd 0 scnet
xa    xap xan oap oan vb1 vb2 vpw vdd 0 uga
xb    xbp xbn obp obn vb1 vb2 vpw vdd 0 uga
xout  oap oan outp outn vbo vdd 0 outbuf
xwnet xap xan xbp xbn tap tan tbp tbn 0 scnet_wires
xwa   xap xan oap oan 0 uga_wires
xwb   xbp xbn obp obn 0 uga_wires
xwout oap oan outp outn vbo vdd 0 outbuf_wires
cop   outp 0 0.5p
con   outn 0 0.5p

.control
set num_threads=1
save v(xap) v(xan) v(xbp) v(xbn) v(oap) v(oan) v(vb1) v(vcmi) v(vocm) i(vdd)
op
let ibias = -i(vdd)
if ibias < 300e-6
  echo "error: supply current of the bench is $&ibias A at the operating point, the bias did not start"
  quit 1
end

* Samples of periods 16 to 31: before, during and after the pulse of periods
* 17 to 19. A run whose measure fails stops, because a failed measure keeps
* its old value.
tran 0.1n 505n
let xa = v(xap)-v(xan)
let xb = v(xbp)-v(xbn)
let oa = v(oap)-v(oan)
let pa = vector(16)*0
let pb = vector(16)*0
let pm = vector(16)*0
let n = 0
while n < 16
  let ta = (n+16)*15.625n + 12n
  let tb = (n+17)*15.625n + 4n
  let tm = (n+16)*15.625n
  let tn = (n+17)*15.625n
  let sa = 1e9
  let sb = 1e9
  let sm = 1e9
  meas tran sa find xa at=$&ta
  meas tran sb find xb at=$&tb
  meas tran sm avg oa from=$&tm to=$&tn
  if (abs(sa) ge 1e9) or (abs(sb) ge 1e9) or (abs(sm) ge 1e9)
    echo "error: sample $&n of the positive run failed"
    quit 1
  end
  let pa[n] = sa
  let pb[n] = sb
  let pm[n] = sm
  let n = n + 1
end
meas tran vocm_v avg v(vocm) from=350n to=505n
meas tran vcmi_v avg v(vcmi) from=350n to=505n
meas tran vb1_v  avg v(vb1)  from=350n to=505n
set vocm_s = "$&vocm_v"
set vcmi_s = "$&vcmi_v"
set vb1_s = "$&vb1_v"
set positive = $curplot

alterparam sign=-1
reset
tran 0.1n 505n
let xa = v(xap)-v(xan)
let xb = v(xbp)-v(xbn)
let oa = v(oap)-v(oan)
let na = vector(16)*0
let nb = vector(16)*0
let nm = vector(16)*0
let n = 0
while n < 16
  let ta = (n+16)*15.625n + 12n
  let tb = (n+17)*15.625n + 4n
  let tm = (n+16)*15.625n
  let tn = (n+17)*15.625n
  let sa = 1e9
  let sb = 1e9
  let sm = 1e9
  meas tran sa find xa at=$&ta
  meas tran sb find xb at=$&tb
  meas tran sm avg oa from=$&tm to=$&tn
  if (abs(sa) ge 1e9) or (abs(sb) ge 1e9) or (abs(sm) ge 1e9)
    echo "error: sample $&n of the negative run failed"
    quit 1
  end
  let na[n] = sa
  let nb[n] = sb
  let nm[n] = sm
  let n = n + 1
end

* -----------------------------------------------------------------------------
* Least squares of both rows of the update
* -----------------------------------------------------------------------------
let whole_a = ({$positive}.pa - na)/2
let whole_b = ({$positive}.pb - nb)/2
let whole_m = ({$positive}.pm - nm)/2

* the ring after the pulse, periods 21 to 31
let a = vector(11)*0
let b = vector(11)*0
let n = 0
while n < 11
  let a[n] = whole_a[n+5]
  let b[n] = whole_b[n+5]
  let n = n + 1
end
let state_a = a[0]
let state_b = b[0]
if (abs(state_a) lt 2e-3) or (abs(state_b) lt 2e-3)
  echo "error: no ring to fit (first states $&state_a, $&state_b V)"
  quit 1
end

* row A: a[n+1] from a[n] and b[n]
let a0 = vector(10)*0
let a1 = vector(10)*0
let b0 = vector(10)*0
let b1 = vector(10)*0
let n = 0
while n < 10
  let a0[n] = a[n]
  let a1[n] = a[n+1]
  let b0[n] = b[n]
  let b1[n] = b[n+1]
  let n = n + 1
end
let saa = mean(a0*a0)
let sab = mean(a0*b0)
let sbb = mean(b0*b0)
let sya = mean(a1*a0)
let syb = mean(a1*b0)
let det_a = saa*sbb - sab*sab
let retention_a = (sya*sbb - syb*sab)/det_a
let loop_a = -(saa*syb - sab*sya)/det_a
let res_a = a1 - retention_a*a0 + loop_a*b0

* row B: b[n+1] from b[n] and a[n+1]
let sbb = mean(b0*b0)
let sba = mean(b0*a1)
let saa = mean(a1*a1)
let syb = mean(b1*b0)
let sya = mean(b1*a1)
let det_b = sbb*saa - sba*sba
let retention_b = (syb*saa - sya*sba)/det_b
let loop_b = (sbb*sya - sba*syb)/det_b
let res_b = b1 - retention_b*b0 - loop_b*a1
let fit_residual = sqrt((mean(res_a*res_a) + mean(res_b*res_b))/(mean(a1*a1) + mean(b1*b1)))

* poles of [[pA, -gA], [gB pA, pB - gA gB]]
let pole_product = retention_a*retention_b
let trace = retention_a + retention_b - loop_a*loop_b
let radius = sqrt(pole_product)
let cosine = trace/(2*radius)
if (pole_product ge 1) or (abs(cosine) ge 1)
  echo "error: the fitted update has no decaying ring (product $&pole_product, cosine $&cosine)"
  quit 1
end
let angle = atan(sqrt(1 - cosine*cosine)/cosine)
let sigma = -ln(radius)*64e6
let omega_d = angle*64e6
let omega_0 = sqrt(sigma*sigma + omega_d*omega_d)
let f0_core_mhz = omega_0/(2*pi)/1e6
let q_core = omega_0/(2*sigma)
let trim_gain = 1 + (pole_product - radius_sq)/product_slope

* -----------------------------------------------------------------------------
* Input term and output mean
* -----------------------------------------------------------------------------
* Residuals of row A from period 16 to 21, over the charge of the pulse
* (three periods of 0.15 V). At ss_cold the first pulse period also carries
* about 5 % more, which the period after the pulse returns: a term of the
* input's change, which sums to zero here and moves the gain at 4 MHz by
* less than 0.05 dB.
let charge = 0
let n = 0
while n < 5
  let charge = charge + whole_a[n+1] - retention_a*whole_a[n] + loop_a*whole_b[n]
  let n = n + 1
end
let input_a = charge/(3*0.15)

* mean of period n against xA[n] and xA[n-1], periods 21 to 31
let m1 = vector(11)*0
let a_now = vector(11)*0
let a_before = vector(11)*0
let n = 0
while n < 11
  let m1[n] = whole_m[n+5]
  let a_now[n] = whole_a[n+5]
  let a_before[n] = whole_a[n+4]
  let n = n + 1
end
let s00 = mean(a_now*a_now)
let s01 = mean(a_now*a_before)
let s11 = mean(a_before*a_before)
let sy0 = mean(m1*a_now)
let sy1 = mean(m1*a_before)
let det_m = s00*s11 - s01*s01
let output_a0 = (sy0*s11 - sy1*s01)/det_m
let output_a1 = (s00*sy1 - s01*sy0)/det_m
let res_m = m1 - output_a0*a_now - output_a1*a_before
let output_residual = sqrt(mean(res_m*res_m)/mean(m1*m1))

echo "state_a = $&state_a"
echo "state_b = $&state_b"
echo "retention_a = $&retention_a"
echo "retention_b = $&retention_b"
echo "loop_a = $&loop_a"
echo "loop_b = $&loop_b"
echo "pole_product = $&pole_product"
echo "f0_core_mhz = $&f0_core_mhz"
echo "q_core = $&q_core"
echo "fit_residual = $&fit_residual"
echo "trim_gain = $&trim_gain"
echo "input_a = $&input_a"
echo "output_a0 = $&output_a0"
echo "output_a1 = $&output_a1"
echo "output_residual = $&output_residual"
echo "vocm = $vocm_s"
echo "vcmi = $vcmi_s"
echo "vb1 = $vb1_s"
rusage totalcputime
.endc
.end
