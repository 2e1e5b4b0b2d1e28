SCARF design review
===================

The plan of the channel was reviewed before any circuit was drawn. The reviewers worked
concrete cases through it at the worst corner and reported only faults that they could
show. The plan was fixed before design started, and a second review of the fixed plan
followed. This table keeps each finding with the fix and the run that covers it. Corner
names are those of the sign-off configuration (ss_cold is ss, -40 C, 1.62 V). Figures
quoted here come from the schematic, in run A of the README unless another run is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PMOS input pairs in the shaper and discriminator, at a 0.66 V common mode, need a
       common source of 1.73 V at ss_cold, so both stay off and ``trig`` never fires.
     - serious
     - Every signal input is an NMOS. The shaper input is a scaled copy of the CSA input
       device.
     - ``chain`` and ``startup`` at ss_cold (rows ``function``, ``startup``)
   * - 2
     - A CSA PMOS source at an overdrive of 0.45 V needs its gate at 0.03 V at ss_cold,
       so its bias leg collapses and M1 loses its current.
     - serious
     - PMOS sources run near 0.2 V of overdrive with their gates at least 0.3 V above
       ``vss``. Bias legs are cascoded with NMOS.
     - ``source_gate_v`` printed by ``pulse`` at each corner (0.33 V at ss_cold)
   * - 3
     - A ``vref`` made by a 5 nA device sits in another model bin, 70 to 85 mV away from
       M1, and its noise reaches the shaper input.
     - serious
     - ``vref`` is one finger of M1 at M1's current density and feeds only the gate
       replica. The shaper biases itself through its own input device.
     - ``vref_minus_in_mv`` printed by ``pulse``, row ``enc``
   * - 4
     - Rx in series with Mpz lets their common node drop 50 mV at 100 fC, so Mpz carries
       1.4 % of the charge back and the nonlinearity row fails.
     - serious
     - Mpz goes straight to the shaper input and Rx is in series with Cpz only.
     - ``linearity`` at every corner (row ``nonlinearity``)
   * - 5
     - Cpz and Rx load the CSA, so CSA and pole-zero network form a quadratic and the
       10 fC peak lies about 11 % under the ideal chain.
     - serious
     - Cs is sized on the whole chain. The model carries the quadratic, fitted at each
       corner to the core run with the real shaper on its summing node, so Cpz and Rx
       load the CSA as in the channel. Its 10 fC peak is within 0.11 to 0.53 % of the
       transistors over the corners (run G).
     - rows ``gain`` and ``model_agreement`` on the ``model`` bench
   * - 6
     - At -40 C and 1.62 V, charging the replica gates at 5 nA takes about 280 us.
     - serious
     - The replica runs at 200 nA and an assist lifts the common gate while ``csa_out``
       stands above ``vref``.
     - ``startup`` at -40 C and 1.62 V with leakage both ways (row ``startup``)
   * - 7
     - At ss_cold with the capacitors low, 100 fC takes ``out`` to 30 mV under ``vdd``.
     - serious
     - A resistor from the T-network centre to ``vdd`` sets the baseline about 0.2 V
       under the shaper input.
     - ``linearity`` at the crossings (not run yet)
   * - 8
     - A PMOS load capacitor on ``csa_out`` is not inverted at ss_cold.
     - minor
     - The load is an nfet inversion capacitor with its gate on a filtered ``vdd``.
     - rows ``peaking`` and ``csa_stability`` at ss_cold
   * - 9
     - The first noise budget left out Rx, the shaper and the PMOS 1/f noise.
     - minor
     - Every term is carried. A per-device breakdown comes from ``.noise``.
     - row ``enc``
   * - 10
     - The undershoot budget blamed ``vref``. The tail comes from Mf against its copies,
       and a 1.3 um2 Mf gives 8.5 % mismatch.
     - minor
     - Mf and its copies are 20 um2 each.
     - row ``undershoot``; a mismatch run of ``undershoot`` (not run yet)
   * - 11
     - A 100 fC hit at ss_cold asks 150 uA of a 100 uA folded branch.
     - minor
     - The folded branch carries 0.2 mA.
     - row ``nonlinearity`` at ss_cold
   * - 12
     - 2 mV of hysteresis lets noisy hits near threshold trigger twice, which noiseless
       ngspice never shows.
     - minor
     - Hysteresis is about 4 mV (0.5 fC).
     - ``hysteresis_mv`` printed by ``offset``, 3.2 to 4.6 mV over its 30 samples. The
       model's noisy records (``make records``) count no double trigger at tt or ss_hot,
       in 10 ms of 1 to 100 fC hits and in 4 ms of 1 to 3 fC hits at 250 kHz, with the
       fitted hysteresis (4.1 mV at tt, 3.5 mV at ss_hot) and also with none, because
       the noise at ``out`` is shaped as slowly as the pulse.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Discriminator inputs with their sources on ``vss`` run at about 0.2 nA per square
       at ss_cold with a 0.5 V baseline, so a 2 fC hit is missed.
     - serious
     - The input pair runs in common gate. Its sources take ``out`` and ``vth``, and both
       gates share a replica bias that stands on ``vth``.
     - ``chain`` at every corner (row ``function``) and the row ``small_hit_trigger``
       on ``walk``
   * - 14
     - ``noise`` and ``undershoot`` run on the schematic core, so extra capacitance at
       ``in`` or across Cf and Cpz in the layout is never seen.
     - serious
     - Once the core is drawn it is listed with its layout in the models configuration,
       so every bench runs on the extracted core and a missing netlist fails.
     - every bench of runs F and G runs on the extracted core, and ``scarf_core.toml``
       holds ``core_stability`` on the core alone (run C)
   * - 15
     - With Rx in the Cpz branch alone, Mf's charge reaches the shaper without the tau1
       pole. At ff_cold and 100 fC this was estimated at 6 % of full scale.
     - none found
     - No change. The ``linearity`` run at ff_cold gives 0.01 % nonlinearity, and the
       100 fC point lies within 0.3 % of the 1 fC gain. An earlier version with a
       slower CSA showed the predicted effect at a fifth of the estimated size (0.40 %).
     - row ``nonlinearity`` at ff_cold

