================================
POHL RC Integrator Design Review
================================

1 Scope
=======

This table follows every finding of the design review of the architecture,
of a second review of the architecture, of the review of the OTA revision and of the
review of the integrator as built, through to the fix and to the test or run
that covers it, and the findings made while the bias block was built. A finding whose part belongs to a later release step says so,
and its row stays open in the pending list of the sign-off configuration.
Figures are from the sign-off run named in the OTA datasheet, section 4, on
the extracted ``ota``, unless a row names another run.

2 Findings of the Architecture Review
=====================================

The fifteen findings of the architecture review are listed below with their
state in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OTA offset enters the RC slope; the calibration hides it.
     - serious
     - RC from a positive and a negative step in one run.
     - Later step (``trim`` bench, offset-injection test); pending.
   * - 2
     - Corners reach only codes 0, 3 and 7, so a swapped table passes.
     - serious
     - ``ladder`` bench over all eight codes, row ``rc_trim_range``.
     - Later step (``ladder``, fault ``wrong_trim_table``); pending.
   * - 3
     - The integrator loop crosses higher than the ``ac`` bench; a reset
       across the capacitor can oscillate.
     - serious
     - Row ``loop_phase_margin``; reset shorts outputs and summing nodes.
     - Later step (``loopgain``); pending.
   * - 4
     - Trim switches stay off at ss, -40 C and low supply.
     - serious
     - Corner ``cold``; at most 5 kohm.
     - The ``cold`` corner is run on every OTA row now; the switch rows
       come with ``trimcap``; pending.
   * - 5
     - Supply current peaks at the hot, low-resistance corner.
     - serious
     - Corner ``hot``, typical budget of 100 uA.
     - ``ac.idd_ua`` of the OTA alone: 89 uA typical, 145 uA at ``hot``.
       ``supply_current`` comes with ``bias``; pending.
   * - 6
     - A bias that never starts still signs off.
     - serious
     - ``supply`` bench from two ramps, 40 uA floor, fault
       ``dead_startup``.
     - Later step; pending.
   * - 7
     - No trim range left at the slow end.
     - moderate
     - Ladder from the extracted integrator.
     - Later step; pending.
   * - 8
     - Unity gain has little margin at ``slow``.
     - moderate
     - Size for the mirror node's real capacitance; keep the diode to
       mirror route short.
     - ``unity_gain`` on the extracted ``ota``. Missed: 433 MHz at
       ``cold``, 448 MHz at ``slow``; see the OTA datasheet, section 5.
   * - 9
     - The PMOS output stack has little headroom at ``slow``.
     - moderate
     - Cascode bias from replicas; steps sized to the measured swing.
     - ``dc_gain`` met at every corner (41.5 dB at ``heavy``); the
       ``slew`` step is the measured swing; project row ``output_swing``.
   * - 10
     - The slew estimate was single-ended while the row said
       differential.
     - minor
     - Single-ended rows for each edge.
     - ``slew`` bench prints both outputs for each edge.
   * - 11
     - No corner put slow devices under the largest bias.
     - serious
     - Corner ``heavy``.
     - Every OTA row runs at ``heavy``.
   * - 12
     - Nothing judged the 5 kohm switch limit.
     - serious
     - Row ``switch_resistance``.
     - Later step (``switch`` bench); pending.
   * - 13
     - Nothing judged the CMFB loop.
     - serious
     - Ports ``sense_p`` and ``sense_n``; ``loopgain`` breaks the
       common-mode loop.
     - The ports exist on ``ota``; the bench is a later step; pending.
   * - 14
     - CI ran past 60 minutes.
     - serious
     - One transient for each corner; stage times in the CI log.
     - ``.ci/run`` prints the time of each stage.
   * - 15
     - The budget left out what the loop margin needs.
     - moderate
     - Budget with little margin; sizing trades capacitance, swing and
       current.
     - ``supply_current`` and the sizing report, later steps; pending.

3 Cases of the Second Review
============================

