====================================
Floating preamplifier tail when idle
====================================

1 Symptom
=========

With en low the operating point of the whole circuit reported a singular
matrix at the SAR comparator's node ptail. Gmin stepping failed and ngspice
fell back to a transient operating point.

2 Cause
=======

With the tail switch off, ptail connected only to off devices (the switch
and the sources of the input pair), so it had no DC path.

3 Fix
=====

A 0.42 um nfet, gated by en_n, holds ptail at vss while the preamplifier is
idle. This also keeps the pair off. The tail charges within the 2 ns from en
rising to the first SAR decision.
