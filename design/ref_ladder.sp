* ==============================================================================
* ref_ladder.sp    Resistor reference ladder with decoupled taps
* ==============================================================================
.subckt ref_ladder vref t1 t2 t3 t4 t5 t6 t7 vcm_t vss

* -------------------------------------------------------------- ladder segments
* Eight segments of about 890 ohm draw 169 uA from 1.2 V, so the charge that
* the flash bottom plates move onto each tap every frame leaves a small shift
* (half the first cut's 1.5 kohm segments).
*
* When tapc joins the bottom plates to the taps, tap m takes C (2 tap_m - 1.2 V)
* whatever the input, so taps 1 to 3 rise and taps 5 to 7 fall before the
* decision, and every flash threshold T(8k) is pulled toward zero: by 9.4 to
* 12.1 mV for comparators 1 and 7, 7.6 to 10.6 for 2 and 6 and 4.1 to 5.8 for
* 3 and 5 with equal segments. The segments are therefore set so that the DC
* taps sit outward by half the mean pull at the three corners (t1 5.4 mV,
* t2 4.5 mV, t3 2.5 mV below their ideal, t5 to t7 above), and the thresholds
* land on T(8k) at the decision. Lengths from R = 230 ohm/um x l + 278 ohm.
XR8      vref   t7     vss  sky130_fd_pr__res_high_po_1p41  l=2.51     $ 856 ohm, 144.6 mV
XR7      t7     t6     vss  sky130_fd_pr__res_high_po_1p41  l=2.675    $ 894 ohm, 150.9 mV
XR6      t6     t5     vss  sky130_fd_pr__res_high_po_1p41  l=2.705    $ 901 ohm, 152.1 mV
XR5      t5     t4     vss  sky130_fd_pr__res_high_po_1p41  l=2.715    $ 903 ohm, 152.5 mV
XR4      t4     t3     vss  sky130_fd_pr__res_high_po_1p41  l=2.715    $ mirror of XR5
XR3      t3     t2     vss  sky130_fd_pr__res_high_po_1p41  l=2.705    $ mirror of XR6
XR2      t2     t1     vss  sky130_fd_pr__res_high_po_1p41  l=2.675    $ mirror of XR7
XR1      t1     vss    vss  sky130_fd_pr__res_high_po_1p41  l=2.51     $ mirror of XR8

* --------------------------------------------------------- reference decoupling
XCREF    vref   vss    sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=13    $ 23.6 pF, 21 pF at low capacitance

* --------------------------------------------------------------- tap decoupling
* Each tap's pull at the decision is its plates' charge over this capacitance,
* decaying with the tap's time constant (about 7 ns) for the 1.25 ns from tapc
* to the fire edge. At 4.75 pF the pull reached 16 to 22 mV on comparators 1
* and 7, close to half an LSB; 9.5 pF takes about a third off it.
XCT1     t1     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=6     $ 9.5 pF
XCT2     t2     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=6     $ 9.5 pF
XCT3     t3     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=6     $ 9.5 pF
XCT4     t4     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=6     $ 9.5 pF
XCT5     t5     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=6     $ 9.5 pF
XCT6     t6     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=6     $ 9.5 pF
XCT7     t7     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=6     $ 9.5 pF

* ------------------------------------------------------- comparator common mode
* vcm_t is its own node, filtered from tap 4. The top-plate resets then stay
* off the tap that sets comparator 4, and tap kicks stay off vcm_t. The DAC's
* top plates come back to it about 0.27 V low every frame, so its DC load
* pulls vcm_t down by some tens of mV through this resistor (890 ohm, 29 ns).
XRCM     t4     vcm_t  vss  sky130_fd_pr__res_high_po_1p41  l=2.65
XCCM     vcm_t  vss    sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=18    $ 32.7 pF

.ends ref_ladder
