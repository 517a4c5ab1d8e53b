* =============================================================================
* uga.sp    retention of both integrators, clocked by the phase generator
* =============================================================================
* Two copies of the filter core run on one bias and trim string, each with
* its own phase generator so that every phase line carries the load it has
* in the macro. In copy A the X nodes of integrator B are held at VCMI, so
* integrator A sees no feedback, and a differential input pulse leaves a
* state on it. In copy B the X nodes of integrator A are driven with a
* differential pulse, which leaves a state on integrator B. Each state then
* decays by the retention of its integrator per period (pA, pB).
*
* The transient runs twice, with the pulses of both signs, and the state is
* half the difference of the two runs. That cancels the amplifier offsets,
* the common-mode settling of the first hundreds of nanoseconds and the
* even-order terms, which a single run mistakes for a change of retention.
*
* Figures:
*   retention_a, retention_b  per period, over five periods
*   pole_product              pA pB, the squared pole radius of the biquad,
*                             which alone sets Q for a given f0
*   trim_gain                 the UGA gain error that the product implies,
*                             1 + (pA pB - radius_sq) / product_slope; the
*                             trim search aims it at 1, which puts the poles
*                             on the radius of f0 = 4.00 MHz, Q = 8
*   state_gain                the state-carrying gain of UGA A alone,
*                             1 + (pA - r0) / arefresh
*   static_gain               a separate UGA on the same bias, 20 mV sweep

* design values from scripts/coefficients.tcl (tests/design.test keeps them
* equal): r0 = 1 - a2 - dA, arefresh = a1 + a3, radius_sq from f0 and Q,
* product_slope = d(pA pB)/dA at unity gain
.param r0=0.96690 arefresh=0.36026
.param radius_sq=0.95210 product_slope=0.82179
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
vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

xbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac
xwbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias_wires
xwtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac_wires

* -----------------------------------------------------------------------------
* Copy A: input pulse of 150 mV for three periods, integrator B held
* -----------------------------------------------------------------------------
vip sp 0 pwl(0 0.5 15.6n 0.5 15.7n {0.5+0.075*sign} 62.4n {0.5+0.075*sign} 62.5n 0.5)
vin sn 0 pwl(0 0.5 15.6n 0.5 15.7n {0.5-0.075*sign} 62.4n {0.5-0.075*sign} 62.5n 0.5)
rip sp ainp 1k
rin sn ainn 1k
vhbp axbp vcmi 0
vhbn axbn vcmi 0

xaclk  vdd 0 clk pd ready ap1 ap1b ap1e ap1eb ap2 ap2b ap2e ap2eb asclk clkgen
xawclk vdd 0 clk pd ready ap1 ap1b ap1e ap1eb ap2 ap2b ap2e ap2eb asclk clkgen_wires
xanet  ainp ainn axap axan axbp axbn aoap aoan aobp aobn atap atan atbp atbn vcmi
+      ap1 ap1b ap1e ap1eb ap2 ap2b ap2e ap2eb rst vdd 0 scnet
xaa    axap axan aoap aoan vb1 vb2 vpw vdd 0 uga
xab    axbp axbn aobp aobn vb1 vb2 vpw vdd 0 uga
xaout  aoap aoan aoutp aoutn vbo vdd 0 outbuf
xawnet axap axan axbp axbn atap atan atbp atbn 0 scnet_wires
xawa   axap axan aoap aoan 0 uga_wires
xawb   axbp axbn aobp aobn 0 uga_wires
xawout aoap aoan aoutp aoutn vbo vdd 0 outbuf_wires
caop   aoutp 0 0.5p
caon   aoutn 0 0.5p

* -----------------------------------------------------------------------------
* Copy B: integrator A driven 10 mV for three periods, input at 0.50 V
* -----------------------------------------------------------------------------
vbip binp 0 0.5
vbin binn 0 0.5
vdap bxap vcmi pwl(0 0 15.6n 0 15.7n {0.005*sign} 62.4n {0.005*sign} 62.5n 0)
vdan bxan vcmi pwl(0 0 15.6n 0 15.7n {-0.005*sign} 62.4n {-0.005*sign} 62.5n 0)

