============================================
One-sided SAR trim with unequal unit drivers
============================================

1 Symptom
=========

To save devices, a SAR trim was tried that switched units on intn only,
through one inverter a bit, against fixed units on intp tied to the rails.
The threshold at code 16 was 6.3 mV at tt and 18.1 mV at ff_hot, against
1.5 mV for the two-sided trim.

2 Cause
=======

The channel charge of the active units flows into their source and drain
node as the integration node rises. On intp that node was the supply, and on
intn it was the output of a small inverter, which moved.

3 Fix
=====

The two-sided trim was kept, with both sides driven through the same pair of
inverters. The units of bits 1 to 4 are double units repeated with m, which
cuts the trim from 52 to 30 devices.
