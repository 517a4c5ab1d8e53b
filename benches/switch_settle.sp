switch settling bench: residue of every transfer at the end of its phase
* =============================================================================
* switch_settle.sp    transfer residues of the switches and amplifier outputs
* =============================================================================
* One core copy rings after an input pulse, as on the uga bench. Each phase
* of periods n and n + 4 is held for hold_len in a run of its own, with the
* clock stopped at its level, so that every node settles in that switch
* state. The residue of a node is its value at the phase's end in the normal
* run against its value at the end of the hold, over the step it carried
* from the start of the phase. The two periods lie a quarter of the ring
* apart, and each node is read in the one where its step is larger.
*
* Both runs are read at the same point of their own closing edge, so the
* coupling of that edge, equal in both, drops out. at_clock is the same
* residue where the clock edge that ends the phase begins, before any gate
* moves, 0.15 to 0.3 ns earlier. The tail is the held node's movement over
* the second half of the hold up to that clock edge, which shows whether the
* held value is final. The switch figure takes the residue across the
* switch alone (the node against the source that it joins), which leaves
* out a source that is still moving. Every value is half the difference of
* runs with pulses of both signs.

.param trim=16
.param sign=1
.param pulse=0.25
.param per=15.625n
.param period=20
.param held=0
.param hold_period=20
.param hold_len=48n
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)}
+ t2={floor(trim/4)-2*floor(trim/8)} t1={floor(trim/2)-2*floor(trim/4)}
+ t0={trim-2*floor(trim/2)}

* Clock held high (phase 1) or low (phase 2) from mid-level on. Both pulse
* sources stand in every run, so that all runs take the same time steps up
* to the held edge and differ only after it.
.param hold_start={held > 1.5 ? (hold_period+0.75)*per : (held > 0.5 ? (hold_period+0.25)*per : 1)}
.param level={held > 1.5 ? 0 : vdd}
.csparam vdd={vdd}
.csparam per={per}
.csparam period={period}
.csparam hold_len={hold_len}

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
vca  ca 0 pulse(0 {vdd} 0 100p 100p {per/2-100p} {per})
vcb  cb 0 pulse(0 {vdd} {hold_len} 100p 100p {per/2-100p} {per})
bclk clk 0 v = time < {hold_start} ? v(ca) : (time < {hold_start+hold_len} ? {level} : v(cb))
vt0  trim0 0 {t0*vdd}
vt1  trim1 0 {t1*vdd}
vt2  trim2 0 {t2*vdd}
vt3  trim3 0 {t3*vdd}
vt4  trim4 0 {t4*vdd}
vrst rst 0 pwl(0 {vdd} 260n {vdd} 260.1n 0)

xbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac
xwbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias_wires
xwtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac_wires

* -----------------------------------------------------------------------------
* Core copy, input pulse of 500 mV for three periods
* -----------------------------------------------------------------------------
* Reset is held for 16 periods, as the sequencer holds it, so that VCMI has
* recovered from the first phases and every switch sees its own level. The
* pulse leaves a ring of 50 to 80 mV on the X nodes, near the specified
* output level.
vip sp 0 pwl(0 0.5 265.6n 0.5 265.7n {0.5+pulse*sign} 312.4n {0.5+pulse*sign} 312.5n 0.5)
vin sn 0 pwl(0 0.5 265.6n 0.5 265.7n {0.5-pulse*sign} 312.4n {0.5-pulse*sign} 312.5n 0.5)
rip sp inp 1k
rin sn inn 1k

xclk  vdd 0 clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk clkgen
xwclk vdd 0 clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk clkgen_wires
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

.control
set num_threads=1
save clk p1 p1e p1eb p2 p2e p2eb xap xan xbp xbn tap tan tbp tbn oap oan obp obn
+ v(xnet.b1p) v(xnet.b1n) v(xnet.b3p) v(xnet.b3n) v(xnet.b4p) v(xnet.b4n)
+ v(xnet.buap) v(xnet.buan) v(xnet.bubp) v(xnet.bubn) inp inn i(vdd)
op
let ibias = -i(vdd)
if ibias < 300e-6
  echo "error: supply current of the bench is $&ibias A at the operating point, the bias did not start"
  quit 1
end

