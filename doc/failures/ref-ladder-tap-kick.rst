=================================================
Flash threshold shift from the tap kick too large
=================================================

1 Symptom
=========

With 2.3 pF on each tap, the ref_ladder testbench, which loads each tap with
the specified 50 fF x (2 tap_m - 1.2 V) per frame, found taps 1 and 7 off by
11 to 13 mV in opposite directions at the flash decision. That moves the
thresholds of comparators 1, 2, 6 and 7 by about 24 mV, more than half of
the plus and minus 40 mV trim range.

2 Cause
=======

The Thevenin resistance of the ladder at taps 1 to 3 and 5 to 7 is 1.3 to
2.8 kOhm. With 2.3 pF the tap time constant (3 to 6.5 ns) is longer than
the 2.2 ns from tap connection to the decision, so the error at the
decision is close to the whole charge divided by the tap capacitance.

3 Fix
=====

Each tap now has three 28 um x 28 um MIM capacitors (4.75 pF, at least
4.2 pF at the low capacitor corner). The bound on the threshold shift falls
to 18 to 21 mV for comparators 1 and 7 over the corners. The shift is the
same in every frame (its spread over frames stays under 0.1 mV), so the
trim removes it. With the floating top plate of the real comparator the
charge, and the shift, are smaller than this bound.
