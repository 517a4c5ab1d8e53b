* =============================================================================
* uga_dc.sp    static amplifier gain at every trim code
* =============================================================================
* One amplifier on the bias and trim string, inputs at VCMI. The trim search
* places its code on this curve and confirms it on the clocked uga bench,
* and the drawn UGA's configuration takes its trim span from it.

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
* Amplifier, 20 mV differential sweep about VCMI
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

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level0 = ($code - 2*floor($code/2))*vdd
  let level1 = (floor($code/2) - 2*floor($code/4))*vdd
  let level2 = (floor($code/4) - 2*floor($code/8))*vdd
  let level3 = (floor($code/8) - 2*floor($code/16))*vdd
  let level4 = floor($code/16)*vdd
  alter vt0 = $&level0
  alter vt1 = $&level1
  alter vt2 = $&level2
  alter vt3 = $&level3
  alter vt4 = $&level4
  dc vsg -0.01 0.01 0.01
  let gain = (v(ogp)[2]-v(ogn)[2]-v(ogp)[0]+v(ogn)[0])/0.02
  echo "static_gain_$code = $&gain"
  set gain_$code = "$&gain"
end

* Each dc run starts a new plot, so the end and mid gains are carried as
* variables into the trim span.
let span_pct = 100*($gain_0 - $gain_31)/$gain_16
echo "span_pct = $&span_pct"
rusage totalcputime
.endc
.end