* Groups of each phase: the X node, seven switch groups and both amplifier
* outputs. The amplifier that does not update in a phase only drives its
* loads there, so its figure, the last of each list, is taken over its
* level.
set groups1 = ( x_a top_a_x top_b_vcmi c1_input c3_update c4_precharge undamp_a_update undamp_b_precharge uga_a_update uga_b_drive )
set groups2 = ( x_b top_b_x top_a_vcmi c1_refresh c3_precharge c4_update undamp_a_precharge undamp_b_update uga_b_update uga_a_drive )

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* Slots 1 and 2 are phases 1 and 2 of period n, slots 3 and 4 those of
* period n + 4. Runs 0 and 1 are the normal pair, and runs 2k and 2k + 1
* hold slot k, each pair with pulses of both signs.
set runs = ( )
set run = 0
while $run < 10
  let pair = floor({$run}/2)
  let run_sign = 1 - 2*($run - 2*pair)
  let run_held = 2 - (pair - 2*floor(pair/2))
  let run_period = period
  if pair > 2.5
    let run_period = period + 4
  end
  if pair = 0
    let run_held = 0
  end
  alterparam sign=$&run_sign
  alterparam held=$&run_held
  alterparam hold_period=$&run_period
  reset
  set slots = ( 1 2 3 4 )
  let tstop = (period+5)*per + 3n
  if pair > 0.5
    set slots = ( $&pair )
    let tstop = (run_period+1)*per + 3n + hold_len
  end
  tran 0.1n $&tstop

  let x_a = v(xap)-v(xan)
  let top_a_x = v(tap)-v(tan)
  let top_b_vcmi = v(tbp)-v(tbn)
  let c1_input = v(xnet.b1p)-v(xnet.b1n)
  let c3_update = v(xnet.b3p)-v(xnet.b3n)
  let c4_precharge = v(xnet.b4p)-v(xnet.b4n)
  let undamp_a_update = v(xnet.buap)-v(xnet.buan)
  let undamp_b_precharge = v(xnet.bubp)-v(xnet.bubn)
  let uga_a_update = v(oap)-v(oan)
  let uga_b_drive = v(obp)-v(obn)
  let x_b = v(xbp)-v(xbn)
  let top_b_x = v(tbp)-v(tbn)
  let top_a_vcmi = v(tap)-v(tan)
  let c1_refresh = v(xnet.b1p)-v(xnet.b1n)
  let c3_precharge = v(xnet.b3p)-v(xnet.b3n)
  let c4_update = v(xnet.b4p)-v(xnet.b4n)
  let undamp_a_precharge = v(xnet.buap)-v(xnet.buan)
  let undamp_b_update = v(xnet.bubp)-v(xnet.bubn)
  let uga_b_update = v(obp)-v(obn)
  let uga_a_drive = v(oap)-v(oan)

  * each switch group's node against the source that its switch joins
  let across_x_a = x_a
  let across_top_a_x = top_a_x - x_a
  let across_top_b_vcmi = top_b_vcmi
  let across_c1_input = c1_input - v(inp) + v(inn)
  let across_c3_update = c3_update + uga_b_drive
  let across_c4_precharge = c4_precharge + uga_b_drive
  let across_undamp_a_update = undamp_a_update - uga_a_update
  let across_undamp_b_precharge = undamp_b_precharge + uga_b_drive
  let across_uga_a_update = uga_a_update
  let across_uga_b_drive = uga_b_drive
  let across_x_b = x_b
  let across_top_b_x = top_b_x - x_b
  let across_top_a_vcmi = top_a_vcmi
  let across_c1_refresh = c1_refresh + uga_a_drive
  let across_c3_precharge = c3_precharge + uga_a_drive
  let across_c4_update = c4_update - uga_a_drive
  let across_undamp_a_precharge = undamp_a_precharge + uga_a_drive
  let across_undamp_b_update = undamp_b_update - uga_b_update
  let across_uga_b_update = uga_b_update
  let across_uga_a_drive = uga_a_drive
  let low = 0.1*vdd
  let high = 0.9*vdd

  * A phase starts when its late gate reaches a tenth of the supply and ends
  * 0.1 ns before either early gate has left nine tenths of its drive; the
  * gates still conduct for about 0.15 ns after that. A failed measure keeps
  * its old value, so each starts from a mark that is checked.
  foreach slot $slots
    let phase = 2 - ($slot - 2*floor({$slot}/2))
    let origin = (period + 4*floor(({$slot}-1)/2) + (phase-1)/2)*per
    let begin = -1
    let end_n = -1
    let end_p = -1
    let edge = -1
    if phase = 1
      meas tran begin when v(p1)=low rise=1 td=origin
      meas tran end_n when v(p1e)=high fall=1 td=begin
      meas tran end_p when v(p1eb)=low rise=1 td=begin
      meas tran edge when v(clk)=high fall=1 td=begin
      set groups = ( $groups1 )
    else
      meas tran begin when v(p2)=low rise=1 td=origin
      meas tran end_n when v(p2e)=high fall=1 td=begin
      meas tran end_p when v(p2eb)=low rise=1 td=begin
      meas tran edge when v(clk)=low rise=1 td=begin
      set groups = ( $groups2 )
    end
    if (begin le 0) or (end_n le 0) or (end_p le 0) or (edge le 0)
      echo "error: an edge of slot $slot was not found in run $run"
      quit 1
    end
    let finish = end_n - 0.1n
    if end_p < end_n
      let finish = end_p - 0.1n
    end
    let middle = edge - hold_len/2
    let window{$slot}_ns = (finish - begin)*1e9
    let lead{$slot}_ns = (finish - edge)*1e9
    foreach group $groups
      let s{$slot}_{$group} = 1e9
      let e{$slot}_{$group} = 1e9
      let h{$slot}_{$group} = 1e9
      let a{$slot}_{$group} = 1e9
      let c{$slot}_{$group} = 1e9
      meas tran s{$slot}_{$group} find {$group} at=begin
      meas tran c{$slot}_{$group} find {$group} at=edge
      meas tran e{$slot}_{$group} find {$group} at=finish
      meas tran h{$slot}_{$group} find {$group} at=middle
      meas tran a{$slot}_{$group} find across_{$group} at=finish
      let marks = abs(s{$slot}_{$group}) + abs(e{$slot}_{$group}) + abs(h{$slot}_{$group}) + abs(a{$slot}_{$group}) + abs(c{$slot}_{$group})
      if marks ge 1e9
        echo "error: $group of slot $slot was not read in run $run"
        quit 1
      end
    end
  end
  set runs = ( $runs $curplot )
  let next = $run + 1
  set run = "$&next"
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
set plus = $runs[1]
set minus = $runs[2]
foreach slot 1 2 3 4
  let value = {$plus}.window{$slot}_ns
  echo "window{$slot}_ns = $&value"
  let value = {$plus}.lead{$slot}_ns
  echo "lead{$slot}_ns = $&value"
