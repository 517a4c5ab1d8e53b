bootsw bench: pumped rail, stress, settling, gate timing, injection, parasitics
* =============================================================================
* bootsw.sp    thick-oxide top-plate switches on the doubled phases
* =============================================================================
* One boost cell runs from the clkgen phase lines and drives four switches
* on each doubled phase, as in the network. xdx is the X-side switch of
* integrator A on g1, from the top plate tx to the X node xx. xdv is its
* VCMI-side switch on g2, from VCMI to the top plate tv. The other six only
* load the gates. VCMI comes from the bias block and ramps from 0 V over the
* first 40 ns, and every node of the switches and of the pump starts at 0 V,
* as after a power-down. From 300 ns on, ideal switches set the far side of
* each switch to VCMI + or - 0.2 V, with the sign alternating per period,
* before its phase.

.param per   = 15.625n
.param step  = 0.2
.param hvmax = 5.5
.param emax  = 0.1
.param ctop  = 325f
.param c22   = 240f
.param cuga  = 30f
.param cgate = 30f
.csparam ctop={ctop}
.csparam c22={c22}
.csparam cuga={cuga}
.csparam hvmax={hvmax}
.csparam emax={emax}

.include blocks/bootsw.sp
.include blocks/boost.sp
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

* bottom-plate switches on the late phases; the early phases now drive the
* level shifters alone
cp1    p1   vss 100f
cp1b   p1b  vss 100f
cp2    p2   vss 100f
cp2b   p2b  vss 100f

* -----------------------------------------------------------------------------
* Pump and drivers
* -----------------------------------------------------------------------------
* own supply branch for the pump power
vddb   vdd vddb 0
xb     p1 p1b p1e p1eb p2e p2eb g1 g2 vddb vss boost
* runs of each doubled phase across the core
cg1    g1 vss {cgate}
cg2    g2 vss {cgate}

* -----------------------------------------------------------------------------
* VCMI and the levels that the ideal switches set
* -----------------------------------------------------------------------------
bvcmi  vcmi 0 v=v(vcmib)*min(1, time/40n)
ven    en 0 pwl(0 0 300n 0 300.1n 1)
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
xdx    tx xx g1 vss bootsw
ctx    tx vss {ctop}
cc22   xx xm {c22}
bxm    xm 0 v=2*v(vcmi) - v(xx)
cxuga  xx vss {cuga}
sprex  tx vcmi p2e 0 swset
ssetx  xx setx p2e 0 swset

* -----------------------------------------------------------------------------
* VCMI-side switch: VCMI to top plate
* -----------------------------------------------------------------------------
xdv    vcmi tv g2 vss bootsw
ctv    tv vss {ctop}
ssetv  tv setv p1e 0 swset

* -----------------------------------------------------------------------------
* Other switches of each phase
* -----------------------------------------------------------------------------
xl1a   vcmi vcmi g1 vss bootsw
xl1b   vcmi vcmi g1 vss bootsw
xl1c   vcmi vcmi g1 vss bootsw
xl2a   vcmi vcmi g2 vss bootsw
xl2b   vcmi vcmi g2 vss bootsw
xl2c   vcmi vcmi g2 vss bootsw

.ic v(tx)=0 v(xx)=0 v(tv)=0 v(g1)=0 v(g2)=0
+ v(xb.rail)=0 v(xb.fla)=0 v(xb.flb)=0 v(xb.bota)=0 v(xb.botb)=0
+ v(xb.pra)=0 v(xb.prb)=0 v(xb.h1a)=0 v(xb.h1b)=0 v(xb.k1)=0
+ v(xb.h2a)=0 v(xb.h2b)=0 v(xb.k2)=0