Found in design
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A shaper made of the CSA cell (inverting) and a second inverting stage is
       non-inverting, so its shunt feedback would be positive. A source-follower output
       cannot reach 1.2 V at ss_cold.
     - serious
     - The first stage is the scaled CSA input device with a 1:1 PMOS mirror, which does
       not invert. The second stage inverts. It was a PMOS common source with Miller
       compensation and is now an nmos common source with a current-source load (entry 18).
     - row ``shaper_stability``
   * - 25
     - On the extracted core the 20 fC hit through ``inj`` read 15 to 19 % low at two
       crossings with R and C low, because ``chain`` counted the charge that its source
       put on the wiring of ``inj`` as test charge.
     - minor
     - ``chain`` takes the test charge from a calibration run with ``in`` clamped, as the
       charge that reaches ``in``.
     - row ``function`` at every corner, and ``make crossings``
   * - 26
     - With 3 nA or more drawn out of ``in`` at tt, Mf holds ``csa_out`` tens of millivolts
       above ``vref``, the start-up assist takes that for a charged Cf, and the channel
       pulses by itself (``out`` swings between 0.31 and 0.52 V at 3 nA).
     - minor (the specification asks for 1 nA)
     - Closed by entry T1. The replica runs at 34 nA a copy, so Mf carries 10 nA out of
       ``in`` near its origin, and the assist is removed.
     - rows ``leakage_out_gain`` and ``leakage_out_spread`` at every corner, and ``startup``
       with 1 nA each way
   * - 27
     - On the drawn discriminator the 2 fC hit of ``chain``, with the threshold 1 fC over the
       baseline, gives no trigger in three of 30 mismatch samples at tt and two triggers in
       one. The first stage must move ``sense`` about 0.38 V from its idle clamp level with a
       few millivolts of overdrive, over 10 fF of drawn wiring.
     - minor (a 2 fC hit is 1 fC over the threshold, about two sigma of the offset row)
     - Closed by entry U8. The discriminator was redesigned: its first stage's nodes move
       by tens of millivolts, and its decision node is clamped near its switching point. In
       30 mismatch samples every hit of ``chain`` gives one trigger, the 2 fC hit after 53
       to 75 ns, with the threshold set at the pin.
     - ``make mismatch`` (``doc/mismatch.rst``)