xbclk  vdd 0 clk pd ready bp1 bp1b bp1e bp1eb bp2 bp2b bp2e bp2eb bsclk clkgen
xbwclk vdd 0 clk pd ready bp1 bp1b bp1e bp1eb bp2 bp2b bp2e bp2eb bsclk clkgen_wires
xbnet  binp binn bxap bxan bxbp bxbn boap boan bobp bobn btap btan btbp btbn vcmi
+      bp1 bp1b bp1e bp1eb bp2 bp2b bp2e bp2eb rst vdd 0 scnet
xba    bxap bxan boap boan vb1 vb2 vpw vdd 0 uga
xbb    bxbp bxbn bobp bobn vb1 vb2 vpw vdd 0 uga
xbout  boap boan boutp boutn vbo vdd 0 outbuf
xbwnet bxap bxan bxbp bxbn btap btan btbp btbn 0 scnet_wires
xbwa   bxap bxan boap boan 0 uga_wires
xbwb   bxbp bxbn bobp bobn 0 uga_wires
xbwout boap boan boutp boutn vbo vdd 0 outbuf_wires
cbop   boutp 0 0.5p
cbon   boutn 0 0.5p

* -----------------------------------------------------------------------------
* Static gain of a separate amplifier on the same bias
* -----------------------------------------------------------------------------
vsg   sg 0 0
esgp  sgp vcmi sg 0 0.5
esgn  sgn vcmi sg 0 -0.5
xg    sgp sgn ogp ogn vb1 vb2 vpw vdd 0 uga

.control
set num_threads=1
save v(axap) v(axan) v(bxbp) v(bxbn) v(ogp) v(ogn) v(vb1) v(vcmi) v(vocm) i(vdd)
op
let ibias = -i(vdd)
if ibias < 300e-6
  echo "error: supply current of the bench is $&ibias A at the operating point, the bias did not start"
  quit 1
end
dc vsg -0.01 0.01 0.01
let vsgo = v(ogp)-v(ogn)
let static_gain = (vsgo[2]-vsgo[0])/0.02
echo "static_gain = $&static_gain"

* A holds from the end of phase 1 to the next phase 1 and is read 12 ns into
* the period; B holds from the end of phase 2 and is read 4 ns into it.
tran 0.1n 169n
let xa = v(axap)-v(axan)
let xb = v(bxbp)-v(bxbn)
meas tran a0 find xa at=90.125n
meas tran a1 find xa at=168.25n
meas tran b0 find xb at=82.125n
meas tran b1 find xb at=160.25n
meas tran vocm_v avg v(vocm) from=100n to=169n
meas tran vcmi_v avg v(vcmi) from=100n to=169n
meas tran vb1_v  avg v(vb1)  from=100n to=169n
set a0p = "$&a0"
set a1p = "$&a1"
set b0p = "$&b0"
set b1p = "$&b1"
set vocm_s = "$&vocm_v"
set vcmi_s = "$&vcmi_v"
set vb1_s = "$&vb1_v"

alterparam sign=-1
reset
tran 0.1n 169n
let xa = v(axap)-v(axan)
let xb = v(bxbp)-v(bxbn)
meas tran a0 find xa at=90.125n
meas tran a1 find xa at=168.25n
meas tran b0 find xb at=82.125n
meas tran b1 find xb at=160.25n

let sa0 = ($a0p - a0)/2
let sa1 = ($a1p - a1)/2
let sb0 = ($b0p - b0)/2
let sb1 = ($b1p - b1)/2
if (sa0 lt 5e-3) or (sa1 le 0) or (sb0 lt 3e-3) or (sb1 le 0)
  echo "error: no decaying state (A: $&sa0, $&sa1 V; B: $&sb0, $&sb1 V)"
  quit 1
end
let retention_a = (sa1/sa0)^(1/5)
let retention_b = (sb1/sb0)^(1/5)
let pole_product = retention_a*retention_b
let trim_gain = 1 + (pole_product - radius_sq)/product_slope
let state_gain = 1 + (retention_a - r0)/arefresh
echo "state_a = $&sa0"
echo "state_b = $&sb0"
echo "retention_a = $&retention_a"
echo "retention_b = $&retention_b"
echo "pole_product = $&pole_product"
echo "trim_gain = $&trim_gain"
echo "state_gain = $&state_gain"
echo "vocm = $vocm_s"
echo "vcmi = $vcmi_s"
echo "vb1 = $vb1_s"
rusage totalcputime
.endc
.end