Each case of the second review was checked with the shortest simulation that
shows it, and its state is given below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Run
     - Result
     - State
   * - 1
     - Second run of the ``ac`` bench, with 50 kohm from each output to
       ``vcm``, extracted ``ota``, six corners.
     - 24.6 dB at ``slow`` to 27.1 dB at ``hot`` against 41.5 dB to
       46.5 dB unloaded on the first OTA, and 25.6 dB to 27.9 dB against
       43.5 dB to 49.5 dB on the revised one. The case holds.
     - Still open. Stretch row ``loaded_gain`` is printed by every run.
       Meeting 40 dB into 50 kohm needs about four times the output
       transconductance, beyond the current limit, or input resistors of
       several hundred kohm. The choice is made with the integrator, whose
       benches must load the outputs with the resistors that they drive.
   * - 2
     - ``swing`` bench, extracted ``ota``, six corners.
     - 0.164 V at ``hot`` to 0.250 V at ``fast``. The case holds, because
       no row held the swing.
     - Partly fixed. Project row ``output_swing`` (at least 0.15 V per
       side) gates sign-off, and the sizing penalises a swing below
       0.165 V at any corner (sizing report, section 1); the revised OTA
       reads 0.161 V at ``heavy``. Clipping in the behavioural loop and the
       least swing that the modulator needs come with the loop; pending.
   * - 3
     - ``op`` bench: the bias ``rppd`` (w = 2 um, l = 20 um) at -40 C and
       85 C against 27 C, every resistor corner.
     - 0.991 and 1.010 of the 27 C value, 1.9 % over the range, which
       agrees with 0.990 and 1.011 from the ``rppd`` temperature
       coefficients of 170 ppm/K and 0.4 ppm/K2. The case holds.
     - Not built yet. Recalibration after a move of more than 20 K, and a
       bench that holds a code over that move, are in the pending rows of
       the calibration and ``rc_trim``.
   * - 4
     - None; the bias block does not exist.
     - Not simulated.
     - Not built yet. A start-up path that works at constant VDD, and a
       bench that starts from the forced zero-current state with VDD
       settled, are in the pending row of ``bias``.

4 Findings of the OTA Revision Review
=====================================

The seven findings of the review of the OTA revision are listed below with
their state in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - At the full 1:5 ratio the mirror pole sits at or below the unity gain.
     - serious
     - Each diode load carries its own cascode, so the ratio is 1:5 at every
       corner; the pole ratio is a sizing penalty (at least 1.5).
     - ``op`` bench: mirror ratio 4.97 to 5.02. ``ac`` bench: mirror pole 1.70 to 2.09 times the unity gain, sign-off run in the OTA datasheet, section 4. ``loop_phase_margin`` comes with the integrator; pending.
   * - 17
     - The common-mode margin read about 20 deg higher on the schematic than
       on the extraction.
     - serious
     - Schematic with the wiring table, every finger and dummy on its own
       line with its drawn junctions, ``pre_layout=0``; ``cm_phase_margin``
       binding at 100 fF and at the integrator's 60 fF.
     - ``cm_phase_margin`` met, 47.4 deg at ``hot`` with 60 fF. ``make agreement`` in CI: schematic and extraction agree within 0.02 % on the unity gain and 0.01 deg on the common-mode margin at ``slow`` (sizing report, section 4).
   * - 18
     - The steered sinks cannot absorb the spread of the output current.
     - serious
     - The fixed sinks are copies of the bias unit that draws the tail, so
       they follow the mirror; the ``op`` bench reports the steered share and
       the CMFB position.
     - ``op`` bench at every corner: steered share 0.14 to 0.25, CMFB position 0.37 to 0.70 of its range. The ``slew`` bench at ``cold`` no longer latches (157 V/us and 140 V/us).
   * - 19
     - The sizing could pick a bias law that no circuit produces.
     - serious
     - The benches keep the T/R law; no other law was offered.
     - Sizing report, section 3.
   * - 20
     - The ``hot`` current is already at the limit.
     - moderate
     - The cost counts ``ibias`` and a quarter of the reference at ``hot``.
     - Sizing report: 126.5 uA at ``hot`` with ``ibias`` and the bias share, against the 110 uA aim. ``supply_current`` comes with ``bias``; pending.
   * - 21
     - The CI budget table runs past 50 minutes.
     - moderate
     - Stage times in the CI log; estimates from measured times.
     - ``.ci/run`` prints each stage's time and the total. At commit
       ``9f83f62`` on a clean clone held to two cores it took 389 s: 11 s to
       install, 82 s for the tests with the short sizing run and the
       agreement, and 296 s for the sign-off run. With the trim array and
       the integrator, at commit ``660f8c2`` held to two cores, it took
       1118 s: 13 s to install, 340 s for the tests with the RC check, and
       765 s for the sign-off run, of which 620 s are the benches (40
       mismatch samples of ``trim``) and 145 s the three faults.
   * - 22
     - The compact mirror row could not be drawn as first written.
     - minor
     - The mirror and cascode rows of both sides share one ``ntap`` ring on
       the pair's ``ptap`` ring, with one Metal2 strap for each of ``d1a``
       and ``d1b``.
     - Extracted wiring 4.8 fF on ``d1a`` and 4.4 fF on ``d1b``, against the layout's aim of 3 fF; in the pending row of ``sqnr``, since ``loop_phase_margin`` is met.

