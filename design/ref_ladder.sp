* ==============================================================================
* ref_ladder.sp    Resistor reference ladder with decoupled taps
* ==============================================================================
.subckt ref_ladder vref t1 t2 t3 t4 t5 t6 t7 vcm_t vss

* -------------------------------------------------------------- ladder segments
* Eight equal segments of about 1.5 kOhm draw about 100 uA from 1.2 V.
XR8      vref   t7     vss  sky130_fd_pr__res_high_po_1p41  l=5.3
XR7      t7     t6     vss  sky130_fd_pr__res_high_po_1p41  l=5.3
XR6      t6     t5     vss  sky130_fd_pr__res_high_po_1p41  l=5.3
XR5      t5     t4     vss  sky130_fd_pr__res_high_po_1p41  l=5.3
XR4      t4     t3     vss  sky130_fd_pr__res_high_po_1p41  l=5.3
XR3      t3     t2     vss  sky130_fd_pr__res_high_po_1p41  l=5.3
XR2      t2     t1     vss  sky130_fd_pr__res_high_po_1p41  l=5.3
XR1      t1     vss    vss  sky130_fd_pr__res_high_po_1p41  l=5.3

* --------------------------------------------------------- reference decoupling
XCREF    vref   vss    sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=13    $ 23.6 pF, 21 pF at low capacitance

* --------------------------------------------------------------- tap decoupling
* Each flash bottom plate that joins a tap moves it by its charge over the
* tap capacitance, and 2.2 ns is short against the tap time constant. The
* capacitance is therefore more than twice the 2 pF minimum.
XCT1     t1     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=3     $ 4.75 pF
XCT2     t2     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=3     $ 4.75 pF
XCT3     t3     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=3     $ 4.75 pF
XCT4     t4     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=3     $ 4.75 pF
XCT5     t5     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=3     $ 4.75 pF
XCT6     t6     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=3     $ 4.75 pF
XCT7     t7     vss    sky130_fd_pr__cap_mim_m3_1  w=28  l=28  m=3     $ 4.75 pF

* ------------------------------------------------------- comparator common mode
* vcm_t is its own node, filtered from tap 4. The top-plate resets then stay
* off the tap that sets comparator 4, and tap kicks stay off vcm_t.
XRCM     t4     vcm_t  vss  sky130_fd_pr__res_high_po_1p41  l=5.3
XCCM     vcm_t  vss    sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=18    $ 32.7 pF

.ends ref_ladder
