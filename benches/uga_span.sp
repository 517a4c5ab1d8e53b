* =============================================================================
* uga_span.sp    trim span of one amplifier on its bias
* =============================================================================
* One amplifier on the bias and trim string, inputs at VCMI, static gain at
* the two end codes and mid code from a 20 mV differential sweep.

.include blocks/uga.sp
.include blocks/bias.sp
.include blocks/trimdac.sp

.csparam vdd={vdd}

* -----------------------------------------------------------------------------
* Supplies, controls
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vpd  pd  0 0
vt0  trim0 0 0
vt1  trim1 0 0
vt2  trim2 0 0
vt3  trim3 0 0
vt4  trim4 0 0

xbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac

* -----------------------------------------------------------------------------
* Amplifier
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

* code 0
dc vsg -0.01 0.01 0.01
let gain_low = (v(ogp)[2]-v(ogn)[2]-v(ogp)[0]+v(ogn)[0])/0.02
set gain_low = "$&gain_low"

* code 16
alter vt4 = $&vdd
dc vsg -0.01 0.01 0.01
let gain_mid = (v(ogp)[2]-v(ogn)[2]-v(ogp)[0]+v(ogn)[0])/0.02
set gain_mid = "$&gain_mid"

* code 31
alter vt0 = $&vdd
alter vt1 = $&vdd
alter vt2 = $&vdd
alter vt3 = $&vdd
dc vsg -0.01 0.01 0.01
let gain_high = (v(ogp)[2]-v(ogn)[2]-v(ogp)[0]+v(ogn)[0])/0.02
set gain_high = "$&gain_high"

* Each dc run starts a new plot, so the gains are carried as variables.
let span_pct = 100*($gain_low - $gain_high)/$gain_mid
echo "gain_code0 = $gain_low"
echo "gain_code16 = $gain_mid"
echo "gain_code31 = $gain_high"
echo "span_pct = $&span_pct"
rusage totalcputime
.endc
.end