5 Findings of the First OTA Layout
==================================

Four faults were found while the first OTA layout was brought through
sign-off. The third and fourth were fixed by the revision of section 4.

On the ``slew`` bench at ``cold``, the extracted OTA latched with both outputs
at ``vss`` once its outputs and summing nodes were released from ``vcm``. The
outputs fall toward their own common mode of about 0.5 V, the feedback
capacitors pull the summing nodes down with them, and the tail, which has only
0.12 V of headroom at ``cold``, loses its current. The bench now clamps only the
summing nodes. The same path exists in the integrator when its reset opens, so
that release must be run at ``cold``; the row is pending with ``integrator``.

The dummies of every primitive first had their gates on the supply. Sign-off
LVS drops a dummy only when drain, gate and source share one net, so the OTA
draws its dummies with the gate tied to their own diffusion.

The first layout put 20 fF of wiring on each mirror node, which left 349 MHz
and 31 deg. Trimming each track to its net's columns, tying dummy gates
locally and joining a net's tracks with one Metal3 jumper brought the wiring
to 7.7 fF. The OTA datasheet, section 5, gives the attempts.

The common-mode loop of the OTA has almost no margin. The ``cmloop`` bench
breaks it at the sense ports with 100 fF on each output and reads 2 deg at
``cold`` to 15 deg at ``hot`` on the extracted ``ota``, and 26 deg to 35 deg on
the schematic (``signoff sim signoff/integrator.toml cmloop --schematic``). The gate of the 32 steered sink fingers and about 70 fF of wiring
put the pole of the ``cmfb`` node near 20 MHz, below the loop's crossover of
50 MHz to 85 MHz. This is the slow common mode behind the latch above. A
schematic sweep of 90 variants (a scratch script, not kept) with smaller
steered sinks, a longer CMFB pair and more CMFB current reached 45 deg to
53 deg only with 151 uA to 157 uA at ``hot``, with less than 0.15 V of swing,
or, at the present current, with 0.3 dB of DC gain margin and 0.002 V of swing
margin left. In the integrator the common-mode load is smaller still, so the
CMFB is reworked before ``loop_phase_margin`` is judged. The stretch row
``cm_phase_margin`` prints the margin in every run.

6 Findings of This Release
==========================

Three faults of the simulation set-up were found while the revised OTA was
sized on its extracted wiring.

Magic gives a device whose source and drain are one net the whole diffusion
area and perimeter of that net a second time. A row of four fingers with its
end dummies tied to the source net ``s`` extracted with 2.1 um2 and 21.6 um
of extra source on one dummy, and the first OTA layout carried such dummies
on ``pp``, ``pn``, ``np``, ``nn``, ``tail`` and ``cs``. Every dummy now lies
between the end of its island and the supply, and the primitives refuse a
finger with source and drain on one signal net.

The kit model adds its own estimate of fringe and overlap wiring unless a
device has ``pre_layout=0``, which the extraction writes. With the wiring
table added on top of that estimate the schematic read the unity gain 2.3 %
to 3.4 % low and the phase margin 4 to 5 deg low. The model also treats one
line of ten fingers differently from ten fingers of one line each, which read
the unity gain 3.6 % high. The rendered schematic therefore lists every
finger on its own line with its drawn junctions, and takes ``pre_layout=0``
wherever the wiring table is added. The remaining difference is 0.02 %.

