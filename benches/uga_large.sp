uga large-signal bench: transfer over the differential input range
* =============================================================================
* uga_large.sp    amplifier transfer for the model's k3 and swing
* =============================================================================
* One amplifier on the bias and trim string at the chosen code, inputs about
* VCMI. The transfer is written for the model's fit, and the output range
* read at 0.6 V of input, where the pair is fully steered.

.param trim=16
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)}
+ t2={floor(trim/4)-2*floor(trim/8)} t1={floor(trim/2)-2*floor(trim/4)}
+ t0={trim-2*floor(trim/2)}

.include blocks/uga.sp
.include blocks/bias.sp
.include blocks/trimdac.sp

.csparam vdd={vdd}

* -----------------------------------------------------------------------------
* Supplies, code
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vpd  pd  0 0
vt0  trim0 0 {t0*vdd}
vt1  trim1 0 {t1*vdd}
vt2  trim2 0 {t2*vdd}
vt3  trim3 0 {t3*vdd}
vt4  trim4 0 {t4*vdd}

xbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac

* -----------------------------------------------------------------------------
* Amplifier, differential sweep about VCMI
* -----------------------------------------------------------------------------
vsg   sg 0 0
esgp  sgp vcmi sg 0 0.5
esgn  sgn vcmi sg 0 -0.5
xg    sgp sgn ogp ogn vb1 vb2 vpw vdd 0 uga

.control
set num_threads=1
op
let ibias = -i(vdd)
if ibias < 100e-6
  echo "error: supply current of the bench is $&ibias A at the operating point, the bias did not start"
  quit 1
end
print v(vocm) v(vcmi)
let vocm_v = v(vocm)
let vcmi_v = v(vcmi)
echo "vocm_v = $&vocm_v"
echo "vcmi_v = $&vcmi_v"

dc vsg -0.6 0.6 0.01
let out = v(ogp) - v(ogn)
set wr_singlescale
set wr_vecnames
wrdata uga_large.dat out
let top = out[120]
let bottom = out[0]
let swing_v = (top - bottom)/2
echo "swing_v = $&swing_v"

* Least-squares cubic over +-0.2 V (points 40 to 80 of the sweep). The
* window is symmetric about zero, so the odd coefficients solve apart from
* the even ones.
let x = v(sg)[40,80]
let y = out[40,80]
let s2 = mean(x^2)
let s4 = mean(x^4)
let s6 = mean(x^6)
let sy1 = mean(x*y)
let sy3 = mean(x^3*y)
let det = s2*s6 - s4*s4
let c1 = (sy1*s6 - sy3*s4)/det
let c3 = (s2*sy3 - s4*sy1)/det
let k3 = c3/c1
echo "gain_fit = $&c1"
echo "k3 = $&k3"
.endc
.end
