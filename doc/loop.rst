==========================================
Behavioural Modulator Study (``loop``)
==========================================

1 Design
========

The behavioural modulator is a fourth-order 1-bit continuous-time loop with
two resonators, clocked at 320 MHz with an oversampling ratio of 16, so its
band ends at 10 MHz. Its NTF has optimised zeros and an out-of-band peak gain
of 1.5. It is synthesised by pydsm's ``synthesizeNTF`` and committed as
``loop/ntf.csv`` by ``python -m loop.ntf``; the bench itself does not import
pydsm.

The loop filter is a chain of four integrators. Integrators 1 and 2 form the
first resonator, tuned to the lower NTF zero, and integrators 3 and 4 the
second, tuned to the upper one. A 1-bit NRZ DAC feeds every integrator. The
comparator decides at each clock edge and the DAC follows half a period
later, and a direct path from the DAC to the quantizer input compensates
that excess loop delay. The DAC and direct rates are chosen so that the
sampled pulse response of the ideal continuous-time loop equals the loop
filter of the NTF over 64 samples, which it does to 5e-11.

The states are then scaled. Integrator 1's input and DAC resistors are both
50 kohm, so with its 5 ns RC both rates are 0.625 per period. Integrators 2
to 4 have their own resistors, chosen so that every state peaks at the same
voltage in the ideal loop up to its best level. That fixes the full scale at
45.3 mV differential, where the state peaks are 80 % of the 0.30 V that the
integrator's DC-transfer row guarantees. ``python -m loop.design`` writes
the rates and the full scale to ``loop/design.csv``. The resistors that the
rates ask for are listed below.

.. list-table::
   :header-rows: 1

   * - Input
     - Integrator 1
     - Integrator 2
     - Integrator 3
     - Integrator 4
   * - from the integrator before
     - 50 kohm (modulator input)
     - 182 kohm
     - 102 kohm
     - 61.6 kohm
   * - DAC
     - 50 kohm
     - 26.8 kohm
     - 20.8 kohm
     - 12.7 kohm
   * - resonator feedback
     - 1.20 Mohm from integrator 2
     - none
     - 554 kohm from integrator 4
     - none

2 Simulation
============

The loop is simulated in exact discrete time. The state equations are
discretised with a matrix exponential over a quarter of a period, with the
DAC level held, and the input is held at the middle of each quarter. After
every quarter the integrator outputs are clipped to their swing. A run
settles for 512 periods and then records 2^16 output bits with a coherent
tone in bin 401 (1.96 MHz). The SQNR is the power of the tone's five bins
over the rest of the band after a Hann window, leaving out the two bins
next to DC.

Each integrator carries its measured RC after calibration, its leak and its
excess phase. The leak is the sum of its input rates over its DC gain into
its load. The excess phase is a delay of its input, taken as a second-order
Pade all-pass, because the extracted integrator lags almost in proportion to
frequency while its magnitude stays within a few percent of 1/(2 pi f RC).
A single OTA pole cannot give both at once. How far the fitted model misses
the transfer from 3 MHz to 63 MHz is listed in section 4.

3 Loop Bench
============

The ``loop`` bench of sign-off runs at every corner on the extracted
``integrator_quad``. Its four integrators are connected in a chain with the
bias block on the chip. Each integrator's inputs copy the difference of the
outputs before it about ``vcm`` (where the loop's DAC resistors hold the
summing nodes), and the current that they draw is taken from those outputs,
so every output keeps the next integrator's 50 kohm input as its load. A
servo on each integrator holds its output at zero at DC, as in the RC
benches. The first integrator is driven, and the last one drives nothing,
as the comparator's input is not drawn yet.

One AC sweep at code 3 gives each integrator's in-band RC, and the code for
all four is looked up from the mean of their ratios, as the four-integrator
datasheet describes. A second sweep at that code gives each integrator's
transfer, to which the RC, gain and delay are fitted. A DC sweep of the last
integrator with the input strings of the DC-transfer row as loads gives the
swing. Section 4 sets that reach against the ``transfer`` bench's and
integrator 1's RC at code 3 against the ``trim`` bench's, at every corner.

Integrators 2 to 4 of the loop are not drawn yet. Each of them is therefore
the first integrator's OTA and array, and the bench moves its RC, leak and
delay between the measured figures with one 50 kohm load (integrator 1) and
with none (integrator 4), in proportion to the conductance of the inputs
that it drives in the loop. This assumes that the other integrators match
the first, that the load sets the figures linearly in its conductance, that
the comparator loads integrator 4 by nothing, and that the DAC and resonator
resistors are ideal.

The bench prints every figure above, the SQNR at each level from -12 dBFS to
+6 dBFS with and without clipping, the peak SQNR (``loop.sqnr_db``, stretch
row ``sqnr``, at least 42 dB), the level at which the SQNR first falls
10 dB under the peak, and each integrator's output peak at the peak level.

4 Results
=========

The tables and plots below are generated by ``make loop-study`` from the
last sign-off run.

.. include:: loop_figures.rst

.. figure:: loop_sqnr.png
   :width: 80%

   Peak SQNR against input level at the six corners, with the row's 42 dB.

.. figure:: loop_spectrum.png
   :width: 80%

   Output spectrum at the corner of the least SQNR, at its peak level.

5 Swing and Levers
==================

The row is met at every corner, by 0.97 dB at ``heavy`` and by up to
2.15 dB at ``typical``. The peak SQNR of one tone spreads by a few tenths of
a dB with the tone's bin, which is about the size of the smallest margin.

At its peak level the loop needs 0.21 V to 0.31 V at the integrator outputs,
against a reach of 0.56 V to 0.84 V, so no corner clips there, and the
loop overloads between -1 dBFS and +3 dBFS. With the full scale of 0.6 V
that the modulator paper's input range implies, the same loop would need
about 13 times as much, far beyond any integrator output. The full scale is
set by integrator 1's 50 kohm and 5 ns: a larger full scale needs a larger
input resistor in proportion or a larger integrating capacitor.

In-band the spectrum is flat: the leak fills the notches of the NTF's zeros,
and the gain sweep shows the SQNR rising from 42 dB at a gain of 50 to
46 dB at 100. Of the levers of the architecture, the gain therefore moves
the row most. More OTA current raises it, but only by the 18 % that the
supply row leaves at ``hot``, which gives about 1 dB at ``heavy`` for about
16 uA more per integrator at ``typical`` and no new devices. The loop's own
resistors move it at no current: integrators 2 and 3 carry gains of 32 to 54
because they drive 102 kohm with the resonator and 61.6 kohm, and larger
resistors from the next integrators' inputs would lighten those loads at the
cost of resistor area. Shorter delay, which less capacitance on the outputs
would give, moves the SQNR by less than its own spread. Matching only the
DAC and direct rates to the NTF with the measured delays in the loop lowers
it by about 10 dB at every corner, because every integrator's delay lies
inside the loop filter; a loop that compensates it must also move the
inter-stage and resonator rates.