* -----------------------------------------------------------------------------
* Parasitic capacitance, switch open
* -----------------------------------------------------------------------------
* one switch driven at a, one at b, and the transmission gate of the first
* network for comparison
vcaa   caa vcmib dc 0 ac 1
vcab   cab vcmib dc 0
xdca   caa cab vss vss bootsw
vcba   cba vcmib dc 0
vcbb   cbb vcmib dc 0 ac 1
xdcb   cba cbb vss vss bootsw
vtga   tga vcmib dc 0 ac 1
vtgb   tgb vcmib dc 0
xtgn   tga vss tgb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp   tga vdd tgb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
set num_threads=1
save vdd vcmi vcmib p1 p1b p1e p1eb p2 p2e p2eb tx xx tv g1 g2
+ xb.rail xb.fla xb.flb xb.bota xb.botb xb.pra xb.prb
+ xb.h1a xb.h1b xb.k1 xb.h2a xb.h2b xb.k2
+ vcaa#branch vcbb#branch vtga#branch vddb#branch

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

tran 10p 380n

let vd = v(vdd)[0]
let lo = 0.1*vd
let mid = 0.5*vd
let t = 15.625n
meas tran vcmi_level find v(vcmib) at=370n
if vcmi_level < 0.5
  echo "error: VCMI is $&vcmi_level V, the bias did not start"
  quit 1
end

* -----------------------------------------------------------------------------
* Stress over the whole run
* -----------------------------------------------------------------------------
let n_vdd = v(vdd)
let n_vss = 0*v(vdd)
foreach node p1 p1b p1e p1eb p2e p2eb g1 g2 tx xx tv vcmi
  let n_$node = v($node)
end
foreach node rail fla flb bota botb pra prb h1a h1b k1 h2a h2b k2
  let n_$node = v(xb.$node)
end

* Every device of the new circuit is thick oxide, so no thin gate takes the
* overshoot of the phase lines. Worst figures by group, vjb the larger
* junction to the body.
set names   = ( pna ppa pnb ppb dna dpa dnb dpb mna mnb mpa  mpb  l1na l1nb l1pa l1pb l1bn l1bp l1on l1op l2na l2nb l2pa l2pb l2bn l2bp l2on l2op swx swv  )
set drains  = ( pra pra prb prb bota bota botb botb vdd vdd rail rail h1a  h1b  h1a  h1b  k1   k1   g1   g1   h2a  h2b  h2a  h2b  k2   k2   g2   g2   tx  vcmi )
set gates   = ( p1  p1  p1b p1b pra  pra  prb  prb  flb fla flb  fla  p1e  p1eb h1b  h1a  h1b  h1b  k1   k1   p2e  p2eb h2b  h2a  h2b  h2b  k2   k2   g1  g2   )
set sources = ( vss vdd vss vdd vss  vdd  vss  vdd  fla flb fla  flb  vss  vss  rail rail vss  rail vss  rail vss  vss  rail rail vss  rail vss  rail xx  tv   )
set bodies  = ( vss vdd vss vdd vss  vdd  vss  vdd  vss vss rail rail vss  vss  rail rail vss  rail vss  rail vss  vss  rail rail vss  rail vss  rail vss vss  )
set groups  = ( pre pre pre pre pre pre pre pre pump pump pump pump ls ls ls ls drv drv drv drv ls ls ls ls drv drv drv drv sw sw )
set groupnames = ( pre pump ls drv sw )
set figures = ( vgs vgd vds vgb vjb )
foreach group $groupnames
  foreach figure $figures
    let {$figure}_$group = 0
  end
end
set k = 1
foreach dev $names
  let ng = n_$gates[$k]
  let nd = n_$drains[$k]
  let ns = n_$sources[$k]
  let nb = n_$bodies[$k]
  set group = $groups[$k]
  let vgs_$group = max(vgs_$group, vecmax(abs(ng - ns)))
  let vgd_$group = max(vgd_$group, vecmax(abs(ng - nd)))
  let vds_$group = max(vds_$group, vecmax(abs(nd - ns)))
  let vgb_$group = max(vgb_$group, vecmax(abs(ng - nb)))
  let vjb_$group = max(vjb_$group, max(vecmax(abs(nd - nb)), vecmax(abs(ns - nb))))
  let kk = $k + 1
  set k = "$&kk"
end
let thick_max = 0
foreach group $groupnames
  foreach figure $figures
    let value = {$figure}_$group
    echo "hv_{$figure}_$group = $&value"
    let thick_max = max(thick_max, value)
  end
