outbuf bench: gain, compression, distortion, output level and current
* =============================================================================
* outbuf.sp    output follower testbench at the amplifier common mode
* =============================================================================

.param vdd  = 1.8
.param vocm = 0.65
.param fsig = 4meg
.param vsmall = 0.02
.param vlarge = 0.2
.param vfull  = 0.3
.csparam vdd = {vdd}

.include blocks/outbuf.sp

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* One supply per copy, so each copy's current is read alone.
vdds  vdds  0 {vdd}
vddl  vddl  0 {vdd}
vddf  vddf  0 {vdd}
vss   vss   0 0

* diode-connected unit of the sink mirror, fed by 25 uA
ibias vdds vbo 25u
xunit vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* -----------------------------------------------------------------------------
* Inputs at vocm: small signal, 0.2 V and 0.3 V peak differential
* -----------------------------------------------------------------------------
vsp insp 0 sin({vocm} {vsmall/2} {fsig})
vsn insn 0 sin({vocm} {-vsmall/2} {fsig})
vlp inlp 0 sin({vocm} {vlarge/2} {fsig})
vln inln 0 sin({vocm} {-vlarge/2} {fsig})
vfp infp 0 sin({vocm} {vfull/2} {fsig})
vfn infn 0 sin({vocm} {-vfull/2} {fsig})

* dc sweep of the differential input about vocm, for the cubic fit
vcm  incm 0 {vocm}
vd   vd   0 0
edp  indp incm vd 0 0.5
edn  indn incm vd 0 -0.5

xsmall insp insn outsp outsn vbo vdds vss outbuf
xlarge inlp inln outlp outln vbo vddl vss outbuf
xfull  infp infn outfp outfn vbo vddf vss outbuf
xdc    indp indn outdp outdn vbo vdds vss outbuf
cosp outsp 0 0.5p
cosn outsn 0 0.5p
colp outlp 0 0.5p
coln outln 0 0.5p
cofp outfp 0 0.5p
cofn outfn 0 0.5p

* -----------------------------------------------------------------------------
* Fourier projections of the differential outputs
* -----------------------------------------------------------------------------
bs1 ps1 0 v = (v(outsp) - v(outsn))*sin(2*pi*fsig*time)
bc1 pc1 0 v = (v(outsp) - v(outsn))*cos(2*pi*fsig*time)
bl1 pl1 0 v = (v(outlp) - v(outln))*sin(2*pi*fsig*time)
bm1 pm1 0 v = (v(outlp) - v(outln))*cos(2*pi*fsig*time)
bl2 pl2 0 v = (v(outlp) - v(outln))*sin(4*pi*fsig*time)
bm2 pm2 0 v = (v(outlp) - v(outln))*cos(4*pi*fsig*time)
bl3 pl3 0 v = (v(outlp) - v(outln))*sin(6*pi*fsig*time)
bm3 pm3 0 v = (v(outlp) - v(outln))*cos(6*pi*fsig*time)
bf1 pf1 0 v = (v(outfp) - v(outfn))*sin(2*pi*fsig*time)
bg1 pg1 0 v = (v(outfp) - v(outfn))*cos(2*pi*fsig*time)
bf3 pf3 0 v = (v(outfp) - v(outfn))*sin(6*pi*fsig*time)
bg3 pg3 0 v = (v(outfp) - v(outfn))*cos(6*pi*fsig*time)
bcm pcm 0 v = (v(outlp) + v(outln))/2

.control
set num_threads=1
tran 0.2n 1.5u 0 0.2n

* four whole cycles after 0.5 us
let t0 = 0.5u
let t1 = 1.5u
let w = t1 - t0
meas tran s1 integ v(ps1) from=0.5u to=1.5u
meas tran c1 integ v(pc1) from=0.5u to=1.5u
meas tran l1 integ v(pl1) from=0.5u to=1.5u
meas tran m1 integ v(pm1) from=0.5u to=1.5u
meas tran l2 integ v(pl2) from=0.5u to=1.5u
meas tran m2 integ v(pm2) from=0.5u to=1.5u
meas tran l3 integ v(pl3) from=0.5u to=1.5u
meas tran m3 integ v(pm3) from=0.5u to=1.5u
meas tran f1 integ v(pf1) from=0.5u to=1.5u
meas tran g1 integ v(pg1) from=0.5u to=1.5u
meas tran f3 integ v(pf3) from=0.5u to=1.5u
meas tran g3 integ v(pg3) from=0.5u to=1.5u
meas tran cm avg v(pcm) from=0.5u to=1.5u
meas tran il avg i(vddl) from=0.5u to=1.5u
meas tran lowest min v(outfp) from=0.5u to=1.5u
meas tran highest max v(outfp) from=0.5u to=1.5u

let hs1 = 2/w*sqrt(s1^2 + c1^2)
let hl1 = 2/w*sqrt(l1^2 + m1^2)
let hl2 = 2/w*sqrt(l2^2 + m2^2)
let hl3 = 2/w*sqrt(l3^2 + m3^2)
let hf1 = 2/w*sqrt(f1^2 + g1^2)
let hf3 = 2/w*sqrt(f3^2 + g3^2)

let gain = hs1/0.02
let gain_large = hl1/0.2
let compression = gain_large/gain
let thd_pct = 100*sqrt(hl2^2 + hl3^2)/hl1
let hd3_full_pct = 100*hf3/hf1
let vout_cm = cm
let vout_min = lowest
let vout_max = highest
let source_headroom = vdd - highest
let idd_ua = -il*1e6
print gain gain_large compression thd_pct hd3_full_pct vout_cm vout_min vout_max source_headroom idd_ua

* -----------------------------------------------------------------------------
* Dc transfer
* -----------------------------------------------------------------------------
* Written for the model's cubic fit (lib/model.tcl, model::follower_fit).
dc vd -0.3 0.3 0.01
let out = v(outdp) - v(outdn)
set wr_singlescale
set wr_vecnames
wrdata outbuf_dc.dat out
.endc
.end
