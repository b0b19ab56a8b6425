=============================
Trim step negative at the MSB
=============================

1 Cause
=======

Each trim bit was first a single pfet of width 2^k units. The threshold fell
by 5 mV from code 15 to code 16 in the SAR comparator, and a later version with
the flash unit fell 1.7 mV at the same place. Two effects added up. Each device
carries a fixed edge term, so one wide device gives less than several narrow
ones of the same total width. The bits on the positive side were also driven
straight from the pins, while the negative side hung on minimum inverters
whose output moved while the channels charged.

2 Fix
=====

Bits 1 to 4 are built from identical double units (one, two, four and eight of
them), so every major code transition switches equal device counts. Both sides
are driven through two equal inverters a bit, sized with the bit. The step from
code 15 to 16 is now 3.2 mV (flash) and 3.6 mV (SAR) at tt.