end
set held_plus = $runs[3]
let value = {$held_plus}.window1_ns
echo "window1_held_ns = $&value"

foreach phase 1 2
  if $phase = 1
    set groups = ( $groups1 )
  else
    set groups = ( $groups2 )
  end
  set index = 0
  foreach group $groups
    let next = $index + 1
    set index = "$&next"

    * both periods, then the one with the larger step
    let best = 0
    let other = $phase + 2
    foreach slot $phase $&other
      let slotrun = 2*$slot + 1
      set hold_plus = $runs[$&slotrun]
      let slotrun = 2*$slot + 2
      set hold_minus = $runs[$&slotrun]
      let v_start = ({$plus}.s{$slot}_{$group} - {$minus}.s{$slot}_{$group})/2
      let v_end = ({$plus}.e{$slot}_{$group} - {$minus}.e{$slot}_{$group})/2
      let v_held = ({$hold_plus}.e{$slot}_{$group} - {$hold_minus}.e{$slot}_{$group})/2
      let v_middle = ({$hold_plus}.h{$slot}_{$group} - {$hold_minus}.h{$slot}_{$group})/2
      let c_end = ({$plus}.c{$slot}_{$group} - {$minus}.c{$slot}_{$group})/2
      let c_held = ({$hold_plus}.c{$slot}_{$group} - {$hold_minus}.c{$slot}_{$group})/2
      let a_end = ({$plus}.a{$slot}_{$group} - {$minus}.a{$slot}_{$group})/2
      let a_held = ({$hold_plus}.a{$slot}_{$group} - {$hold_minus}.a{$slot}_{$group})/2
      let scale = v_held - v_start
      if $index = 10
        let scale = v_held
      end
      if abs(scale) gt abs(best)
        let best = scale
        let residue = (v_end - v_held)/scale
        let tail = (c_held - v_middle)/scale
        let at_clock = (c_end - c_held)/scale
        let own = (a_end - a_held)/scale
        let read_period = period + 4*floor(({$slot}-1)/2)
      end
    end
    if abs(best) lt 5e-3
      echo "error: $group carries at most $&best V in phase $phase, too little to read"
      quit 1
    end
    let step_mv = 1000*best
    echo "{$group}_residue = $&residue"
    echo "{$group}_tail = $&tail"
    echo "{$group}_at_clock = $&at_clock"
    if ($index > 1) and ($index < 9)
      echo "{$group}_switch = $&own"
    end
    echo "{$group}_step_mv = $&step_mv"
    echo "{$group}_period = $&read_period"
  end
end
rusage totalcputime
.endc
.end
