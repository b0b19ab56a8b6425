==================================
Slow latch regeneration at ss_cold
==================================

1 Symptom
=========

At ss_cold the flash comparator needed 2.07 ns (rising) and 2.26 ns (falling)
from fire to q at 1 mV of overdrive, against 1.5 ns.

2 Cause
=======

The integration nodes carried 31 trim units each, and the standard-threshold
cross pairs started to regenerate only once the nodes were near 0.7 V. With
the trim moved to the top plates, about 0.8 ns still passed between the
integration nodes reaching 0.5 V and an output crossing half the supply.

3 Fix
=====

The cross-coupled pairs are low-threshold devices (pfet_01v8_lvt at
L = 0.35 um, nfet_01v8_lvt at L = 0.15 um), in the flash and in the SAR
comparator. The flash delay at ss_cold is now 1.32 ns (rising) and 1.37 ns
(falling), and the SAR delay 0.83 ns and 0.94 ns.
