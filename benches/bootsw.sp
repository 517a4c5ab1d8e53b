bootsw bench: device stress, settling, delays, injection, parasitics
* =============================================================================
* bootsw.sp    top-plate switch testbench, clocked by the phase generator
* =============================================================================
* Two switches run from one phase generator. xdx is the X-side switch of
* integrator A on p1e, from the top plate tx to the X node xx. xdv is its
* VCMI-side switch on p2e, from VCMI to the top plate tv. VCMI comes from the
* bias block and ramps from 0 V over the first 40 ns, and every node of both
* switches starts at 0 V, as after a power-down. From 60 ns on, ideal
* switches set the far side of each switch to VCMI + or - 0.2 V, with the
* sign alternating per period, before its phase.

.param per   = 15.625n
.param step  = 0.2
.param vmax  = 1.98
.param emax  = 0.1
.param ctop  = 325f
.param c22   = 240f
.param cuga  = 30f
.csparam ctop={ctop}
.csparam c22={c22}
.csparam cuga={cuga}
.csparam vmax={vmax}
.csparam emax={emax}

.include blocks/bootsw.sp
.include blocks/clkgen.sp
.include blocks/wires/clkgen.sp
.include blocks/bias.sp
.include blocks/trimdac.sp

* -----------------------------------------------------------------------------
* Supplies, clock, bias
* -----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vss    vss 0 0
vbpd   bpd 0 0
vt0    trim0 0 0
vt1    trim1 0 0
vt2    trim2 0 0
vt3    trim3 0 0
vt4    trim4 0 {vdd}
xbias  vdd vss bpd vpw vb1 vb2 vbo vcmib vocm vpwtop biasok bias
xtrim  vdd vss bpd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac

* timing written out in numbers, as in the clkgen bench
vclk   clksrc 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
rclk   clksrc clk 50
vpd    pd 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0)
vready ready 0 0

xclk   vdd vss clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk clkgen
xwclk  vdd vss clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk clkgen_wires

* bottom-plate switches on the late phases, three more top-plate switches
* on each early phase
cp1    p1   vss 100f
cp1b   p1b  vss 100f
cp2    p2   vss 100f
cp2b   p2b  vss 100f
cp1e   p1e  vss 30f
cp1eb  p1eb vss 30f
cp2e   p2e  vss 30f
cp2eb  p2eb vss 30f

* -----------------------------------------------------------------------------
* VCMI and the levels that the ideal switches set
* -----------------------------------------------------------------------------
bvcmi  vcmi 0 v=v(vcmib)*min(1, time/40n)
ven    en 0 pwl(0 0 60n 0 60.1n 1)
* signs change inside the other phase, while the set switch is open
vsgnx  sgnx 0 pulse(-1 1 4n 100p 100p 15.525n 31.25n)
vsgnv  sgnv 0 pulse(-1 1 12n 100p 100p 15.525n 31.25n)
bsetx  setx 0 v=v(vcmi) + step*v(sgnx)*v(en)
bsetv  setv 0 v=v(vcmi) + step*v(sgnv)*v(en)
.model swset sw vt=0.8 vh=0.05 ron=100 roff=1e12

* -----------------------------------------------------------------------------
* X-side switch: top plate to X
* -----------------------------------------------------------------------------
* C22 floats to the other X node, which moves opposite about VCMI
xdx    tx xx p1e p1eb vdd vss bootsw
ctx    tx vss {ctop}
cc22   xx xm {c22}
bxm    xm 0 v=2*v(vcmi) - v(xx)
cxuga  xx vss {cuga}
sprex  tx vcmi p2e 0 swset
ssetx  xx setx p2e 0 swset

* -----------------------------------------------------------------------------
* VCMI-side switch: VCMI to top plate
* -----------------------------------------------------------------------------
xdv    vcmi tv p2e p2eb vdd vss bootsw
ctv    tv vss {ctop}
ssetv  tv setv p1e 0 swset

