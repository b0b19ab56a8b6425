==============================================
foreflash-sar block benches at crossed corners
==============================================

1 Corners
=========

The locked corners pair slow devices with high passives and a low supply
(ss_cold) and fast devices with low passives and a high supply (ff_hot). The
specification's ranges also allow the crossings below, which put the
passives against the transistors, a low supply against fast devices, and the
skewed process corners at both ends of the temperature range. vref is 1.2 V
at every crossing.

+-------------------+---------+----------+------------------+-------------+
| Crossing          | Process | vdd (V)  | Temperature (C)  | R and C     |
+===================+=========+==========+==================+=============+
| ss_cold_rc_low    | ss      | 1.71     | -40              | low         |
+-------------------+---------+----------+------------------+-------------+
| ff_hot_low_supply | ff      | 1.71     | 85               | high        |
+-------------------+---------+----------+------------------+-------------+
| fs_cold           | fs      | 1.71     | -40              | high        |
+-------------------+---------+----------+------------------+-------------+
| sf_hot            | sf      | 1.89     | 85               | low         |
+-------------------+---------+----------+------------------+-------------+

The crossings are not sign-off corners and CI does not run them. Each
block's shortest bench was run once at each crossing, without mismatch
(nominal devices), through ``signoff sim`` with the same cells, benches and
kit models as the macro's configuration. A run is named by its bench and
crossing (frame at fs_cold, for example). Every figure below is from the
schematic (transistors with junction areas and estimated wire loads),
except the DAC array, which is the netlist extracted from the drawn cdac in
every bench that holds the array (sampler, dac_settle, parasitic, frame,
held and the SAR comparator benches).

The sampler, ref_ladder, dac_settle and clkgen testbenches name the typical
models, their own temperature and a 1.8 V supply in their decks. They were
run from copies with only those lines taken out, so that each crossing's
models, temperature and supply applied. The other benches were run as they
are.

The comparators and their benches were changing while these runs were
made, so each run took the files as they stood when it started. The flash
comparator netlist was the same in every run except trim_ripple_flash at
sf_hot and the last held runs, which ran design/flash_comp.sp
a6df5ebc8afeacbc7b8e6d19e0db90a5 (1.6 um resets and a new output stage).
The others ran
49fbb6a3656ffeb73803fb507ad68413, or 4aadcfcc5f0f473ef22e86922d49db5a,
which differs only in comments. The SAR comparator netlist was the same in
every run (design/sar_comp.sp e6f4e1e75a6821533d64eb86b0698b8b), apart from
two device names in the frame and parasitic runs. The comparator benches are
listed below by the md5 sum of the bench file.

+----------------------+----------------------------------+-----------------------------------+
| Bench                | md5 sum                          | Runs                              |
+======================+==================================+===================================+
| sar_decisions.py     | 952a36e7588fc9d202c279d87e0fa86d | all four crossings                |
+----------------------+----------------------------------+-----------------------------------+
| trim_ripple_sar.py   | 0b16ab2ae2dde7c11b3969cbe1b4e65a | all four crossings                |
+----------------------+----------------------------------+-----------------------------------+
| trim_ripple_flash.sp | 8f81c25ab6ce0673941507c566773725 | ss_cold_rc_low, ff_hot_low_supply |
+                      +----------------------------------+-----------------------------------+
|                      | 543a8ea46447483865ad62ee16f1e6ad | fs_cold, sf_hot (longer search)   |
+----------------------+----------------------------------+-----------------------------------+

Both SAR command benches used sar_frame.py 494d07024931e62bc9ea952d57052e3f
and measures.py ff957bdd4386889f21168205b375873e.

2 Results
=========

The table below lists the figures that each bench is judged on at each
crossing. A bar is either a row of the macro's configuration or the block's
own budget from the architecture (sections 5.1 and 5.2), and "fail" marks a
figure outside it. Figures without a bar are datasheet figures.

