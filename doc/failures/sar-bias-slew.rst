======================================
SAR preamplifier bias too slow to wake
======================================

1 Cause
=======

The SAR preamplifier's bias branch was switched off with en, and the pfet
mirror gate was parked at vdd. With 15 uA to pull down about 85 fF of mirror
gate, the gate took more than 4 ns to return, so the tail current was still
near zero at the c2 decision.

2 Fix
=====

The 7.5 uA branch from vref through the res_high_po resistor runs at all
times, and only the 60 uA tail is switched by en through a series pfet. The
static branch costs about 6 uW from vref and 14 uW from vdd.
