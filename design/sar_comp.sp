* ==============================================================================
* sar_comp.sp    SAR comparator, preamplifier, StrongARM, top-plate trim
* ==============================================================================
.subckt sar_comp top_p top_n vcm_t vref phi_se en fire trim0 trim1 trim2 trim3 trim4 q vdd vss

* ------------------------------------------------------------ top-plate reset
* Driven straight from phi_se, which defines the sampling instant.
XRP top_p phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58       $ reference width for a 717 fF plate with the array and wire; the flash resets scale from it
XRN top_n phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58       $ matched to XRP

* ------------------------------------------------------------ bias from vref
* The preamplifier runs through the whole frame, so its bias has settled long
* before the c2 decision and the c2, c3 and c4 decisions see one gain.
XRB        vref      nbias     vss       sky130_fd_pr__res_high_po_0p35 l=86                                        $ about 7.5 uA from vref
XBN1       nbias     nbias     vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ mirror input, long L for output resistance
XBN2       pbias     nbias     vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ copy of XBN1
XBP1       pbias     pbias     vdd       vdd   sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ mirror input, one eighth of the tail
XBPT       ptail     pbias     vdd       vdd   sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ 60 uA tail

* ------------------------------------------------------------ preamplifier
* The loads set a gain of 2.3 and a 0.18 ns output time constant at tt, so
* the latch's own offset and start-up state count for less at the input.
XPP pre_p top_p ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ lvt for headroom at ss, 6.5 mV pair sigma for about 25 fF of input
XPN pre_n top_n ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ matched to XPP
XLP pre_p vss vss sky130_fd_pr__res_high_po_0p35 l=14                                                    $ 40 squares, pre_p at 0.2 V at tt
XLN pre_n vss vss sky130_fd_pr__res_high_po_0p35 l=14                                                    $ matched to XLP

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
* Bit k owns 2^k units on each side. When en rises, after the sampling
* instant, the units of the side that the bit selects step from vss to vref,
* and the bridge capacitor passes a small share of that charge to the top
* plate. A one raises the threshold. The step is set by vref and capacitor
* ratios alone, and the pins only steer gates on vdd.

* pin buffers
XTA0_N     tn0       trim0     vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, the pin sees one gate
XTA0_P     tn0       trim0     vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ balanced with the n side
XTB0_N     tp0       tn0       vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, static in a frame
XTB0_P     tp0       tn0       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ balanced with the n side
XTA1_N     tn1       trim1     vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, the pin sees one gate
XTA1_P     tn1       trim1     vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ balanced with the n side
XTB1_N     tp1       tn1       vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, static in a frame
XTB1_P     tp1       tn1       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ balanced with the n side
XTA2_N     tn2       trim2     vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, the pin sees one gate
XTA2_P     tn2       trim2     vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ balanced with the n side
XTB2_N     tp2       tn2       vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, static in a frame
XTB2_P     tp2       tn2       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ balanced with the n side
XTA3_N     tn3       trim3     vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, the pin sees one gate
XTA3_P     tn3       trim3     vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ balanced with the n side
XTB3_N     tp3       tn3       vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, static in a frame
XTB3_P     tp3       tn3       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ balanced with the n side
XTA4_N     tn4       trim4     vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, the pin sees one gate
XTA4_P     tn4       trim4     vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ balanced with the n side
XTB4_N     tp4       tn4       vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, static in a frame
XTB4_P     tp4       tn4       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ balanced with the n side

* step gates, en and the selected side
XGP0_NA    gp0       en        sp0       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGP0_NB    sp0       tp0       vss       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGP0_PA    gp0       en        vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lifts the driver gate in c0
XGP0_PB    gp0       tp0       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ as XGP0_PA
XGN0_NA    gn0       en        sn0       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGN0_NB    sn0       tn0       vss       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGN0_PA    gn0       en        vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lifts the driver gate in c0
XGN0_PB    gn0       tn0       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ as XGN0_PA
XGP1_NA    gp1       en        sp1       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGP1_NB    sp1       tp1       vss       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGP1_PA    gp1       en        vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lifts the driver gate in c0
XGP1_PB    gp1       tp1       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ as XGP1_PA
XGN1_NA    gn1       en        sn1       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGN1_NB    sn1       tn1       vss       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGN1_PA    gn1       en        vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lifts the driver gate in c0
XGN1_PB    gn1       tn1       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ as XGN1_PA
XGP2_NA    gp2       en        sp2       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGP2_NB    sp2       tp2       vss       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGP2_PA    gp2       en        vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lifts the driver gate in c0
XGP2_PB    gp2       tp2       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ as XGP2_PA
XGN2_NA    gn2       en        sn2       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGN2_NB    sn2       tn2       vss       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGN2_PA    gn2       en        vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lifts the driver gate in c0
XGN2_PB    gn2       tn2       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ as XGN2_PA
XGP3_NA    gp3       en        sp3       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGP3_NB    sp3       tp3       vss       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGP3_PA    gp3       en        vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lifts the driver gate in c0
XGP3_PB    gp3       tp3       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ as XGP3_PA
XGN3_NA    gn3       en        sn3       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGN3_NB    sn3       tn3       vss       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGN3_PA    gn3       en        vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lifts the driver gate in c0
XGN3_PB    gn3       tn3       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ as XGN3_PA
XGP4_NA    gp4       en        sp4       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGP4_NB    sp4       tp4       vss       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGP4_PA    gp4       en        vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lifts the driver gate in c0
XGP4_PB    gp4       tp4       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ as XGP4_PA
XGN4_NA    gn4       en        sn4       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGN4_NB    sn4       tn4       vss       vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ series pair, twice the minimum
XGN4_PA    gn4       en        vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ lifts the driver gate in c0
XGN4_PB    gn4       tn4       vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ as XGN4_PA

