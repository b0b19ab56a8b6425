=================================================
Boost capacitor bottom plate below vss at turn-on
=================================================

1 Symptom
=========

At the rising edge of sw the bottom plate of the boost capacitor fell to
-0.65 V and the pull node to -0.59 V at tt, so the drain junctions of the
devices on those nodes were forward biased for about 0.15 ns in every frame.

2 Cause
=======

The ground switch of the bottom plate opens on sw_b while the input device
only closes once gate has risen above vin. In between the bottom plate
floats, and the charge that the boost PMOS passes to the switch gates
pulls both capacitor plates down until the junctions clamp.

3 Fix
=====

A 4 um NMOS (XBS) driven by sw ties the bottom plate to vin from the sw
edge. Its source is the low bottom plate, so it conducts with the full
supply as gate drive exactly while the plate is low. The bottom plate now
stays above -0.25 V at every corner (-0.20 V at tt).
