* ==============================================================================
* cdac_drive.sp    DAC bottom-plate switches to vref and vss
* ==============================================================================
.subckt cdac_drive hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
+ dum bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 vref
+ vdd vss

* Each side of a group is a split inverter. The vref switch gate is pulled
* up directly but pulled down only through the vss switch gate and its foot,
* and the vss switch gate is pulled up only from the vref switch gate. A
* switch therefore closes only after the other one of its side has opened,
* whatever the skew between hi and lo. With hi and lo both low the link
* between the two gates is off, and both switches are open.

* ------------------------------------------------------------- group 0, 8 units
* positive side
XUP0     pgate_p0   hi0        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ strong, so the vref switch opens first
XDP0     pgate_p0   hi0        ngate_p0   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ link, sets how fast the vref switch closes
XTP0     ngate_p0   pgate_n0   pgate_p0   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ link back, small as it charges one vss switch gate
XFP0     ngate_p0   pgate_n0   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ twice the link, ngate stays low as pgate discharges
XRP0     bp0        pgate_p0   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ 2 um a unit: 11.3 kohm um at ss_cold into 137 fF of drawn plate, 97 ps
XGP0     bp0        ngate_p0   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ 0.2 um a unit: 0.79 kohm um at ss_cold, 67 ps
* negative side
XUN0     pgate_n0   lo0        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as the positive side
XDN0     pgate_n0   lo0        ngate_n0   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as the positive side
XTN0     ngate_n0   pgate_p0   pgate_n0   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as the positive side
XFN0     ngate_n0   pgate_p0   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as the positive side
XRN0     bn0        pgate_n0   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ as the positive side
XGN0     bn0        ngate_n0   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ as the positive side

* ------------------------------------------------------------- group 1, 8 units
* positive side
XUP1     pgate_p1   hi1        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as group 0
XDP1     pgate_p1   hi1        ngate_p1   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as group 0
XTP1     ngate_p1   pgate_n1   pgate_p1   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as group 0
XFP1     ngate_p1   pgate_n1   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as group 0
XRP1     bp1        pgate_p1   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ 2 um a unit
XGP1     bp1        ngate_p1   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ 0.2 um a unit
* negative side
XUN1     pgate_n1   lo1        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as the positive side
XDN1     pgate_n1   lo1        ngate_n1   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as the positive side
XTN1     ngate_n1   pgate_p1   pgate_n1   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as the positive side
XFN1     ngate_n1   pgate_p1   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as the positive side
XRN1     bn1        pgate_n1   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ as the positive side
XGN1     bn1        ngate_n1   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ as the positive side

* ------------------------------------------------------------- group 2, 8 units
* positive side
XUP2     pgate_p2   hi2        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as group 0
XDP2     pgate_p2   hi2        ngate_p2   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as group 0
XTP2     ngate_p2   pgate_n2   pgate_p2   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as group 0
XFP2     ngate_p2   pgate_n2   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as group 0
XRP2     bp2        pgate_p2   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ 2 um a unit
XGP2     bp2        ngate_p2   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ 0.2 um a unit
* negative side
XUN2     pgate_n2   lo2        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as the positive side
XDN2     pgate_n2   lo2        ngate_n2   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as the positive side
XTN2     ngate_n2   pgate_p2   pgate_n2   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as the positive side
XFN2     ngate_n2   pgate_p2   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as the positive side
XRN2     bn2        pgate_n2   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ as the positive side
XGN2     bn2        ngate_n2   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ as the positive side

* ------------------------------------------------------------- group 3, 8 units
* positive side
XUP3     pgate_p3   hi3        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as group 0
XDP3     pgate_p3   hi3        ngate_p3   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as group 0
XTP3     ngate_p3   pgate_n3   pgate_p3   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as group 0
XFP3     ngate_p3   pgate_n3   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as group 0
XRP3     bp3        pgate_p3   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ 2 um a unit
XGP3     bp3        ngate_p3   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ 0.2 um a unit
* negative side
XUN3     pgate_n3   lo3        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as the positive side
XDN3     pgate_n3   lo3        ngate_n3   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as the positive side
XTN3     ngate_n3   pgate_p3   pgate_n3   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as the positive side
XFN3     ngate_n3   pgate_p3   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as the positive side
XRN3     bn3        pgate_n3   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ as the positive side
XGN3     bn3        ngate_n3   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ as the positive side

