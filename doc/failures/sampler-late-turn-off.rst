=============================
Sampler switches opening late
=============================

1 Symptom
=========

When sw fell, the pull node stayed near vin for 0.2 ns at tt, so the boost
PMOS kept feeding the common gate from the boost capacitor while the
discharge pair emptied it. The boost capacitor and, through the input
device, the input itself were dragged down by about 80 mV, and the switches
opened late. The top plates are released at least 150 ps before sw falls
and tapc follows track by about 0.3 ns, so a flash bottom plate could be
connected to its tap while its sampling switch still conducted.

2 Cause
=======

The 1 um pull-up of the pull node fought the 1 um holding device, whose
gate is the still high common gate.

3 Fix
=====

The pull-up is now 4 um and the holding device 0.42 um, since it only has
to hold the node during tracking. With the contention gone the discharge
pair could be widened. At 4 um and 2 um the gate still took 0.39 ns to fall
below 0.5 V, so both devices are now 6 um. The gate falls within 0.5 V of
vin 0.17 to 0.18 ns after sw falls at tt.