The ``swing`` bench swept the differential input over plus and minus 20 mV,
where the outputs leave their range at a tenth of it. The sweep now covers
plus and minus 8 mV in the same 0.02 mV steps, which gave the same swing to
four digits at ``slow``, ``fast``, ``hot`` and ``heavy`` and halves the time
of the bench; the ``slew`` bench, which measures the swing the same way,
follows it.


7 Findings of the Trim Array and Integrator
===========================================

A measured RC carries more than R times C. At ``typical`` and code 3 the
extracted integrator reads 5.0 ns where R times the array's element values,
with its extracted wiring between the summing node and the plates, gives
3.79 ns (``make rc-check``, ratio 1.32). The OTA's gain into the next
integrator's 50 kohm is only about 20, so the feedback capacitance counts
1/A more, the summing-node strays (the input resistor's body, the open
units and the OTA gate) count over A, and the ramp decays within the slope
window. The unit was sized on the extracted integrator for this, at 1.825 um
on a side.

That excess is nearly constant over the codes, so it compresses the code
ladder. With twelve units of C0 and a slope window from 4 ns to 16 ns after
the release, the ladder spanned only 1.43 at ``hot`` against 1.51 at
``typical``, and the table built at ``typical`` left -5.04 % at ``hot`` and
then, with the table of a wider ladder, +5.68 %. C0 is now ten units, and
the window runs from 2 ns to 10 ns after the release, where the step response
of the loop is settled to better than 0.5 %; the worst range error is then
4.42 % at ``heavy``. In the ladder of the sign-off run at commit
``f09ca20`` the step of ``b1`` at ``typical`` was 2.1 % above a unit of
``b2`` and 1.6 % above one of ``b3``, and the 3.72 % range error there came
from the 7.7 % relative step between codes 0 and 1, half of which the bins
leave on either side. The RC rows later moved to the in-band
figure, on which C0 became twelve units of 1.75 um (integrator datasheet,
section 2).

Two traps of ngspice's control language were found. An ``option temp`` set
inside a sourced script does not reach the circuit, so the trim bench makes
its temperature move itself. ``$ROOT``, which signoff writes into a deck,
is not seen inside a script that the deck sources, so each deck sets
``project_root`` for its scripts with ``setcs``, because ``set`` lowers the
case of the path and the scripts were not found in a clone whose folder name
holds capitals.

The loop-gain bench builds the integrator from its extracted cells, so the
wiring between the cells (5.6 fF on ``sa`` and 8.8 fF on ``outp`` at the top
level) is not in it. Its worst margin, 77.5 deg, leaves room for that.


8 Findings of the Review of the Integrator as Built
===================================================