* bottom-plate drivers on vref
* The pfet's gate swings to vdd, above its vref source, so it stays off.
XDP0_P     bp0       gp0       vref      vref  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ 0.5 um a unit, 1 unit, settled long before fire
XDP0_N     bp0       gp0       vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ half the pfet, returns the plates in c0
XDN0_P     bn0       gn0       vref      vref  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ 0.5 um a unit, 1 unit, settled long before fire
XDN0_N     bn0       gn0       vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ half the pfet, returns the plates in c0
XDP1_P     bp1       gp1       vref      vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 0.5 um a unit, 2 units, settled long before fire
XDP1_N     bp1       gp1       vss       vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ half the pfet, returns the plates in c0
XDN1_P     bn1       gn1       vref      vref  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 0.5 um a unit, 2 units, settled long before fire
XDN1_N     bn1       gn1       vss       vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ half the pfet, returns the plates in c0
XDP2_P     bp2       gp2       vref      vref  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 0.5 um a unit, 4 units, settled long before fire
XDP2_N     bp2       gp2       vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ half the pfet, returns the plates in c0
XDN2_P     bn2       gn2       vref      vref  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 0.5 um a unit, 4 units, settled long before fire
XDN2_N     bn2       gn2       vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ half the pfet, returns the plates in c0
XDP3_P     bp3       gp3       vref      vref  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 0.5 um a unit, 8 units, settled long before fire
XDP3_N     bp3       gp3       vss       vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ half the pfet, returns the plates in c0
XDN3_P     bn3       gn3       vref      vref  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 0.5 um a unit, 8 units, settled long before fire
XDN3_N     bn3       gn3       vss       vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ half the pfet, returns the plates in c0
XDP4_P     bp4       gp4       vref      vref  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 0.5 um a unit, 16 units, settled long before fire
XDP4_N     bp4       gp4       vss       vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ half the pfet, returns the plates in c0
XDN4_P     bn4       gn4       vref      vref  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 0.5 um a unit, 16 units, settled long before fire
XDN4_N     bn4       gn4       vss       vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ half the pfet, returns the plates in c0

* units, 2 um MIM (about 9.2 fF)
XUP0_0     xp        bp0       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP1_0     xp        bp1       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP1_1     xp        bp1       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP2_0     xp        bp2       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP2_1     xp        bp2       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP2_2     xp        bp2       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP2_3     xp        bp2       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP3_0     xp        bp3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP3_1     xp        bp3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP3_2     xp        bp3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP3_3     xp        bp3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP3_4     xp        bp3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP3_5     xp        bp3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP3_6     xp        bp3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP3_7     xp        bp3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_0     xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_1     xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_2     xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_3     xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_4     xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_5     xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_6     xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_7     xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_8     xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_9     xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_10    xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_11    xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_12    xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_13    xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_14    xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUP4_15    xp        bp4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN0_0     xn        bn0       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN1_0     xn        bn1       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN1_1     xn        bn1       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN2_0     xn        bn2       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN2_1     xn        bn2       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN2_2     xn        bn2       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN2_3     xn        bn2       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN3_0     xn        bn3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN3_1     xn        bn3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN3_2     xn        bn3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN3_3     xn        bn3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN3_4     xn        bn3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN3_5     xn        bn3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN3_6     xn        bn3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN3_7     xn        bn3       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_0     xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_1     xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_2     xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_3     xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_4     xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_5     xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_6     xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_7     xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_8     xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_9     xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_10    xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_11    xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_12    xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_13    xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_14    xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each
XUN4_15    xn        bn4       sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ kit minimum, one draw each

* bridges, 3 units a side
* About 1.45 mV on the top plate for each unit stepped, so one code moves the
* threshold by about 3.1 mV at the ADC input and the trim adds about 23 fF
* to each top plate.
XBP_0      top_p     xp        sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ sets the step, see above
XBP_1      top_p     xp        sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ sets the step, see above
XBP_2      top_p     xp        sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ sets the step, see above
XBN_0      top_n     xn        sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ sets the step, see above
XBN_1      top_n     xn        sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ sets the step, see above
XBN_2      top_n     xn        sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                         $ sets the step, see above

* bridge node reset with the top plates, so it starts every frame empty
XRXP       xp        phi_se    vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, about 300 fF in well under 1 ns
XRXN       xn        phi_se    vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ matched to XRXP

* ------------------------------------------------------------ output latch
* The latch outputs drive only these inverters, whose state is the same at
* every reset, so the last decision held in the SR latch cannot load one
* side of the next one more than the other.
XOP_N      sp        outp      vss       vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ same gate load as the old SR input
XOP_P      sp        outp      vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ balanced with the n side
XON_N      sn        outn      vss       vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ matched to XOP_N
XON_P      sn        outn      vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ matched to XOP_P

* NAND latch, both inputs high during reset
XSA_N1     hold      sp        hold_s    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ series pair, twice the pfet width
XSA_N2     hold_s    hold_n    vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA_P1     hold      sp        vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA_P2     hold      hold_n    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB_N1     hold_n    sn        hold_ns   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mirror of XSA_N1
XSB_N2     hold_ns   hold      vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB_P1     hold_n    sn        vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB_P2     hold_n    hold      vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XQ_N       q         hold_n    vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ buf_2 input and 20 fF of wire in 100 ps
XQ_P       q         hold_n    vdd       vdd   sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ balanced with the n side
.ends sar_comp
