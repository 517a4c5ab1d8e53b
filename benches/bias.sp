bias bench: PD release and supply ramp with the distribution load
* =============================================================================
* bias.sp    bias start-up, levels and bias-good timing
* =============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/bias.sp
.include blocks/trimdac.sp
.include blocks/wires/bias.sp
.include blocks/wires/trimdac.sp
.include benches/dist_load.sp

.param vdd  = 1.8
.param code4 = 1
.param code3 = 0
.param code2 = 0
.param code1 = 0
.param code0 = 0


* -----------------------------------------------------------------------------
* One bias copy with its trim and load
* -----------------------------------------------------------------------------
.subckt bias_copy vdd vddl vss pd biasok vb1 vb2 vbo vcmi vocm vpwtop vpw
+ trim0 trim1 trim2 trim3 trim4
xbias vdd vss pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xbw   vdd vss pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias_wires
xtrim vdd vss pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac
xtw   vdd vss pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac_wires
xload vddl vss vpw vb1 vb2 vbo vcmi vocm dist_load
.ends bias_copy

* -----------------------------------------------------------------------------
* Trim code
* -----------------------------------------------------------------------------
vt0 trim0 0 {code0*vdd}
vt1 trim1 0 {code1*vdd}
vt2 trim2 0 {code2*vdd}
vt3 trim3 0 {code3*vdd}
vt4 trim4 0 {code4*vdd}

* -----------------------------------------------------------------------------
* Case 1: PD release at t = 0 from power-down
* -----------------------------------------------------------------------------
vdd1  vdd1  0 {vdd}
vddl1 vddl1 0 {vdd}
vpd1  pdsrc1 0 pwl(0 {vdd} 100p 0)
rpd1  pdsrc1 pd1 1k
x1 vdd1 vddl1 0 pd1 ok1 vb1_1 vb2_1 vbo_1 vcmi_1 vocm_1 vpwtop_1 vpw_1
+ trim0 trim1 trim2 trim3 trim4 bias_copy

* -----------------------------------------------------------------------------
* Case 2: supply ramp in 1 us with PD held low
* -----------------------------------------------------------------------------
vdd2  vdd2  0 pwl(0 0 1u {vdd})
vddl2 vddl2 0 pwl(0 0 1u {vdd})
rpd2  pd2 0 1k
x2 vdd2 vddl2 0 pd2 ok2 vb1_2 vb2_2 vbo_2 vcmi_2 vocm_2 vpwtop_2 vpw_2
+ trim0 trim1 trim2 trim3 trim4 bias_copy

* -----------------------------------------------------------------------------
* Case 3: held in power-down
* -----------------------------------------------------------------------------
vdd3  vdd3  0 {vdd}
vddl3 vddl3 0 {vdd}
vpd3  pdsrc3 0 {vdd}
rpd3  pdsrc3 pd3 1k
x3 vdd3 vddl3 0 pd3 ok3 vb1_3 vb2_3 vbo_3 vcmi_3 vocm_3 vpwtop_3 vpw_3
+ trim0 trim1 trim2 trim3 trim4 bias_copy

.control
set num_threads=1

* Each measure starts from a sentinel, so a failed one stops the run with an
* error instead of leaving an earlier value behind.
save v(x1.xbias.vr) v(x2.xbias.vr) v(ok1) v(ok2) v(ok3) v(vb1_1) v(vb2_1) v(vcmi_1)
+ v(vocm_1) v(vpwtop_1) v(vpw_1) v(vbo_1) i(vdd1) i(vdd2) i(vdd3) v(vdd1) v(vdd2)
tran 1n 3u
let vhalf = 0.5*v(vdd1)[length(time)-1]

* settled levels, case 1
let vr1_end = -1e30
meas tran vr1_end  avg v(x1.xbias.vr) from=2.8u to=3u
if vr1_end < -1e29
  echo "error: measure vr1_end failed"
  quit 1
end
let vr1_mid = -1e30
meas tran vr1_mid  avg v(x1.xbias.vr) from=2.3u to=2.5u
if vr1_mid < -1e29
  echo "error: measure vr1_mid failed"
  quit 1
end
let vb1 = -1e30
meas tran vb1      avg v(vb1_1)    from=2.8u to=3u
if vb1 < -1e29
  echo "error: measure vb1 failed"
  quit 1
