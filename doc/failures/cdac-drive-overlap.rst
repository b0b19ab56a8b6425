=======================================
DAC driver switches overlapping at swap
=======================================

1 Symptom
=========

At the c3 edge group 7 moves from vref to vss. The dac_settle testbench
found the gate of the vss switch 0.4 V above vss 8 ps before the gate of the
vref switch was 0.4 V below vref, at tt. Both switches of the group were
conducting for a moment, which the requirement that a group never connects
vref to vss does not allow.

2 Cause
=======

The NAND that turns the PMOS switch off pulled up through a 1 um device into
the gate of an 8 um PMOS, while the NOR lifted the gate of a 0.8 um NMOS
through a 1 um series pair. The logic order was right, but the slow PMOS
gate lost the race.

3 Fix
=====

The NAND pull-ups are now 2 um and the NOR pull-ups 0.6 um. Taking the
smaller margin of group 7 and of group 8, which swaps the other way, the
conducting switch now opens 24 ps (tt), 34 ps (ss_cold) and 20 ps (ff_hot)
before the other one closes. The worst settling time at ss_cold grew from 612 ps to 665 ps,
inside the 0.9 ns budget.

The NAND and NOR gates were later replaced by split inverters, which order
the two switches of a side by construction rather than by drive strength
(DAC driver simulation cost, section 3).
