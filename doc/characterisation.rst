==============================
Device Characterisation Report
==============================

1 Method
========

Each ``sg13_lv`` device is drawn at W = 10 um in 10 fingers and biased at a
drain-source voltage of 0.6 V (-0.6 V for the PMOS). The gate voltage is
stepped from 0 V to 1.2 V in 10 mV steps. At each step an operating point
gives the drain current, and a small-signal run at 1 MHz gives gm from the
drain current and Cgg from the gate current, so fT = gm / (2 pi Cgg). The
kit's PSP 103 models are run in ngspice 45 at the process corner and
temperature of each row.

2 Results
=========

The table gives the gate voltage at gm/Id = 18 and fT at gm/Id = 10.

.. include:: characterisation_table.rst

The operating-point value ``cgg`` of the PSP model leaves out the overlap
capacitance, so an fT computed from it (last column) reads 1.5 to 3.5 times
higher than the small-signal fT, which is the one to size with.
