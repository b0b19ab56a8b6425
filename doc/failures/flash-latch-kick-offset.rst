=========================================
Latch kick turned into offset by the taps
=========================================

1 Cause
=======

When the StrongARM tail turns on, the input pair forms its channel and pulls
about 10 fC from each top plate, a common-mode step of 80 to 130 mV. The step
passes through the sampling capacitors into the bottom plates, which the tap
switches hold. At comparator 2 the switches sit at 0.3 V and 0.9 V and differ
several times in resistance, so the common-mode step decayed unequally and left
a differential error during the decision. The threshold of comparator 2 at trim
code 16 was 89 mV low at tt, beyond the trim range.

2 Fix
=====

Three changes together: low-threshold tap switches with a lower and closer
resistance, a cascode between the input pair and the integration nodes, and a
release of the integration nodes two gate delays after the tail turns on. The
pair then forms its channel while the tap switches absorb the step. The
threshold of comparator 2 at code 16 became -2.4 mV at tt, -2.9 mV at ss_cold
and +2.1 mV at ff_hot. Cancelling the step with dummy devices on the fire clock
was tried first and rejected, because the cancellation moved by 30 mV between
corners.
