bias start bench: PD release from power-down, bias block with its distribution load
* =============================================================================
* bias_start.sp    bias reference start-up after PD release
* =============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/bias.sp
.include blocks/trimdac.sp
.include blocks/wires/trimdac.sp
.include benches/dist_load.sp

.param vdd   = 1.8
.param code4 = 1
.param code3 = 0
.param code2 = 0
.param code1 = 0
.param code0 = 0


* -----------------------------------------------------------------------------
* Bias block, trim string at mid code and load
* -----------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vddl  vddl 0 {vdd}
vpd   pdsrc 0 pwl(0 {vdd} 100p 0)
rpd   pdsrc pd 1k
vt0   trim0 0 {code0*vdd}
vt1   trim1 0 {code1*vdd}
vt2   trim2 0 {code2*vdd}
vt3   trim3 0 {code3*vdd}
vt4   trim4 0 {code4*vdd}

xbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac
xtw   vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac_wires
xload vddl 0 vpw vb1 vb2 vbo vcmi vocm dist_load
cbiasok biasok 0 10f

.control
set num_threads=1

save v(xbias.vr) v(biasok) v(vdd) i(vdd)
tran 1n 3u
let vhalf = 0.5*v(vdd)[length(time)-1]

* Each measure starts from a sentinel, so a failed one stops the run.
let vr_end = -1e30
meas tran vr_end avg v(xbias.vr) from=2.8u to=3u
if vr_end < -1e29
  echo "error: measure vr_end failed"
  quit 1
end

* A reference still in its zero-current state at the end (vr near 0 V
* against 60 to 113 mV running) gives the run's length as its start time,
* a lower bound that fails the row.
if vr_end < 0.02
  echo "the reference did not start within the run: vr = $&vr_end V"
  echo "start_us = 3"
  quit 0
end

let err = abs(v(xbias.vr)/vr_end - 1)
let tstart = -1e30
meas tran tstart when err=0.01 cross=last
if tstart < -1e29
  echo "error: measure tstart failed"
  quit 1
end
let tok = -1e30
meas tran tok when v(biasok)=$&vhalf rise=1
if tok < -1e29
  echo "error: measure tok failed"
  quit 1
end
let isupply = -1e30
meas tran isupply avg i(vdd) from=2.8u to=3u
if isupply < -1e29
  echo "error: measure isupply failed"
  quit 1
end

let start_us  = 1e6*tstart
let biasok_us = 1e6*tok
let ibias_ua  = -1e6*isupply
echo "start_us = $&start_us"
echo "biasok_us = $&biasok_us"
echo "ibias_ua = $&ibias_ua"
.endc
.end
