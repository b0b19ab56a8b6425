===============================
Power bench wrote an empty table
===============================

1 Symptom
=========

In the first CI run the power bench measured its average currents (413 uA
from vdd and 130 uA from vref at typical), but its post step stopped with
"power.txt has no rows", so the power row had no figure.

2 Cause
=======

The deck's echo line read the supply voltages as ``$&v(vdd_main)[0]``.
ngspice does not expand an indexed vector expression in echo, so the line
was never written and the table kept only its header.

3 Fix
=====

The deck copies both voltages into plain vectors with let before the echo,
as it already did for the currents.