+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| Bench             | Figure                     | Bar      | ss_cold_rc_low | ff_hot_low_supply | fs_cold     | sf_hot      |
+===================+============================+==========+================+===================+=============+=============+
| sampler           | RC lag, worst (ps)         | 100 max  | 74.6           | 95.7              | 92.8        | 72.4        |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | RC lag spread (ps)         | 10 max   | 5.62           | 10.43 fail        | 5.83        | 5.83        |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | Held spread (mV)           |          | 0.16           | 0.40              | 0.13        | 0.11        |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | Boosted gate, lowest (V)   |          | 1.400          | 1.454             | 1.458       | 1.551       |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | Oxide voltage, largest (V) |          | 1.724          | 1.718             | 1.722       | 1.901       |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| ref_ladder        | Tap memory (mV)            | 1 max    | 0.128          | 0.035             | 0.047       | 0.037       |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | vcm_t at decision (mV)     | 1 max    | 0.270          | 0.282             | 0.256       | 0.335       |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | Tap error bound (mV)       |          | 9.59           | 12.09             | 11.79       | 9.60        |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| dac_settle        | Settling, worst (ps)       | 900 max  | 1439 fail      | 711               | 948 fail    | 698         |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | Break before make (ps)     | above 0  | 28.1           | 25.0              | 26.3        | 23.0        |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | vref droop (mV)            |          | 14.8           | 20.2              | 18.6        | 21.1        |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| clkgen            | Own range checks           | pass     | pass           | pass              | pass        | pass        |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | Aperture delay (ns)        |          | 0.360          | 0.295             | 0.328       | 0.286       |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | phi_se to samp (ns)        | 0.15 min | 0.391          | 0.279             | 0.287       | 0.303       |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | tapc after clock edge (ns) |          | 1.643          | 1.161             | 1.232       | 1.220       |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| parasitic         | Top-plate parasitic (%)    | 20 max   | 13.67          | 10.67             | 10.80       | 13.38       |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| frame             | Wrong codes of four        | 0        | 0              | 0                 | 0           | 0           |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| held, resets      | Flash minus SAR (mV)       | 3 max    | no value,      | 4.92 fail         | 164.65 fail | 0.79        |
| of 1.6 um         |                            |          | fail           |                   |             |             |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| held, resets      | Flash minus SAR (mV)       | 3 max    | no value,      | 16.65 fail        | 181.43 fail | 6.95 fail   |
| of 1 um           |                            |          | fail           |                   |             |             |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| held, design      | Flash minus SAR (mV)       | 3 max    | no value,      | 4.92 fail         | 164.64 fail | 0.79        |
| files, 1.6 um     |                            |          | fail           |                   |             |             |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| sar_decisions     | c3, c4 against c2 (mV)     | 1 max    | 0.062          | 0.063             | 0.063       | 0.063       |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | Offset, code 16 (mV)       |          | 0.62           | 0.87              | 0.87        | 0.61        |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | Trim step (mV)             | 2.7 to 4 | 3.015          | 3.111             | 3.103       | 3.015       |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | Reach down (mV)            | 40 min   | 48.3           | 49.8              | 49.6        | 48.3        |
+                   +----------------------------+----------+----------------+-------------------+-------------+-------------+
|                   | Reach up (mV)              | 40 min   | 45.1           | 46.6              | 46.6        | 45.1        |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| trim_ripple_sar   | Threshold shift (mV)       | 2 max    | 0.062          | 0.062             | 0.062       | 0.187       |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+
| trim_ripple_flash | Threshold shift (mV)       | 2 max    | 0.375          | 1.125             | 0.625       | 10.625 fail |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+-------------+

The frame bench converts four code centres (5, 26, 43 and 60) with trim
codes 16. The held bench needs the flash comparator's top-plate resets (XRP
and XRN) 1.6 um wide (Flash comparators sampling before the SAR, section 3),
and the design files had 1 um resets when these runs began, so the held
bench ran three times. The first run used a copy of the flash comparator
netlist with 1.6 um resets and nothing else changed. The second used the
design files with 1 um resets (flash_comp.sp 4aadcfcc at ss_cold_rc_low and
ff_hot_low_supply, 49fbb6a3 at fs_cold and sf_hot). The third used the
design files once the resets had been widened to 1.6 um (flash_comp.sp
a6df5ebc, which also has a new output stage).

The CPU time of each run, for the whole ``signoff sim`` command, is listed
below in seconds. The last held runs give ngspice's own time, except at
ss_cold_rc_low.

