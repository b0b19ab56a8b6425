=====================================
SAR trim not monotonic at code 16
=====================================

1 Symptom
=========

The first CI run of the record bench stopped on a garbled trim readout at tt
and ss_cold. The SAR comparator read ones up to code 14, a zero at code 15,
a one at code 16 and zeros above (tt), so its fraction of ones crossed 0.5
three times and the trim procedure rightly refused it. The seven flash
comparators gave clean steps.

2 Cause
=======

The SAR trim's bit 0 was a pfet unit of 0.5 um, and bits 1 to 4 were 1 um
units repeated 1, 2, 4 and 8 times. A narrow device carries more edge and
overlap capacitance for its width, so bits 0 to 3 together loaded the latch
node with more than bit 4. The threshold then fell from code 15 to code 16.

3 Fix
=====

Every bit is now built of the same 0.5 um unit, 2^k copies for bit k with m,
so the bits ratio exactly and the total trim capacitance is unchanged.

4 Still open
============

After the fix the typical corner reads a clean step (ones up to code 15).
At ss_cold the record bench's fixture sweep of the first CI run with the fix
read ones up to code 13, zeros at codes 14 and 15, ones at 16 and 17 and
zeros above, so the procedure refuses that readout there. The cause is not
found yet. A trim step near the decision's own memory at that corner, or a
decision that is not complete when the fixture reads it, would both give
this pattern, and neither has been measured.