.ic v(tx)=0 v(xx)=0 v(tv)=0
+ v(xdx.t)=0 v(xdx.bot)=0 v(xdx.g)=0 v(xdx.pg)=0 v(xdx.pgh)=0 v(xdx.in)=0
+ v(xdx.stack)=0
+ v(xdv.t)=0 v(xdv.bot)=0 v(xdv.g)=0 v(xdv.pg)=0 v(xdv.pgh)=0 v(xdv.in)=0
+ v(xdv.stack)=0

* -----------------------------------------------------------------------------
* Parasitic capacitance, switch open
* -----------------------------------------------------------------------------
* one switch driven at a, one at b, and the transmission gate of the first
* network for comparison
vcaa   caa vcmib dc 0 ac 1
vcab   cab vcmib dc 0
xdca   caa cab vss vdd vdd vss bootsw
vcba   cba vcmib dc 0
vcbb   cbb vcmib dc 0 ac 1
xdcb   cba cbb vss vdd vdd vss bootsw
vtga   tga vcmib dc 0 ac 1
vtgb   tgb vcmib dc 0
xtgn   tga vss tgb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp   tga vdd tgb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1
save vdd vcmi vcmib p1 p1e p1eb p2 p2e p2eb tx xx tv
+ xdx.t xdx.bot xdx.g xdx.pg xdx.pgh xdx.in xdx.stack
+ xdv.t xdv.bot xdv.g xdv.pg xdv.pgh xdv.in xdv.stack
+ vcaa#branch vcbb#branch vtga#branch