+-------------------+----------------+-------------------+---------+--------+
| Bench             | ss_cold_rc_low | ff_hot_low_supply | fs_cold | sf_hot |
+===================+================+===================+=========+========+
| sampler           | 9              | 10                | 8       | 9      |
+-------------------+----------------+-------------------+---------+--------+
| ref_ladder        | 22             | 20                | 22      | 23     |
+-------------------+----------------+-------------------+---------+--------+
| dac_settle        | 15             | 14                | 14      | 16     |
+-------------------+----------------+-------------------+---------+--------+
| clkgen            | 14             | 13                | 15      | 13     |
+-------------------+----------------+-------------------+---------+--------+
| parasitic         | 3              | 4                 | 4       | 4      |
+-------------------+----------------+-------------------+---------+--------+
| frame             | 156            | 132               | 146     | 146    |
+-------------------+----------------+-------------------+---------+--------+
| held, 1.6 um      | 143            | 132               | 129     | 123    |
+-------------------+----------------+-------------------+---------+--------+
| held, 1 um        | 134            | 116               | 143     | 132    |
+-------------------+----------------+-------------------+---------+--------+
| held, design      | 129            | 123               | 136     | 121    |
| files (ngspice)   |                |                   |         |        |
+-------------------+----------------+-------------------+---------+--------+
| sar_decisions     | 634            | 536               | 520     | 513    |
+-------------------+----------------+-------------------+---------+--------+
| trim_ripple_sar   | 332            | 297               | 309     | 313    |
+-------------------+----------------+-------------------+---------+--------+
| trim_ripple_flash | 318            | 308               | 343     | 280    |
+-------------------+----------------+-------------------+---------+--------+

3 Failures
==========

3.1 DAC settling
----------------

The worst settling time is the c3 swap, in which group 7 moves from vref to
vss and group 8 the other way. It misses the 0.9 ns budget at
ss_cold_rc_low (1439 ps) and fs_cold (948 ps). The miss does not come from
the crossings. Nominal runs of the same bench at the locked corners, in the
same set-up, read 1547 ps at ss_cold, 790 ps at tt and 576 ps at ff_hot. With the
schematic array in place of the extracted one (``--schematic``) it reads
608 ps at ss_cold and 521 ps at ss_cold_rc_low. The extracted array
therefore slows the swaps by a factor of about 2.5, and the budget is missed
at the locked slow corner as well. The frame bench still converts its four
code centres correctly at every crossing, but it cannot show an error of
0.1 LSB.

3.2 Sampler RC spread
---------------------

At ff_hot_low_supply the flash switches lag the 50 ohm source by 95.7 ps
and the one-unit DAC group by 85.3 ps, a spread of 10.43 ps against the
10 ps line of the boundary budget. At the locked ff_hot the spread is
7.30 ps. The low supply lowers the boosted gate to 1.454 V (1.548 V at
ff_hot), and the flash switches slow down more than the DAC group switches.
The held spread over the 18 outputs is 0.40 mV.

3.3 Held difference
-------------------

With 1.6 um resets the held row is met at sf_hot (0.79 mV), and with
1 um resets it is missed there (6.95 mV). The design files with their
widened resets read the same as the copy at every crossing, to 0.01 mV. At the three
crossings with a 1.71 V supply the bench cannot measure what it is meant
to. It reads the flash top plates 2.45 ns after the sampling edge, 50 ps
before the falling clock edge, and assumes that the plates have settled onto
their taps by then. A copy of the bench that also saves comparator 4's
nodes showed tapc rising 2.34 ns after the sampling edge at ss_cold_rc_low,
1.95 ns at fs_cold and 1.96 ns at ff_hot_low_supply, so the plates are
still moving at the read. The clkgen bench, whose enables arrive 0.35 ns
after their clock edges, puts tapc 1.23 to 1.64 ns after the edge, while in
the whole circuit the enables come later through the logic. At fs_cold that gives 164.6 mV, and at
ss_cold_rc_low the plates have hardly moved, so the static frames show no
gain and the post-processing refuses the record (top-plate gain -0.031).
A run of the same copy at the locked ss_cold is refused in the same way (gain
-0.046), so this is not limited to the crossings.

Read 50 ps before comparator 4's own fire edge instead (taken from the same
copy, one comparator only), comparator 4 holds 0.46 mV from the SAR at
ff_hot_low_supply and -3.08 mV at fs_cold. At ss_cold_rc_low and at the
locked ss_cold it is -95 and -88 mV. At ss, 1.71 V and -40 C tapc rises
only 0.85 ns before the flash fires, and comparator 4's plates are then 60
to 70 % settled onto the taps (top-plate gain 0.46, against 0.76 at
fs_cold). With a DC input the decision keeps its sign, which is why the
frame bench converts correctly. With a slewing input the unsettled part
carries the input that reached the bottom plates after phi_se fell, until
the sampler opened 0.49 ns later, so the flash decides on a later sample
than the SAR.