end
let vb2 = -1e30
meas tran vb2      avg v(vb2_1)    from=2.8u to=3u
if vb2 < -1e29
  echo "error: measure vb2 failed"
  quit 1
end
let vbo = -1e30
meas tran vbo      avg v(vbo_1)    from=2.8u to=3u
if vbo < -1e29
  echo "error: measure vbo failed"
  quit 1
end
let vcmi = -1e30
meas tran vcmi     avg v(vcmi_1)   from=2.8u to=3u
if vcmi < -1e29
  echo "error: measure vcmi failed"
  quit 1
end
let vocm = -1e30
meas tran vocm     avg v(vocm_1)   from=2.8u to=3u
if vocm < -1e29
  echo "error: measure vocm failed"
  quit 1
end
let vpwtop = -1e30
meas tran vpwtop   avg v(vpwtop_1) from=2.8u to=3u
if vpwtop < -1e29
  echo "error: measure vpwtop failed"
  quit 1
end
let vpw = -1e30
meas tran vpw      avg v(vpw_1)    from=2.8u to=3u
if vpw < -1e29
  echo "error: measure vpw failed"
  quit 1
end
let i1 = -1e30
meas tran i1       avg i(vdd1)     from=2.8u to=3u
if i1 < -1e29
  echo "error: measure i1 failed"
  quit 1
end
let ibias_ua = -1e6*i1
let drift_pct = 100*abs(vr1_end/vr1_mid - 1)

* start-up and bias-good, case 1
let err1 = abs(v(x1.xbias.vr)/vr1_end - 1)
let tstart1 = -1e30
meas tran tstart1 when err1=0.01 cross=last
if tstart1 < -1e29
  echo "error: measure tstart1 failed"
  quit 1
end
let tok1 = -1e30
meas tran tok1    when v(ok1)=$&vhalf rise=1
if tok1 < -1e29
  echo "error: measure tok1 failed"
  quit 1
end
let start_us  = 1e6*tstart1
let biasok_us = 1e6*tok1

* supply ramp, case 2
let vr2_end = -1e30
meas tran vr2_end  avg v(x2.xbias.vr) from=2.8u to=3u
if vr2_end < -1e29
  echo "error: measure vr2_end failed"
  quit 1
end
let err2 = abs(v(x2.xbias.vr)/vr2_end - 1)
let tstart2 = -1e30
meas tran tstart2 when err2=0.01 cross=last
if tstart2 < -1e29
  echo "error: measure tstart2 failed"
  quit 1
end
let tok2 = -1e30
meas tran tok2    when v(ok2)=$&vhalf rise=1
if tok2 < -1e29
  echo "error: measure tok2 failed"
  quit 1
end
let ramp_start_us  = 1e6*tstart2
let ramp_biasok_us = 1e6*tok2
let ramp_ok_early = -1e30
meas tran ramp_ok_early max v(ok2) from=0 to=tstart2
if ramp_ok_early < -1e29
  echo "error: measure ramp_ok_early failed"
  quit 1
end

* power-down current, case 3
let i3 = -1e30
meas tran i3 avg i(vdd3) from=1u to=3u
if i3 < -1e29
  echo "error: measure i3 failed"
  quit 1
end
let ipd_ua = -1e6*i3
let ok3_max = -1e30
meas tran ok3_max max v(ok3) from=0.1u to=3u
if ok3_max < -1e29
  echo "error: measure ok3_max failed"
  quit 1
end

echo "start_us = $&start_us"
echo "biasok_us = $&biasok_us"
echo "ramp_start_us = $&ramp_start_us"
echo "ramp_biasok_us = $&ramp_biasok_us"
echo "ramp_ok_early_v = $&ramp_ok_early"
echo "vb1 = $&vb1"
let vb1_margin = v(vdd1)[length(time)-1] - vb1
echo "vb1_margin = $&vb1_margin"
echo "vb2 = $&vb2"
echo "vbo = $&vbo"
echo "vcmi = $&vcmi"
echo "vocm = $&vocm"
echo "vpwtop = $&vpwtop"
echo "vpw = $&vpw"
echo "ibias_ua = $&ibias_ua"
echo "ipd_ua = $&ipd_ua"
echo "pd_biasok_v = $&ok3_max"
echo "drift_pct = $&drift_pct"
rusage totalcputime
.endc
.end
