* ==============================================================================
* sampler.sp    Bootstrapped bottom-plate sampling switches, one side
* ==============================================================================
.subckt sampler vin sw d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 f1 f2 f3 f4 f5 f6 f7 vdd vss

* boost_top and gate reach vin + vdd while sw is high. Every device on them
* still sees at most vdd across its oxide, and the two PMOS devices on
* boost_top have their well on that node.

* ------------------------------------------------------------------ sw inverter
XIN   sw_b          sw     vss           vss        sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ drives the 6 um discharge and 2 um ground gates
XIP   sw_b          sw     vdd           vdd        sky130_fd_pr__pfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ twice the NMOS for a centred threshold

* -------------------------------------------------------------- boost capacitor
XCB   boost_top     boost_bottom sky130_fd_pr__cap_mim_m3_1  w=27 l=27                                                   $ 1.5 pF over 0.2 pF of gates boosts by about 1.55 V
XBG   boost_bottom  sw_b   vss           vss        sky130_fd_pr__nfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ grounds the bottom plate early in the off phase
XBC   boost_top     gate   vdd           boost_top  sky130_fd_pr__pfet_01v8  w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ recharges 1.5 pF to vdd within 10 ns of the off phase

* ---------------------------------------------------------------- gate boosting
XBT   gate          pull   boost_top     boost_top  sky130_fd_pr__pfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ lifts 0.2 pF of switch gates to 90 % in 0.4 to 0.5 ns
XPU   pull          sw     vdd           vdd        sky130_fd_pr__pfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ overrides the holding device when sw falls
XPS   pull          sw     boost_bottom  vss        sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ starts the boost at the sw edge
XPT   pull          gate   boost_bottom  vss        sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum, it only holds pull at vin
XBI   boost_bottom  gate   vin           vss        sky130_fd_pr__nfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ carries the boost charge from vin
* The bottom plate floats between its ground switch opening and gate rising,
* and the charge taken by the gate pulls it below vss. XBS ties it to vin
* from the sw edge, with full drive while the plate is still low.
XBS   boost_bottom  sw     vin           vss        sky130_fd_pr__nfet_01v8  w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ keeps the bottom plate above -0.25 V at turn-on

* --------------------------------------------------------------- gate discharge
* The guard device, gate at vdd, keeps the discharge device within its
* rating while gate sits at vin + vdd.
XDG   gate          vdd    guard         vss        sky130_fd_pr__nfet_01v8  w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ pair opens the switches 0.2 ns after sw falls
XDD   guard         sw_b   vss           vss        sky130_fd_pr__nfet_01v8  w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ as the guard device

* ------------------------------------------------------------- boosted gate wire
* The gate runs 15 um on met2 (0.5 um) to the DAC switches and 210 um more
* along the flash row to the flash switches beside their comparators, at the
* floorplan's 0.2 fF/um.
RG1   gate          gate_dac     3.75
CG1A  gate          vss          1.875f
CG1B  gate_dac      vss          1.875f
RG2   gate_dac      gate_flash   52.5
CG2A  gate_dac      vss          21f
CG2B  gate_flash    vss          21f

* --------------------------------------------------- switches to the DAC groups
* Each width makes its plate lag vin by the same RC in tracking. The widths
* were set by the lags that the sampler bench read at tt on the extracted
* array, with its short buses and the drive's LSB switches (note 'DAC
* bottom-plate buses'). The figure beside each width is that width times
* 13.8 fF/um: the plate's capacitance in tracking (units, bus, driver
* junctions) that the width serves.
XD0   d0            gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=10.7 l=0.15 ad=3.103 as=3.103 pd=21.98 ps=21.98              $ 8 units, 148 fF
XD1   d1            gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=10.1 l=0.15 ad=2.929 as=2.929 pd=20.78 ps=20.78              $ 8 units, 139 fF
XD2   d2            gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=9.8 l=0.15 ad=2.842 as=2.842 pd=20.18 ps=20.18               $ 8 units, 135 fF
XD3   d3            gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=9.8 l=0.15 ad=2.842 as=2.842 pd=20.18 ps=20.18               $ 8 units, 135 fF
XD4   d4            gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=9.85 l=0.15 ad=2.8565 as=2.8565 pd=20.28 ps=20.28            $ 8 units, 136 fF
XD5   d5            gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=9.85 l=0.15 ad=2.8565 as=2.8565 pd=20.28 ps=20.28            $ 8 units, 136 fF
XD6   d6            gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=9.95 l=0.15 ad=2.8855 as=2.8855 pd=20.48 ps=20.48            $ 8 units, 137 fF
XD7   d7            gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=5.45 l=0.15 ad=1.5805 as=1.5805 pd=11.48 ps=11.48            $ 4 units, 75 fF
XD8   d8            gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88              $ 2 units, 43 fF
XD9   d9            gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=1.82 l=0.15 ad=0.5278 as=0.5278 pd=4.22 ps=4.22              $ 1 unit, 25 fF
XD10  d10           gate_dac   vin         vss        sky130_fd_pr__nfet_01v8  w=1.96 l=0.15 ad=0.5684 as=0.5684 pd=4.5 ps=4.5                $ dummy unit, 27 fF

* -------------------------------------------- switches to the flash comparators
* Every flash plate carries the same 15 um wire (wire_plates), so the seven
* switches are equal. At 6.7 um the flash plates lagged as the DAC plates do
* in the sampler bench, but the held bench read the flash comparators 3.0 mV
* below the SAR at fs_cold and 2.3 mV above it at ff_hot_low_supply. At 8 um
* they lag 1.6 ps less at tt, which centres that difference over the corners
* and crossings (-2.8 to 2.7 mV).
XF1   f1            gate_flash vin         vss        sky130_fd_pr__nfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ equal plates, width from the held bench
XF2   f2            gate_flash vin         vss        sky130_fd_pr__nfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ equal plates, width from the held bench
XF3   f3            gate_flash vin         vss        sky130_fd_pr__nfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ equal plates, width from the held bench
XF4   f4            gate_flash vin         vss        sky130_fd_pr__nfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ equal plates, width from the held bench
XF5   f5            gate_flash vin         vss        sky130_fd_pr__nfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ equal plates, width from the held bench
XF6   f6            gate_flash vin         vss        sky130_fd_pr__nfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ equal plates, width from the held bench
XF7   f7            gate_flash vin         vss        sky130_fd_pr__nfet_01v8  w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ equal plates, width from the held bench

.ends sampler
