* =============================================================================
* split_settling.sp    losses of the clocked state-carrying gain by cause
* =============================================================================
* One core copy. With side = 0 a differential input pulse in periods 1 and 2
* leaves a state on integrator A while the X nodes of B are held at VCMI.
* With side = 1 the X nodes of A are driven instead and the state is left on
* B. The integrator is read over period 4 with no input, and the transient
* runs with pulses of both signs so that every figure comes from half their
* difference, free of offsets and common-mode drift.
*
* The retention of a node depends on two gains of its amplifier: the one
* that every branch carries from the precharge (carried_gain) and the one
* at which the undamping branch follows the same-side output in the update
* (undamping_gain). clocked_gain is the gain of the straight line through
* the design point that gives the measured retention, and the two gains
* enter it with the weights pshare and ushare of that line's slope.
*
* Losses are in units of that gain, positive where they lower the
* retention:
*   output      quasi-static gain minus the level that the bottom plates
*               hold when the VCMI-side gate opens
*   precharge   top plate left apart from VCMI at that instant
*   topplate    change of the carried charge once the gates have opened
*   undamping   quasi-static gain minus the undamping gain
*   update      refresh bottom plates left apart from their sources when
*               the X-side gate opens
*   x_settle    top plate left apart from X at that instant
*   x_inject    X step across the falling edge of the X-side gate
*   hold_drift  X drift from that edge to the next update
* Charge left on the node in the update is scaled by the loop of the
* undamping branch (1 - u A). The quasi-static gain is read on a shadow
* amplifier on the same bias whose inputs copy the X nodes and whose outputs
* drive no branch. chain_gain follows the charge from the carried and
* undamping gains through the update, and clocked_gain comes from the
* retention itself. The two differ by the node's own losses and by the
* channel charge that the X-side gate takes when it closes, which the chain
* leaves out.
*
* phases = 0 takes the phase generator. 1, 2 and 3 replace it with ideal
* pulses at the generator's typical timing, phase 1 or phase 2 widened by
* stretch in 2 and 3.

.param trim=16
.param side=0
.param phases=0
.param sign=1
.param per=15.625n
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)}
+ t2={floor(trim/4)-2*floor(trim/8)} t1={floor(trim/2)-2*floor(trim/4)}
+ t0={trim-2*floor(trim/2)}
.param ina={side < 0.5 ? 0.075 : 0}
.param inb={side < 0.5 ? 0 : 0.005}
.param holdb={side < 0.5 ? 1m : 1e12}
.param drivea={side < 0.5 ? 1e12 : 1m}
.param usegen={phases < 0.5 ? 1m : 1e12}
.param useideal={phases < 0.5 ? 1e12 : 1m}

* ideal phases: typical timing of the generator (delay from the clock edge,
* width of the late phase, lag and lead of the early phase)
.param stretch=0.4n edge=0.15n
.param delay1=1.251n width1={7.220n+(phases > 1.5 && phases < 2.5 ? stretch : 0)}
.param lag1=0.141n lead1=0.307n
.param delay2=1.362n width2={7.122n+(phases > 2.5 ? stretch : 0)}
.param lag2=0.087n lead2=0.317n

* Capacitors, node totals and retention lines of scripts/coefficients.tcl:
* each line gives retention r0 at a gain of one and has the slope dp per
* gain at the design gain
.param c1=85.78f c3=864f cua=192f c4=448f cub=160f
.param ctota=1477.72f ctotb=1459.16f
.param r0a=1.12973 slopea=1.00301 r0b=1.10624 slopeb=0.57866
.param design_gain=0.8206
.csparam vdd={vdd}
.csparam per={per}
.csparam side={side}
.csparam phases={phases}
.csparam trim={trim}
.csparam c1={c1}
.csparam c3={c3}
.csparam cua={cua}
.csparam c4={c4}
.csparam cub={cub}
.csparam ctota={ctota}
.csparam ctotb={ctotb}
.csparam r0a={r0a}
.csparam slopea={slopea}
.csparam r0b={r0b}
.csparam slopeb={slopeb}
.csparam design_gain={design_gain}

.include blocks/uga.sp
.include blocks/scnet.sp
.include blocks/bias.sp
.include blocks/trimdac.sp
.include blocks/clkgen.sp
.include blocks/outbuf.sp
.include blocks/wires/uga.sp
.include blocks/wires/scnet.sp
.include blocks/wires/bias.sp
.include blocks/wires/trimdac.sp
.include blocks/wires/clkgen.sp
.include blocks/wires/outbuf.sp