* ------------------------------------------------------------- group 4, 8 units
* positive side
XUP4     pgate_p4   hi4        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as group 0
XDP4     pgate_p4   hi4        ngate_p4   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as group 0
XTP4     ngate_p4   pgate_n4   pgate_p4   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as group 0
XFP4     ngate_p4   pgate_n4   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as group 0
XRP4     bp4        pgate_p4   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ 2 um a unit
XGP4     bp4        ngate_p4   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ 0.2 um a unit
* negative side
XUN4     pgate_n4   lo4        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as the positive side
XDN4     pgate_n4   lo4        ngate_n4   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as the positive side
XTN4     ngate_n4   pgate_p4   pgate_n4   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as the positive side
XFN4     ngate_n4   pgate_p4   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as the positive side
XRN4     bn4        pgate_n4   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ as the positive side
XGN4     bn4        ngate_n4   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ as the positive side

* ------------------------------------------------------------- group 5, 8 units
* positive side
XUP5     pgate_p5   hi5        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as group 0
XDP5     pgate_p5   hi5        ngate_p5   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as group 0
XTP5     ngate_p5   pgate_n5   pgate_p5   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as group 0
XFP5     ngate_p5   pgate_n5   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as group 0
XRP5     bp5        pgate_p5   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ 2 um a unit
XGP5     bp5        ngate_p5   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ 0.2 um a unit
* negative side
XUN5     pgate_n5   lo5        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as the positive side
XDN5     pgate_n5   lo5        ngate_n5   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as the positive side
XTN5     ngate_n5   pgate_p5   pgate_n5   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as the positive side
XFN5     ngate_n5   pgate_p5   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as the positive side
XRN5     bn5        pgate_n5   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ as the positive side
XGN5     bn5        ngate_n5   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ as the positive side

* ------------------------------------------------------------- group 6, 8 units
* positive side
XUP6     pgate_p6   hi6        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as group 0
XDP6     pgate_p6   hi6        ngate_p6   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as group 0
XTP6     ngate_p6   pgate_n6   pgate_p6   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as group 0
XFP6     ngate_p6   pgate_n6   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as group 0
XRP6     bp6        pgate_p6   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ 2 um a unit
XGP6     bp6        ngate_p6   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ 0.2 um a unit
* negative side
XUN6     pgate_n6   lo6        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as the positive side
XDN6     pgate_n6   lo6        ngate_n6   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as the positive side
XTN6     ngate_n6   pgate_p6   pgate_n6   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as the positive side
XFN6     ngate_n6   pgate_p6   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as the positive side
XRN6     bn6        pgate_n6   vref       vref  sky130_fd_pr__pfet_01v8  w=16   l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58    $ as the positive side
XGN6     bn6        ngate_n6   vss        vss   sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  ad=0.464 as=0.464 pd=3.78  ps=3.78     $ as the positive side

* ------------------------------------------------------------- group 7, 4 units
* positive side
XUP7     pgate_p7   hi7        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as group 0
XDP7     pgate_p7   hi7        ngate_p7   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as group 0
XTP7     ngate_p7   pgate_n7   pgate_p7   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as group 0
XFP7     ngate_p7   pgate_n7   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as group 0
XRP7     bp7        pgate_p7   vref       vref  sky130_fd_pr__pfet_01v8  w=14   l=0.15  ad=4.06  as=4.06  pd=28.58 ps=28.58    $ 66 ps into 82 fF at ss_cold, wider than 2 um a unit for the bus and a swing it slews
XGP7     bp7        ngate_p7   vss        vss   sky130_fd_pr__nfet_01v8  w=1.2  l=0.15  ad=0.348 as=0.348 pd=2.98  ps=2.98     $ 54 ps at ss_cold, wider than 0.2 um a unit for the bus
* negative side
XUN7     pgate_n7   lo7        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as the positive side
XDN7     pgate_n7   lo7        ngate_n7   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as the positive side
XTN7     ngate_n7   pgate_p7   pgate_n7   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as the positive side
XFN7     ngate_n7   pgate_p7   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as the positive side
XRN7     bn7        pgate_n7   vref       vref  sky130_fd_pr__pfet_01v8  w=14   l=0.15  ad=4.06  as=4.06  pd=28.58 ps=28.58    $ as the positive side
XGN7     bn7        ngate_n7   vss        vss   sky130_fd_pr__nfet_01v8  w=1.2  l=0.15  ad=0.348 as=0.348 pd=2.98  ps=2.98     $ as the positive side