Review of the first channel
---------------------------

The first channel was read netlist by netlist and run at its four corners, at six crossings
and with 30 mismatch samples of ``undershoot``. The revised plan was then reviewed again with
those figures. Figures in the Fix column come from the schematic, in the single-bench runs of the
design notes, unless run G or run C of the README is named. Those two runs are on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - ENC at ss_hot is 1131 e, and half of the noise power lies outside M1 (output sink
       421 e, PMOS source 387 e, Rx 317 e, shaper about 290 e).
     - serious
     - M1 carries 1.8 mA in 900 fingers at the old current density, the PMOS source and the
       output sink are degenerated by 0.1 V each, and the shaper's input stage is cascoded
       with a degenerated mirror and sink. ENC is 920 e at ss_hot on the schematic with M1
       at 733 e, and 943 e on the extracted core (run G of the README). The budget of
       880 e on the schematic is missed by about 40 e (design notes).
     - row ``enc`` on the extracted core, with the per-device breakdown of ``noise``
   * - 18
     - A 10 mV step on ``vdd`` with 10 ns edges gives 70 to 76 mV at ``out`` and a false
       trigger on each edge at every corner.
     - serious
     - An NMOS cascode with a ``vss``-referenced gate holds M1's drain, the load capacitor is
       a series pair of nfet capacitors whose middle node is held to ``vss``, the shaper's
       input device is cascoded the same way, its baseline pull-up hangs from a
       ``vss``-referenced level, and its output stage has a current-source load. The step
       now gives 0.5 to 1.1 mV on the schematic and 0.75 to 1.98 mV on the extracted core
       (run G), with no trigger.
     - project rows ``supply_step_excursion`` (at most 4 mV) and ``supply_step_triggers``
       (0) at every corner
   * - 19
     - The CSA's current could not be raised without moving ``in`` away from ``vref`` and
       ``sum``, and the sink and source have little headroom for degeneration.
     - serious
     - M1 keeps its 2 uA per finger, so ``in``, ``vref`` and ``sum`` share one level. The
       PMOS source's gate leg uses one plain sink, which works with the gate 0.19 V above
       ``vss`` at ss_cold. Power is 5.07 mW at tt.
     - ``vref_minus_in_mv`` printed by ``pulse``, rows ``power`` and ``enc``
   * - 20
     - Raising N lowers only Rx's noise, and less than 1/sqrt(N).
     - serious
     - N stays at 8. Halving Rx instead raised ENC from 898 to 912 e, because the shorter
       shaping raised M1's white noise more than Rx's term fell.
     - ``noise`` runs recorded in the design notes
   * - 21
     - With Cpz and Rx on its summing node, the shaper's loop gain in band is only about
       6 to 11, so its closed-loop pole moves with the corners.
     - serious
     - The shaper's input device is 124 fingers with an NMOS cascode, and its output stage
       is an nmos common source with a 1.2 pF Miller capacitor. The loop gain at 2 MHz is
       11.4 to 26.1 with 71.6 to 76.3 degrees of margin on the extracted core (run G).
     - project row ``shaper_loop_gain`` (at least 10) on ``shaper_loop`` at every corner.
       The model carries the T-network zero and the remaining closed-loop pole, fitted on
       the shaper with the real Cpz and Rx on its input (row ``model_agreement``).
   * - 22
     - The typical peaking window from the first crossings admits values where the crossing
       ss, -40 C, 1.62 V with R and C low falls under 60 ns.
     - minor
     - The window is derived again from each crossing run. On the extracted core the
       extreme factors are 0.794 and 1.214 of the typical peaking, so the typical must lie
       between 75.6 and 82.4 ns. It is 81.1 ns in run G.
     - ``make crossings``, recorded in ``doc/crossings.rst``
   * - 23
     - Under a planted layout fault only nets labelled in the top cell can be probed, so a
       deck that reads ``vref`` or the fold node would crash instead of failing a row.
     - minor
     - The drawn core labels ``xpz.vref``, ``xcsa.fold`` and ``xcsa.vbp1`` in its top cell,
       and the project's extraction keeps those names, so ``pulse`` reads them on the
       extracted core.
     - the layout fault ``cap_column_unwired`` in ``signoff/scarf_core.toml``, caught by
       ``lvs``
   * - 24
     - Extracted finger by finger, the core holds hundreds of MOSFETs where the schematic
       has one instance each, and ``offset`` (30 runs of 84 us) and ``startup`` could push
       CI past 30 minutes.
     - minor
     - The core is signed off on the project's own extraction, with the parallel fingers of
       each device merged into one instance that carries their count as ``m`` and
       ``mult``. One ``chain`` run at tt takes 49 s on it against 11 s on the schematic,
       and 30 ``offset`` samples took 190 to 203 s on two cores against 96 s on the
       schematic. The whole ``signoff run signoff/scarf.toml`` takes about 5 minutes on
       8 cores.
     - CI time in the README

