* ==============================================================================
* cdac.sp    Differential 64-unit MIM capacitor DAC array
* ==============================================================================
.subckt cdac top_p top_n bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 vss

* Every unit is a separate instance so that each draws its own mismatch.
* Unit: cap_mim_m3_1 of 2 um x 2 um, about 9.2 fF.
* vss carries the drawn ring of dummy units, whose plates are shorted to it,
* so they are left out here.

* ---------------------------------------------------------------- positive side
* group 0
XCP0_0     top_p  bp0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP0_1     top_p  bp0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP0_2     top_p  bp0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP0_3     top_p  bp0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP0_4     top_p  bp0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP0_5     top_p  bp0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP0_6     top_p  bp0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP0_7     top_p  bp0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 1
XCP1_0     top_p  bp1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP1_1     top_p  bp1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP1_2     top_p  bp1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP1_3     top_p  bp1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP1_4     top_p  bp1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP1_5     top_p  bp1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP1_6     top_p  bp1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP1_7     top_p  bp1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 2
XCP2_0     top_p  bp2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP2_1     top_p  bp2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP2_2     top_p  bp2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP2_3     top_p  bp2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP2_4     top_p  bp2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP2_5     top_p  bp2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP2_6     top_p  bp2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP2_7     top_p  bp2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 3
XCP3_0     top_p  bp3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP3_1     top_p  bp3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP3_2     top_p  bp3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP3_3     top_p  bp3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP3_4     top_p  bp3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP3_5     top_p  bp3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP3_6     top_p  bp3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP3_7     top_p  bp3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 4
XCP4_0     top_p  bp4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP4_1     top_p  bp4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP4_2     top_p  bp4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP4_3     top_p  bp4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP4_4     top_p  bp4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP4_5     top_p  bp4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP4_6     top_p  bp4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP4_7     top_p  bp4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 5
XCP5_0     top_p  bp5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP5_1     top_p  bp5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP5_2     top_p  bp5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP5_3     top_p  bp5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP5_4     top_p  bp5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP5_5     top_p  bp5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP5_6     top_p  bp5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP5_7     top_p  bp5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 6
XCP6_0     top_p  bp6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP6_1     top_p  bp6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP6_2     top_p  bp6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP6_3     top_p  bp6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP6_4     top_p  bp6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP6_5     top_p  bp6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP6_6     top_p  bp6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP6_7     top_p  bp6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 7
XCP7_0     top_p  bp7   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP7_1     top_p  bp7   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP7_2     top_p  bp7   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP7_3     top_p  bp7   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 8
XCP8_0     top_p  bp8   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCP8_1     top_p  bp8   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 9
XCP9_0     top_p  bp9   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* dummy unit
XCP10_0    top_p  bp10  sky130_fd_pr__cap_mim_m3_1  w=2  l=2

* ---------------------------------------------------------------- negative side
* group 0
XCN0_0     top_n  bn0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN0_1     top_n  bn0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN0_2     top_n  bn0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN0_3     top_n  bn0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN0_4     top_n  bn0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN0_5     top_n  bn0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN0_6     top_n  bn0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN0_7     top_n  bn0   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 1
XCN1_0     top_n  bn1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN1_1     top_n  bn1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN1_2     top_n  bn1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN1_3     top_n  bn1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN1_4     top_n  bn1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN1_5     top_n  bn1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN1_6     top_n  bn1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN1_7     top_n  bn1   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 2
XCN2_0     top_n  bn2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN2_1     top_n  bn2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN2_2     top_n  bn2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN2_3     top_n  bn2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN2_4     top_n  bn2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN2_5     top_n  bn2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN2_6     top_n  bn2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN2_7     top_n  bn2   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 3
XCN3_0     top_n  bn3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN3_1     top_n  bn3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN3_2     top_n  bn3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN3_3     top_n  bn3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN3_4     top_n  bn3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN3_5     top_n  bn3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN3_6     top_n  bn3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN3_7     top_n  bn3   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 4
XCN4_0     top_n  bn4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN4_1     top_n  bn4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN4_2     top_n  bn4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN4_3     top_n  bn4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN4_4     top_n  bn4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN4_5     top_n  bn4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN4_6     top_n  bn4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN4_7     top_n  bn4   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 5
XCN5_0     top_n  bn5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN5_1     top_n  bn5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN5_2     top_n  bn5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN5_3     top_n  bn5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN5_4     top_n  bn5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN5_5     top_n  bn5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN5_6     top_n  bn5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN5_7     top_n  bn5   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 6
XCN6_0     top_n  bn6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN6_1     top_n  bn6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN6_2     top_n  bn6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN6_3     top_n  bn6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN6_4     top_n  bn6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN6_5     top_n  bn6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN6_6     top_n  bn6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN6_7     top_n  bn6   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 7
XCN7_0     top_n  bn7   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN7_1     top_n  bn7   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN7_2     top_n  bn7   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN7_3     top_n  bn7   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 8
XCN8_0     top_n  bn8   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
XCN8_1     top_n  bn8   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* group 9
XCN9_0     top_n  bn9   sky130_fd_pr__cap_mim_m3_1  w=2  l=2
* dummy unit
XCN10_0    top_n  bn10  sky130_fd_pr__cap_mim_m3_1  w=2  l=2
.ends cdac
