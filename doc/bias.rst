===================================
Bias Reference Datasheet (``bias``)
===================================

1 Design
========

The ``bias`` cell is the reference current of the four integrators. It is a
constant-gm (beta-multiplier) reference with its PMOS pair in weak
inversion. The diode side XM1 and the wide side XM2, K times as wide, share
their gate, and XM2's source returns to ``vdd`` through an ``rppd`` string.
Both wells are on ``vdd``, so the string carries ln(K) thermal voltages and
the current follows the absolute temperature over the resistance (T/R). An
NMOS mirror holds the two branches equal. The outputs do not copy the pair,
whose source-drain voltage is only one gate drop, but a PMOS diode in
moderate inversion fed from the NMOS mirror, and each of the four PMOS
outputs sources its integrator's ``ibias``.

The pair is PMOS because the kit's lv NMOS has so low a threshold at long
channels that an NMOS diode in weak inversion sits below four thermal
voltages of drain voltage at ``hot``, where it leaves saturation.

The start-up is a pull-up, a sense device and a kick device. With no current
in the core, the pull-up raises ``sx`` and the kick pulls the pair's gates
down. The pull-up carries about half a core branch's current, so the kick
holds until the core is near its own operating point, and once the core runs
a copy of the mirror holds ``sx`` near ``vss``. The pull-up's current then
stays as the start-up's only draw. The start-up conducts from one threshold
of supply, so it needs no more than the core itself at ``cold``.

``pd`` high forces the zero-current state: it pulls the NMOS gates and
``sx`` to ``vss`` and, through an inverter, the pair's and the outputs'
gates to ``vdd``. The integrators tie it low. The ``supply`` bench pulses it
with VDD settled, so that the start-up is proved from the zero-current state
as well as from both ramps.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ibias1`` to ``ibias4``
     - output
     - 2 uA at ``typical`` into each integrator's ``ibias``, T/R
   * - ``pd``
     - input
     - power-down, active high; tied to ``vss`` in use
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal, ground

2 Sizing
========

The core and the output mirror were sized by ``python -m sizing.bias``, a
differential evolution (SciPy) over batch ngspice operating points of the
rendered schematic at the six corners, each output loaded by a copy of the
OTA's bias diode. Each worker has its own run folder, each ngspice run one
thread, the seed is fixed and the budget is counted in evaluations. The cost
is a quarter of the block's current at ``hot`` in uA, plus 5 for every
percent by which a corner's output leaves 2 uA times T/R by more than 1.5 %
against ``typical``, plus 200 for every volt missing from the saturation
margins of the core devices and from the start-up node's 0.1 V. The
resistor only scales the current, so it is left out of the search and the
chosen sizes get the segment length that puts 2 uA on each output at
``typical``. The layout splits the wide side into mirrored halves, so its
unit count is rounded to a multiple of four.

Run ``bias-1`` (seed 1, 480 evaluations, a population of 16, four workers,
361 s) chose the sizes below. Its worst figure is the law, 4.62 % off at
``fast``; every margin is met, and a quarter of the block draws 4.00 uA at
``hot``. The start-up is not searched. Its pull-up (0.3 um by 10 um, gate
on ``vgn``) and the sense device (one mirror unit) were set after the run,
so that ``sx`` stays below 0.1 V at every corner once the core runs while
the block settles within the ``supply`` bench's 3 us after both ramps.

.. list-table::
   :header-rows: 1

   * - Group
     - Device
     - Size
   * - pair, diode side XM1
     - ``sg13_lv_pmos``
     - 9 fingers of 4.9 um, L = 1.95 um
   * - pair, wide side XM2
     - ``sg13_lv_pmos``
     - 108 fingers of 4.9 um, L = 1.95 um
   * - resistor XR
     - ``rppd``
     - 12 segments of 2 um by 46.04 um, with a dummy at each end
   * - NMOS mirror XM3, XM4, XM5, XMSB
     - ``sg13_lv_nmos``
     - 1, 1, 2 and 1 fingers of 0.5 um, L = 10 um
   * - output diode XM6 and outputs XMO1 to XMO4
     - ``sg13_lv_pmos``
     - 2 fingers of 4.39 um each, L = 5.62 um
   * - start-up pull-up XMSA, kick XMSC
     - ``sg13_lv_pmos``, ``sg13_lv_nmos``
     - 0.3 um by 10 um, 0.3 um by 0.13 um
   * - power-down, power-up and inverter
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
     - 0.5 um to 1 um, L = 0.13 um

3 Layout
========

The groups stand in one column, each in its own guard ring, with the
resistor's gallery cell on the left and its ends level with the pair. The
pair is at the bottom in three rows of one ``ntap`` ring: XM1 sits in the
middle of the centre row, and XM2 fills both ends of that row and the rows
above and below, so both devices share one centroid. The NMOS stack in its
``ptap`` ring holds the mirror row, with the core and diode devices in the
middle and the sense and copy devices on either side, and a row each for the
power-down, kick and inverter devices. The output mirror's ``ntap`` ring
holds the diode in the middle with the four outputs mirrored about it, and
the last ``ntap`` ring holds the pull-up, inverter and power-up rows. Every
dummy has its gate on the rail that holds it off.

.. figure:: bias_layout.png
   :width: 60%

   Layout of ``bias``, generated by ``make doc`` from the built GDS.

4 Results
=========

The tables below are generated by ``make doc`` from the last sign-off run.
Every bench of the OTA and of the integrator takes ``ibias`` from the
extracted ``bias`` (``benches/bias.inc``), with the other three outputs
loaded by copies of the OTA's bias diode, so every row of the OTA and the
integrator is measured on the drawn law.

.. include:: bias_figures.rst

The start-up at ``cold`` is listed below, from ``make startup``.

.. include:: startup_table.rst

5 Open Figures
==============

The output follows T/R within -2.9 % (``slow``) to +4.6 % (``fast``), not
within the 2 % that would let the benches keep an ideal T/R source
(stretch row ``bias_law``, pending row ``pohl:miss:bias_law``). The pair
leaves deep weak inversion at the cold corners and the lv NMOS mirror's
output conductance moves the output with VDD; cascodes would cost headroom
at 1.14 V. Every bench therefore takes ``ibias`` from the extracted block,
and the OTA's unity gain at ``slow`` is 519.5 MHz on the drawn law.

Over the mismatch samples the output spreads by about 5 % either way, from
the pair's threshold mismatch over the resistor's ln(K) thermal voltages.
The RC rows are calibrated, so it reaches only the OTA's unity gain and
current. After the 1 ns ramp at ``slow`` the block reads 1.5 % under its
value after the restart at the end of the 3 us wait. With one pair of
fingers per output, the output mirror is mirrored about its diode but its
outputs do not share one centroid. The pair's 117 fingers make the block
7417 um2.
