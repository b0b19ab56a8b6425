================================
Simulation time of the gate view
================================

1 Symptom
=========

adc_logic_gates holds 122 kit cells (53 registers and 3 clock gates) and 40
output buffers, 2223 MOSFETs in all. A stand-alone transient of two frames
after reset (77 ns, 15.4 clock cycles, 100 ps time step) took the CPU times
below on one core. The d_cosim view of the same testbench takes 0.39 s a
cycle with the default solver.

The times per clock cycle are listed by corner and solver.

+---------+--------+---------------------+----------------+
| Corner  | Solver | Analysis time (s)   | Per cycle (s)  |
+=========+========+=====================+================+
| tt      | Sparse | 168.7               | 11.0           |
+---------+--------+---------------------+----------------+
| tt      | KLU    | 78.7                | 5.1            |
+---------+--------+---------------------+----------------+
| ss_cold | KLU    | 90.3                | 5.9            |
+---------+--------+---------------------+----------------+
| ff_hot  | KLU    | 79.7                | 5.2            |
+---------+--------+---------------------+----------------+

2 Cause
=======

A dfrtp_1 register of the kit holds 28 transistors, and the BSIM4 evaluation of
the devices dominates each time point. ngspice selects the Sparse solver
unless the deck asks for KLU.

3 Consequence
=============

A power run of 24 conversions (120 cycles) needs about 10 minutes for the
logic alone with KLU, and about 22 minutes with Sparse, against 8 minutes
for the whole power bench. Decks that simulate the gate view should set
.option klu, and the power bench needs either fewer conversions or a
larger time budget. No change to the logic was made for this.