* -----------------------------------------------------------------------------
* Supplies, clock, controls
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vpd  pd  0 0
vrdy ready 0 0
vclk clk 0 pulse(0 {phases < 0.5 ? vdd : 0} 0 100p 100p {per/2-100p} {per})
vt0  trim0 0 {t0*vdd}
vt1  trim1 0 {t1*vdd}
vt2  trim2 0 {t2*vdd}
vt3  trim3 0 {t3*vdd}
vt4  trim4 0 {t4*vdd}
vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

xbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac
xwbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias_wires
xwtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac_wires

* -----------------------------------------------------------------------------
* Phases, from the generator or ideal
* -----------------------------------------------------------------------------
xclk  vdd 0 clk pd ready g1 g1b g1e g1eb g2 g2b g2e g2eb sclk clkgen
xwclk vdd 0 clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk clkgen_wires

vi1   i1   0 pulse(0 {vdd} {delay1} {edge} {edge} {width1-edge} {per})
vi1b  i1b  0 pulse({vdd} 0 {delay1} {edge} {edge} {width1-edge} {per})
vi1e  i1e  0 pulse(0 {vdd} {delay1+lag1} {edge} {edge} {width1-lag1-lead1-edge} {per})
vi1eb i1eb 0 pulse({vdd} 0 {delay1+lag1} {edge} {edge} {width1-lag1-lead1-edge} {per})
vi2   i2   0 pulse(0 {vdd} {per/2+delay2} {edge} {edge} {width2-edge} {per})
vi2b  i2b  0 pulse({vdd} 0 {per/2+delay2} {edge} {edge} {width2-edge} {per})
vi2e  i2e  0 pulse(0 {vdd} {per/2+delay2+lag2} {edge} {edge} {width2-lag2-lead2-edge} {per})
vi2eb i2eb 0 pulse({vdd} 0 {per/2+delay2+lag2} {edge} {edge} {width2-lag2-lead2-edge} {per})

rg1   g1   p1   {usegen}
rg1b  g1b  p1b  {usegen}
rg1e  g1e  p1e  {usegen}
rg1eb g1eb p1eb {usegen}
rg2   g2   p2   {usegen}
rg2b  g2b  p2b  {usegen}
rg2e  g2e  p2e  {usegen}
rg2eb g2eb p2eb {usegen}
ri1   i1   p1   {useideal}
ri1b  i1b  p1b  {useideal}
ri1e  i1e  p1e  {useideal}
ri1eb i1eb p1eb {useideal}
ri2   i2   p2   {useideal}
ri2b  i2b  p2b  {useideal}
ri2e  i2e  p2e  {useideal}
ri2eb i2eb p2eb {useideal}

* -----------------------------------------------------------------------------
* Core, input pulse of 150 mV or X of A driven 10 mV, periods 1 and 2
* -----------------------------------------------------------------------------
vip sp 0 pwl(0 0.5 15.6n 0.5 15.7n {0.5+ina*sign} 46.8n {0.5+ina*sign} 46.9n 0.5)
vin sn 0 pwl(0 0.5 15.6n 0.5 15.7n {0.5-ina*sign} 46.8n {0.5-ina*sign} 46.9n 0.5)
rip sp inp 1k
rin sn inn 1k

vhbp hbp vcmi 0
vhbn hbn vcmi 0
rhbp hbp xbp {holdb}
rhbn hbn xbn {holdb}
vdap dap vcmi pwl(0 0 15.6n 0 15.7n {inb*sign} 46.8n {inb*sign} 46.9n 0)
vdan dan vcmi pwl(0 0 15.6n 0 15.7n {-inb*sign} 46.8n {-inb*sign} 46.9n 0)
rdap dap xap {drivea}
rdan dan xan {drivea}

xnet  inp inn xap xan xbp xbn oap oan obp obn tap tan tbp tbn vcmi
+     p1 p1b p1e p1eb p2 p2b p2e p2eb rst vdd 0 scnet
xa    xap xan oap oan vb1 vb2 vpw vdd 0 uga
xb    xbp xbn obp obn vb1 vb2 vpw vdd 0 uga
xout  oap oan outp outn vbo vdd 0 outbuf
xwnet xap xan xbp xbn tap tan tbp tbn 0 scnet_wires
xwa   xap xan oap oan 0 uga_wires
xwb   xbp xbn obp obn 0 uga_wires
xwout oap oan outp outn vbo vdd 0 outbuf_wires
cop   outp 0 0.5p
con   outn 0 0.5p