end

* phase lines beyond the rails, for reference
let phase_over_v = max(max(vecmax(v(p1e)), vecmax(v(p1eb))), max(vecmax(v(p2e)), vecmax(v(p2eb)))) - vd
let phase_over_v = max(phase_over_v, max(vecmax(v(p1)), vecmax(v(p1b))) - vd)

* -----------------------------------------------------------------------------
* Pumped rail
* -----------------------------------------------------------------------------
* level and ripple over the last four periods, start-up to 90 % of it
meas tran rail_v avg v(xb.rail) from=312.5n to=375n
meas tran rail_top max v(xb.rail) from=312.5n to=375n
meas tran rail_bottom min v(xb.rail) from=312.5n to=375n
meas tran rail_peak max v(xb.rail)
let rail_ripple_v = rail_top - rail_bottom
let rail_ratio = rail_v/vd
let rail_90 = 0.9*rail_v
let rail_start = 0
meas tran rail_start when v(xb.rail)=rail_90 rise=1
let rail_start_ns = rail_start*1e9
* supply of the whole cell: pump, level shifters and drivers
meas tran pump_i avg vddb#branch from=312.5n to=375n
let pump_uw = pump_i*vd*1e6

* -----------------------------------------------------------------------------
* Gate timing
* -----------------------------------------------------------------------------
* A switch counts as closed from the rise of its gate through VCMI to the
* fall through it, where VGS is at or below zero for a switch near VCMI.
* Delays run from the 50 % crossing of the early phase to the gate at half
* the rail. The settling error is what is left across the switch 0.25 ns
* before the early phase falls through 50 %, against the difference as the
* gate rises through VCMI. Later, the phase-line bump before the edge
* already kicks the gate, which is injection, not settling.
let settle_x = 0
let settle_v = 0
let rise_delay = 0
let fall_delay = 0
let gap = 1
let margin = 1
let phase_gap = 1
let lead = 1
let qx = 0
let qv = 0
let cx = 2*c22 + cuga
let ct = ctop
let dx = v(tx) - v(xx)
let dv = v(vcmi) - v(tv)
let vgx = v(g1) - v(vcmi)
let vgv = v(g2) - v(vcmi)
let halfrail = 0.5*rail_v
let cycle = 20
let failed = 0
while cycle < 24
  let start = cycle*t - 1n
  let half = start + t/2

  foreach m r0 r5 f5 gr gf gu gd lf nx n5 g2u
    let $m = 0
  end
  meas tran r0 when v(p1e)=lo rise=1 td=$&start
  meas tran r5 when v(p1e)=mid rise=1 td=$&start
  meas tran f5 when v(p1e)=mid fall=1 td=$&r5
  meas tran gr when v(g1)=halfrail rise=1 td=$&r0
  meas tran gf when v(g1)=halfrail fall=1 td=$&gr
  meas tran gu when vgx=0 rise=1 td=$&r0
  meas tran gd when vgx=0 fall=1 td=$&gu
  meas tran g2u when vgv=0 rise=1 td=$&gd
  meas tran lf when v(p1)=mid fall=1 td=$&r5
  let f9 = f5 - 0.25n
  meas tran d0 find dx at=$&gu
  meas tran d1 find dx at=$&f9
  meas tran nx when v(p2e)=lo rise=1 td=$&f5
  meas tran n5 when v(p2e)=mid rise=1 td=$&f5
  let after = nx - 20p
  meas tran x1 find v(xx) at=$&f9
  meas tran x2 find v(xx) at=$&after
  foreach m r0 r5 f5 gr gf gu gd lf nx n5 g2u
    let check = $m
    if check = 0
      let failed = failed + 1
    end
  end
  let settle_x = max(settle_x, 100*abs(d1/d0))
  let rise_delay = max(rise_delay, gr - r5)
  let fall_delay = max(fall_delay, gf - f5)
  let gap = min(gap, g2u - gd)
  let margin = min(margin, lf - gd)
  let phase_gap = min(phase_gap, n5 - f5)
  let lead = min(lead, lf - f5)
  let qx = qx + (x2 - x1)*cx/4

  foreach m r0 r5 f5 gr gf gu gd lf nv n5 g1u
    let $m = 0
  end
  meas tran r0 when v(p2e)=lo rise=1 td=$&half
  meas tran r5 when v(p2e)=mid rise=1 td=$&half
  meas tran f5 when v(p2e)=mid fall=1 td=$&r5
  meas tran gr when v(g2)=halfrail rise=1 td=$&r0
  meas tran gf when v(g2)=halfrail fall=1 td=$&gr
  meas tran gu when vgv=0 rise=1 td=$&r0
  meas tran gd when vgv=0 fall=1 td=$&gu
  meas tran g1u when vgx=0 rise=1 td=$&gd
  meas tran lf when v(p2)=mid fall=1 td=$&r5
  let f9 = f5 - 0.25n
  meas tran d0 find dv at=$&gu
  meas tran d1 find dv at=$&f9
  meas tran b1 find v(tv) at=$&f9
  meas tran nv when v(p1e)=lo rise=1 td=$&f5
  meas tran n5 when v(p1e)=mid rise=1 td=$&f5
  let after = nv - 20p
  meas tran b2 find v(tv) at=$&after
  foreach m r0 r5 f5 gr gf gu gd lf nv n5 g1u
    let check = $m
    if check = 0
      let failed = failed + 1
    end
  end
  let settle_v = max(settle_v, 100*abs(d1/d0))
  let rise_delay = max(rise_delay, gr - r5)
  let fall_delay = max(fall_delay, gf - f5)
  let gap = min(gap, g1u - gd)
  let margin = min(margin, lf - gd)
  let phase_gap = min(phase_gap, n5 - f5)
  let lead = min(lead, lf - f5)
  let qv = qv + (b2 - b1)*ct/4

  let cycle = cycle + 1