3.4 Comparator benches
----------------------

The SAR comparator meets both of its rows at every crossing. Its c3 and c4
thresholds stay within 0.07 mV of its c2 threshold, and its trimmed
thresholds move by at most 0.19 mV with the supply held 25 mV above and
below its value. Its offset, step and reach follow the passives corner
rather than the devices, and the two crossings with high resistors and
capacitors (ff_hot_low_supply and fs_cold) give the same thresholds to
within the 0.06 mV search step.

The flash comparators' trimmed thresholds move by 0.38 to 1.13 mV at the
three 1.71 V crossings and by 10.63 mV at sf_hot, against the 2 mV row. The
thresholds of comparators 1 (-0.9 V) and 7 (+0.9 V) in the sf_hot run are
listed below, each relative to its nominal threshold.

+------------+-----------+--------------------------------+---------------------------+
| Comparator | Trim code | Threshold, vdd 25 mV high (mV) | Shift, vdd 25 mV low (mV) |
+============+===========+================================+===========================+
| 1          | 0         | -48.33                         | +9.88                     |
+            +-----------+--------------------------------+---------------------------+
|            | 31        | +46.62                         | -10.63                    |
+------------+-----------+--------------------------------+---------------------------+
| 7          | 0         | -42.08                         | -9.88                     |
+            +-----------+--------------------------------+---------------------------+
|            | 31        | +41.37                         | +8.63                     |
+------------+-----------+--------------------------------+---------------------------+

With the lower supply both thresholds of comparator 1 move towards its
nominal threshold and both of comparator 7 move away from it, so the trim
correction itself changes by about 20 %. The sf_hot run is the only one on
the newer flash comparator netlist (1.6 um resets and a new output stage),
so the miss cannot be laid on the crossing alone. A nominal run at the
locked ff_hot, on the same netlist and a later version of the bench
(5b7086617c9ddc3bb37417ab5b7165a1), read 0.38 mV.

The trim_ripple_flash bench sets the logic bridges' clock-to-output delay
from the supply alone, so at ff_hot_low_supply it uses the slow value
(774 ps) with fast devices.

4 Reruns after the tap fix
==========================

The runs above were made before tapc got its buf_16 driver, the taps
9.5 pF and the ladder its segments set for the taps' pull (note "Flash
thresholds pulled by the taps"), and before the held bench read each flash
comparator's plates at its own fire edge. The frame and held benches were
run again at the four crossings on that design (commit 69436c1, schematic
with the extracted array, nominal devices, ``signoff sim``):

+-------------------+-------------------+---------------------------+
| Crossing          | frame, wrong codes| held, flash minus SAR (mV)|
+===================+===================+===========================+
| ss_cold_rc_low    | 0                 | 2.74                      |
+-------------------+-------------------+---------------------------+
| ff_hot_low_supply | 0                 | 1.84                      |
+-------------------+-------------------+---------------------------+
| fs_cold           | 0                 | 3.38, over the 3 mV bar   |
+-------------------+-------------------+---------------------------+
| sf_hot            | 0                 | 0.82                      |
+-------------------+-------------------+---------------------------+

The held bench now reads a value at every crossing. At fs_cold every flash
comparator holds 2.1 to 3.4 mV below the SAR comparator, nearly the same for
all seven, so the flash and SAR samples differ in their instant rather than
along the row; the miss is listed in the pending list (crossed_held_fs_cold),
not mended. The held row is met at the locked corners (1.21, 1.91 and
0.51 mV at tt, ss_cold and ff_hot in ``signoff sim`` runs of the same
commit).

The trim_ripple_flash bench, rerun at sf_hot on the same commit with its
reltol 1e-4 setting, read 0.375 mV against the 2 mV bar, so the 10.63 mV of
section 3.4 came from the earlier bench and flash netlist, and the row is
met at all four crossings (the other three in the runs of section 3.4).

5 Reruns with the routed logic delays
=====================================

Since section 4 the logic's d_cosim view takes its delays by class from the
routed netlist (note "One clock-to-output delay for every output"), which
moves the enables at every corner. Every bench of section 2 was therefore
run once more at the four crossings, on commit 6f46385 (schematic with the
extracted array, nominal devices, ``signoff sim``). The commits made while
these runs went on change no file that they read. The table lists each
figure against its bar. The sampler's spread is the largest less the
smallest RC lag of its 18 outputs.