* -----------------------------------------------------------------------------
* Shadow amplifier, inputs copied from the X nodes of the read integrator
* -----------------------------------------------------------------------------
vsd   sd 0 0
esap  sap 0   xap 0 {1-side}
esbp  sbp sap xbp 0 {side}
esdp  shp sbp sd  0 0.5
esan  san 0   xan 0 {1-side}
esbn  sbn san xbn 0 {side}
esdn  shn sbn sd  0 -0.5
xsh   shp shn sop son vb1 vb2 vpw vdd 0 uga
xwsh  shp shn sop son 0 uga_wires

.control
set num_threads=1
save p1 p1e p2 p2e vcmi inp inn xap xan tap tan oap oan xbp xbn tbp tbn obp obn sop son
+ v(xnet.b1p) v(xnet.b1n) v(xnet.b3p) v(xnet.b3n) v(xnet.b4p) v(xnet.b4n)
+ v(xnet.buap) v(xnet.buan) v(xnet.bubp) v(xnet.bubn)

* static gain of the shadow at VCMI, X nodes held by the reset
dc vsd -0.01 0.01 0.01
let shadow = v(sop)-v(son)
let static_gain = (shadow[2]-shadow[0])/0.02
set static_gain = "$&static_gain"

* each analysis starts a new plot, so values carried on are variables
let tstop = 82n+8n*side
set tstop = "$&tstop"
tran 0.1n $tstop
linearize
set plus = $curplot
alterparam sign=-1
reset
tran 0.1n $tstop
linearize

* -----------------------------------------------------------------------------
* Signed half differences, common modes from both runs
* -----------------------------------------------------------------------------
* In the update the C1 bottom plate takes the input, C3 the opposite output
* of B and C4 the same-side output of A, so each residual is taken against
* its own source.
if side < 0.5
  let x = (v(xap)-v(xan)-{$plus}.v(xap)+{$plus}.v(xan))/(-2)
  let top = (v(tap)-v(tan)-{$plus}.v(tap)+{$plus}.v(tan))/(-2)
  let out = (v(oap)-v(oan)-{$plus}.v(oap)+{$plus}.v(oan))/(-2)
  let other = (v(obp)-v(obn)-{$plus}.v(obp)+{$plus}.v(obn))/(-2)
  let input = (v(inp)-v(inn)-{$plus}.v(inp)+{$plus}.v(inn))/(-2)
  let b1 = (v(xnet.b1p)-v(xnet.b1n)-{$plus}.v(xnet.b1p)+{$plus}.v(xnet.b1n))/(-2)
  let b3 = (v(xnet.b3p)-v(xnet.b3n)-{$plus}.v(xnet.b3p)+{$plus}.v(xnet.b3n))/(-2)
  let bu = (v(xnet.buap)-v(xnet.buan)-{$plus}.v(xnet.buap)+{$plus}.v(xnet.buan))/(-2)
  let bottom = (c1*b1+c3*b3+cua*bu)/(c1+c3+cua)
  let residual = (c1*(b1-input)+c3*(b3+other))/ctota
  let xcm = (v(xap)+v(xan)+{$plus}.v(xap)+{$plus}.v(xan))/4-v(vcmi)
  let topcm = (v(tap)+v(tan)+{$plus}.v(tap)+{$plus}.v(tan))/4-v(vcmi)
  let refresh = (c1+c3)/ctota
  let undamping = cua/ctota
  let r0 = r0a
  let slope = slopea
else
  let x = (v(xbp)-v(xbn)-{$plus}.v(xbp)+{$plus}.v(xbn))/(-2)
  let top = (v(tbp)-v(tbn)-{$plus}.v(tbp)+{$plus}.v(tbn))/(-2)
  let out = (v(obp)-v(obn)-{$plus}.v(obp)+{$plus}.v(obn))/(-2)
  let other = (v(oap)-v(oan)-{$plus}.v(oap)+{$plus}.v(oan))/(-2)
  let b4 = (v(xnet.b4p)-v(xnet.b4n)-{$plus}.v(xnet.b4p)+{$plus}.v(xnet.b4n))/(-2)
  let bu = (v(xnet.bubp)-v(xnet.bubn)-{$plus}.v(xnet.bubp)+{$plus}.v(xnet.bubn))/(-2)
  let bottom = (c4*b4+cub*bu)/(c4+cub)
  let residual = c4*(b4-other)/ctotb
  let xcm = (v(xbp)+v(xbn)+{$plus}.v(xbp)+{$plus}.v(xbn))/4-v(vcmi)
  let topcm = (v(tbp)+v(tbn)+{$plus}.v(tbp)+{$plus}.v(tbn))/4-v(vcmi)
  let refresh = c4/ctotb
  let undamping = cub/ctotb
  let r0 = r0b
  let slope = slopeb