Review of the signed-off channel
--------------------------------

The channel of run G (every row met on the extracted core) was run at its four corners on
cases that no row held: overload, a gas-counter signal, double pulses, a Poisson burst,
leakage of both signs, charge of the wrong sign and a supply step. The plan for feedback of
both signs, the drawn blocks and the four-channel array was then reviewed with those
figures. Entries T3 and T6 concern the drawn channel and the array, which are not built
yet. Figures in the Fix column come from run H of the README, whose benches simulate the
drawn core, discriminator and bias tree from their extractions with the schematic shaper,
unless the design notes are named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Mf carries current out of ``in`` only up to its replica current per copy (5 nA at
       tt), and the start-up assist trips tens of millivolts above ``vref``. The channel
       pulses by itself from 3 nA out of ``in`` at tt, and a -100 fC hit fires a false
       trigger 3 to 4.5 us later.
     - serious
     - The replica runs at 1.37 uA, 34 nA a copy at tt. The assist is removed, because
       with that replica the channel settles within 135 us at -40 C and 1.62 V without
       it. With 10 nA out of ``in`` the 10 fC gain moves by -0.8 to -1.3 %, and a -100 fC
       hit fires nothing and ``out`` is back within 8 mV in 0.43 to 0.63 us.
     - project rows ``leakage_out_gain``, ``leakage_out_spread``,
       ``negative_hit_triggers`` and ``negative_hit_recovery`` at every corner, ``startup``
       with 1 nA each way, and the planted fault ``copies_series_resistor_missing``
   * - T2
     - With Rx in series with Cpz alone the pole-zero branch leaves a tail that grows with
       Mf's conductance. Undershoot after 100 fC is 1.15 to 1.55 % with 100 nA into ``in``,
       and a larger replica current makes it worse.
     - serious
     - Rx is removed, so Cpz and the copies reach ``sum`` directly. A second tail of the
       same kind comes from the CSA's finite rise time, and a 44 kohm resistor in series
       with Mf alone cancels it at any conductance. Eight 62 um resistor units in series
       with Mf and one with the copies hold both conductances near 1.5 uS at 100 nA, so
       the 10 fC gain moves by 0.8 to 2.2 % and the undershoot is at most 0.018 % with
       100 nA into ``in`` (design notes).
     - project rows ``leakage_in_gain`` and ``leakage_in_undershoot`` at every corner;
       ``make mismatch`` runs ``undershoot`` at ss_cold as well
   * - T3
     - An output stage returns 34 uA to ``vss`` at the peak of 100 fC, and any resistance
       that this shares with M1's source is input signal, so three aggressors in an array
       allow only about 0.33 ohm in all. A capacitance-only extraction cannot see it.
     - serious
     - Open. The channel gets an input ground of its own when it is drawn as one cell,
       and the array bench adds a rail ladder and a package model.
     - the locked rows ``crosstalk_excursion`` and ``crosstalk_triggers``, once the array
       is built (``array_four_channel`` in ``signoff/pending``)
   * - T4
     - The baseline of ``out`` moves about 1.25 mV per nA of leakage whatever the replica
       current is, so a threshold set at 1 nA is crossed from about 6 nA into ``in``.
     - minor
     - The datasheet tells you to set ``vth`` from the measured baseline, and gives the
       shift per nA. A baseline holder is a later mode.
     - ``baseline_shift_mv`` printed by ``leakage_in`` and ``leakage_out``
   * - T5
     - A power-up run costs minutes on the extracted core, and the new rows at every
       corner could push CI past 30 minutes.
     - minor
     - The leakage and negative-hit benches start from an operating point. The
       ``startup`` bench keeps its 250 us, because the 1 Mohm gate filters of the CSA, not
       the replica, set its 75 to 135 us.
     - CI time in the README
   * - T6
     - A 1 V step on one channel's ``inj`` couples about 0.5 fF into its neighbour's
       ``in`` over 10 um of parallel metal, which alone uses the crosstalk budget.
     - minor
     - Open, for the array: alternate channels are mirrored so that ``inj`` lines face each
       other, with a ``vss`` shield between channels.
     - the crosstalk bench with the aggressor hit through ``inj``, once the array is built
   * - T7
     - Peaking at ss_hot was 98.4 ns, 1.6 ns under the limit, before the shaper's wiring
       is extracted.
     - minor
     - The shaper's Rs and Cs were sized again after Rx went. Peaking is 79.5 ns at tt and
       65.4 to 93.5 ns over the corners, and the crossings keep at least 3 ns to each
       limit (``doc/crossings.rst``).
     - row ``peaking``; ``make crossings``


