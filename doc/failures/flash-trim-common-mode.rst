=======================================
Flash trim moving the plate common mode
=======================================

1 Symptom
=========

A first version of the MIM trim stepped the units of every bit on the
negative side only, with 15 units always stepping on the positive side to
centre the range. In the flash_comp testbench (comparator 1, schematic,
ss_cold, sample 0) the steps ran from -0.2 to 7.1 mV, the step from code 15
to 16 was -0.2 mV, and the threshold at code 16 sat 21.8 mV above that of the
complementary version. At tt the steps spread from 0.3 to 6.3 mV.

2 Cause
=======

The number of stepping units changed with the code, so the common mode of
the top plates moved by up to 36 mV across the range. The threshold of
comparator 1, whose tap switches sit at 0.15 V and 1.05 V, depends strongly
on the common mode of the input pair at ss_cold, so each code carried its own
offset.

3 Fix
=====

Each bit now has the same units on both sides, the positive ones selected
while the pin is low and the negative ones while it is high, and one positive
unit always steps. Exactly 32 units fall at every code and the common mode no
longer moves with the code. At ss_cold the steps now lie between 3.08 and
3.58 mV and the threshold at code 16 is 1.2 mV.
