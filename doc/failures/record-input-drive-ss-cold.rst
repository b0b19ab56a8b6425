=================================
Input source impedance at ss_cold
=================================

1 Symptom
=========

Whole-macro runs on the design of commit 5f85c26 (schematic, logic through
its d_cosim view, inputs through 50 ohm a side as in every bench) converted
a 24-conversion record of an 18.33 MHz tone at -0.5 dBFS at ss_cold, with
mismatch sample 1 trimmed to codes 20, 12, 17, 15, 12, 9, 19 and 16. With
the tone's phase at 62 degrees, conversion 20 (vd -1.133 V, ideal code 1,
right after a sample at +1.089 V) read code 3, two codes off against the
record row's one. With the phase at 17 degrees the worst error was one code.

2 Cause
=======

At the slow corner track reaches the samplers late in c0, so the boosted
switches are on for only part of c0. The DAC bottom plates start tracking
from the last frame's DAC levels, and near full scale each sample keeps part
of the one before. With nominal devices, inputs alternating just outside
T(61) and T(3) read one code inward for every distance up to 22.5 mV from
50 ohm, and up to 12.5 mV from 10 ohm.

3 Fix
=====

The input must be driven from 10 ohm or less a side, as section 2 of the
datasheet states. From 10 ohm a side the same records at tt, ff_hot and
ss_cold (both phases) stayed within one code at every conversion. The record
bench still drives the input from 50 ohm, so its record at ss_cold stands in
the pending list.