The five findings of the review of the integrator signed off at commit
``ab59a41`` are listed below with their state in this release. The figures
of finding 24 are from the sign-off run named in the integrator datasheet,
section 4.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The RC rows judge a ramp figure that reads the time constant 4.8 %
       to 5.8 % long, so a part that passes every RC row is 8 % to 9.5 %
       short in band at ``cold`` and ``hot``.
     - serious
     - The rows judge the in-band RC at 10 MHz, taken by an AC analysis
       inside the bench; the calibration measures it and the table comes
       from its ladder.
     - ``rc_trim``, ``rc_trim_mismatch`` and ``rc_trim_range`` on the
       in-band figure of ``benches/inband.ctl`` at every corner and in the
       40 samples. Test ``test_inband_rc_matches_a_separate_ac_sweep``: the
       bench's RC at ``typical`` against an AC sweep of the same extracted
       integrator without the servo, within 0.5 %. ``make rc-check`` sums
       the terms of the in-band RC.
   * - 24
     - Two dummies of the output reset, with gate, source and body on
       ``outp`` and drain on ``outn``, form a diode across the outputs and
       clamp one polarity; the summing-node reset has the same structure.
     - serious
     - Every dummy gate on the rail that holds it off, refused otherwise
       by the primitives; the reset PMOS wells on ``vdd``; the reset
       switches widened to four fingers to keep 5 kohm at ``cold``; project
       row ``dc_transfer`` in both polarities at every corner.
     - ``dc_transfer`` met at every corner. Fault ``gated_reset_dummies``
       puts the old dummies back and fails it. Project rows
       ``reset_resistance`` and ``reset_clear`` on the new ``reset`` bench.
       Tests of the refusal and of every block's dummy gates.
   * - 25
     - A trim span widened to spare a step at each end fails
       ``rc_trim_range`` on quantisation alone (11.7 % first step).
     - serious
     - The rule is dropped; the ladder is centred on the in-band target at
       ``typical`` with its largest step at about 7.5 % or less, and the
       datasheet gives how far each extreme corner lies inside its ends.
     - ``rc_trim_range`` at every corner on the ladder of C0 and unit
       chosen by ``sizing.ladder``, whose largest step is reported for each
       corner with the room left at each end, in the integrator datasheet,
       section 4.
   * - 26
     - No offered stand-in for the in-band figure is both accurate and
       immune to offset: an extrapolated slope reads 0.8 % to 1.9 % short,
       and an open-loop AC run sits at the loaded gain times the offset.
     - serious
     - AC only, with a DC servo in the bench that holds the differential
       output at zero, its unity gain at or below 1 kHz.
     - Test ``test_offset_at_one_input_leaves_rc``: 20 mV at one OTA input
       moves ``rc_error_pct`` by less than 0.5 %, with the servo in place.
       Test ``test_inband_rc_matches_a_separate_ac_sweep``.
   * - 27
     - The loop's margin ignores the integrators' measured phase, 15 deg
       to 21 deg beyond 90 deg at 30 MHz.
     - serious for the stretch row
     - The loop carries each integrator's measured phase and the
       comparator's half-period delay, compensates the excess delay and is
       simulated for stability at every corner.
     - The ``loop`` bench of the sign-off run at the commit of the
       modulator study (``doc/loop.rst``): it measures each extracted
       integrator's RC, gain and excess delay at every corner, carries
       them with the comparator's half-period delay and the direct path
       into the loop, and judges stretch row ``sqnr`` at every corner.

One case of finding 27 did not hold when it was run. The finding put the
input strings' share of the lag at 0.1 deg and the rest in the OTA's
bandwidth in place. ``make phase-study`` (integrator datasheet, section
4.1) drops the strings' extracted wiring alone, which moves the lag at
30 MHz by 1.1 deg to 1.4 deg, and then replaces each string by one ideal
resistor, which moves it by 9.7 deg to 12.6 deg at the six corners. The
``rppd`` model's own capacitance along the strings is therefore the largest
single source, and the behavioural loop must carry it with the OTA's.


9 Findings of the Bias Block
============================

Five faults were found while the bias block was designed and brought through
sign-off. The first three were seen in schematic runs at the six corners
that were not kept, and the figures of the last two are from the ``supply``
bench on the schematic before each fix.

An NMOS pair in weak inversion was tried first. The kit's lv NMOS has so
low a threshold at long channels that the pair's diode sat under four
thermal voltages of drain voltage at ``hot`` and left saturation, and the
resistor's voltage came out at about twice ln(K) thermal voltages. The pair
is PMOS, with its wells on ``vdd``.

The drawn output follows T/R within -2.9 % to +4.6 % at the six corners,
not within 2 %. The issue allowed the rows to be measured on the drawn law
instead, so every OTA and integrator bench now takes ``ibias`` from the
extracted block (``benches/bias.inc``) and no ideal bias source is left in
any bench. The miss stays listed as ``pohl:miss:bias_law``.

A pull-up with its gate on ``vss`` kept the kick device on at ``fast``,
where it conducts more than the sense device sinks, and a weaker one let
the core climb for about 4 us after the ramp at ``typical``. The pull-up's
gate is on ``vgn``, so it is fully on in the zero-current state and
weakens as the core comes up.

With ``rst`` low the open integrator drifted with its offset in the
``supply`` bench, and the current after the ramp read 68.4 uA against
87.5 uA after the restart at ``typical``. The bench holds ``rst`` high, so
both arrays stay cleared and the outputs sit at the CMFB's common mode.

