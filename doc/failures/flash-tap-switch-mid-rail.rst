=================================
Tap switches off at mid-rail taps
=================================

1 Cause
=======

The flash comparator first connected its bottom plates to the taps through
standard-threshold transmission gates (nfet 2 um, pfet 4 um). At a 0.9 V tap
both devices have almost no overdrive, and at ss, 1.71 V and -40 C the gate
measured 120 kohm, so the bottom plates of comparators 2 and 3 (taps 6 and 5)
had not settled when the latch fired. The testbench's plain nfet sampler model
failed the same way above 0.9 V.

2 Fix
=====

The tap switches use low-threshold devices (nfet_01v8_lvt 2 um, pfet_01v8_lvt
8 um at L = 0.35 um), which measure under 5 kohm at every tap and corner. The
testbench lifts its sampler model's gate to the input plus vdd, as the
bootstrapped sampler does.