Review of the channel with feedback for both signs
--------------------------------------------------

The channel of run H was run at its four corners and six crossings on cases that no row
held (leakage from 30 nA out of ``in`` to 300 nA into it, 100 fC with 100 nA into ``in``,
-1 pC), and 30 mismatch samples of ``chain`` were run with the threshold set at the pin. The
plan for the drawn channel and the array was then reviewed with those figures. Entries U1,
U4 and U7 concern the drawn channel and the array, which are not built yet. Figures in the
Fix column come from run I of the README (drawn core, discriminator and bias tree from their
extractions, schematic shaper) and from the sweeps of this version, unless the design notes
are named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The coupling allowances of the plan use the whole 4 mV crosstalk budget alone:
       0.6 fF from a neighbour's ``inj`` puts 0.6 fC on ``in``, 5 fF to ``sum`` gives
       0.63 fC, two neighbours double both, and a neighbour's ``trig`` has no allowance.
     - serious
     - Open, for the array: at most about 0.1 fF from another channel's ``inj`` or ``out``
       to ``in``, 0.05 fF from its ``trig`` and 1 fF to ``sum``, read from the extracted
       array.
     - the locked rows ``crosstalk_excursion`` and ``crosstalk_triggers``, once the array
       is built (``array_four_channel`` in ``signoff/pending``)
   * - U2
     - ``vth`` was the source of one side of the common-gate pair, so 2.8 to 3.9 uA came out
       of the pin. Behind the benches' 1 kohm the threshold sat 10.8 to 11.9 mV over the
       baseline instead of 8 mV, and a 10 kohm threshold DAC would move it by 30 to 40 mV.
     - serious
     - ``vth`` drives only gates. A slow servo copies it onto ``reference``, which carries
       the pair's current, within 0.5 mV at every corner. The pin draws under 2 fA in
       simulation, the fixture drives it through 10 kohm, and every threshold bench prints
       the pin against its source (under 1 uV).
     - project row ``vth_current`` at every corner, row ``disc_trip_point`` judged against
       the source behind 10 kohm, the planted fault ``gate_bias_on_vth_pin``
   * - U3
     - ``trig`` fell through a 1 uA sink, so with 0.3 pF of route it stayed high 630 to
       730 ns after a 10 fC hit that was over the threshold for 260 to 360 ns.
     - serious
     - A clamped decision node and three inverters drive ``trig``. With 1 pF on it, ``trig``
       falls through half the supply 11.6 to 23.8 ns after ``out`` falls back through the
       threshold, and its edges take 3 to 6 ns (fall) and 5 to 9 ns (rise) from 10 to
       90 %. The fixture loads ``trig`` with 0.5 pF and the kit inverter.
     - project row ``trig_release`` at every corner; ``chain`` with 0.5 pF on ``trig`` at
       every corner
   * - U4
     - signoff extracts a drawn cell finger by finger unless its configuration names an
       extracted netlist, and ``chain`` then takes about 18 times as long as on the
       project's merged extraction, which would take the drawn channel's CI past 30 minutes.
     - serious
     - Open, for the drawn channel and the array. The discriminator is extracted by
       signoff finger by finger, and its 59 devices added about 21 CPU minutes to
       ``signoff/scarf.toml`` (CI time in the README).
     - CI time in the README
   * - U5
     - With 100 nA into ``in`` the baseline rises by 150 to 160 mV, and a 100 fC peak at
       ss_cold nearly reaches the output stage's limit.
     - minor (the specification asks for 1 nA)
     - None needed. The transient stays linear within 0.14 %, and the datasheet gives the
       range.
     - the datasheet's leakage section
   * - U6
     - Three CSA bias legs have little room at ss_cold: ``vbp2`` sits 0.175 V above ``vss``
       where its comment said 0.3 V, the cascode ``xmb2c`` has 25 mV across it, and the
       sink ``xmn3`` 78 mV against a vdsat of 82 mV.
     - minor
     - ``xmp2`` has four times its fingers, ``xmb2c`` is short and narrow, the sink ``xmn4``
       is twice as wide and its degeneration half as long. At ss_cold ``vbp2`` is 0.248 V,
       ``xmb2c`` keeps 60 mV beyond vdsat and ``xmn3`` 69 mV, at 8 e of ENC (design notes).
     - ``make crossings``; operating points in the design notes
   * - U7
     - A shared reference leg that hands gate voltages to four channels leaves the far
       channel's mirrors about 5 % low on the ``vss`` drop along a 20 um rail.
     - minor
     - Open, for the array: the reference leg hands each channel a current, which the
       channel's own branches turn into its gate voltages.
     - project row ``array_gain_spread``, once the array is built
   * - U8
     - With the threshold set at the pin, 2 of 30 mismatch samples of ``chain`` at tt were
       bad, one of them firing on the 2 fC hit and never releasing, because the release
       point (threshold less 4.1 to 5.3 mV of hysteresis) lay only 1.75 trip sigmas over
       the baseline.
     - serious
     - The common-gate pair's current no longer depends on the baseline, and the trip
       spread comes from devices sized against the kit's mismatch of both NMOS and PMOS,
       with degenerated PMOS loads. The hysteresis is 0.23 to 0.28 mV on the drawn block,
       and the trip lies 1.2 to 1.8 mV over ``vth``. In 30 mismatch samples every hit of
       ``chain`` gives one trigger and releases, the 2 fC hit after 53 to 75 ns, and the
       trip sigma is 1.63 mV, so the release point lies 5.7 sigma over the baseline and the
       trip 3.6 sigma under a 2 fC peak. Three samples trip more than 3 mV over the source.
     - ``make mismatch`` on ``chain`` and ``disc_trip`` (``doc/mismatch.rst``)

