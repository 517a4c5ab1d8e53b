* =============================================================================
* bootsw.sp    bootstrapped top-plate switch with its own booster
* =============================================================================
* In the off phase cboot is charged to VDD between t and bot while g is held
* at vss. In the on phase bot follows a through the input gate and mpg puts
* t on g, so the switch keeps VGS near VDD at any level of a.
*
* Turn-off runs in a fixed order so that no device sees the boosted level of
* g: the input gate opens with on, mnbot pulls bot to vss and the whole
* island (bot, t, g) falls with it, and only then does the gate path take g
* from below VDD to vss. mnstack holds mnoff within VDD in the on phase.

.subckt bootsw a b on onb vdd vss

* -----------------------------------------------------------------------------
* Switch
* -----------------------------------------------------------------------------
* 4 um as the nfet of the transmission gate it replaces, for the same channel
* charge; boosted, it has under 0.5 kohm at ss_cold
xsw    a g b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Boot capacitor
* -----------------------------------------------------------------------------
* 6 um square: with the island parasitics g sits 0.87 VDD above a, which
* leaves room for 0.2 V across the switch at 1.98 V. Bottom plate on bot,
* the driven side.
xcboot t bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* -----------------------------------------------------------------------------
* Charge path, off phase
* -----------------------------------------------------------------------------
* gate on g, so it opens as g rises; n-well on t, the highest node
xmpch  t g vdd t sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottom plate to vss, strong so that bot leads g at turn-off
xmnbot bot onb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Input gate, on phase
* -----------------------------------------------------------------------------
* Only the island parasitics load it. It opens with on, before bot is
* pulled down, and so returns no cboot charge to a. An nfet alone, because
* a pfet here sees onb against a node that floats below vss when open.
* 4 um for the small overdrive at ss_cold.
xmnin  in on a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gated by g, so bot cannot rise before mpg has put t on g
xmnbg  bot g in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Top plate to gate
* -----------------------------------------------------------------------------
* n-well on t. Its gate pg follows bot in the on phase, so VGS is the boot
* voltage and never t itself. lvt and 4 um, because at ss_cold it must turn
* on from VDD across it alone.
xmpg   g pg t t sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pg to bot in the on phase
xmnpg  pg on bot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MOS capacitor to onb, overlap only since it never conducts: cancels the
* kick that on gives pg through mnpg and mppg, which would otherwise lift
* pg above VDD at turn-on
xmcpg  pg onb pg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pg to VDD in the off phase; weak, so that mpg still carries g down with
* the island at turn-off
xmppg  pgh on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Cascode under mppg, gate on vss, n-well of its own on pgh. At turn-on bot
* and pg dip up to 0.2 V below vss before mnbg closes, and without it mppg
* would hold VDD plus the dip. pgh stays above |Vtp| instead.
xmpcas pg vss pgh pgh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Gate discharge
* -----------------------------------------------------------------------------
* stack node under VDD - Vt in the on phase; wide against mnoff so that it
* stays high while g comes down
xmnstack g vdd stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, weaker than mnbot, so that g falls with the island first
xmnoff stack onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bootsw
