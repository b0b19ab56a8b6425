==================================
Flash trim units unsettled at fire
==================================

1 Symptom
=========

With the units stepped up from vss to vref at tapc through pfets, the unit
plates had reached only 60 % of the step when fire rose at ss_cold
(comparator 1, schematic, sample 0). The 16-unit bit came out about 3 % weak
against bits 0 to 3, and the step from code 15 to 16 was 1.6 mV where the
mean step was 3.3 mV.

2 Cause
=======

tapc rises 1.15 ns after the sampling edge at ss_cold and fire 1.8 ns later.
A pfet whose source starts at vss while its well sits at vref starts with
1.2 V of reverse body bias, and even with the well on its source a pfet with
1.2 V of gate drive slews the units at about 0.5 V/ns at -40 C.

3 Fix
=====

The units now fall from vref to vss at tapc through nfets whose gates swing to
vdd, and they are recharged through pfets while tapc is low, which leaves
about 20 ns in a steady frame. The array and bridge nodes are reset to vcm_t
instead of vss, because an array falls by up to 0.62 V at tapc. From vss it
went below ground, the reset nfet conducted, and the array came back 0.4 V
high and kicked the units at the next reset. Every unit is now settled at
fire at ss_cold, and the step from code 15 to 16 is 3.33 mV against a mean of
3.35 mV.

A newly selected unit is charged only from the moment its pin changes. In a
run at ss_cold with the code changed 1 ns into c0, such a unit had reached
1.170 V of 1.199 V at the sampling edge. A new trim code must therefore be
applied in the frame before the one whose decision is read, as both flash
testbenches do.
