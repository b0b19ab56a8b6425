=============================================
Long-channel pfet input pair starved at 0.6 V
=============================================

1 Cause
=======

The first latch used pfet_01v8 at L = 0.5 um for the input pair, for matching.
The standard pfet's threshold rises steeply with channel length, and with its
gate at the 0.6 V top-plate common mode an 8 um device carried 19 uA at tt
instead of several hundred. The integration nodes rose slowly and the decision
was not complete 2 ns after fire.

2 Fix
=====

The flash input pair is pfet_01v8 at the minimum L of 0.15 um, 16 um wide,
which also keeps the top-plate load small. Where a longer channel is wanted
(the SAR preamplifier), pfet_01v8_lvt at L = 0.35 um is used.
