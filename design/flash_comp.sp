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
XRP top_p phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78       $ 15 um x 73 fF / 717 fF of the SAR plate, zeroed on the held bench
XRN top_n phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78       $ matched to XRP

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
* MIM units whose bottom plates fall from vref to vss at tapc take charge off
* the top plates through a bridge, so a trim step is vref times a ratio of
* unit counts and of the unit to the 5 um sampling capacitor. Bit b has 2^b
* units on each side. Its positive units step while the pin is low and its
* negative units while it is high, so 32 units step at every code (with one
* positive unit that always steps) and the top plates' common mode does not
* move with the code. A pin only reaches its own inverter and gates.

* Selected units are charged to vref between tapc and the next sampling
* instant and pulled to vss by nfets on tapc. The fast edge is then an nfet
* with its gate at vdd, while the slow pfets on 1.2 V have about 4 ns after a
* code change and 20 ns in a steady frame. Unselected units sit at vss.

* step supply
XSU_P supply tapc vref vref sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ recharges up to 32 units before the next sampling edge
XSU_N supply tapc vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit gates
XI0_N trim0_n trim0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0_P trim0_n trim0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP0_C step_p0 trim0   supply vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP0_H step_p0 trim0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP0_S step_p0 tapc      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN0_C step_n0 trim0_n supply vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN0_H step_n0 trim0_n vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN0_S step_n0 tapc      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1_N trim1_n trim1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1_P trim1_n trim1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP1_C step_p1 trim1   supply vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_H step_p1 trim1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1_S step_p1 tapc      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1_C step_n1 trim1_n supply vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1_H step_n1 trim1_n vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1_S step_n1 tapc      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2_N trim2_n trim2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2_P trim2_n trim2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2_C step_p2 trim2   supply vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_H step_p2 trim2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2_S step_p2 tapc      vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2_C step_n2 trim2_n supply vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_H step_n2 trim2_n vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2_S step_n2 tapc      vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3_N trim3_n trim3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3_P trim3_n trim3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP3_C step_p3 trim3   supply vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3_H step_p3 trim3   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3_S step_p3 tapc      vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3_C step_n3 trim3_n supply vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3_H step_n3 trim3_n vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3_S step_n3 tapc      vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4_N trim4_n trim4   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4_P trim4_n trim4   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP4_C step_p4 trim4   supply vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP4_H step_p4 trim4   vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4_S step_p4 tapc      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4_C step_n4 trim4_n supply vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4_H step_n4 trim4_n vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4_S step_n4 tapc      vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* array and bridge resets
* These nodes hold only capacitors, so each is cleared while the top plates
* are held. They are cleared to vcm_t, because an array falls by up to 0.62 V
* at tapc. From vss it went below ground, the reset nfet conducted, and the
* array came back 0.4 V high and kicked the held units at the next reset.
XR_ARRAY_P  array_p  phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR_BRIDGE_P bridge_p phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR_ARRAY_N  array_n  phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR_BRIDGE_N bridge_n phi_se vcm_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bridges
* Two units in series with two units to vss at the midpoint divide a unit's
* step by about 131 at the top plate, about 1.6 mV at the input.
XBP1   array_p  bridge_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XBP2   bridge_p top_p    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XBPS0  bridge_p vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XBPS1  bridge_p vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XBN1   array_n  bridge_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XBN2   bridge_n top_n    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XBNS0  bridge_n vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XBNS1  bridge_n vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* positive array
XUP0_0  array_p step_p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP1_0  array_p step_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP1_1  array_p step_p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP2_0  array_p step_p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP2_1  array_p step_p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP2_2  array_p step_p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP2_3  array_p step_p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP3_0  array_p step_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP3_1  array_p step_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP3_2  array_p step_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP3_3  array_p step_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP3_4  array_p step_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP3_5  array_p step_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP3_6  array_p step_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP3_7  array_p step_p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_0  array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_1  array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_2  array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_3  array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_4  array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_5  array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_6  array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_7  array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_8  array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_9  array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_10 array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_11 array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_12 array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_13 array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_14 array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4_15 array_p step_p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP_C   array_p supply   sky130_fd_pr__cap_mim_m3_1 w=2 l=2   $ puts code 16 on the untrimmed threshold

* negative array
XUN0_0  array_n step_n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN1_0  array_n step_n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN1_1  array_n step_n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN2_0  array_n step_n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN2_1  array_n step_n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN2_2  array_n step_n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN2_3  array_n step_n2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN3_0  array_n step_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN3_1  array_n step_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN3_2  array_n step_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN3_3  array_n step_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN3_4  array_n step_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN3_5  array_n step_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN3_6  array_n step_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN3_7  array_n step_n3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_0  array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_1  array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_2  array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_3  array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_4  array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_5  array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_6  array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_7  array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_8  array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_9  array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_10 array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_11 array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_12 array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_13 array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_14 array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4_15 array_n step_n4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN_D   array_n vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ------------------------------------------------------------ output latch
* The latch outputs drive only these inverters, whose state is the same at
* every reset, so the last decision held in the SR latch cannot load one
* side of the next one more than the other.
XOP_N  sp outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ same gate load as the old SR input
XOP_P  sp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ balanced with the n side
XON_N  sn outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ matched to XOP_N
XON_P  sn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ matched to XOP_P

* NAND latch, both inputs high during reset
XSA_N1 hold sp hold_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ series pair, twice the pfet width
XSA_N2 hold_s hold_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA_P1 hold sp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA_P2 hold hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB_N1 hold_n sn hold_ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ mirror of XSA_N1
XSB_N2 hold_ns hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB_P1 hold_n sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB_P2 hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XQ_N q hold_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ buf_2 input and 20 fF of wire in 100 ps
XQ_P q hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ balanced with the n side
.ends flash_comp
