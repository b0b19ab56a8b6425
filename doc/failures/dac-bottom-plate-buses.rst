=======================
DAC bottom-plate buses
=======================

1 Symptom
=========

With the drawn array of commit 5f85c26, the dac_settle testbench settled the
DAC to 0.1 LSB in 1547 ps at ss_cold against the 0.9 ns of the cycle budget,
790 ps at tt and 576 ps at ff_hot (extracted array). The crossings
ss_cold_rc_low and fs_cold gave 1446 and 948 ps (crossed-corner note,
section 5). The schematic array had settled in 608 ps at ss_cold. The record
bench at ss_cold found the SAR's top plates still moving at its reads (note
'SAR top plates still settling at ss_cold').

2 Cause
=======

Capacitance on the bottom plates, not resistance. Every one of the 22
bottom-plate nets had a met3 bus across the whole array, about 105 um, 0.3 um
from its neighbours, and every group's met2 track ran the full height of its
column. The capacitance extraction of that layout gave each net 28 to 58 fF
besides its units, most of it to the neighbouring buses.

The table lists the extracted wiring of the three smallest groups on the
positive side against their plates.

+-------+-------------+---------------+-----------------------------------+
| Group | Plate (fF)  | Wiring (fF)   | Largest couplings (fF)            |
+=======+=============+===============+===================================+
| 7     | 36.8        | 47.9          | group 6 23.3, group 8 15.5        |
+-------+-------------+---------------+-----------------------------------+
| 8     | 18.4        | 44.8          | group 9 16.0, group 7 15.5        |
+-------+-------------+---------------+-----------------------------------+
| 9     | 9.2         | 33.8          | group 8 16.0, dummy 11.1          |
+-------+-------------+---------------+-----------------------------------+

Groups 7 and 8 move against each other at c3, and groups 8 and 9 at c4, so
those couplings count twice. Behind them the vref switches were 2 um a unit,
and a PMOS with its gate 1.2 V below vref gives about 11.3 kohm um at
ss_cold (5.7 kohm for group 9).

3 Fix
=====

The layout script now runs each bus only as far as its group's tracks, and
a met4 drop takes it to its pin on the bottom edge, where the drive sits
under its group. A track runs only up to the highest unit of its group in
its column. In the centre columns the tracks 0.14 um apart pair groups that
never move in the same step (6 with 8, 7 with 9 or the dummy), and the buses
are ordered so that no two neighbours swing against each other in one step.
The bus pitch is 1.0 um. The extraction now gives groups 7, 8 and 9 of the
positive side 27.0, 21.9 and 10.7 fF of wiring, and groups 0 to 6 34 to
42 fF. With that layout alone, dac_settle gave 927 ps at ss_cold.

The rest was in the drive. At ss_cold the rising plates of c3 and c4 slew
through their vref switches for most of the 1.2 V swing, so the LSB
switches were widened past 2 um and 0.2 um a unit. A first try (vref and vss
switches of 10 and 1.2 um for group 7, 6 and 0.8 um for group 8, 4 and
0.6 um for group 9) gave 726 ps at c4 but 807 ps at c3. The vss side now
fell faster than the vref side rose, and the two no longer cancelled in the
top-plate difference. With vref switches of 14, 9 and 6 um the table below
holds.

+-------------------+--------------------------+
| Corner            | dac_settle, worst (ps)   |
+===================+==========================+
| tt                | 461                      |
+-------------------+--------------------------+
| ss_cold           | 708                      |
+-------------------+--------------------------+
| ff_hot            | 378                      |
+-------------------+--------------------------+
| ss_cold_rc_low    | 654                      |
+-------------------+--------------------------+
| ff_hot_low_supply | 474                      |
+-------------------+--------------------------+
| fs_cold           | 499                      |
+-------------------+--------------------------+
| sf_hot            | 435                      |
+-------------------+--------------------------+

These are ``signoff sim`` runs of the dac_settle bench with the extracted
array and nominal devices, on the design files of the commit that brought
this note. The bench is now in the macro's configuration, with a dac_settle
row of 0.9 ns at every corner. Break before make stayed 29 to 36 ps, and the
top-plate attenuation 0.90 to 0.92.

The sampler's switches had been sized to the plates of the first floorplan
sketch. Its DAC switches were set again from the lags that the sampler bench
read at tt on the new array (group 9 from 3.2 to 1.82 um, group 8 from 4.75
to 3.15 um, group 7 from 6.5 to 5.45 um). Every flash plate carries the same
15 um wire, so the seven flash switches are now equal, and the sampler
bench gives each flash plate that wire's 10 fF, which it had left out. With
the old widths on the new array and drive, the 18 lags spread over 5.5 ps
at tt (10.8 ps at ff_hot_low_supply on the earlier design, crossed-corner
note section 5). At 6.7 um the flash plates lagged as the DAC plates did,
and the 18 lags spread over 0.3 to 2.3 ps at the three corners and four
crossings (commit 74fee42). The held bench then read every flash
comparator 1.8 to 3.0 mV below the SAR at fs_cold, over its 3 mV bar, and
up to 2.3 mV above it at ff_hot_low_supply. Flash switches of 8 um let the
flash plates lag 1.6 ps less than the DAC plates at tt, which centres the
held difference. It now lies between -2.8 and 2.7 mV at the three corners
and four crossings (``signoff sim``, design files of commit 8105d18), and
the 18 lags spread over 1.8 to 3.1 ps.

The worst lag is set by the 50 ohm source and the plates' total
capacitance, not by the switches. It reads 100.9 ps at ss_cold against the
cycle budget's 100 ps (sampler_lag in the pending list), and on commit
74fee42 every switch made 12 % wider moved it by +0.06 ps.
