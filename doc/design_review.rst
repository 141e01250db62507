=============
Design Review
=============

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
Findings R1 to R12 came from the first review and S1 to S4 from the second.
T1 to T6 came from the waveforms of the convert_third run at tt, the first
transistor conversion, and T7 to T12 from a review of revision 3 of the
plan. The fixes in the T rows are those of revision 3. M1 came from the
comparator's mismatch runs at every corner, E1 from the step bench with 150
ps control edges and E2 to E5 from runs of the whole converter. The table
below gives each failing case with its severity, the fix, and the run that
covers it. A figure names the run that made it. Where a run has no result in
the table, none is recorded yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Run and result
   * - R1
     - Averaging the two pass codes leaves the first-order pair error. At
       e = 1% an input of 507.5 LSB gives pass codes 500 and 512.
     - Fatal to the few-percent claim
     - Pairs of 2 pF in common centroid, rounded averaging, and the 3% row
       printed as unmet. S3 proposes the recombination that would remove it.
     - ``tests/test_model.py`` checks 500 and 512. ``python3 -m model.budget``
       gives the ramps of section 2.
   * - R2
     - Turning a reference over for subtraction makes a bit-independent
       offset.
     - Fatal as planned
     - Separate positive and negative pairs, read without moving a plate.
     - ``benches/halving.sp`` gives the pair asymmetry of S1. The add and
       subtract reads of a zero residue at R = 0.2 V and 0.05 V were not
       run.
   * - R3
     - The op-amp auto-zeroed 0.25 V away from its read level adds a
       per-step error of 0.25 V / A.
     - Serious
     - Auto-zero through Cls, precharged to vcm - vbcm, so the output sits at
       vcm during auto-zero. The zero_inn control holds inn at vbcm while
       idle, so the first auto-zero starts from the right charge.
     - The ten reads of a zero residue were not run. In the first six bits of
       a tt conversion G was within 0.1 mV of vg at the first strobe.
   * - R4
     - Auto-zero noise frozen on Cos is added at every read.
     - Serious
     - Auto-zero in every bit, Cos of 4 pF.
     - Model noise run not built yet.
   * - R5
     - The parking level has no source for the park kick.
     - Serious
     - A vg buffer of 30 to 40 uA with about 10 pF of decoupling.
     - In the first six bits of a tt conversion vg rose 1.9 mV when a read
       began and was back within 0.1 mV 50 ns later. ss_cold was not run.
   * - R6
     - Transmission gates are nearly off at mid-supply at ss_cold.
     - Serious
     - Moving vg to 0.7 V for S1 brings G, vg and mid back to mid-supply.
       Bootstrapped switches are needed there and are not built yet.
     - ``benches/switch_resistance.sp`` gives a 1 um gate 3.9, 47.2 and
       1.6 kOhm at 0.5 V and 7.3, 13.1 and 2.6 kOhm at 0.7 V (tt, ss_cold,
       ff_hot). ``benches/halving.sp`` at ss_cold loads the pairs to +216.8
       and -158.8 mV, so the slow corner fails.
   * - R7
     - Leakage into floating nodes at ff_hot.
     - Serious
     - Small op-amp input device, per-step auto-zero.
     - ``benches/hold_leakage.sp`` holds G, mid, the parked plate and inn at
       their read levels. Their leakage drifts d by 8.7, 41.2 and 68.9 uV
       at tt, ss_cold and ff_hot (signoff sim), against 4 uV, so the row
       hold_leakage_drift fails at every corner.
   * - R8
     - Logic leakage breaks the power-down row and is invisible in d_cosim.
     - Serious
     - Header on the logic supply, always-on isolation in the drivers, power
       benches on the synthesized gates.
     - ``python3 -m model.power powerdown`` prints both, see section 3.
   * - R9
     - No reset, and pd only gates the clock.
     - Serious
     - pd is an asynchronous reset released through two flip-flops, start is
       taken only when idle, pd aborts with done low.
     - ``make seq_bench`` covers pd at cycle 40 with a start 1 us after
       release, a start during pd and releases within 10 ps of an edge, with
       0 failures.
   * - R10
     - The sign of a zero residue is undefined.
     - Minor
     - bit = 1 when the residue is zero or above.
     - ``tests/test_model.py`` checks 256, 512 and 768.
   * - R11
     - The noise budget was undercounted.
     - Minor (stretch row)
     - 2 pF pairs and holders, 4 pF Cos.
     - The .noise bench is not built. ``benches/vg_noise.sp`` estimates
       76 uV rms on vg at tt, and the comparator's input capacitors add an
       estimated 129 uV.
   * - R12
     - CI time was not shown.
     - Minor
     - A 1 us slice of the full netlist is timed first.
     - A two-pass conversion took 484 to 697 s at tt on one core, with other
       runs sharing the machine, against the plan's 80 s. Unmet.
   * - S1
     - Moving the loaded pairs to vg adds a stray share of unequal size to
       +R and -R.
     - Fatal
     - vg at the midpoint of vcm and vrefp, so both moves are equal and
       opposite, and equal NMOS and PMOS widths on every top-plate gate.
       The pair asymmetry goes into the model.
     - ``benches/halving.sp``: 3.5% at vg = 0.25 V. With the fix and
       dummies on the load switches, 0.003% at tt and -0.006% at ff_hot
       against a budget of 0.03%.
   * - S2
     - The sequencer's reset is already released when its supply returns.
     - Serious
     - The release flip-flops sit on the always-on supply, and the core
       stays reset until two clocks after release.
     - ``make seq_reset`` wakes the gate-level netlist with 103 flip-flops
       forced to random states, with 0 unknown outputs and 0 wake
       failures.
   * - S3
     - The averaged datapath cannot meet the swapped-mismatch bound at
       e = 3%.
     - Serious
     - Reusing pass A's upper decisions in pass B is not built. A first
       model trial did not yet reach the bound and is not kept.
     - ``tests/test_model.py`` keeps the bound as a listed miss.
   * - S4
     - The vg buffer and the op-amp's auto-zero loop have no stability
       check.
     - Serious
     - Phase-margin rows of the project for both loops.
     - ``benches/vg_loop.sp`` gives 82.2, 81.0 and 83.0 deg and
       ``benches/opamp_zero_loop.sp`` 94.1, 75.7 and 92.5 deg at tt,
       ss_cold and ff_hot. Both are rows of the project's configuration.
   * - T1
     - A constant error d of every read reaches each later decision at full
       weight, since the residue is never amplified. In convert_third at tt
       every late step of both passes lands 1.90 to 1.97 mV above its
       reference, and a ramp of the recursion gives 0.023 LSB of DNL per uV
       of d.
     - Fatal to ten bits
     - The charge discipline of section 3 of the plan, with no floating plate
       between connections, minimum-width last switches, matched injections,
       full-width antiphase dummies on joins and auto-zero at the read level
       in every bit. d is budgeted at 20 uV.
     - ``benches/step.sp`` prints step_uv, held at 20 uV or less by the row
       step_constant. It went from +1847 uV to +15 uV at tt over the attempts
       of design notes sections 14 to 19, and is +9.0 uV at ff_hot and
       -382 uV at ss_cold, where the read does not work yet.
   * - T2
     - model_dnl passes at tt with 0.016 LSB because the model holds e and A
       but not d, while convert_third at tt shows d = 1.9 mV.
     - Serious
     - The model reads d, the gains of adds and subtracts and the first-read
       offset from the step bench at the same corner.
     - model_dnl and the agreement rows with the terms that
       ``benches/step.sp`` measures.
   * - T3
     - At 1.08 V and -20 C the operating point of the whole converter fails
       at the sequencer's d node, and the top-level transient aborts before
       any switch moves.
     - Serious
     - A true operating point of the top level, and bootstrapped NMOS on the
       nodes between 0.4 and 0.8 V that carry settling current. The
       bootstrapped switches are built in ``cells/bootstrap.spice`` but not
       yet placed in the network.
     - ``benches/switch_resistance.sp`` gives a 1 um bootstrapped switch
       0.91, 1.28 and 0.82 kOhm at 0.7 V (tt, ss_cold, ff_hot). The top level
       still has no operating point, at tt as well, and the conversion
       benches start from a power-up in power-down (design notes section 20).
   * - T4
     - In convert_third at tt the first read of pass A lands 6.4 mV and of
       pass B 7.2 mV above Va - Vr/2. An offset of that size shifts the codes
       of the seven inputs by 16 to 18 LSB.
     - Serious
     - Below 0.5 mV, or shown constant over the input range and recorded as a
       code offset.
     - first_read_mv of ``benches/step.sp``, against the read gain of a
       subtract, is -0.21 mV at tt and -0.50 mV at ff_hot, and the convert
       rows.
   * - T5
     - In convert_third at tt the steps land 2 to 3% short. The halved
       references are 2.35% below Vr/2^k, and the run cannot tell whether
       the gains of adds and subtracts differ.
     - Serious
     - The step bench measures both gains apart, and the model uses both.
     - gain_pos and gain_neg of ``benches/step.sp``, which is also the R2
       run, are 1.0179 and 1.0177 at tt against ref_gain 0.9839, after the
       holders took a replica of the pair top plates' junctions.
   * - T6
     - A two-pass conversion at tt took 790 s on one core, and CI took 29
       minutes.
     - Minor
     - Design iterations run on the step bench, and the full conversion only
       confirms them.
     - step_bench_s, the time that ``benches/step.sp`` prints, is 157 to
       190 s against an aim of one minute. CI's time is in the README.
   * - T7
     - A bootstrapped share switch joins two floating pair plates and draws
       its charge from them, 1 fC or more per halving, 0.25 mV or more on
       4 pF. Both pairs shorten alike, so this adds to d.
     - Serious
     - No switch whose two terminals both float is bootstrapped. Shares take
       fixed boosted levels from driven nodes, vg + VDD for CA/CB and
       vcm + VDD for CC/CD, with full-width antiphase dummies.
     - pair_loss_ac of ``benches/step.sp``, the charge lost per halving over
       the nine halvings of each pass, below 20 aC. It is 1.2 aC at tt and
       1.7 aC at ff_hot. The share switches are PMOS alone on vg-level
       plates, not yet the boosted NMOS of the fix.
   * - T8
     - The pd_current bench keeps the 10 MHz clock running, and the
       always-on release flip-flops and clock gate then draw an estimated
       0.26 to 0.53 uA at 1.32 V. ``python3 -m model.power powerdown`` gives
       2.09 uA at ff_hot against the 2 uA limit.
     - Serious
     - One always-on gate stops the clock at the pin while pd is high, and
       the release flip-flops are clocked from its output.
     - A kit OR gate holds the clock high in power-down. pd_current gives
       0.59 uA at ff_hot (CI), and the sequencer bench passes with
       releases within 0.01 ns of either clock edge.
   * - T9
     - The leakage allowance was converted 2.5 times too small, since 10 pA
       for 100 ns on 2 pF is 0.5 uV. A parked holder floats about 500 ns, so
       10 pA on each of G, inn, mid and the plates approaches 10 uV of d.
     - Serious
     - Leakage gets at most 4 uV of d at ff_hot, about 3 pA per floating node
       over its real hold time.
     - ``benches/hold_leakage.sp`` gives the leakage of each node on its
       own. At ff_hot the drift is -68.9 uV, and the step bench's d moves by
       -68.4 uV between 27 and 85 C, so d already holds it. Both exceed the
       4 uV share (doc/design_notes.md section 29).
   * - T10
     - The budget shares are slightly off. d at 20 uV gives 0.47 LSB, not
       0.44, and halving settled to 1e-4 costs 0.06 LSB with no line of its
       own.
     - Minor
     - Corrected shares and a line for halving settling.
     - The model's budget table, printed by its tests.
   * - T11
     - vg is sampled anew in every bit. At the 76 uV rms of
       ``benches/vg_noise.sp`` at tt its noise alone reaches about 240 uV at
       the last decision of a pass, above the stretch target of 195 uV.
     - Minor (stretch row)
     - Sampled vg noise of about 30 uV rms in the read bandwidth, or the
       stretch row prints as unmet. This is left to later work.
     - The .noise estimate with the contribution of vg in each read, left to
       later work.
   * - T12
     - A step bench that reads only a zero residue cannot see errors that
       follow the residue, such as the park kick on vg. The plate waveforms
       of convert_third at tt give a residue gain of 0.9991 per step, which
       alone costs 0.45 LSB of DNL.
     - Minor
     - The step bench also reads residues of +0.1 V and -0.1 V and fits a
       residue gain, which the model carries.
     - gain_res of ``benches/step.sp``, fitted from residues of about
       -60 mV and +70 mV, went from 0.9948 to 1.00000 at tt (design notes
       sections 15 and 16) and is 1.00000 at ff_hot.
   * - M1
     - Mismatch left abs(mean) + 3 sigma of 3.82 mV at ss_cold and 0.40 mV
       at ff_hot (signoff sim).
     - Serious
     - Plate ties, one release, later second auto-zero (notes 37).
     - comp_offset gives 0.076, 0.093, 0.161 mV at tt, ss_cold, ff_hot (CI).
   * - E1
     - With 150 ps control edges d reached -98 uV at tt and -105 uV at
       ff_hot.
     - Serious
     - zero_loop opens 2 ns after zero_inn, park dummies 2.03 um (notes 39).
     - The step bench gives +8.6 and -11.7 uV (signoff sim).
   * - E2
     - Read-loop margin, wake at ss_cold and crossings were judged on
       benches without the read network or continuous operation.
     - Serious
     - Given as failing in the README and pending (notes 40).
     - None yet on the converter itself.
   * - E3
     - The wake bench compared two first conversions after release.
     - Serious
     - 1/3 converted twice back to back, and at two crossings (notes 41).
     - Wake error 0, 92, 1 LSB at tt, ss_cold, ff_hot (signoff sim).
   * - E4
     - opamp_loop closed the read loop through a stand-in network without
       the read path's gates and strays.
     - Serious
     - make read_loop breaks the loop inside adc_core (notes 44). Holder
       bottom gates 4 um; mid and G need bootstrapped gates (notes 45).
     - read_loop: 60.5, 22.3, 40.8 degrees at tt, ss_cold, tt 1.08 V
       -20 C (signoff sim).
   * - E5
     - vg strayed up to 65 mV from the references' midpoint. 1/3 read 13
       LSB high.
     - Serious
     - A replica of vg's followers held at a divider's midpoint (notes 46).
     - 4 and 3 LSB high at ff, -20 C (signoff sim).