* -----------------------------------------------------------------------------
* Parasitic capacitance at 1 MHz, switch open
* -----------------------------------------------------------------------------
ac lin 1 1meg 1meg
let cap_a_ff = abs(imag(vcaa#branch))/(2*pi*1e6)*1e15
let cap_b_ff = abs(imag(vcbb#branch))/(2*pi*1e6)*1e15
let tg_cap_ff = abs(imag(vtga#branch))/(2*pi*1e6)*1e15
echo "cap_a_ff = $&cap_a_ff"
echo "cap_b_ff = $&cap_b_ff"
echo "tg_cap_ff = $&tg_cap_ff"

tran 10p 190n

let vd = v(vdd)[0]
let lo = 0.1*vd
let mid = 0.5*vd
let t = 15.625n
meas tran vcmi_level find v(vcmib) at=180n
if vcmi_level < 0.5
  echo "error: VCMI is $&vcmi_level V, the bias did not start"
  quit 1
end

* -----------------------------------------------------------------------------
* Stress over the whole run, every device of both switches
* -----------------------------------------------------------------------------
* vjb is the larger of the two junctions to the body.
set names   = ( sw  mpch mnbot mnin mnbg mpg mnpg mcpg mppg mpcas mnstack mnoff )
set drains  = ( a   t    bot   in   bot  g   pg   pg   pgh  pg    g       stack )
set gates   = ( g   g    onb   on   g    pg  on   onb  on   vss   vdd     onb )
set sources = ( b   vdd  vss   a    in   t   bot  pg   vdd  pgh   stack   vss )
set bodies  = ( vss t    vss   vss  vss  t   vss  vss  vdd  pgh   vss     vss )
foreach dev $names
  let vgs_$dev = 0
  let vgd_$dev = 0
  let vds_$dev = 0
  let vgb_$dev = 0
  let vjb_$dev = 0
end
foreach sw 1 2
  if $sw = 1
    let n_a = v(tx)
    let n_b = v(xx)
    let n_on = v(p1e)
    let n_onb = v(p1eb)
    let n_t = v(xdx.t)
    let n_bot = v(xdx.bot)
    let n_g = v(xdx.g)
    let n_pg = v(xdx.pg)
    let n_pgh = v(xdx.pgh)
    let n_in = v(xdx.in)
    let n_stack = v(xdx.stack)
  else
    let n_a = v(vcmi)
    let n_b = v(tv)
    let n_on = v(p2e)
    let n_onb = v(p2eb)
    let n_t = v(xdv.t)
    let n_bot = v(xdv.bot)
    let n_g = v(xdv.g)
    let n_pg = v(xdv.pg)
    let n_pgh = v(xdv.pgh)
    let n_in = v(xdv.in)
    let n_stack = v(xdv.stack)
  end
  let n_vdd = v(vdd)
  let n_vss = 0*v(vdd)
  set k = 1
  foreach dev $names
    let ng = n_$gates[$k]
    let nd = n_$drains[$k]
    let ns = n_$sources[$k]
    let nb = n_$bodies[$k]
    let vgs_$dev = max(vgs_$dev, vecmax(abs(ng - ns)))
    let vgd_$dev = max(vgd_$dev, vecmax(abs(ng - nd)))
    let vds_$dev = max(vds_$dev, vecmax(abs(nd - ns)))
    let vgb_$dev = max(vgb_$dev, vecmax(abs(ng - nb)))
    let vjb_$dev = max(vjb_$dev, max(vecmax(abs(nd - nb)), vecmax(abs(ns - nb))))
    let kk = $k + 1
    set k = "$&kk"
  end
end

let vgs_max = 0
let vgd_max = 0
let vds_max = 0
foreach dev $names
  let vgs_max = max(vgs_max, vgs_$dev)
  let vgd_max = max(vgd_max, vgd_$dev)
  let vds_max = max(vds_max, vds_$dev)
  let figure = vgs_$dev
  echo "vgs_$dev = $&figure"
  let figure = vgd_$dev
  echo "vgd_$dev = $&figure"
  let figure = vds_$dev
  echo "vds_$dev = $&figure"
  let figure = vgb_$dev
  echo "vgb_$dev = $&figure"
  let figure = vjb_$dev
  echo "vjb_$dev = $&figure"
end

* Phase lines beyond the rails, with no booster node involved: every device
* gated by a phase line against a rail carries this on top of VDD.
let phase_over_v = max(max(vecmax(v(p1e)), vecmax(v(p1eb))), max(vecmax(v(p2e)), vecmax(v(p2eb)))) - vd
let phase_under_v = -min(min(vecmin(v(p1e)), vecmin(v(p1eb))), min(vecmin(v(p2e)), vecmin(v(p2eb))))

* -----------------------------------------------------------------------------
* Settling, delays and charge over four periods
* -----------------------------------------------------------------------------
* The error is what is left across the switch 0.25 ns before the falling
* edge crosses 50 %, against the difference at 10 % of the rising edge.
* Nearer the edge the phase overshoot and the booster's input gate already
* move a, which is injection, not settling. A switch is
* open once g is less than 0.3 V above its far side.
let settle_x = 0
let settle_v = 0
let ton = 0
let toff = 0
let margin = 1
let qx = 0
let qv = 0
let qdraw = 0
let slope = 0
let cx = 2*c22 + cuga
let ct = ctop
let vgx = v(xdx.g) - v(xx)
let vgv = v(xdv.g) - v(tv)
let dx = v(tx) - v(xx)
let dv = v(vcmi) - v(tv)
let cycle = 8
let failed = 0
while cycle < 12
  let start = cycle*t - 1n
  let half = start + t/2

  foreach m r0 r5 f5 ron roff lf nx nv
    let $m = 0
  end
  meas tran r0 when v(p1e)=lo rise=1 td=$&start
  meas tran r5 when v(p1e)=mid rise=1 td=$&start
  meas tran f5 when v(p1e)=mid fall=1 td=$&r5
  let f9 = f5 - 0.25n
  meas tran ron when vgx=mid rise=1 td=$&r0
  let late = f5 - 0.5n
  meas tran roff when vgx=0.3 fall=1 td=$&late
  meas tran lf when v(p1)=mid fall=1 td=$&r5
  meas tran d0 find dx at=$&r0
  meas tran d1 find dx at=$&f9
  meas tran t0 find v(tx) at=$&r0
  meas tran x0 find v(xx) at=$&r0
  meas tran x1 find v(xx) at=$&f9
  meas tran nx when v(p2e)=lo rise=1 td=$&f5
  let after = nx - 20p
  meas tran x2 find v(xx) at=$&after
  foreach m r0 r5 f5 ron roff lf nx
    let check = $m
    if check = 0
      let failed = failed + 1
    end
  end
  let settle_x = max(settle_x, 100*abs(d1/d0))
  let ton = max(ton, ron - r5)
  let toff = max(toff, roff - f5)
  let margin = min(margin, lf - roff)
  let qx = qx + (x2 - x1)*cx/4
  let q = (x1 - (ct*t0 + cx*x0)/(ct + cx))*(ct + cx)
  let qdraw = qdraw + q/4
  let slope = slope + q/(x0 - t0)/4

  foreach m r0 r5 f5 ron roff lf
    let $m = 0
  end
  meas tran r0 when v(p2e)=lo rise=1 td=$&half
  meas tran r5 when v(p2e)=mid rise=1 td=$&half
  meas tran f5 when v(p2e)=mid fall=1 td=$&r5
  let f9 = f5 - 0.25n
  meas tran ron when vgv=mid rise=1 td=$&r0
  let late = f5 - 0.5n
  meas tran roff when vgv=0.3 fall=1 td=$&late
  meas tran lf when v(p2)=mid fall=1 td=$&r5
  meas tran d0 find dv at=$&r0
  meas tran d1 find dv at=$&f9
  meas tran b1 find v(tv) at=$&f9
  meas tran nv when v(p1e)=lo rise=1 td=$&f5
  let after = nv - 20p
  meas tran b2 find v(tv) at=$&after
  foreach m r0 r5 f5 ron roff lf nv
    let check = $m
    if check = 0
      let failed = failed + 1
    end
  end
  let settle_v = max(settle_v, 100*abs(d1/d0))
  let ton = max(ton, ron - r5)
  let toff = max(toff, roff - f5)
  let margin = min(margin, lf - roff)
  let qv = qv + (b2 - b1)*ct/4

  let cycle = cycle + 1
end

let settle_error_pct = max(settle_x, settle_v)
let settle_x_pct = settle_x
let settle_v_pct = settle_v
let ton_ns = ton*1e9
let toff_ns = toff*1e9
let open_margin_ns = margin*1e9
let injection_x_fc = qx*1e15
let injection_v_fc = qv*1e15
let transfer_charge_fc = qdraw*1e15
let transfer_slope_ff = slope*1e15

echo "vgs_max = $&vgs_max"
echo "vgd_max = $&vgd_max"
echo "vds_max = $&vds_max"
echo "settle_error_pct = $&settle_error_pct"
echo "settle_x_pct = $&settle_x_pct"
echo "settle_v_pct = $&settle_v_pct"
echo "ton_ns = $&ton_ns"
echo "toff_ns = $&toff_ns"
echo "open_margin_ns = $&open_margin_ns"
echo "injection_x_fc = $&injection_x_fc"
echo "injection_v_fc = $&injection_v_fc"
echo "transfer_charge_fc = $&transfer_charge_fc"
echo "transfer_slope_ff = $&transfer_slope_ff"
echo "vcmi = $&vcmi_level"
echo "phase_over_v = $&phase_over_v"
echo "phase_under_v = $&phase_under_v"

* -----------------------------------------------------------------------------
* Verdict
* -----------------------------------------------------------------------------
if failed > 0
  echo "error: $&failed edge measures failed"
  quit 1
end
let stress = max(vgs_max, max(vgd_max, vds_max))
if stress > vmax
  echo "error: $&stress V across thin oxide, above $&vmax V"
  quit 1
end
if settle_error_pct > emax
  echo "error: the transfer settles to $&settle_error_pct %, above $&emax %"
  quit 1
end
.endc
.end
