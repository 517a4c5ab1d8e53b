* =============================================================================
* split_static.sp    static amplifier gain at two codes and X levels
* =============================================================================
* One amplifier on the bias and trim string. The 20 mV differential sweep
* is centred on VCMI and on levels up to 100 mV either side of it, where
* the X nodes of the clocked core sit.

.include blocks/uga.sp
.include blocks/bias.sp
.include blocks/trimdac.sp
.include blocks/wires/uga.sp
.include blocks/wires/bias.sp
.include blocks/wires/trimdac.sp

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
xwbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias_wires
xwtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac_wires

* -----------------------------------------------------------------------------
* Amplifier, differential sweep about VCMI plus a common-mode shift
* -----------------------------------------------------------------------------
vsg   sg 0 0
vcm   cm vcmi 0
esgp  sgp cm sg 0 0.5
esgn  sgn cm sg 0 -0.5
xg    sgp sgn ogp ogn vb1 vb2 vpw vdd 0 uga
xwg   sgp sgn ogp ogn 0 uga_wires

.control
set num_threads=1
op
let ibias = -i(vdd)
if ibias < 100e-6
  echo "error: supply current of the bench is $&ibias A at the operating point, the bias did not start"
  quit 1
end
let vcmi_v = v(vcmi)
let vocm_v = v(vocm)
echo "vcmi = $&vcmi_v"
echo "vocm = $&vocm_v"

* sweep index: common-mode shift from -0.1 to 0.1 V outside, differential
* inside
foreach code 16 0
  let level4 = floor($code/16)*vdd
  alter vt4 = $&level4
  dc vsg -0.01 0.01 0.01 vcm -0.1 0.1 0.05
  let out = v(ogp)-v(ogn)
  let low100 = (out[2]-out[0])/0.02
  let low50 = (out[5]-out[3])/0.02
  let gain = (out[8]-out[6])/0.02
  let high50 = (out[11]-out[9])/0.02
  let high100 = (out[14]-out[12])/0.02
  echo "static_gain_$code = $&gain"
  echo "static_gain_low100_$code = $&low100"
  echo "static_gain_low50_$code = $&low50"
  echo "static_gain_high50_$code = $&high50"
  echo "static_gain_high100_$code = $&high100"
end
rusage totalcputime
.endc
.end
