* ==============================================================================
* sar_comp.sp    SAR comparator, preamplifier and trimmed StrongARM
* ==============================================================================
.subckt sar_comp top_p top_n vcm_t vref phi_se en fire trim0 trim1 trim2 trim3 trim4 q vdd vss

* ------------------------------------------------------------ top-plate reset
* Driven straight from phi_se, which defines the sampling instant.
XRP top_p phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58       $ 15x the flash switch for 15x the load, same R x C
XRN top_n phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58       $ matched to XRP

* ------------------------------------------------------------ bias from vref
* About 7.5 uA flows from vref through the resistor at all times, because a
* parked mirror gate would take several ns to slew back with so little current.
* Only the 60 uA tail is switched by en.
XEI_N en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ minimum size
XEI_P en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26             $ balanced with the n side
XRB vref nbias vss sky130_fd_pr__res_high_po_0p35 l=86
XBN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror input, long L for output resistance
XBN2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ copy of XBN1
XBP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ mirror input, one eighth of the tail
XBPT tail_src pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ 60 uA tail
XBEN ptail en_n tail_src vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ tail switch, 20 mV drop at 60 uA
XBOF ptail en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         $ holds the idle tail at vss, which gives it a DC path and keeps the pair off

* ------------------------------------------------------------ preamplifier
* Resistive loads keep the output time constant near 0.1 ns, so the preamplifier
* settles between SAR steps and keeps no memory of the last decision.
XPP pre_p top_p ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ lvt for headroom at ss, 6.5 mV pair sigma for about 25 fF of input
XPN pre_n top_n ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ matched to XPP
XLP pre_p vss vss sky130_fd_pr__res_high_po_0p35 l=7
XLN pre_n vss vss sky130_fd_pr__res_high_po_0p35 l=7

* ------------------------------------------------------------ latch clocks
XFI_N fire_n fire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ fast fall into the 8 um tail gate
XFI_P fire_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ balanced with the n side
XDL1_N release_n fire_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum size, sets the release delay
XDL1_P release_n fire_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ balanced with the n side
XDL2_N reset release_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ drives four reset gates
XDL2_P reset release_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ balanced with the n side

* ------------------------------------------------------------ StrongARM latch
* The p side of the latch takes pre_n, so q is high when top_n is above top_p.
XTAIL tail fire_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58           $ switch, sized for the 1 mV decision at ss
XINP cascp pre_n tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ same pair as the flash latch
XINN cascn pre_p tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ matched to XINP
XCAP intp vss cascp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58           $ cascode, less kick into the preamplifier
XCAN intn vss cascn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58           $ matched to XCAP
XXPP outp outn intp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ lvt, regenerates from a lower node voltage at ss
XXPN outn outp intn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ matched to XXPP
XXNP outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ lvt, as wide as the cross pfets
XXNN outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ matched to XXNP
XRIP intp reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58            $ clears the node within the reset half cycle
XRIN intn reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58            $ matched to XRIP
XROP outp reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58            $ clears the node within the reset half cycle
XRON outn reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58            $ matched to XROP
XRCP cascp reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58           $ the cascode nodes float otherwise and keep the last decision
XRCN cascn reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58           $ matched to XRCP

* ------------------------------------------------------------ trim
* Bit k puts 2^k units of gate capacitance on intp and its complement puts the
* same on intn, so every code loads each side with 31 units. A unit is a pfet
* whose channel is inverted while its source and drain sit at vdd. Every bit
* is built of the same 0.5 um unit repeated with m, so the bits ratio exactly
* and the carry from code 15 to 16 is one unit like every other step. The
* copies share one mismatch draw, which only moves a trim step. Both sides
* are driven through the same two inverters, so the channel charge of a unit
* sees the same source on either side. The step depends on the latch's gain
* and spreads about 2.1x from ss_cold to ff_hot, so the unit is sized for
* 2.7 mV at ss_cold.
XKA0_N trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ holds the unit's source steady
XKA0_P trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ pull-up carries the channel charge
XKB0_N trim0_p trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ same drive as the n side
XKB0_P trim0_p trim0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same drive as the n side
XKA1_N trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ holds the unit's source steady
XKA1_P trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26     $ pull-up carries the channel charge
XKB1_N trim1_p trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ same drive as the n side
XKB1_P trim1_p trim1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same drive as the n side
XKA2_N trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ scaled to the bit's unit count
XKA2_P trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ pull-up carries the channel charge
XKB2_N trim2_p trim2_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ same drive as the n side
XKB2_P trim2_p trim2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same drive as the n side
XKA3_N trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ scaled to the bit's unit count
XKA3_P trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ pull-up carries the channel charge
XKB3_N trim3_p trim3_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same drive as the n side
XKB3_P trim3_p trim3_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ same drive as the n side
XKA4_N trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ scaled to the bit's unit count
XKA4_P trim4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ pull-up carries the channel charge
XKB4_N trim4_p trim4_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ same drive as the n side
XKB4_P trim4_p trim4_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ same drive as the n side

XU0P  trim0_p intp trim0_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1   $ 1 unit of one size, so the bits ratio exactly
XU1P  trim1_p intp trim1_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2   $ 2 units of one size, so the bits ratio exactly
XU2P  trim2_p intp trim2_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4   $ 4 units of one size, so the bits ratio exactly
XU3P  trim3_p intp trim3_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8   $ 8 units of one size, so the bits ratio exactly
XU4P  trim4_p intp trim4_p vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16   $ 16 units of one size, so the bits ratio exactly
XU0N  trim0_n intn trim0_n vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1   $ mirror of XU0P
XU1N  trim1_n intn trim1_n vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2   $ mirror of XU1P
XU2N  trim2_n intn trim2_n vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4   $ mirror of XU2P
XU3N  trim3_n intn trim3_n vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8   $ mirror of XU3P
XU4N  trim4_n intn trim4_n vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16   $ mirror of XU4P

* ------------------------------------------------------------ output latch
XSA_N1 hold outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58          $ small load on the latch output
XSA_N2 hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58        $ small load on the latch output
XSA_P1 hold_s outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ series pair, twice the nfet width
XSA_P2 hold hold_n hold_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ series pair, twice the nfet width
XSB_N1 hold_n outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58        $ mirror of XSA_N1
XSB_N2 hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58        $ mirror of XSA_N2
XSB_P1 hold_ns outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mirror of XSA_P1
XSB_P2 hold_n hold hold_ns vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ mirror of XSA_P2

XQ_N q hold_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ buf_2 input and 20 fF of wire in 100 ps
XQ_P q hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ balanced with the n side
.ends sar_comp