end
let shadow = (v(sop)-v(son)-{$plus}.v(sop)+{$plus}.v(son))/(-2)
let nodeshare = refresh+undamping
let implicit = 1-undamping*design_gain
let pshare = nodeshare/(implicit*slope)
let ushare = 1-pshare

* in the precharge every bottom plate takes the opposite output, so -bottom
* is the carried level
let carry = top-bottom

* -----------------------------------------------------------------------------
* Phase edges at half supply, periods 3 to 5
* -----------------------------------------------------------------------------
let mid = vdd/2
let start3 = 3*per
let start4 = 4*per
let start5 = 5*per
meas tran p1_rise3  when v(p1)=mid  rise=1 td=start3
meas tran p1e_rise3 when v(p1e)=mid rise=1 td=start3
meas tran p1e_fall3 when v(p1e)=mid fall=1 td=p1e_rise3
meas tran p1_fall3  when v(p1)=mid  fall=1 td=p1e_rise3
meas tran p2_rise3  when v(p2)=mid  rise=1 td=p1_fall3
meas tran p2e_rise3 when v(p2e)=mid rise=1 td=p1_fall3
meas tran p2e_fall3 when v(p2e)=mid fall=1 td=p2e_rise3
meas tran p2_fall3  when v(p2)=mid  fall=1 td=p2e_rise3
meas tran p1_rise4  when v(p1)=mid  rise=1 td=start4
meas tran p1e_rise4 when v(p1e)=mid rise=1 td=start4
meas tran p1e_fall4 when v(p1e)=mid fall=1 td=p1e_rise4
meas tran p1_fall4  when v(p1)=mid  fall=1 td=p1e_rise4
meas tran p2_rise4  when v(p2)=mid  rise=1 td=p1_fall4
meas tran p2e_fall4 when v(p2e)=mid fall=1 td=p2_rise4
meas tran p2_fall4  when v(p2)=mid  fall=1 td=p2e_fall4
meas tran p1_rise5  when v(p1)=mid  rise=1 td=start5

let p1_ns = (p1_fall3-p1_rise3)*1e9
let p1e_ns = (p1e_fall3-p1e_rise3)*1e9
let p2_ns = (p2_fall3-p2_rise3)*1e9
let p2e_ns = (p2e_fall3-p2e_rise3)*1e9
let gap12_ns = (p2_rise3-p1_fall3)*1e9
let gap21_ns = (p1_rise4-p2_fall3)*1e9
let lag1_ns = (p1e_rise3-p1_rise3)*1e9
let lead1_ns = (p1_fall3-p1e_fall3)*1e9
let lead2_ns = (p2_fall3-p2e_fall3)*1e9

* -----------------------------------------------------------------------------
* Instants of the read integrator
* -----------------------------------------------------------------------------
* A: update with input in phase 1 of period 2, carry sampled in phase 2 of
* period 3, update in phase 1 of period 4. B: update with input in phase 2
* of period 1, carry sampled in phase 1 of period 4, update in phase 2 of
* period 4. The period after the pulse is skipped, because its branch
* outputs still carry the kick of the pulse edge.
if side < 0.5
  let start2 = 2*per
  meas tran p1e_rise2 when v(p1e)=mid rise=1 td=start2
  meas tran p1e_fall2 when v(p1e)=mid fall=1 td=p1e_rise2
  let in_open = p1e_rise2
  let in_shut = p1e_fall2-0.4n
  let pre_start = p2e_rise3+0.2n
  let sampled = p2e_fall3
  let held = (p2_fall3+p1_rise4)/2
  let shut = p1e_fall4
  let next = (p2_fall4+p1_rise5)/2
else
  let start1 = 1.5*per
  meas tran p2e_rise1 when v(p2e)=mid rise=1 td=start1
  meas tran p2e_fall1 when v(p2e)=mid fall=1 td=p2e_rise1
  meas tran p1_fall5  when v(p1)=mid  fall=1 td=p1_rise5
  meas tran p2_rise5  when v(p2)=mid  rise=1 td=p1_fall5
  let in_open = p2e_rise1
  let in_shut = p2e_fall1-0.4n
  let pre_start = p1e_rise4+0.2n
  let sampled = p1e_fall4
  let held = (p1_fall4+p2_rise4)/2
  let shut = p2e_fall4
  let next = (p1_fall5+p2_rise5)/2