+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| Bench             | Figure                     | Bar      | ss_cold_rc_low | ff_hot_low_supply | fs_cold     | sf_hot |
+===================+============================+==========+================+===================+=============+========+
| sampler           | RC lag, worst (ps)         | 100 max  | 77.0           | 98.0              | 95.0        | 74.5   |
+                   +----------------------------+----------+----------------+-------------------+-------------+--------+
|                   | RC lag spread (ps)         | 10 max   | 5.98           | 10.79 fail        | 6.05        | 6.04   |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| ref_ladder        | Tap memory (mV)            | 1 max    | 0.060          | 0.015             | 0.021       | 0.019  |
+                   +----------------------------+----------+----------------+-------------------+-------------+--------+
|                   | vcm_t at decision (mV)     | 1 max    | 0.241          | 0.236             | 0.307       | 0.283  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| dac_settle        | Settling, worst (ps)       | 900 max  | 1446 fail      | 711               | 948 fail    | 699    |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| clkgen            | phi_se to samp (ns)        | 0.15 min | 0.391          | 0.279             | 0.287       | 0.303  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| parasitic         | Top-plate parasitic (%)    | 20 max   | 13.67          | 10.67             | 10.80       | 13.38  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| frame             | Wrong codes of four        | 0        | 0              | 0                 | 0           | 0      |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| held              | Flash minus SAR (mV)       | 3 max    | 2.10           | 1.85              | 3.39 fail   | 0.82   |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| sar_decisions     | c3, c4 against c2 (mV)     | 1 max    | 0.063          | 0.187             | 0.062       | 0.063  |
+                   +----------------------------+----------+----------------+-------------------+-------------+--------+
|                   | Trim step (mV)             | 2.7 to 4 | 3.015          | 3.111             | 3.103       | 3.015  |
+                   +----------------------------+----------+----------------+-------------------+-------------+--------+
|                   | Reach down, up (mV)        | 40 min   | 48.3, 45.1     | 49.8, 46.6        | 49.6, 46.6  | 48.3,  |
|                   |                            |          |                |                   |             | 45.1   |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| trim_ripple_sar   | Threshold shift (mV)       | 2 max    | 0.062          | 0.062             | 0.062       | 0.062  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| trim_ripple_flash | Threshold shift (mV)       | 2 max    | 0.625          | 0.380             | 0.375       | 0.375  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+

The three misses are those of sections 3.1, 3.2 and 4, with nearly the same
figures: the DAC settling at the two slow crossings (and at the locked
ss_cold, pending as dac_settle_ss), the sampler's spread at
ff_hot_low_supply (crossed_sampler_spread) and the held difference at
fs_cold (crossed_held_fs_cold), where every flash comparator again holds 2.1
to 3.4 mV below the SAR comparator. Against section 4 the held difference
moved from 2.74 to 2.10 mV at ss_cold_rc_low and by 0.01 mV at the other
three crossings. The block benches do not run the logic, and their figures
differ from those of section 2 by the changes made to the blocks since then
and, for the sampler's spread, by its definition here. Nothing that met its
bar in section 4 misses it now, and the frame bench converts its four code
centres at every crossing.

The CPU time of the whole ``signoff sim`` command of the five benches that
run the logic is listed below in seconds. The block benches took 3 to 22 s
each.

+-------------------+----------------+-------------------+---------+--------+
| Bench             | ss_cold_rc_low | ff_hot_low_supply | fs_cold | sf_hot |
+===================+================+===================+=========+========+
| frame             | 180            | 174               | 169     | 152    |
+-------------------+----------------+-------------------+---------+--------+
| held              | 139            | 128               | 136     | 135    |
+-------------------+----------------+-------------------+---------+--------+
| sar_decisions     | 638            | 579               | 645     | 590    |
+-------------------+----------------+-------------------+---------+--------+
| trim_ripple_sar   | 426            | 370               | 325     | 288    |
+-------------------+----------------+-------------------+---------+--------+
| trim_ripple_flash | 718            | 671               | 853     | 723    |
+-------------------+----------------+-------------------+---------+--------+

6 Reruns after the DAC bus and drive change
===========================================