end

let settle_error_pct = max(settle_x, settle_v)
let settle_x_pct = settle_x
let settle_v_pct = settle_v
let rise_delay_ns = rise_delay*1e9
let fall_delay_ns = fall_delay*1e9
let gate_gap_ns = gap*1e9
let open_margin_ns = margin*1e9
let phase_gap_ns = phase_gap*1e9
let phase_lead_ns = lead*1e9
let injection_x_fc = qx*1e15
let injection_v_fc = qv*1e15

echo "thick_max = $&thick_max"
echo "rail_v = $&rail_v"
echo "rail_ratio = $&rail_ratio"
echo "rail_ripple_v = $&rail_ripple_v"
echo "rail_peak_v = $&rail_peak"
echo "rail_start_ns = $&rail_start_ns"
echo "pump_uw = $&pump_uw"
echo "settle_error_pct = $&settle_error_pct"
echo "settle_x_pct = $&settle_x_pct"
echo "settle_v_pct = $&settle_v_pct"
echo "rise_delay_ns = $&rise_delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"
echo "gate_gap_ns = $&gate_gap_ns"
echo "open_margin_ns = $&open_margin_ns"
echo "phase_gap_ns = $&phase_gap_ns"
echo "phase_lead_ns = $&phase_lead_ns"
echo "injection_x_fc = $&injection_x_fc"
echo "injection_v_fc = $&injection_v_fc"
echo "vcmi = $&vcmi_level"
echo "phase_over_v = $&phase_over_v"

* -----------------------------------------------------------------------------
* Verdict
* -----------------------------------------------------------------------------
if failed > 0
  echo "error: $&failed edge measures failed"
  quit 1
end
if rail_start = 0
  echo "error: the rail never reached 90 % of its level"
  quit 1
end
if thick_max > hvmax
  echo "error: $&thick_max V across thick oxide, above $&hvmax V"
  quit 1
end
if settle_error_pct > emax
  echo "error: the transfer settles to $&settle_error_pct %, above $&emax %"
  quit 1
end
if gate_gap_ns < 0
  echo "error: the doubled phases overlap by $&gate_gap_ns ns"
  quit 1
end
.endc
.end