end

* The X-side gate is read 0.4 ns before its edge, where the update has
* settled and the turn-off charge has not yet come
let before = shut-0.4n
let after = shut+0.5n

meas tran x_in_open   find x at=in_open
meas tran top_in_open find top at=in_open
meas tran x_in_shut   find x at=in_shut
meas tran top_in_shut find top at=in_shut
meas tran top_pre     find top at=pre_start
meas tran x_smp       find x at=sampled
meas tran top_smp     find top at=sampled
meas tran out_smp     find out at=sampled
meas tran shadow_smp  find shadow at=sampled
meas tran bottom_smp  find bottom at=sampled
meas tran carry_smp   find carry at=sampled
meas tran xcm_smp     find xcm at=sampled
meas tran x_held      find x at=held
meas tran carry_held  find carry at=held
meas tran topcm_held  find topcm at=held
meas tran x_before    find x at=before
meas tran top_before  find top at=before
meas tran residual_before find residual at=before
meas tran bu_before   find bu at=before
meas tran x_after     find x at=after
meas tran x_next      find x at=next

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let state_mv = 1000*x_held
if abs(state_mv) lt 3
  echo "error: state of $&state_mv mV is too small to read"
  quit 1
end
let quasi_static_gain = shadow_smp/x_smp
let output_gain = out_smp/x_smp
let sampled_gain = -bottom_smp/x_smp
let output_loss_pct = 100*pshare*(quasi_static_gain-sampled_gain)
let precharge_loss_pct = -100*pshare*top_smp/x_smp
let topplate_loss_pct = 100*pshare*(carry_smp/x_smp-carry_held/x_held)
let carried_gain = carry_held/x_held
let undamping_gain = bu_before/x_before
let undamping_loss_pct = 100*ushare*(quasi_static_gain-undamping_gain)
let update_loss_pct = -100*residual_before/(implicit*slope*x_held)
let x_settle_loss_pct = 100*nodeshare*(top_before-x_before)/(implicit*slope*x_held)
let x_inject_loss_pct = -100*(x_after-x_before)/(slope*x_held)
let hold_drift_loss_pct = -100*(x_next-x_after)/(slope*x_held)
let chain_gain = pshare*carried_gain+ushare*undamping_gain-(update_loss_pct+x_settle_loss_pct+x_inject_loss_pct+hold_drift_loss_pct)/100
let retention = x_next/x_held
let clocked_gain = 1+(retention-r0)/slope
let x_unsettled_pct = 100*(top_in_shut-x_in_shut)/(top_in_open-x_in_open)
let precharge_unsettled_pct = 100*top_smp/top_pre
let x_cm_mv = 1000*xcm_smp
let top_cm_mv = 1000*topcm_held

echo "side = $&side"
echo "phases = $&phases"
echo "trim = $&trim"
echo "p1_ns = $&p1_ns"
echo "p1e_ns = $&p1e_ns"
echo "p2_ns = $&p2_ns"
echo "p2e_ns = $&p2e_ns"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "lag1_ns = $&lag1_ns"
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "state_mv = $&state_mv"
echo "static_gain = $static_gain"
echo "quasi_static_gain = $&quasi_static_gain"
echo "output_gain = $&output_gain"
echo "sampled_gain = $&sampled_gain"
echo "output_loss_pct = $&output_loss_pct"
echo "precharge_loss_pct = $&precharge_loss_pct"
echo "topplate_loss_pct = $&topplate_loss_pct"
echo "carried_gain = $&carried_gain"
echo "undamping_gain = $&undamping_gain"
echo "undamping_loss_pct = $&undamping_loss_pct"
echo "update_loss_pct = $&update_loss_pct"
echo "x_settle_loss_pct = $&x_settle_loss_pct"
echo "x_inject_loss_pct = $&x_inject_loss_pct"
echo "hold_drift_loss_pct = $&hold_drift_loss_pct"
echo "chain_gain = $&chain_gain"
echo "retention = $&retention"
echo "clocked_gain = $&clocked_gain"
echo "x_unsettled_pct = $&x_unsettled_pct"
echo "precharge_unsettled_pct = $&precharge_unsettled_pct"
echo "x_cm_mv = $&x_cm_mv"
echo "top_cm_mv = $&top_cm_mv"
rusage totalcputime
.endc
.end
