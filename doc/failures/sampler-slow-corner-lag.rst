==========================================
Sampler lag over 100 ps at the slow corner
==========================================

1 Symptom
=========

With the first switch widths (6.3 um for an eight-unit group, 3.8 um for a
flash switch) and a 1 pF boost capacitor, the sampler testbench measured a
lag of 95 to 99.6 ps behind the 50 ohm source at ss_cold, against a limit of
100 ps. The one-unit groups lagged the flash switches by 4 ps at every
corner.

2 Cause
=======

The 50 ohm source alone takes 69 ps at tt and 79 ps at ss_cold with high
capacitors, because it charges 1.37 pF of bottom plates, flash capacitors
and junctions. That left about 20 ps for the switches, and at ss_cold they
took 17 to 21 ps. The widths had been scaled with the unit count only, so
the fixed part of each load (5 fF of wire and the driver junctions) made
the small groups slower.

3 Fix
=====

Every switch was widened by half and then scaled by its own measured lag
(9.45, 5.1, 2.85 and 1.75 um for 8, 4, 2 and 1 units, 5.4 um for a flash
switch). The boost capacitor grew to 27 um x 27 um (1.47 pF) to hold the
boost near 1.55 V against the larger gate load. The testbench now reads
94.1 ps at ss_cold with a spread of 0.6 ps over the 18 outputs.