``pd`` first pulled only the NMOS gates and ``sx`` low. The pair's gate
capacitance then held the PMOS gates for microseconds, and the block still
drew 12.3 uA at ``typical`` half way through a 0.5 us pulse. The inverted
``pd`` now pulls the pair's and the outputs' gates to ``vdd`` as well, and
the held current is 0.7 uA to 1.9 uA with one integrator (bias datasheet,
section 4).


10 Findings of the Four-Integrator Cell
=======================================

Four findings came up while ``integrator_quad`` and the matching check were
built. Each names the run that shows it.

The locked row ``supply_current`` is judged on the cell ``integrator``, so
sign-off cannot take it from a bench of ``integrator_quad``, and the four
integrators share one ``vdd`` in the extracted cell, so no bench can read
each one's own current there. The ``supply`` bench stays on one extracted
integrator with the bias block and judges the locked row. A project row,
``quad_supply_current``, judges a quarter of the whole cell's current in
the ``quadsupply`` bench, 66.8 uA at ``cold`` to 125.5 uA at ``hot`` in the
sign-off run of the cell's commit. The per-integrator figure stays open as
pending row ``pohl:miss:quad_supply_each``.

The kit's KLayout LVS deck does not match subcircuit calls of kit devices.
The first run of the deck on ``integrator_quad``, with the netlist that
sign-off reads (``X`` calls of the kit's models), failed. The deck needs
the devices as CDL cards (``M``, ``C`` and ``R`` with the kit's model
names), with the dummies kept as devices. ``python -m pohl.cdl`` writes the
rendered schematics in that form, and the second run reported that the
netlists match. The deck is run outside CI.

Sign-off's LVS drops a dummy whose terminals are all shorted, so a finger
deleted from a matched row passes it. The matching check
(``python -m pohl.matching``, run by ``make test`` on every built cell)
reads the GDS and the rendered netlist and fails where an end finger of a
matched row is not a dummy on its rail, where the finger counts differ or
where a matched group lacks its guard ring. The ``missing_dummy`` fault
deletes one dummy finger of the OTA's mirror-node row and is caught by it.

One trim code serves the four integrators only if it is looked up from the
mean of their four ratios, not from one integrator. The estimate behind
this uses 40 single-integrator samples of the ``trim`` bench and
understates the worst integrator of the cell (four-integrator datasheet,
section 2). No bench yet calibrates the four together, which stays open as
pending row ``pohl:miss:shared_code``.


11 Findings of the Behavioural Modulator
========================================

Four findings came up while the ``loop`` bench was built. The figures are
from the runs named in the modulator study and below.

The integrator's excess phase is not a pole. In the extracted transfer the
lag beyond 90 deg grows almost in proportion to frequency while the
magnitude stays close to 1/(2 pi f RC), which a single OTA pole cannot give
at once; a fit of that model, tried first and not kept, missed the transfer
by about a quarter. The loop carries the lag as a delay of about 0.6 of a
clock period in every integrator, and the ``loop`` bench prints how far its
fit misses (``fit1_error_pct`` to ``fit4_error_pct``, modulator study,
section 4).

At ``heavy`` the integrator's output common mode follows its input common
mode. With the four integrators of the cell chained input to output
(``make chain-probe``, ``doc/chain_probe.rst``), the outputs sit at 0.570 V,
0.540 V, 0.486 V and 0.149 V, so the last OTA has lost its output range;
at the other corners they stay within 0.567 V to 0.644 V. The loop bench
holds every input's common mode at ``vcm``, as the loop's DAC resistors will
hold the summing nodes, and the weakness stays open as pending row
``pohl:miss:chain_common_mode`` until the DAC of the next release shows the
summing nodes' real common mode.

The full scale is 45.3 mV differential. Integrator 1's 50 kohm and 5 ns fix
its input and DAC rates at 0.625 per clock period, about 28 times what the
NTF asks of a unit state, so its output carries about 5.3 times the full
scale. The 0.6 V input range of the modulator paper would need 3.2 V at
that output.

Matching the DAC and direct rates alone to the NTF with the measured delays
in the loop lowers the peak SQNR by about 10 dB at every corner (modulator
study, section 4), because each integrator's delay lies inside the loop
filter. The committed rates are those of the ideal loop.
