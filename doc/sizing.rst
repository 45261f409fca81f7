=================
OTA Sizing Report
=================

1 Method
========

The OTA is sized by a differential evolution (SciPy) over batch ngspice runs
of the project's own benches. Every evaluation renders ``blocks/ota/ota.spice``
with the candidate sizes, adds the wiring capacitance of the last extraction
of ``ota`` and runs the ``ac``, ``cmloop`` (100 fF and 60 fF on each output),
``op`` and ``swing`` benches at the corners of the run, with the models,
temperature and supply of the specification. Each worker has its own run
folder, each ngspice run has one thread, the seed is fixed, and the budget is
counted in evaluations. The mirror and its cascodes stay at 1:5 by finger
count in every candidate.

The cost is the greatest OTA current over the corners (``ac.idd_ua``, which
is the current at ``hot``) plus 2.62 uA of ``ibias`` and 3.93 uA for a quarter
of the reference at ``hot``. Each row below adds 500 uA times its shortfall,
measured from a target 10 % inside the limit and taken at the worst corner.

.. list-table::
   :header-rows: 1

   * - Penalty
     - Figure
     - Limit
     - Target
   * - ``dc_gain``
     - ``ac.gain_db``
     - at least 40 dB
     - 44 dB
   * - ``unity_gain``
     - ``ac.ugf_mhz``
     - at least 500 MHz
     - 550 MHz
   * - ``phase_margin``
     - ``ac.pm_deg``
     - at least 45 deg
     - 49.5 deg
   * - ``cm_phase_margin``
     - ``cmloop.cm_pm_deg``, 100 fF and 60 fF
     - at least 45 deg
     - 49.5 deg
   * - ``output_swing``
     - ``swing.swing_v``
     - at least 0.15 V
     - 0.165 V
   * - ``tail_headroom``
     - ``op.tail_v``
     - at least 0.1 V
     - 0.11 V
   * - ``pole_ratio``
     - ``ac.pole_ratio``
     - at least 1.5
     - 1.65
   * - ``cmfb_range``
     - ``op.cmfb_position``
     - 0 to 1
     - 0.1 to 0.9

The slew rows are not part of the cost. A transient of the extracted OTA
takes about a minute a corner, and the slew of this topology follows from the
output-branch current, which the current and unity-gain terms already hold.

The searched variables are listed in ``sizing/space.py`` with their bounds:
the input pair's finger width, length and count, the mirror's finger width,
the PMOS cascode's finger width and length, the bias unit's width and length,
the tail, sink and CMFB tail units, the steered sink's finger and units, the
lengths of the PMOS cascode bias replica, the NMOS cascode's finger and the
CMFB load length. Every other size stays as ``sizes.toml`` holds it.

2 Schematic and Extraction
==========================

The wiring table ``blocks/ota/wiring.csv`` holds every capacitor of the
extracted ``ota`` by pair of nets, and ``make wiring`` writes it from
``signoff extract``. The renderer lists every finger and every dummy that
the layout draws, one line each, with the drain and source of half a shared
diffusion column. Where the table is added, each kit device takes
``pre_layout=0``, because the kit model otherwise adds its own estimate of
fringe and overlap wiring on top of the extracted one. Before these two
steps the schematic read the unity gain 2.3 % to 3.4 % low and the phase
margin 4 to 5 deg low, and a schematic of multi-finger lines read it 3.6 %
faster than the extraction, because the model treats one line of ten
fingers differently from ten fingers.

``make agreement`` runs ``ac`` and ``cmloop`` on the annotated schematic and
on the extracted netlist at ``slow`` and fails when the unity gain differs by
more than 1 % or the common-mode margin by more than 2 deg. CI runs it on
every build, so the sizing is never run on a table that no longer fits the
layout.

3 Bias Law
==========

Only the T/R law of the bench's ideal ``ibias`` was used. No other law was
offered to the sizing, because none has a drawn bias schematic yet. The
``hot`` current and the ``slow`` unity gain of that law are given with the
results below. Run ``ota-1`` was made that way. Since the bias block exists, the
sizing's benches take ``ibias`` from its rendered schematic, as the
sign-off benches take it from the extracted block.

4 Results
=========

.. include:: sizing_figures.rst

5 Recorded Attempts
===================

Each attempt below is a commit holding the sizes, the sizing run that chose
them and the sign-off run that measured them.

.. list-table::
   :header-rows: 1

   * - Run
     - Wiring
     - Evaluations
     - Result
   * - ``explore4`` (seed 4)
     - the first layout's extraction, with the mirror nodes, ``pp``,
       ``pn``, the outputs and ``cmfb`` cut to the layout's aims; kit model
       with its own wiring estimate (before section 2)
     - 1260 on six corners
     - sizes of commit ``95ca1d3``; extracted, 537 MHz at ``slow`` and
       43.6 deg at ``fast`` (``make agreement`` at ``slow``, ``fast`` and
       ``cold``), so the phase margin missed
   * - ``ota-1`` (seed 5)
     - ``wiring.csv`` of commit ``95ca1d3``, with the schematic of section 2
     - 756 on ``slow``, ``fast``, ``hot``, ``cold`` and ``heavy``
     - sizes of commit ``3eb91ef``; every OTA row met in its sign-off run

``typical`` was left out of ``ota-1`` to save a sixth of the time. Its
figures come from the sign-off run, where it is the worst corner of no OTA
row. The runs named
``explore1`` to ``explore3`` searched smaller sets of variables on the same
projected wiring as ``explore4``, and their sizes were not laid out.
Schematic variants run with scratch scripts that were not kept showed that
the mirror devices must be held in saturation by the cascode bias and that a
longer bias unit raises the tail current at ``cold``, and the variables and
bounds of the runs were chosen from them.

``make size`` runs the search of ``ota-1`` again (seed 5, 756 evaluations,
a population of 63, the five corners) from the committed sizes on two
workers and writes its best sizes into ``sizes.toml``. Its benches now take
``ibias`` from the bias block's schematic, so it need not return the sizes of
``ota-1``. ``make size-check`` is a short search of three variables
(``input_pair.w``, ``mirror.w`` and ``bias.units.tail``) at ``slow``, 24
evaluations in a first population of six and three generations, which passes
when its best point meets the limit of every penalty.
