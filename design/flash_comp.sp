* ==============================================================================
* flash_comp.sp    Switched-capacitor flash comparator with trim
* ==============================================================================
.subckt flash_comp botp botn tap_p tap_n vcm_t vref phi_se tapc fire trim0 trim1 trim2 trim3 trim4 q
+ vdd vss

* ------------------------------------------------------------ sampling capacitors
XCP botp top_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN botn top_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ------------------------------------------------------------ tap switches
* Low-threshold devices, because the taps near 0.9 V leave a standard-threshold
* gate almost off at ss and -40 C. The tap path must also absorb the latch's
* turn-on kick quickly, or the unequal switch resistance at taps k and 8-k turns
* common-mode kick into offset.
XTI_N tapc_n tapc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ turns two 16 um lvt pfets on in about 0.1 ns
XTI_P tapc_n tapc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ balanced with the n side
XTP_N botp tapc tap_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ about 450 ohm at low taps
XTP_P botp tapc_n tap_p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ lvt at its minimum L, under 1.6 kohm at every tap and corner
XTN_N botn tapc tap_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ same as positive side
XTN_P botn tapc_n tap_n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ same as positive side

* ------------------------------------------------------------ top-plate reset
* Driven straight from phi_se, which defines the sampling instant.
XRP top_p phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ R x C matches the SAR reset, which has 15x the width and load
XRN top_n phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ matched to XRP

* ------------------------------------------------------------ latch clocks
* The internal nodes are released two gate delays after the tail turns on. The
* input pair then forms its channel while the tap switches can still absorb the
* charge it pulls from the top plates.
XFI_N fire_n fire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ fast fall into the 8 um tail gate
XFI_P fire_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ balanced with the n side
XDL1_N release_n fire_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum size, sets the release delay
XDL1_P release_n fire_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ balanced with the n side
XDL2_N reset release_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ drives four reset gates
XDL2_P reset release_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ balanced with the n side

* ------------------------------------------------------------ StrongARM latch
XTAIL tail fire_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58           $ switch, sized for the 1 mV decision at ss
XINP cascp top_p tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ 5.4 mV pair sigma, and lvt or a longer L would load the 53 fF plate more
XINN cascn top_n tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ matched to XINP
XCAP intp vss cascp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58           $ cascode holds the pair's drain, less Miller kick into the plates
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
* The trim injects charge onto the top plates, so its step is set by gate area
* and the supply rather than by the latch's gain. A unit is an nfet with source
* and drain on a top plate. It is on while the plates are sampled and turns off
* when its gate falls at tapc, returning its channel charge to the floating
* plate. Each bit inverter takes its supply from the trim pin, so a cleared bit
* never steps. A bit is a pair of 0.42 um devices, one on each plate, that
* differ only in length (0.105 um a unit), so both plates keep equal diffusion
* and overlap capacitance and a common-mode kick stays common mode. Bits push
* top_n down and raise the threshold. The pair on tapc_n pushes top_p down by
* 16 units and centres the range on code 16.
XK0_N step0 tapc vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, the load is one gate
XK0_P step0 tapc trim0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, recharges before c0
XK1_N step1 tapc vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1_P step1 tapc trim1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2_N step2 tapc vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2_P step2 tapc trim2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3_N step3 tapc vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3_P step3 tapc trim3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4_N step4 tapc vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4_P step4 tapc trim4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XU0N  top_n step0  top_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.255 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ one unit of gate length above its partner
XU0P  top_p step0  top_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ partner, matches the diffusion and overlap of XU0N
XU1N  top_n step1  top_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ two units
XU1P  top_p step1  top_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2N  top_n step2  top_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.57 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ four units
XU2P  top_p step2  top_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3N  top_n step3  top_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.99 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ eight units
XU3P  top_p step3  top_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4N  top_n step4  top_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ sixteen units, 0.03 um short for the short-channel excess
XU4P  top_p step4  top_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUCP  top_p tapc_n top_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ centre, sixteen units against top_n
XUCN  top_n tapc_n top_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------ output latch
* NOR pair, set by outp. Both latch outputs sit low during reset, so q holds.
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
.ends flash_comp
