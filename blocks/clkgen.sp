* =============================================================================
* clkgen.sp    power-down clock gate and two-phase non-overlap generator
* =============================================================================

.subckt clkgen vdd vss clk pd ready p1 p1b p1e p1eb p2 p2b p2e p2eb sclk

* -----------------------------------------------------------------------------
* Power-down gate
* -----------------------------------------------------------------------------
* latch1 is open while clk is low, so enable1 moves only then and the phase-1
* window never starts or ends short. latch2 is open while clk is high and
* hands the state on half a cycle later to the phase-2 window. A wake-up
* therefore starts with phase 1 and a power-down ends after phase 2. Raw clk
* reaches only the latches and gate inputs, so in power-down nothing toggles
* but the two latches' own clock inverters.
xrun      pd vss vss vdd vdd run                       sky130_fd_sc_hd__inv_1
xlatch1   run clk vss vss vdd vdd enable1              sky130_fd_sc_hd__dlxtn_1
xstop1    enable1 vss vss vdd vdd stop1                sky130_fd_sc_hd__inv_1
xlatch2   stop1 clk vss vss vdd vdd stop2              sky130_fd_sc_hd__dlxtp_1

* -----------------------------------------------------------------------------
* Sequencer clock
* -----------------------------------------------------------------------------
* The clock-gate latch is open while gclk is low, so ready rising just after
* a rising edge stops sclk cleanly before the next one. _2 drives seven
* flip-flop clock pins and their wire.
xgclk     clk enable1 vss vss vdd vdd gclk             sky130_fd_sc_hd__and2_1
xwait     ready vss vss vdd vdd waiting                sky130_fd_sc_hd__inv_1
xsgate    gclk waiting vss vss vdd vdd sclk            sky130_fd_sc_hd__dlclkp_2

* -----------------------------------------------------------------------------
* Phase windows
* -----------------------------------------------------------------------------
* start1n falls with clk high once every p2-type output is low, start2 rises
* with clk low once every p1-type output is low. _2 for the fan-out of four
* gate inputs each.
xstart1   clk enable1 free2 vss vss vdd vdd start1n    sky130_fd_sc_hd__nand3_2
xstart2   clk stop2 busy1 vss vss vdd vdd start2       sky130_fd_sc_hd__nor3_2

* -----------------------------------------------------------------------------
* Phase logic
* -----------------------------------------------------------------------------
* A late phase is its window stretched at the end by the tail delay. An early
* phase ends with the window, so it leads by that delay (0.31 ns at ff_hot
* against 0.2 ns), and starts from its own late phase's pre-driver, so it
* never rises first. clkdlybuf4s25 plus buf_1 sets the lead. The kit's
* 0.5 um delay cells (dlygate4sd3, clkdlybuf4s50) must not be used, because
* their pfet model bin fails parameter checks at ss -40 C. The _2 gates each
* drive two inv_2 inputs.
xtail1    start1n vss vss vdd vdd tail1a               sky130_fd_sc_hd__clkdlybuf4s25_1
xtail1b   tail1a vss vss vdd vdd tail1                 sky130_fd_sc_hd__buf_1
xtail2    start2 vss vss vdd vdd tail2a                sky130_fd_sc_hd__clkdlybuf4s25_1
xtail2b   tail2a vss vss vdd vdd tail2                 sky130_fd_sc_hd__buf_1
xlate1    start1n tail1 vss vss vdd vdd late1          sky130_fd_sc_hd__nand2_2
xearly1   start1n p1pre vss vss vdd vdd early1         sky130_fd_sc_hd__nor2_2
xlate2    start2 tail2 vss vss vdd vdd late2n          sky130_fd_sc_hd__nor2_2
xearly2   start2 p2split vss vss vdd vdd early2n       sky130_fd_sc_hd__nand2_2

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
* The switch gates of one phase load 40 to 110 fF with their wire, and
* clkinv_4 gives 0.41 ns edges into 150 fF at tt. p1eb and p2eb drive the
* four 16 um top-plate pfets, about 250 fF, so they take clkinv_8. Larger
* drivers only add devices to every whole-circuit run. inv_2 is the pre-driver, and the
* opposite polarity takes one more inv_2 to keep the complement skew within
* 0.14 ns at tt.
xp1pre    late1 vss vss vdd vdd p1pre                  sky130_fd_sc_hd__inv_2
xp1       p1pre vss vss vdd vdd p1                     sky130_fd_sc_hd__clkinv_4
xp1bsplit late1 vss vss vdd vdd p1bsplit               sky130_fd_sc_hd__inv_2
xp1bpre   p1bsplit vss vss vdd vdd p1bpre              sky130_fd_sc_hd__inv_2
xp1b      p1bpre vss vss vdd vdd p1b                   sky130_fd_sc_hd__clkinv_4
xp1epre   early1 vss vss vdd vdd p1epre                sky130_fd_sc_hd__inv_2
xp1e      p1epre vss vss vdd vdd p1e                   sky130_fd_sc_hd__clkinv_4
xp1ebsplit early1 vss vss vdd vdd p1ebsplit            sky130_fd_sc_hd__inv_2
xp1ebpre  p1ebsplit vss vss vdd vdd p1ebpre            sky130_fd_sc_hd__inv_2
xp1eb     p1ebpre vss vss vdd vdd p1eb                 sky130_fd_sc_hd__clkinv_8
xp2split  late2n vss vss vdd vdd p2split               sky130_fd_sc_hd__inv_2
xp2pre    p2split vss vss vdd vdd p2pre                sky130_fd_sc_hd__inv_2
xp2       p2pre vss vss vdd vdd p2                     sky130_fd_sc_hd__clkinv_4
xp2bpre   late2n vss vss vdd vdd p2bpre                sky130_fd_sc_hd__inv_2
xp2b      p2bpre vss vss vdd vdd p2b                   sky130_fd_sc_hd__clkinv_4
xp2esplit early2n vss vss vdd vdd p2esplit             sky130_fd_sc_hd__inv_2
xp2epre   p2esplit vss vss vdd vdd p2epre              sky130_fd_sc_hd__inv_2
xp2e      p2epre vss vss vdd vdd p2e                   sky130_fd_sc_hd__clkinv_4
xp2ebpre  early2n vss vss vdd vdd p2ebpre              sky130_fd_sc_hd__inv_2
xp2eb     p2ebpre vss vss vdd vdd p2eb                 sky130_fd_sc_hd__clkinv_8

* -----------------------------------------------------------------------------
* Non-overlap feedback
* -----------------------------------------------------------------------------
* Taken from the driven outputs, so each gap includes the load's own edge.
* The path from p2 back to p1 has fewer stages than the way round, so free2
* gets a clkdlybuf4s15 where busy1 has a buf_1. The gaps are then 0.42 and
* 0.33 ns at ff_hot against 0.3 ns (make clkgen, 150 fF a phase, the
* kit's cells extracted).
xfree2    p2 p2e vss vss vdd vdd free2raw              sky130_fd_sc_hd__nor2_1
xfree2d   free2raw vss vss vdd vdd free2               sky130_fd_sc_hd__clkdlybuf4s15_1
xbusy1    p1 p1e vss vss vdd vdd busy1raw              sky130_fd_sc_hd__or2_1
xbusy1d   busy1raw vss vss vdd vdd busy1               sky130_fd_sc_hd__buf_1

.ends clkgen
