=====================================
Stand-alone runs of the d_cosim view
=====================================

1 Symptom
=========

The d_cosim model in adc_logic.sp names the compiled logic as
$ROOT/build/rtl/adc_ctrl_cosim.vvp. Run by hand from the repository root,
ngspice reports "$root/build/rtl/adc_ctrl_cosim.vvp: Unable to open input
file" and a count mismatch of the co-simulator ports (11/0 and 40/0). The
transient still runs with the logic outputs stuck low, so the testbench
logic_cosim reads code 0 in every frame and exits with status 1. In a
smaller trial deck the same missing file made ngspice hang instead.

2 Cause
=======

ngspice expands no environment variable in sim_args and lowers the case of
the string. The sign-off tool replaces $ROOT by the repository path before
ngspice reads the deck, so only its runs find the file.

3 Fix
=====

The $ROOT form is kept, because the sign-off tool runs each deck from its
own folder, where a relative path would not resolve. A hand run needs a copy
of adc_logic.sp in which $ROOT is replaced by the repository path. The built
file must stay at a path in lower case.
