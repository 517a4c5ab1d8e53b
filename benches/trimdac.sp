trimdac bench: code sweep and power-up settling
* =============================================================================
* trimdac.sp    trim string levels, steps and settling
* =============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include blocks/bias.sp
.include blocks/trimdac.sp
.include blocks/wires/bias.sp
.include blocks/wires/trimdac.sp

.param vdd  = 1.8
.param step = 200n
.param t0   = 1u

* -----------------------------------------------------------------------------
* Supply, power-down and code
* -----------------------------------------------------------------------------
* The code counts down from 31 (held from t = 0) by one every step after t0.
vdd   vdd 0 {vdd}
vddl  vddl 0 {vdd}
vpd   pdsrc 0 pwl(0 {vdd} 100p 0)
rpd   pdsrc pd 1k
vt0   trim0 0 pulse({vdd} 0 {t0+1*step} 1n 1n {1*step-1n}  {2*step})
vt1   trim1 0 pulse({vdd} 0 {t0+2*step} 1n 1n {2*step-1n}  {4*step})
vt2   trim2 0 pulse({vdd} 0 {t0+4*step} 1n 1n {4*step-1n}  {8*step})
vt3   trim3 0 pulse({vdd} 0 {t0+8*step} 1n 1n {8*step-1n}  {16*step})
vt4   trim4 0 pulse({vdd} 0 {t0+16*step} 1n 1n {16*step-1n} {32*step})

* -----------------------------------------------------------------------------
* Bias, trim and the p-well load
* -----------------------------------------------------------------------------
xbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xbw   vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias_wires
xtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac
xtw   vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac_wires
eout  nout 0 vocm 0 1
xla vddl vb1 nout vpw sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb vddl vb1 nout vpw sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlc vddl vb1 nout vpw sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xld vddl vb1 nout vpw sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xle vddl vb1 nout vpw sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* load p-well to deep n-well, estimated from the well area
cwell vpw 0 0.5p

.control
set num_threads=1

* Each measure starts from a sentinel, so a failed one stops the run with an
* error instead of leaving an earlier value behind.
save v(vpw) v(vpwtop) i(vdd)
tran 1n 7.6u

* power-up settling at code 31
let vpw31_hold = -1e30
meas tran vpw31_hold avg v(vpw) from=0.9u to=1u
if vpw31_hold < -1e29
  echo "error: measure vpw31_hold failed"
  quit 1
end
let perr = abs(v(vpw)/vpw31_hold - 1)
let tset = -1e30
meas tran tset when perr=0.01 cross=last from=0 to=1u
if tset < -1e29
  echo "error: measure tset failed"
  quit 1
end
let settle_us = 1e6*tset
echo "settle_us = $&settle_us"

* one sample at the end of each step
linearize v(vpw)
let level = vector(32)
let k = 0
while k < 32
  let index = floor((1e-6 + (k+1)*200e-9 - 5e-9)/1e-9)
  let level[31-k] = v(vpw)[index]
  let k = k + 1
end
let lsb = (level[31] - level[0])/31
let lsb_mv = 1e3*lsb
let steps = level[1,31] - level[0,30]
let dnl = steps/lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let step_min = vecmin(steps)
let monotonic = step_min gt 0
let vpw0  = level[0]
let vpw15 = level[15]
let vpw16 = level[16]
let vpw31 = level[31]

echo "vpw0 = $&vpw0"
echo "vpw15 = $&vpw15"
echo "vpw16 = $&vpw16"
echo "vpw31 = $&vpw31"
echo "lsb_mv = $&lsb_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
.endc
.end