* ------------------------------------------------------------- group 8, 2 units
* positive side
XUP8     pgate_p8   hi8        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as group 0
XDP8     pgate_p8   hi8        ngate_p8   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as group 0
XTP8     ngate_p8   pgate_n8   pgate_p8   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as group 0
XFP8     ngate_p8   pgate_n8   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as group 0
XRP8     bp8        pgate_p8   vref       vref  sky130_fd_pr__pfet_01v8  w=9    l=0.15  ad=2.61  as=2.61  pd=18.58 ps=18.58    $ 64 ps into 51 fF at ss_cold, as group 7
XGP8     bp8        ngate_p8   vss        vss   sky130_fd_pr__nfet_01v8  w=0.8  l=0.15  ad=0.232 as=0.232 pd=2.18  ps=2.18     $ 50 ps at ss_cold, as group 7
* negative side
XUN8     pgate_n8   lo8        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as the positive side
XDN8     pgate_n8   lo8        ngate_n8   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as the positive side
XTN8     ngate_n8   pgate_p8   pgate_n8   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as the positive side
XFN8     ngate_n8   pgate_p8   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as the positive side
XRN8     bn8        pgate_n8   vref       vref  sky130_fd_pr__pfet_01v8  w=9    l=0.15  ad=2.61  as=2.61  pd=18.58 ps=18.58    $ as the positive side
XGN8     bn8        ngate_n8   vss        vss   sky130_fd_pr__nfet_01v8  w=0.8  l=0.15  ad=0.232 as=0.232 pd=2.18  ps=2.18     $ as the positive side

* -------------------------------------------------------------- group 9, 1 unit
* positive side
XUP9     pgate_p9   hi9        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as group 0
XDP9     pgate_p9   hi9        ngate_p9   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as group 0
XTP9     ngate_p9   pgate_n9   pgate_p9   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as group 0
XFP9     ngate_p9   pgate_n9   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as group 0
XRP9     bp9        pgate_p9   vref       vref  sky130_fd_pr__pfet_01v8  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ 48 ps into 26 fF at ss_cold, as group 7
XGP9     bp9        ngate_p9   vss        vss   sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174 as=0.174 pd=1.78  ps=1.78     $ 34 ps at ss_cold, as group 7
* negative side
XUN9     pgate_n9   lo9        vdd        vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58     $ as the positive side
XDN9     pgate_n9   lo9        ngate_n9   vss   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58     $ as the positive side
XTN9     ngate_n9   pgate_p9   pgate_n9   vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58     $ as the positive side
XFN9     ngate_n9   pgate_p9   vss        vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58     $ as the positive side
XRN9     bn9        pgate_n9   vref       vref  sky130_fd_pr__pfet_01v8  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ as the positive side
XGN9     bn9        ngate_n9   vss        vss   sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174 as=0.174 pd=1.78  ps=1.78     $ as the positive side

* ------------------------------------------------------------------- dummy unit
* The switch that never conducts on each side is kept, held off, so that the
* dummy's bottom-plate junctions match those of group 9.
XIDP     dum_b      dum        vdd        vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26     $ twice the NMOS, holds one 6 um gate
XIDN     dum_b      dum        vss        vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42     $ minimum width
* positive side
XRP10    bp10       vdd        vref       vref  sky130_fd_pr__pfet_01v8  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ as group 9, held off
XGP10    bp10       dum        vss        vss   sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174 as=0.174 pd=1.78  ps=1.78     $ as group 9
* negative side
XRN10    bn10       dum_b      vref       vref  sky130_fd_pr__pfet_01v8  w=6    l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58    $ as group 9
XGN10    bn10       vss        vss        vss   sky130_fd_pr__nfet_01v8  w=0.6  l=0.15  ad=0.174 as=0.174 pd=1.78  ps=1.78     $ as group 9, held off

.ends cdac_drive
