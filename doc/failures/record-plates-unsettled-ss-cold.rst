========================================
SAR top plates still settling at ss_cold
========================================

1 Symptom
=========

The record bench at ss_cold, run outside CI by ``make long_trims`` on the
design of commit 5f85c26 (trim codes 16, 17, 17, 16, 14, 14, 15 and 15 from
the fixture), converted its 24 conversions and then stopped in its aperture
step: the held input of the conversion at 322.9 ns came out at -650.1 mV,
and the input does not cross that level within 1 ns of the conversion. The
held input is taken from the SAR's top-plate difference at 7, 12 and 17 ns
after each conversion's instant, and over the 24 conversions it lay up to
112 mV from the input at the clock edge (641.5 mV against 753.2 mV at
497.9 ns). The bench printed no max_code_error.

2 Cause
=======

The plates are not settled when they are read. The top-plate difference of
the conversion at 322.9 ns, read from the same run, is listed below against
the time after its instant. The comparator fires on the falling clock edges
at 7.5, 12.5 and 17.5 ns, about 0.5 ns later through clkgen.

+-----------+---------------------------+
| Time (ns) | Top-plate difference (mV) |
+===========+===========================+
| 6.0       | 133.4                     |
+-----------+---------------------------+
| 7.0       | 113.4                     |
+-----------+---------------------------+
| 7.3       | 127.2                     |
+-----------+---------------------------+
| 7.45      | 128.1                     |
+-----------+---------------------------+
| 12.0      | 69.9                      |
+-----------+---------------------------+
| 12.45     | 56.4                      |
+-----------+---------------------------+
| 16.0      | 59.3                      |
+-----------+---------------------------+
| 17.0      | 50.1                      |
+-----------+---------------------------+
| 17.45     | 32.6                      |
+-----------+---------------------------+

The c2 swap starts after 6.0 ns and is still moving at 7.45 ns, and the c3
level drifts by 3 mV after the comparator has fired on it. The drawn
array's swaps settle in 1547 ps at ss_cold (dac_settle block run, listed as
dac_settle_ss), and the logic's routed delays send the DAC enables about
0.35 ns later at ss_cold than the one clock-to-output delay used before.
The reads, and the decisions, therefore fall inside the settling. The same
record converted at ss_cold with max_code_error 0 on commit 69436c1, before
the routed delays.

A reading of the run's waveforms outside the bench put every conversion
within one code of the ideal code of the input 0.12 ns after its clock edge
(the aperture delay at tt), with three conversions one code off. That is
not the row's figure, because the effective instant at ss_cold could not be
measured.

3 Fix
=====

The array's bottom-plate buses were shortened and the drive's LSB switches
widened (note "DAC bottom-plate buses"), so that the dac_settle bench now
settles the DAC in 708 ps at ss_cold. On that design (commit 74fee42) the
record bench at ss_cold, run outside CI, converted its 24 conversions,
found the aperture delay (89.9 ps) and read max_code_error 1. Its
whole-circuit run passed the bench's 40-minute limit while it was held at
the lowest priority beside a CI run, so the same deck was run again alone
and read by the bench's own analysis. CI still converts the record at tt
only, so the row at ss_cold stays in the pending list.
