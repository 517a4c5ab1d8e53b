* =============================================================================
* uga_dc.sp    static amplifier gain at every trim code
* =============================================================================
* One amplifier on the bias and trim string, inputs at VCMI. The trim search
* places its code on this curve and confirms it on the clocked uga bench,
* and the drawn UGA's configuration takes its trim span from it. The levels,
* the operating point and the cubic term at code 16 are printed as well.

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

* -----------------------------------------------------------------------------
* Probe devices
* -----------------------------------------------------------------------------
* The drawn cell's devices carry the extractor's names, so threshold, Vdsat
* and current are read from lone copies of the schematic's pair, load and
* tail devices, set to the terminal voltages that the cell's own operating
* point gives.
vp1g p1g 0 0
vp1d p1d 0 0
vp1s p1s 0 0
xp1  p1d p1g p1s 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
vp3g p3g 0 0
vp3d p3d 0 0
vp3s p3s 0 0
vp3b p3b 0 0
xp3  p3d p3g p3s p3b sky130_fd_pr__nfet_01v8_lvt w=15.45 l=0.5 ad=4.48 as=4.48 pd=31.48 ps=31.48
vp5g p5g 0 0
vp5d p5d 0 0
xp5  p5d p5g 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

.control
set num_threads=1

* Figures are printed after the last analysis. ngspice buffers its output
* but not its convergence notes, so a figure printed between analyses can
* be split by a note in the log.
let gains = vector(32)*0
op
let ibias = -i(vdd)
if ibias < 100e-6
  echo "error: supply current of the bench is $&ibias A at the operating point, the bias did not start"
  quit 1
end

* -----------------------------------------------------------------------------
* Operating point at code 16
* -----------------------------------------------------------------------------
alter vt4 = $&v(vdd)
op
let supply_ua = -1e6*i(vdd)
let vcmi_v = v(vcmi)
let vocm_v = v(vocm)
let vb1_v = v(vb1)
let vpw_16_v = v(vpw)
let tail_v = v(xg.tail)
let pair_vds_v = v(ogn) - v(xg.tail)
let sgp_v = v(sgp)
let ogn_v = v(ogn)
let ogp_v = v(ogp)
let vdd_v = v(vdd)
let vb2_v = v(vb2)
set supply_ua = "$&supply_ua"
set vcmi_v = "$&vcmi_v"
set vocm_v = "$&vocm_v"
set vb1_v = "$&vb1_v"
set vpw_16_v = "$&vpw_16_v"
set tail_v = "$&tail_v"
set pair_vds_v = "$&pair_vds_v"
alter vp1g = $&sgp_v
alter vp1d = $&ogn_v
alter vp1s = $&tail_v
alter vp3g = $&vb1_v
alter vp3d = $&vdd_v
alter vp3s = $&ogp_v
alter vp3b = $&vpw_16_v
alter vp5g = $&vb2_v
alter vp5d = $&tail_v
op
let pair_ov_v = v(p1g) - v(p1s) - @m.xp1.msky130_fd_pr__nfet_01v8_lvt[vth]
let load_ov_v = v(p3g) - v(p3s) - @m.xp3.msky130_fd_pr__nfet_01v8_lvt[vth]
let pair_vdsat_v = @m.xp1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_ua = 1e6*@m.xp5.msky130_fd_pr__nfet_01v8[id]
let tail_margin_v = v(p5d) - @m.xp5.msky130_fd_pr__nfet_01v8[vdsat]
let probe_check = abs(v(xg.tail) - v(p1s))
if probe_check > 1e-6
  echo "error: the cell's operating point moved while the probes were set"
  quit 1
end
set tail_ua = "$&tail_ua"
set pair_ov_v = "$&pair_ov_v"
set load_ov_v = "$&load_ov_v"
set pair_vdsat_v = "$&pair_vdsat_v"
set tail_margin_v = "$&tail_margin_v"

* -----------------------------------------------------------------------------
* Cubic term at code 16
* -----------------------------------------------------------------------------
* Least-squares fit of y = c0 + c1 x + c2 x^2 + c3 x^3 over +-0.2 V. The
* sweep is symmetric about zero, so the odd coefficients solve apart from
* the even ones.
dc vsg -0.2 0.2 0.01
let x = v(sg)
let y = v(ogp) - v(ogn)
let s2 = mean(x^2)
let s4 = mean(x^4)
let s6 = mean(x^6)
let sy1 = mean(x*y)
let sy3 = mean(x^3*y)
let det = s2*s6 - s4*s4
let c1 = (sy1*s6 - sy3*s4)/det
let c3 = (s2*sy3 - s4*sy1)/det
let k3 = c3/c1
set k3 = "$&k3"

* Pair headroom at a differential output of 0.15 V, on the side that
* carries more current
let peak_in = 0.15/c1
alter vsg = $&peak_in
op
let peak_sgp_v = v(sgp)
let peak_ogn_v = v(ogn)
let peak_tail_v = v(xg.tail)
alter vp1g = $&peak_sgp_v
alter vp1d = $&peak_ogn_v
alter vp1s = $&peak_tail_v
op
let pair_peak_margin_v = v(p1d) - v(p1s) - @m.xp1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
set pair_peak_margin_v = "$&pair_peak_margin_v"
alter vsg = 0

* -----------------------------------------------------------------------------
* Static gain at every code
* -----------------------------------------------------------------------------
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
  let const.gains[$code] = gain
  set gain_$code = "$&gain"
  if $code = 0
    let vpw_0_v = v(vpw)[1]
    let vb1_margin_0_v = v(vdd)[1] - v(vb1)[1]
    set vpw_0_v = "$&vpw_0_v"
    set vb1_margin_0_v = "$&vb1_margin_0_v"
  end
  if $code = 31
    let vpw_31_v = v(vpw)[1]
    let vb1_margin_31_v = v(vdd)[1] - v(vb1)[1]
    set vpw_31_v = "$&vpw_31_v"
    set vb1_margin_31_v = "$&vb1_margin_31_v"
  end
end

* Each dc run starts a new plot, so the end and mid gains are carried as
* variables into the trim span.
let span_pct = 100*($gain_0 - $gain_31)/$gain_16
set span_pct = "$&span_pct"

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
echo "supply_ua = $supply_ua"
echo "vcmi_v = $vcmi_v"
echo "vocm_v = $vocm_v"
echo "vb1_v = $vb1_v"
echo "vpw_16_v = $vpw_16_v"
echo "tail_v = $tail_v"
echo "pair_vds_v = $pair_vds_v"
echo "tail_ua = $tail_ua"
echo "pair_ov_v = $pair_ov_v"
echo "load_ov_v = $load_ov_v"
echo "pair_vdsat_v = $pair_vdsat_v"
echo "tail_margin_v = $tail_margin_v"
echo "k3 = $k3"
echo "pair_peak_margin_v = $pair_peak_margin_v"
echo "vpw_0_v = $vpw_0_v"
echo "vb1_margin_0_v = $vb1_margin_0_v"
echo "vpw_31_v = $vpw_31_v"
echo "vb1_margin_31_v = $vb1_margin_31_v"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let gain = const.gains[$code]
  echo "static_gain_$code = $&gain"
end
echo "span_pct = $span_pct"
rusage totalcputime
.endc
.end