2. Mismatch Ramps
=================

The model ramps below have 64 points a code. They come from
``python3 -m model.budget`` and show the first-order pair error that the
averaging leaves.

.. list-table::
   :header-rows: 1

   * - e (%)
     - Truncated DNL (LSB)
     - Rounded DNL (LSB)
     - Missing codes, truncated and rounded
   * - 0.06
     - 0.109
     - 0.109
     - 0 and 0
   * - 0.15
     - 0.984
     - 0.250
     - 0 and 0
   * - 0.30
     - 1.016
     - 0.984
     - 0 and 0
   * - 1
     - 1.031
     - 1.016
     - 2 and 4
   * - 3
     - 1.609
     - 1.188
     - 22 and 19

3. Power-Down Current
=====================

R8 asked for the power-down current with and without the logic header. The
table gives both from ``python3 -m model.power powerdown`` at ff_hot, with
the synthesized sequencer's gates, before and after the clock was stopped at
the pin (T8). The first column is the CI run before that change, the second
the CI run of commit d2523d9 after it.

.. list-table::
   :header-rows: 1

   * - Logic supply
     - Clock running (uA)
     - Clock stopped (uA)
   * - Behind the header
     - 2.09
     - 0.58
   * - Tied to vdd
     - 5.77
     - 4.18

The bench also prints the current of each cell's supply pin. With the clock
stopped, the switch drivers draw 0.27 uA, the always-on release stage
0.11 uA and every other cell under 0.05 uA.

4. Changes Since the Review
===========================

Three changes to the plan came from simulation and are recorded with their
runs in doc/design_notes.md. vg moved from 0.25 V to 0.7 V so that both
pairs move by equal and opposite steps (S1). A bit takes six cycles, and each
bit reads the capacitor that the next halving resets, with its top plate on
mid half a cycle early (notes 2 and 5). C1 samples in the start cycle (note
6). These changes have not yet been through an independent review.