Review of the datasheet's conditions of use
-------------------------------------------

Five cases outside the rows of the sign-off showed the datasheet and the README claiming more
than the channel does. No row of the specification is missed by them, and no circuit
changed: each fix narrows the documents.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With 100 nA or more into ``in``, a hit gives several triggers or none; at 300 nA
       the largest hits clip.
     - serious
     - The self-trigger is stated for 1 nA only.
     - no bench; the datasheet's leakage section
   * - V2
     - Thresholds of a few tens of fC trigger on smaller hits: the threshold servo does
       not follow ``vth`` that far.
     - serious
     - The trigger is stated for a 1 fC threshold.
     - no bench; the datasheet's ``vth`` paragraph
   * - V3
     - The baseline falls 0.56 mV per degree (run I): cooling some 15 degrees after
       ``vth`` is set holds ``trig`` high.
     - serious
     - The slope is given, with ``vth`` set again.
     - no bench; the ``out`` rows of both ports tables
   * - V4
     - On a slow ramp ``trig`` toggles several times through the release point.
     - minor (shaped pulses give one edge each way)
     - Stated, and listed among the model's omissions.
     - no bench; the datasheet's ``vth`` paragraph
   * - V5
     - At ff and 85 C the ``iref`` pin rests under the 0.85 V compliance that
       the datasheet gave.
     - serious
     - The compliance figure is gone.
     - no bench; the ``iref`` rows of both ports tables