The array's bottom-plate buses, the drive's LSB switches and the sampler's
switches were changed to settle the DAC at ss_cold (note "DAC bottom-plate
buses"). Every bench that holds one of them was run once more at the four
crossings (schematic with the extracted array, nominal devices, ``signoff
sim``), first on the design files of commit 74fee42 and then, after the
flash sampling switches went from 6.7 to 8 um, on those of commit 8105d18.
dac_settle and parasitic hold no sampler, so their figures below are from
the first runs. All others are from the second. The ref_ladder and clkgen
benches hold none of the changed blocks and were not run again. dac_settle
is now a bench of the macro's configuration, so it ran without a copy, and
the sampler bench ran from a copy as in section 1. The sampler bench now
gives each flash plate the 10 fF of its wire, so its lags are not comparable
with those of section 5.

+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| Bench             | Figure                     | Bar      | ss_cold_rc_low | ff_hot_low_supply | fs_cold     | sf_hot |
+===================+============================+==========+================+===================+=============+========+
| sampler           | RC lag, worst (ps)         | 100 max  | 81.7           | 100.68 fail       | 99.7        | 78.9   |
+                   +----------------------------+----------+----------------+-------------------+-------------+--------+
|                   | RC lag spread (ps)         | 10 max   | 1.93           | 3.08              | 2.24        | 1.76   |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| dac_settle        | Settling, worst (ps)       | 900 max  | 654            | 474               | 499         | 435    |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| parasitic         | Top-plate parasitic (%)    | 20 max   | 13.69          | 10.68             | 10.81       | 13.40  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| frame             | Wrong codes of four        | 0        | 0              | 0                 | 0           | 0      |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| held              | Flash minus SAR (mV)       | 3 max    | 0.99           | 2.65              | 2.78        | 0.44   |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| sar_decisions     | c3, c4 against c2 (mV)     | 1 max    | 0.063          | 0.062             | 0.063       | 0.063  |
+                   +----------------------------+----------+----------------+-------------------+-------------+--------+
|                   | Trim step (mV)             | 2.7 to 4 | 3.015          | 3.103             | 3.103       | 3.015  |
+                   +----------------------------+----------+----------------+-------------------+-------------+--------+
|                   | Reach down, up (mV)        | 40 min   | 48.3, 45.1     | 49.6, 46.6        | 49.6, 46.6  | 48.3,  |
|                   |                            |          |                |                   |             | 45.1   |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| trim_ripple_sar   | Threshold shift (mV)       | 2 max    | 0.187          | 0.062             | 0.062       | 0.062  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+
| trim_ripple_flash | Threshold shift (mV)       | 2 max    | 0.626          | 0.375             | 0.375       | 0.375  |
+-------------------+----------------------------+----------+----------------+-------------------+-------------+--------+

The DAC now settles within its 0.9 ns at both slow crossings, and the
sampler's spread is within its 10 ps at every crossing. In the first runs
the held difference at fs_cold was 3.01 mV against its 3 mV bar (3.39 mV in
section 5), with every flash comparator holding 1.8 to 3.0 mV below the SAR
comparator, while at ff_hot_low_supply they held up to 2.3 mV above it.
With the flash switches at 8 um the flash plates lag a little less than the
DAC plates, and the held difference lies between -2.8 and 2.7 mV at every
crossing and locked corner (0.40, 2.25 and 1.00 mV at tt, ss_cold and ff_hot
in ``signoff sim`` runs of the same design files). One miss remains. The
sampler's worst lag at ff_hot_low_supply, 100.68 ps against the cycle
budget's 100 ps, is set by the 50 ohm source and the plates' total
capacitance, and is listed with the one at the locked ss_cold (sampler_lag).

The CPU time of each run of the second set, as each bench printed it, is
listed below in seconds. The block benches took 1 to 10 s each.

+-------------------+----------------+-------------------+---------+--------+
| Bench             | ss_cold_rc_low | ff_hot_low_supply | fs_cold | sf_hot |
+===================+================+===================+=========+========+
| frame             | 169            | 165               | 170     | 149    |
+-------------------+----------------+-------------------+---------+--------+
| held              | 96             | 94                | 102     | 96     |
+-------------------+----------------+-------------------+---------+--------+
| sar_decisions     | 501            | 452               | 495     | 415    |
+-------------------+----------------+-------------------+---------+--------+
| trim_ripple_sar   | 281            | 243               | 286     | 235    |
+-------------------+----------------+-------------------+---------+--------+
| trim_ripple_flash | 449            | 416               | 424     | 426    |
+-------------------+----------------+-------------------+---------+--------+
