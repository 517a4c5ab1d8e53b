clkgen bench: non-overlap, early lead, edges, active and power-down current
* =============================================================================
* clkgen.sp    clock generator testbench with phase loads
* =============================================================================

.param vdd = 1.8
.param cph = 150f

.include blocks/clkgen.sp

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vss    vss 0 0

* 64 MHz clock with 100 ps edges through a 50 ohm source. The timing is
* written out in numbers, because a pulse width computed from a parameter
* stopped a run with 'timestep too small' at a clock edge.
vclk   clksrc 0 pulse(0 {vdd} 0 100p 100p 7.7125n 15.625n)
rclk   clksrc clk 50

* Power-down to 150 ns, released off the clock edges, ready at 450 ns, then
* power-down again at 495 ns, in the middle of phase 2.
vpd    pd 0 pwl(0 {vdd} 150.3n {vdd} 150.4n 0 495.1n 0 495.2n {vdd})
vready ready 0 pwl(0 0 450.3n 0 450.4n {vdd})

* -----------------------------------------------------------------------------
* Device under test and loads
* -----------------------------------------------------------------------------
xdut vdd vss clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk clkgen
cp1   p1   0 {cph}
cp1b  p1b  0 {cph}
cp1e  p1e  0 {cph}
cp1eb p1eb 0 {cph}
cp2   p2   0 {cph}
cp2b  p2b  0 {cph}
cp2e  p2e  0 {cph}
cp2eb p2eb 0 {cph}
* sequencer clock pins and wire
csclk sclk 0 30f

.control
set num_threads=1
save vdd clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk vdd#branch
tran 50p 560n

let vd = v(vdd)[0]
let lo = 0.1*vd
let hi = 0.9*vd
let mid = 0.5*vd
let t = 15.625n

* -----------------------------------------------------------------------------
* Power-down, clock running
* -----------------------------------------------------------------------------
meas tran ipd avg vdd#branch from=46.875n to=140.625n
meas tran pdmax1 max v(p1) from=40n to=150n
meas tran pdmax2 max v(p2) from=40n to=150n
meas tran pdmax1e max v(p1e) from=40n to=150n
meas tran pdmax2e max v(p2e) from=40n to=150n
meas tran pdmaxs max v(sclk) from=40n to=150n
meas tran pdmin1b min v(p1b) from=40n to=150n
meas tran pdmin2b min v(p2b) from=40n to=150n
let idd_pd_ua = -ipd*1e6
let pd_high_v = max(max(max(pdmax1, pdmax2), max(pdmax1e, pdmax2e)), pdmaxs)
let pd_low_v = min(pdmin1b, pdmin2b)

* -----------------------------------------------------------------------------
* Active current over ten cycles
* -----------------------------------------------------------------------------
meas tran iact avg vdd#branch from=250n to=406.25n
let idd_ua = -iact*1e6

* -----------------------------------------------------------------------------
* Gaps, leads and complement skew over four cycles
* -----------------------------------------------------------------------------
* Gaps are taken between the 10 % crossings, so neither phase is above
* 0.1 vdd while the other is. Leads and skews are taken at 50 %.
let gap12 = 1
let gap21 = 1
let lead1 = 1
let lead2 = 1
let lag1 = 1
let lag2 = 1
let skew = 0
let width = 1
set trues = ( p1 p1e p2 p2e )
set comps = ( p1b p1eb p2b p2eb )
let cycle = 0
while cycle < 4
  let rise = (16 + cycle)*t
  let fall = rise + t/2
  let next = rise + t
  meas tran a when v(p1)=lo fall=1 td=$&fall
  meas tran b when v(p2)=lo rise=1 td=$&fall
  let gap12 = min(gap12, b - a)
  meas tran a when v(p2)=lo fall=1 td=$&next
  meas tran b when v(p1)=lo rise=1 td=$&next
  let gap21 = min(gap21, b - a)
  meas tran a when v(p1)=mid fall=1 td=$&fall
  meas tran b when v(p1e)=mid fall=1 td=$&fall
  let lead1 = min(lead1, a - b)
  meas tran a when v(p2)=mid fall=1 td=$&next
  meas tran b when v(p2e)=mid fall=1 td=$&next
  let lead2 = min(lead2, a - b)
  meas tran a when v(p1)=mid rise=1 td=$&rise
  meas tran b when v(p1e)=mid rise=1 td=$&rise
  let lag1 = min(lag1, b - a)
  meas tran a when v(p2)=mid rise=1 td=$&fall
  meas tran b when v(p2e)=mid rise=1 td=$&fall
  let lag2 = min(lag2, b - a)
  foreach k 1 2 3 4
    meas tran a when v($trues[$k])=mid rise=1 td=$&rise
    meas tran b when v($trues[$k])=mid fall=1 td=$&a
    let width = min(width, b - a)
    meas tran a when v($trues[$k])=mid cross=1 td=$&rise
    meas tran b when v($comps[$k])=mid cross=1 td=$&rise
    let skew = max(skew, abs(a - b))
    meas tran a when v($trues[$k])=mid cross=2 td=$&rise
    meas tran b when v($comps[$k])=mid cross=2 td=$&rise
    let skew = max(skew, abs(a - b))
  end
  let cycle = cycle + 1
end
let gap12_ns = gap12*1e9
let gap21_ns = gap21*1e9
let lead1_ns = lead1*1e9
let lead2_ns = lead2*1e9
let lag1_ns = lag1*1e9
let lag2_ns = lag2*1e9
let skew_ns = skew*1e9
let width_ns = width*1e9

* -----------------------------------------------------------------------------
* Edges, 10 to 90 %
* -----------------------------------------------------------------------------
let edge = 0
let rise = 16*t
foreach phase p1 p1b p1e p1eb p2 p2b p2e p2eb
  meas tran a when v($phase)=lo rise=1 td=$&rise
  meas tran b when v($phase)=hi rise=1 td=$&rise
  let edge = max(edge, b - a)
  meas tran a when v($phase)=hi fall=1 td=$&rise
  meas tran b when v($phase)=lo fall=1 td=$&rise
  let edge = max(edge, b - a)
end
let edge_ns = edge*1e9

* -----------------------------------------------------------------------------
* Sequencer clock stops after ready
* -----------------------------------------------------------------------------
meas tran sclkmax max v(sclk) from=470n to=495n
meas tran sclkrun max v(sclk) from=250n to=406n
let sclk_after_ready_v = sclkmax

* -----------------------------------------------------------------------------
* Power-down entered again
* -----------------------------------------------------------------------------
meas tran pdmax1 max v(p1) from=520n to=560n
meas tran pdmax2 max v(p2) from=520n to=560n
meas tran pdmax1e max v(p1e) from=520n to=560n
meas tran pdmax2e max v(p2e) from=520n to=560n
meas tran pdmin1b min v(p1b) from=520n to=560n
meas tran pdmin2b min v(p2b) from=520n to=560n
let reentry_high_v = max(max(pdmax1, pdmax2), max(pdmax1e, pdmax2e))
let reentry_low_v = min(pdmin1b, pdmin2b)
let sclk_running_v = sclkrun

print idd_ua idd_pd_ua gap12_ns gap21_ns lead1_ns lead2_ns lag1_ns lag2_ns
print skew_ns edge_ns width_ns
print pd_high_v pd_low_v sclk_running_v sclk_after_ready_v reentry_high_v reentry_low_v
.endc
.end
