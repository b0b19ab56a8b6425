==============================================
Flash comparators sampling before the SAR
==============================================

1 Symptom
=========

With the input slewing at 0.15 V/ns through the sampling edge, every flash
comparator held an input 8.0 to 8.6 mV below the SAR comparator's at tt and
13.3 to 14.9 mV below it at ss_cold (held bench, whole circuit in trim mode,
nominal runs without mismatch, schematic blocks with the extracted array).
The flash therefore sampled about 55 ps before the SAR at tt and about
100 ps before it at ss_cold, against the 3 mV line of the boundary budget.
The skew along phi_se was 0.15 ps between the farthest flash comparator and
the SAR comparator, so the wire was not the cause.

2 Cause
=======

A plate's held value lags the input by the sum, over its two switches, of
each switch's resistance times the whole capacitance of the node it
connects. The top-plate resets had been scaled 15 to 1 on an estimate of
the plate ratio. Measured at tt in tracking, a flash top plate is 73 fF and
a SAR top plate is 717 fF with its wire, a ratio of 9.8, so the 1 um flash
reset gave the flash plates about 1.5 times the SAR's time constant. The
bottom-plate switches had been sized on estimates too. The DAC unit and
dummy groups measure 44 fF, not 18 fF, and the flash plates gained 10 to
21 fF of wire.

3 Fix
=====

Every sampler switch is now its plate's measured capacitance over
13.8 fF/um. The flash reset switches (XRP and XRN in flash_comp) need
15 um x 73 fF / 717 fF, about 1.5 um, and the held bench put the zero of
the difference at 1.6 um at tt. With 1.6 um resets and the new sampler
widths the held bench read a worst difference of 0.30 mV at tt, 1.40 mV at
ss_cold and 0.59 mV at ff_hot (nominal runs, reset width changed in a copy
of the comparator netlist). The ratio must be measured again whenever a top
plate changes, the trim arrays included.

At ss_cold the flash plates are still settling onto the taps when they are
read, because tapc rises 1.7 ns after the sampling edge. Read 0.15 ns
earlier, comparators 2 and 6 (taps 2 and 6) showed 1.5 to 2 mV more, so part
of the ss_cold figure is that settling and not the sampling instant. The
bench therefore reads the flash plates 50 ps before the falling clock edge
that fires them.
