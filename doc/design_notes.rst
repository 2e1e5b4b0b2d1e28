SCARF design notes
==================

Each design failure met while building the channel is kept here with its cause and fix.
The figures come from runs of the named bench at the named corner (``signoff sim``), made
on the design as it stood at that step. They are from the schematic unless a section names
the extracted core. The sections on the layout, the crossings and mismatch are from the
extracted core with the schematic shaper, discriminator and bias tree, up to the section on
feedback for current of both signs, which names its netlists. Run G was the previous
version's sign-off run. The current figures are those of run H in the README, on the drawn
core, discriminator and bias tree from their extractions with the schematic shaper.

Folded cascode left its source in triode
----------------------------------------

The first CSA put the fold node at 1.65 V at tt, so the PMOS source had 0.15 V across it,
M1 got 0.89 mA instead of 1.2 mA and the shaper peak was 5.2 mV/fC. The cascode gate
diode was too wide for its current and sat only 0.15 V below the cascode's own gate
voltage. The diode now runs at 15 uA, about 5 uA per square, and the fold sits 0.32 V
under ``vdd`` at tt and 0.28 V at ss_cold.

Source mirror ratio off by 14 %
-------------------------------

With the PMOS source reference diode-connected, its drain sat 1.1 V under ``vdd`` while
the source itself sat 0.3 V under it, and channel-length modulation cut the 1:94 ratio to
1:81. The reference finger now stands on a slice of the cascode, so both drains sit at
the fold level. The reference sink is cascoded too, because without the cascode its
drain at 0.66 V gave 30 % more current than the bias unit.

Replica and reference currents from narrow PMOS
-----------------------------------------------

A 0.42 um wide PMOS meant for 200 nA gave 680 nA, because narrow pfet_01v8 devices have
a lower threshold. The replica source is now 1 um wide and 5 um long (180 nA), and the
``vref`` finger gets 1.95 uA, so with the replica's current it carries M1's 2 uA per
finger. ``vref`` still sits about 9 mV above ``in`` at tt, of which about 5 mV is the
drain-induced barrier lowering between the two drain levels (4.4 to 5.2 mV at the four
corners, measured on one finger). The offset only shortens tau_f a little.

Positive loop through a shared bias line
----------------------------------------

The shaper's pulse changed from 8.1 to 8.7 mV/fC and its peaking from 78 to 92 ns when
the bench bias was replaced by the bias tree. The output sink coupled ``out`` through its
Cgd onto the high-impedance ``vbn`` line, which also set the first-stage sink, so a
second loop around the output stage had positive gain. The output sink got its own
200 kohm and 1.25 pF gate filter. The second pass replaced the output sink by a PMOS
load on its own filtered gate (see "Supply step through the shaper output stage").

Shaper phase margin of 47 degrees
---------------------------------

With 1 pF of Miller capacitance the shaper loop crossed over at 92 MHz with 47 degrees,
and the pulse depended on the output stage current. The output stage was set to
300 uA and the Miller capacitor to 1.5 pF, which gave 74 degrees at tt. After the load
capacitor change below, the margin was 107 to 115 degrees over the corners. The loop gain
comes from ``shaper_loop`` by double injection at the output. The second pass below
trades most of that margin for loop gain.

Shaper output polarity
----------------------

A shaper made of the CSA cell followed by a second inverting stage does not invert, so
its T-network would close a positive loop. A source follower after the CSA cell cannot
reach the 1.2 V that 100 fC needs at ss_cold. The first stage is therefore the scaled
CSA input device with a 1:1 PMOS mirror, which does not invert, followed by an inverting
common-source stage with Miller compensation. That stage was a PMOS in the first cut and
is an NMOS with a PMOS current-source load since the second pass.

Bias noise in the 10 kHz to 1 MHz band
--------------------------------------

The first ``noise`` run gave 2050 e at tt. The chain from detector to ``out`` is a
second-order low-pass with no DC block, so reference noise on the PMOS gates passed in
the 10 kHz to 1 MHz band. The cascode gate reference alone gave 1220 e and the source
gate reference 450 e. Both gates now have 1 Mohm filters into 20 pF and 10 pF pfet
capacitors, and ENC at tt fell to 1068 e.

ENC of the first channel
------------------------

The first channel gave 1131 e at ss_hot against the 1000 e of the specification. Five
attempts on it are recorded, each from the ``noise`` bench on the schematic core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
     - Outcome
   * - Plan sizing, gate filters at 70 kHz
     - 2050 e
     - not run
     - bias noise in the 10 kHz to 1 MHz band dominates
   * - Gate filters of 1 Mohm into 20 pF and 10 pF
     - 1068 e
     - 1145 e
     - kept
   * - Folded branch halved to 0.1 mA
     - not run
     - 1082 e
     - peaking at ss_hot grew to 102 ns, over its 100 ns limit, so the change was undone
   * - 15 pF nfet capacitor on the CSA's ``vbn`` line
     - 1018 e
     - 1088 e
     - kept, because the bias tree's 330 kohm line resistor gave 332 e at tt
   * - 27 pF load capacitor, with Rs, Cs and Rx sized again
     - 1060 e
     - 1131 e
     - kept for the peaking margin, although the smaller Rx and Rs add about 40 e

At ss_hot the largest terms were M1 (797 e, of which 472 e is 1/f noise), the CSA output
sink (421 e), the PMOS source (387 e) and Rx (317 e).

ENC of the second channel
-------------------------

The second channel budgets M1 at 720 e and everything else at 500 e in quadrature at
ss_hot on the schematic, with at most 5.5 mW at tt. Each step below is one ``noise`` run
at ss_hot with the per-device breakdown of ``scripts/noise_breakdown.py``.

.. list-table::
   :header-rows: 1

   * - Step
     - ENC at ss_hot
     - Largest terms
     - Outcome
   * - M1 as 600 fingers at 3 uA, NMOS cascode on its drain
     - not judged
     - none
     - ``in`` rose 19 mV above ``vref`` and ``sum``, so Mf and Mpz saw different gate
       drives and the 10 fC peak moved to 190 ns. Undone.
   * - M1 as 900 fingers at 2 uA (1.8 mA), PMOS source at 2.0 mA, sink degenerated by
       0.1 V with its own reference leg
     - 983 e
     - M1 729 e, PMOS source 365 e, Rx 322 e, shaper input stage 300 e
     - kept
   * - PMOS source degenerated by 0.1 V (four 200 ohm resistors), its gate leg on one
       plain sink
     - 925 e
     - M1 727 e, Rx 306 e, PMOS source 167 e with 187 e from its resistors
     - kept. The gate sits 0.19 V above ``vss`` at ss_cold, which the plain leg sink allows.
   * - Input cascode and sink gate filters cut to 100 kohm for start-up
     - 938 e
     - input cascode gate resistor 93 e
     - the cascode gate filter went back to 1 Mohm (898 e), because start-up was held up
       by the start-up assist and not by that filter
   * - Second shaper (cascoded, degenerated mirror and sink, nmos output stage)
     - 907 e
     - M1 722 e, Rx 322 e, shaper input 200 e, PMOS source 174 e
     - kept
   * - Rx halved to 1.3 kohm (tau1 near 10 ns)
     - 912 e
     - M1 750 e, Rx 282 e
     - the shorter shaping raised M1's white noise more than Rx fell. Undone.
   * - Rs and Cs sized again for 79 ns and 8 mV/fC at tt
     - 920 e
     - M1 733 e, Rx 323 e, shaper input 200 e
     - kept; this is the design as it stands

A telescopic stack (input cascode and PMOS cascode on one output, no folded branch and
no output sink) was also simulated and gave 920 e with the first shaper. It was not kept,
because the CSA must be a folded cascode. Raising M1 to 2.0 mA would take about 1.5 % off
its term for 0.4 mW, and a longer M1 raises its white noise more than it lowers its 1/f
noise, so neither was taken. The 880 e of the budget is missed by about 40 e at the
schematic level, and the 1000 e row is judged on the extracted core.

Supply step through the CSA
---------------------------

A 10 mV step on ``vdd`` with 10 ns edges gave 75 mV at ``out`` and two false triggers in
the first channel (``supply_step`` at tt). Two CSA paths of about equal size caused it.
The load capacitor's gate sat on ``vdd`` through 190 ohm, so ``csa_out`` followed ``vdd``
above the loop bandwidth. The cascode gate was referenced to ``vdd``, so the fold node,
which was M1's drain, followed ``vdd`` into M1's gate-drain capacitance. M1's drain is now
held by an NMOS cascode whose gate comes from a diode and resistor to ``vss``. The load is
two nfet inversion capacitors in series, whose middle node is fed from ``vdd`` through
200 kohm and held to ``vss``, so the load still follows the gate oxide and a supply step
reaches ``csa_out`` only as a 30 us ramp. The shaper got the same treatment (see below).

The transfer from an ac source on ``vdd`` was traced at tt in plain ngspice ac runs of the
``pulse`` deck, on the first channel and on the present one.

.. list-table::
   :header-rows: 1

   * - Node, at 4.5 MHz
     - First channel
     - Present channel
   * - ``in``
     - -30.8 dB
     - -63.1 dB
   * - ``csa_out``
     - -4.6 dB
     - -47.5 dB
   * - fold node
     - -2.6 dB
     - -0.9 dB
   * - load capacitor gate
     - -0.5 dB
     - -50.6 dB
   * - ``sum``
     - -13.6 dB
     - -50.9 dB
   * - ``out``
     - +22.5 dB
     - -34.4 dB

The fold node still follows ``vdd``, which is harmless now that M1's drain sits under the
input cascode. With the shaper and discriminator fed from the quiet side of the step source,
the CSA alone gives 0.5 to 1.1 mV at ``out`` over the four corners. The whole channel
gives 0.54 to 1.14 mV and no trigger.

Peaking margin at the corners
-----------------------------

The first channel met the peaking row with 0.3 ns to spare at ff_cold (60.3 ns) and
1.2 ns at ss_hot (98.8 ns). Its load capacitor on ``csa_out`` was 3.4 pF in series with a
3.2 pF MIM decoupler, so the CSA pole was about 2 ns and the peaking followed Rs Cs and
Rx Cpz, which move by +31 % and -26 % over the corners. The load is now a 27 pF nfet
inversion capacitor. Its gate is fed from ``vdd`` through about 190 ohm, so the gate
filter corner sits near 30 MHz, above the shaping band, where a series decoupler of
useful size would have halved the load. Rs, Cs and Rx were sized again for the longer
CSA pole. Peaking now spans 62 to 95 ns over the four corners, and the gain spans 8.06
to 8.69 mV/fC instead of 7.6 to 8.6 mV/fC. The shaping now comes from three comparable
time constants: the CSA pole (about 30 ns), tau1 (about 20 ns) and Rs Cs (18 ns).

With the gain no longer following the MIM corner, the 20 fC hit through ``inj`` read 27 %
high at ss_cold, because Ctest is a MIM capacitor too and the step delivered 23 fC. The
``chain`` bench now integrates the current of the ``inj`` source and judges that hit
against the charge actually delivered.

Supply rejection was poor in both versions of the first channel, +18 dB at 2.5 MHz and
+22 dB at 4 MHz from ``vdd`` to ``out``. The second channel mends it (see the supply step
section above).

Slow start-up with leakage out of the input
-------------------------------------------

With 1 nA drawn out of ``in`` at ss_cold, ``csa_out`` was still 0.4 V high after 250 us.
``csa_out`` goes to its upper rail while ``in`` charges, and the last 100 mV of ``in``
come through Mf at its saturation current of a few nA. The first assist sensed
``csa_out`` against ``vref`` with a plain NMOS and only woke up 0.75 V above ``vref``.
The assist now senses with a copy of Mf at the common gate, which lets go about 60 mV
above ``vref``, and a weak long NMOS then pulls the gate of the lift device to ``vss``.
Two intermediate versions failed. One drove the lift device from a node that could not
fall below ``vref``, which leaves a pfet_01v8 off at ss_cold. A 16 um long, 0.42 um wide
pfet also failed, because the kit has no valid bin for it, so two 8 um devices sit in
series. Start-up now settles within 145 us.

Start-up assist pulsing with in on vref
---------------------------------------

With the input cascode, M1's drain no longer sits at the fold level, so the drain-induced
offset that had put ``in`` about 9 mV under ``vref`` is gone, and ``in`` sits within 2 mV
of ``vref``. With 1 nA drawn out of ``in`` at ss_cold, ``csa_out`` then stood only a few
mV above ``vref``, where the assist's sense device (ten times Mf) was close to its
switching point. ``calm`` rose and fell every 50 us or so, each time lifting the common
gate, and ``out`` never settled within 8 mV in 250 us (``startup`` at ss_cold). The sense
device is now twenty times Mf, which keeps ``calm`` within 20 mV of ``csa_out`` against
the pull-up. The pull-up carries 40 to 60 nA at tt, ss_cold and ff_cold in the operating
point, not the 10 nA that its old comment gave.
Start-up settles within 136 us at every process corner at -40 C and 1.62 V.

Shaper loop gain and noise bandwidth
------------------------------------

The shaper's loop gain at 2 MHz, with the real Cpz and Rx on its summing node, was 5.8 at
ss_hot, and the row asks for 10. A Miller capacitor of half the area gave 12.3 at tt and
9.7 at ss_hot, but the shaper's noise at ss_hot rose from 387 to 432 e once Rs and Cs
were sized again for 78.5 ns. The noise gain of the shaper's input stage does not fall
with frequency as the signal does. Above about 20 MHz it flattens near 1 + Cgs/Cs, about 4,
and 43 % of the input device's noise power at ``out`` lay between 12 and 100 MHz
(``.noise`` at ss_hot). Any loop bandwidth bought with a smaller Miller capacitor
therefore shows up as noise.

The loop gain now comes mostly from the input device, which carries 240 uA instead of
160 uA, and from a Miller capacitor of 1.2 pF instead of 1.5 pF. Its series resistor went
from 0.5 to 0.74 kohm, which holds 71 to 76 degrees of margin. With the intermediate PMOS
output stage, 1.2 kohm raised the margin by 8 to 12 degrees and took about 13 e off the
shaper's noise, because less margin means a noise peak near the crossover. There,
2.4 kohm left only 47 degrees at ss_cold.

Filter capacitors wired as diodes
---------------------------------

The first netlist of the reworked shaper gave the sink's gate filter resistor 150 e and
the pull-up's current source 103 e at ss_hot. Its nfet capacitors had their drain on the
filtered node and their gate on ``vss``, so each was a junction of a few femtofarads and
no filter. The gate is now on the filtered node and the channel on ``vss``, as in the
CSA's ``xcvbn``.

Noise of a current-source pull-up
---------------------------------

A PMOS current source of 3.3 uA into the T-network's centre node, behind 150 kohm and
6.8 pF to ``vss``, gave about 72 e at ss_hot. Its resistor gave 38 e, the filter resistor
on its gate 33 e, the 1/f noise of the reference unit 42 e and the device itself 28 e.
The resistor to ``vdd`` had given 29 e. A current injected at the centre node reaches
``out`` through Rs at every frequency below the shaping band, so its low-frequency noise
counts in full. A transistor source at 0.2 V of overdrive is also noisier than a resistor
that drops 1.2 V. The baseline resistor now hangs from a level about 0.55 V above the
centre node, set by a PMOS diode to ``vss`` that a 6.7 uA current source feeds. The level
follows no supply, and the resistor gives 34 e.

Supply step through the shaper output stage
-------------------------------------------

With the input cascode and the new pull-up in place, the shaper's share of the 10 mV
supply step was still 3.3 mV at tt, a spike on each edge that settled within 50 ns. A
PMOS common-source stage with the Miller capacitor from its drain to its gate acts as a
diode from ``vdd`` above the loop bandwidth, so ``out`` followed the step until the loop
caught up. The output stage is now an NMOS common source with a PMOS current-source load
on the filtered ``vdd``-referenced gate, and at high frequency the Miller capacitor ties
``out`` to ``vss`` instead. The first stage's output moved up to about 0.7 V, which left
room for 0.35 V of degeneration in the first-stage sink.

The share is measured with a private copy of the ``supply_step`` deck in which the CSA,
the pole-zero network and the bias tree run on a separate quiet supply. The same deck
gives 2.4 to 5.0 mV for the first cut's shaper, in line with the figures that led to the
fix.

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut
     - Second pass
   * - tt
     - 4.7 mV
     - 0.70 mV
   * - ss_hot
     - 5.0 mV
     - 0.71 mV
   * - ss_cold
     - 4.6 mV
     - 0.91 mV
   * - ff_cold
     - 5.0 mV
     - 0.74 mV

Degeneration against the cascode headroom
-----------------------------------------

At ss_cold the PMOS mirror's diode sits only 0.38 V above ``vss``, and the input cascode
needs some drain-source voltage above ``drain1``. About 0.1 V of mirror degeneration left
the cascode 0.07 V. The mirror now drops about 0.06 V, and the cascode runs 30 fingers at
8 uA instead of one finger per input finger, so ``drain1`` sits near 0.16 V and the
cascode keeps 0.14 V at ss_cold. A longer mirror (L = 1 um) bought no noise for the same
headroom and cost 7 degrees of margin.

Shaper noise above its share
----------------------------

The shaper's devices give 290 e in quadrature at ss_hot against a share of about 200 e.
The input device alone gives 206 e, its mirror and degeneration 134 e, the two Rs 109 e,
the first-stage sink 63 e and the output stage 63 e. The input device's term falls only
with its current, because more fingers at the same current raise the noise gain above
20 MHz about as much as they lower the white noise (100 and 160 fingers at 240 uA gave
292 and 301 e). With Rs, the output stage and the small terms unchanged, 200 e needs the
first stage's three devices at about 145 e, which is roughly three times its present
current. The attempts below come from the ``noise`` bench at ss_hot and ``shaper_loop``
at every corner.

.. list-table::
   :header-rows: 1

   * - Version
     - Loop gain at ss_hot
     - Shaper noise
     - Outcome
   * - First cut
     - 5.8
     - 387 e
     - loop gain short
   * - Miller capacitor halved, Rs and Cs sized again
     - 9.1
     - 432 e
     - noise up, 64 degrees
   * - Input cascode, 220 uA input, degenerated sink, pull-up from a ``vss`` level
     - 8.8
     - 310 e
     - loop gain short
   * - Mirror degeneration, Miller capacitor 1.3 pF
     - 11.0
     - 311 e
     - 58 to 66 degrees
   * - 240 uA input, 100 uA PMOS output stage, 1.2 kohm series resistor
     - 10.5
     - 288 e
     - supply share 3.3 mV
   * - NMOS output stage with PMOS load, sink degeneration 0.35 V
     - 11.1
     - 290 e
     - kept

The first cut's shaper drew 0.64 mA at tt (its transistor currents at the operating
point), and this version draws 0.65 mA. The channel takes 3.84 mW at tt in ``power``.

Extracted core too slow to simulate
-----------------------------------

Extracted finger by finger, the first core held close to 900 transistors, and one ``chain``
run at tt took 214 s against 16 s on the schematic. With the cascoded input device the core
holds 1376, and ngspice alone takes 507 s for ``chain`` at tt.
The core is now signed off on its own extraction (``make layout``), in which Magic merges
parallel fingers into one instance that carries their count as ``m``. Its ``mult`` is set so
that it draws the mismatch of the schematic device that it stands for: the 900 fingers of
M1 carry ``mult=900``, the 200 um sink folded into 20 fingers ``mult=20``, and the folded
cascode, whose 20 copies share one draw in the schematic, none. The merged core holds 43
transistors, and ngspice takes 28 s for the same run against 16 s on the schematic.
``signoff sim`` adds 15 to 35 s once, to extract the core again and compare the netlist with
the schematic. ``offset`` with its 30 samples takes 190 to 203 s on two cores against 96 s
on the schematic.

The ``offset`` spread came out at 0.64 fC on the extracted core against 0.38 fC on the
schematic. The kit draws mismatch in the order of the netlist, and the extracted core holds
other devices in another order, so the shaper and the discriminator draw other values. One
extra dummy device ahead of the others moves the schematic's own spread to 0.51 fC, so 30
samples do not resolve the difference.

Junction areas multiplied in the merged netlist
-----------------------------------------------

Magic puts the whole diffusion of a node on one of its fingers, and its merge keeps the
first finger's areas, which ngspice then multiplies by ``m``. The two dummies at the ends of
the PMOS source would have put 89 um2 of extra junction on the fold node. The merger now
takes each device's areas and perimeters from an unmerged run of the same extraction,
summed over its fingers, so every node keeps the junction that Magic found.

Bias moved by folding small devices
-----------------------------------

The first drawing folded the 20 um bias diodes and the 15 um bias legs into 5 um fingers.
The kit's models shift with width, so ``vref`` fell by 10 mV at tt and, at ss_cold with the
leakage drawn out of ``in``, ``csa_out`` was still swinging by 0.7 mV with a 20 us period
at the end of the 250 us start-up record. Every device is now drawn with the schematic's
finger width, except the 200 um output sink, which is folded into fingers of the bias
tree's 10 um unit. ``vref`` then matched the schematic to 0.1 mV and start-up of that core
settled in 152 to 159 us at ss_cold.

Floating dummy capacitor units
------------------------------

The ring of dummy MIM units first had each unit's plates shorted but tied to nothing. The
extracted core then held nodes with no DC path, the operating point of ``core_loop`` failed
and no crossover was found. The dummies are now joined on metal 4 around the ring and tied to
``vss``.

Probes inside the extracted core
--------------------------------

``pulse`` reads ``v(xchan.xcore.xpz.vref)``, where ``xcore`` sits inside ``scarf_channel``.
``signoff`` renames such probes for an extracted cell only where the deck instantiates that
cell itself. The drawn core therefore labels these nets as ``xpz.vref``, ``xcsa.fold`` and
``xcsa.vbp1``, and the project's extraction keeps the names, so ngspice's flattened names
are the schematic's.

Slips in the drawing script
---------------------------

Magic's ``box values`` takes lambda while the kit's startup file sets ``snap lambda``, so the
first wires landed at twice their coordinates. The script sets ``snap internal``. A via
whose centre lay on a half grid step came out 5 nm narrow after rounding, and Magic wrote no
cut for it, which split the cascode's gate in two. Centres are now put on the 5 nm grid
before the sizes are added. Five rows of M1 in one tap ring left the middle rows more than
15 um from a tap (LU.2), so every row has its own ring. The ``in`` path out of the capacitor
array came within 1.34 um of the Cpz plates (capm.11), so the units stand 3 um apart. The
generator alternates the gate contacts of short fingers between stacked rows, which the
gate bars must follow.

Supply step through the wiring of the source gate
-------------------------------------------------

The first drawing of the cascoded core gave 8.5 mV at ``out`` for the 10 mV supply step at
ff_cold, against 5.7 mV on the schematic. Dropping the extracted capacitors of one net at a
time from the netlist showed the cause: without those of the PMOS source gate ``vbp1`` the
step gave 5.4 mV. ``vbp1`` is decoupled to ``vdd`` by 20 pF, and its 56 fF of wiring to
``vss``, 14 fF to the sink gate ``vsink`` and 47 fF to the fold node made it lag the supply.
The tracks and lines of ``vbp1`` now run between ``vdd`` wires, the supplies run beside each
other, and ``in`` and ``sum`` run between ``vss`` wires. The step now gives 6.6 mV at
ff_cold. What remains is 34 fF to ``vss`` under the ``vbp1`` wires, and 57 fF to the fold
node and the source's degenerated top inside the PMOS source array. These figures were taken with the
first shaper. With the second shaper the extracted core gives 0.75 to 1.98 mV over the four
corners (run G of the README).

Crossings and the peaking window
--------------------------------

``make crossings`` runs the shortest bench of each block on the extracted core at five
crossings of the ranges, and ``doc/crossings.rst`` holds its table. The first run found one
bad hit of ``chain`` at ss, -40 C, 1.62 V and at ff, 85 C, 1.62 V, both with R and C low.
In both it was the 20 fC hit through ``inj``, which read 15.2 and 18.7 % under the charge
that its source delivered, against a 15 % tolerance. The extraction puts 11.6 fF from
``inj`` to ``vss``, so about 2.3 fC of the source's charge only charged the ``inj`` wiring
and never passed Ctest, and the bench had counted it. ``chain`` now takes the test charge
from a short calibration run in which ``in`` is clamped to its own level through 1 ohm,
as the charge that flows into the clamp when the step is applied. That is 21.6 fC at tt,
against 23.9 fC from the source. The clamp is 1 Tohm for the rest of the bench. The hit
then reads 4.5 and 10.7 % low at those two crossings, and every row holds at all five.

The typical peaking window is derived again from the same run. The shortest peaking is
64.1 ns at the crossing ss, -40 C, 1.62 V with R and C low (0.794 of the typical 80.7 ns on
the extracted core), and the longest is 97.95 ns at ss_hot (1.214 of it). The typical must
therefore lie between 75.6 and 82.4 ns, and it does.

With the feedback of this version (no Rx, shaper sized again, drawn discriminator and bias
tree) the crossings were run again, with the leakage and negative-hit benches and a sixth
crossing, ff at 85 C and 1.98 V with R and C low. Every row holds there. The shortest
peaking is 64.9 ns at ss, -40 C, 1.62 V with R and C low (0.817 of the typical 79.46 ns of
run H), and the longest is 93.5 ns at ss_hot (1.177 of it). For 3 ns to each limit the
typical must lie between 77.1 and 82.4 ns, and 79.5 ns leaves 4.9 and 6.5 ns. The spread
is smaller than before (0.794 to 1.214), but no bench separates the causes.

Mismatch
--------

``make mismatch`` runs 30 fixed-seed mismatch samples of ``undershoot``, ``chain`` and
``supply_step`` at tt on the extracted core, and ``doc/mismatch.rst`` holds its table. Every
sample holds. Undershoot stays at or below 0.045 % of the peak, every hit of ``chain``
passes in every sample, and the supply step moves ``out`` by 0.76 to 2.27 mV with no
trigger. Note that the merged extraction gives each device one mismatch draw with the
``mult`` of the schematic device, so the spread of a many-finger device is that of the whole
device, as in the schematic.

Shaper fit traded its poles at ss_hot
-------------------------------------

The model's shaper section is -RT (1 + s tauz) / ((1 + s taus)^2 (1 + s tauc)). Fitted
freely, the ss_hot run of the ``model`` bench (``signoff sim``, extracted core) landed on a double pole at 1.8 ns with the
zero at zero and the closed-loop pole at 51 ns, with an rms error of 0.67 % of the peak
against 0.74 % for the expected branch (taus 36.7 ns, tauz 25.2 ns, tauc 3.4 ns). Both give
the same 10 fC peak within 0.7 %, but the first means nothing for the circuit and moved
from corner to corner. The fit now holds the zero and the closed-loop pole under taus by
writing each as a fraction of taus, and starts from three points on that branch. A
T-network form with the baseline resistor as a fourth parameter was tried as well and found
no steadier: it gave 30 kohm with a resistor ratio of 3 at tt and 67 kohm with 0.49 at
ss_hot.

The CSA and pole-zero quadratic comes out with tauP negative at every corner (-12.7 ns at
tt, run G, fitted on the extracted core). The fit gives only a1 = tau1 + tauL + tauP and a2 = tau1 tauL, and tau1 is taken from
the pole-zero branch itself. The fitted quadratic also carries the settling of the summing
node, which the shaper holds with finite loop gain, so a2 / tau1 exceeds the CSA's own
tauL and the rest of a1 turns negative. Only a1 and a2 enter the response. With Rx gone the
branch has no tau1 to split them by, and the model now carries a1 and a2 themselves.

First analysis of the long record
---------------------------------

The first analysis of the 10 ms record at tt (the model fitted on the extracted core, run by
``scripts/model_records.py``) took the mean of ``out`` over the record as
the baseline shift and reported 14.3 mV. That mean is mostly the area of the pulses
themselves at 250 kHz. The level of ``out`` under each arriving hit, which is what moves
the measured peaks, has a median of 0.37 mV over the baseline. The report now gives both,
and the baseline shift against rate uses the level under each hit.

The same analysis counted 215 of 2468 hits of 2 fC or more as lost triggers. Every one of
them arrived while ``trig`` was still high from an earlier, larger pulse, so the
discriminator had no edge to give. Such hits are now counted as masked, apart from hits
that find ``trig`` low and still give no edge.

Planted pole-zero fault
-----------------------

The circuit fault that moves the model was first planted as Cpz drawn with 24 units
instead of 32. The capacitor array sizes itself on the unit count, and with 28 active units
in a six-by-six square the Cpz bottom plates lost their link to Rx, so the extraction did
not match the schematic and no row could be run. The fault is now four copies of Mf on the
pole-zero branch instead of eight, in the schematic and the device table alike. The ratio
is then 4 against Cpz's 8, the branch's slow current falls to half, and the tail under the
pulse reaches 1.48 % of the peak at tt and 1.87 % at ff_cold against the undershoot row's
1 %, in single ``undershoot`` runs on the patched and extracted core.

Leakage beyond the specified 1 nA
---------------------------------

The first leakage sweep for the datasheet ran the ``pulse`` bench with the leakage in the DC
operating point and a hit 1 us later. At tt it reported the gain 7.1 % high with 3 nA drawn
out of ``in`` and 27.6 % high with 10 nA. In those runs ``out`` was still moving at the hit:
the peak was found 514 ns after the hit at -3 nA. At ss_hot the runs with 50 nA and more
into ``in`` found no working operating point at all, with ``in`` at tens of kilovolts through
ngspice's gmin, while the same decks started from a node set on ``in`` gave the gain 1.2 and
3.1 % high.

A 300 us power-up run at tt (plain ngspice on the extracted core, from the ``pulse`` deck of
run G with the hit removed) shows the cause on the side of leakage out of ``in``. With 1 nA
either way ``out`` settles within 0.05 mV. With 3 nA out of ``in`` it swings between 0.31 and
0.52 V, and with 10 nA between 0.22 and 0.55 V. Mf must then carry the leakage from
``csa_out`` to ``in``, so ``csa_out`` stands tens of millivolts above ``vref``. The start-up
assist reads that as a charged Cf, lifts the common gate, discharges Cf, lets go, and starts
again. The specification asks for 1 nA, which holds at every corner in both directions
(row ``startup``), but the margin at tt lies between 1 and 3 nA. The fix is a higher trip
point of the assist, and it needs the core redrawn, so it is left for a later version and
stated in the datasheet.

The leakage sweep now runs the ``leakage_startup`` bench, which powers the channel up with
the leakage rising alongside the supply, hits it 200 us later, and reports how far ``out``
spreads over the 50 us before the hit. A point where it spreads by more than 2 mV counts as
outside the 5 % band. The leakage rises with the supply because a fixed current at zero
supply drives ``in`` to kilovolts through gmin before anything is biased, which no detector
can do. A first version of the bench, with the fixture's fixed source, showed exactly that at
tt with 50 nA and more. With the leakage rising, the gain stays within 5 % up to 100 nA into
``in`` at tt and ss_hot, and ``out`` settles down to 1 nA out of ``in`` at tt and 3 nA at
ss_hot (``make characterise``).

Feedback for current of both signs
----------------------------------

With the replica at 200 nA (5 nA a copy) Mf saturates at 5 nA when current leaves ``in``, so
the channel of run G pulsed with 3 nA out of ``in`` at tt, and a -100 fC hit fired a false
trigger when the start-up assist let go. Raising the replica current was the plan, but
first the pole-zero branch was weighed with leakage of both signs, because each step below
changed the tail or the gain. Every figure in this section is from a single ``signoff sim``
run at tt on the schematic channel (core, shaper, discriminator and bias tree from their
SPICE netlists), 100 fC for the tail and 10 fC for the gain, unless another corner is named.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Step
     - Undershoot, 1 nA in
     - Undershoot, 100 nA in
     - Gain change, 100 nA in
   * - Run G circuit (Rx in the branch, 5 nA a copy)
     - 0 %
     - 1.21 %
     - +3.9 % (power-up runs of ``make characterise``, extracted core)
   * - Replica at 34 nA a copy, Rx kept
     - 0.73 %
     -
     -
   * - Rx removed, 5 nA a copy
     - 0 %
     - 0.66 %
     - +2.1 %
   * - Rx removed, 34 nA a copy
     - 0.96 %
     - 2.74 %
     - +4.4 %
   * - same, 16 nA a copy
     - 0.33 %
     - 2.43 %
     - +4.3 %
   * - same, CSA load capacitor halved
     - 0.22 %
     - 0.71 %
     -
   * - 34 nA, 44 kohm in series with Mf alone
     - 0.04 %
     - 0.015 %
     - +5.9 %
   * - 34 nA, 44 kohm plus 490 kohm with Mf, 61 kohm with the copies
     - 0 %
     - 0.015 %
     - +1.3 %

Removing Rx did not remove the tail, and the load capacitor showed why. The CSA settles
with its own rise time tau_c (the detector capacitance times the load over gm1 and Cf,
about 27 ns). While Cf discharges through Mf, ``in`` must follow the small error that the
loop leaves, and the charge that this parks on the detector capacitance returns through Cf
later. The CSA's decay therefore has its pole a little faster than the zero of a branch that
copies Cf and Mf exactly, and the difference is a negative tail whose size goes as
tau_c g / Cf, with g the conductance of Mf. At 100 fC Mf is far from its operating point, so
its large-signal conductance rises with Is, which is why the replica current alone brought
the tail back at 1 nA. Halving the load capacitor halved tau_c, but tau_c also sets a third
of the peaking and holds the peaking spread over the corners down, so that was not taken.

A resistor in series with Mf alone slows Cf's discharge by the factor 1 + g R, which is the
same fraction as the error above when R equals tau_c / Cf, at any g. About 44 kohm
(``xrm``, 45 um of the 0.35 um resistor) took the tail to 0.015 % at 100 nA, and a sweep of
20, 30, 40 and 55 um gave 1.43, 0.68, 0.14 and 0.015 %. The same mechanism lifts the peak
of a 10 fC hit when g grows, and at 100 nA into ``in`` Mf's conductance is about 5 uS, so the
gain rose by 5.9 % against the 5 % target. The fix is a series resistance of about 490 kohm
with Mf (eight 62 um units) and one unit of it, about 61 kohm, with the eight copies. Both
conductances then stay near 1.5 uS at 100 nA and 0.8 uS at 1 nA, the copies still match Mf
exactly, and the gain moves by 1.3 %.

With 34 nA a copy Mf carries 10 nA out of ``in`` with ``csa_out`` a fraction of UT above
``in``, and a -100 fC hit is discharged in about 3 us while the copies saturate alongside
Mf. The start-up assist is gone. It was needed only while Mf and the replica ran at 5 nA and
200 nA, and with the replica at 1.37 uA the ``startup`` bench settles within 129 us at
-40 C and 1.62 V without it, with either sign of leakage (ss devices, schematic). The
settling is set by the 1 Mohm gate filters of the CSA, not by the feedback. In one power-up
run at -40 C and 1.62 V with ss devices and 1 nA out of ``in`` (schematic), the common gate
of Mf is within 1 mV of its final level after 17 us, while the gates of the PMOS source,
the input cascode and the output sink take 128 to 149 us. The ``startup`` bench therefore
keeps its 250 us, against the 80 us that a power-up run could take if the feedback alone
set it.

The final branch was weighed with leakage of both signs on the channel of run H (drawn core,
discriminator and bias tree from their extractions, schematic shaper), in ``signoff sim``
sweeps of ``--at leak``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 10 nA out of ``in``
     - 1 nA into ``in``
     - 100 nA into ``in``
   * - Gain at tt (mV/fC, ``linearity``)
     - 7.951
     - 7.989
     - 8.087
   * - Nonlinearity at tt (% of 800 mV, ``linearity``)
     - 0.25
     - 0.11
     - 0.09
   * - ENC at ss_hot (e rms, ``noise``)
     - 934
     - 927
     - 951

The ENC at 100 nA includes the shot noise of the leakage itself. ``shaper_loop`` was not
swept, because its fixture has no detector and no leakage source. With 100 nA into ``in``
the eight copies put about 12 uS on ``sum``, where Cpz alone is 0.1 mS at 2 MHz.

The shaper had to carry the shaping that Rx's pole gave before. Rs went from 62 to 78 um and
Cs from 12.9 to 16.15 um units, and the baseline resistor from 190 to 240 um to keep the
baseline near 0.43 V.

Discriminator wiring on sense
-----------------------------

The first drawing of ``scarf_disc`` ran every net that left its row to a spine at the right
edge. Signoff's extraction put 47 fF of wiring on ``sense`` and 39 fF on ``decision``, and
with that block in the channel the 2 fC hit of ``walk`` gave no trigger at tt and ``chain``
counted one bad hit (``signoff sim`` at tt). ``sense`` idles about 420 mV under
``reference``, where the clamp holds it, and a small hit must slew it across that gap with a
fraction of a microampere. Capacitors added to the schematic discriminator give the cost in
``walk``. Each femtofarad on ``sense`` delays the 2 fC trigger by about 1.1 ns at tt and
1.4 ns at ss_hot, and each on ``decision`` by about 0.8 ns at ss_hot. 60 fF on ``mirror``
with 30 fF on ``tail``, or 35 fF on ``trig``, moved it by less than 1.5 ns at tt.

The drawing now puts the mirror row under the pair row, with xm5 and the clamp at the left of
the pair row and xp5 and xp7 at the left of the mirror row. ``sense`` and ``decision`` meet
in the channel between the two rows, which carries nothing else, and need no spine. The
extraction gives them 10.3 and 4.8 fF, and ``chain`` has no bad hit at any corner. The 2 fC
trigger takes 88.4 ns at tt and 111.1 ns at ss_hot, against 67.6 and 85.1 ns with the
schematic discriminator in run G, so ``small_hit_trigger`` failed at ss_hot (one
``signoff run signoff/scarf.toml`` on this drawing, with the shaper of run G). Two matched
rows and the second stage need about 10 fF on ``sense``, so the margin had to come from the
circuit. With the shaper of this version the same drawing gave 99.2 ns at ss_hot, 0.8 ns
inside the row. The replica on ``vth`` (``xpr``) now carries twice its current, so the input
pair runs at twice its current and slews ``sense`` twice as fast. Doubled alone, it took
ss_hot to 86.1 ns but ss_cold from 71.7 to 73.9 ns and the hysteresis down to 2.6 mV, so the
idle clamp's source (``xpk``) and the hysteresis sink (``xsh``, 1.4 um instead of 1 um) were
raised with it. The 2 fC trigger then takes 69.5 to 86.6 ns over the corners and the
hysteresis is 4.1 to 5.3 mV (``walk`` and ``disc_trip`` in single ``signoff sim`` runs on
the extracted discriminator).

Small hits under mismatch on the drawn discriminator
----------------------------------------------------

``make mismatch`` on this version found the 2 fC hit of ``chain`` without a trigger in three
of 30 samples at tt (samples 6, 8 and 14) and with two triggers in one (sample 19). Every
other hit of every sample passed, and the same sweep on the previous version, with the
schematic discriminator, passed every sample. The bench sets the threshold 8 mV (1 fC) over
each sample's own baseline, so only the discriminator's own spread counts. That spread is
small: 30 samples of ``disc_trip`` on the drawn discriminator give a trip point of
-4.4 to +3.7 mV against ``vth`` (sigma 2.0 mV), against -6.3 to +4.6 mV (sigma 2.8 mV) with
the first stage at half its current (``signoff sim signoff/scarf_disc.toml disc_trip
--samples 30``). A 2 fC pulse stays over a threshold raised by such an offset for only a few
tens of nanoseconds, and ``sense`` must cross about 0.38 V from its idle clamp level to
``reference`` in that time (0.96 and 1.34 V at tt). The charge that a few millivolts of
overdrive delivers then barely covers the 10 fF of drawn wiring and the devices on
``sense``. A clamp device ten times wider (4.2 um) raised the idle level a little and
took the 2 fC trigger at ss_hot from 86.6 to 83.4 ns, but left three of the first 19 samples
bad, so it was not kept. A third attempt ran the input pair at about three times its first
current (``xpr`` 1/1.2) with the clamp source at 3 um: the 2 fC trigger at ss_hot slowed to
105.9 ns, eight of the first 19 samples of ``chain`` were bad, and one of 30 samples of
``disc_trip`` never tripped, so it was not kept either. The three attempts are single runs of
``walk`` at ss_hot, ``disc_trip`` with 30 samples and ``chain`` with the first 19 samples of
``sweeps/mismatch.toml``, all on the extracted discriminator. The fix is a smaller idle gap, a clamp that holds ``sense`` a set
step under ``reference`` rather than one threshold voltage under ``vdd``. It needs a new
clamp circuit in the discriminator and its drawing, and was left open with this result.

The discriminator of the next section replaced this one. In 30 samples of ``make mismatch``
every hit of ``chain`` gives one trigger, the 2 fC hit after 53 to 75 ns, with the threshold
set 1 fC over each sample's baseline at the pin. Its own trip spread is a listed miss of the
sweep, described at the end of that section.


Discriminator with a threshold input that draws no current
----------------------------------------------------------

The discriminator of run H took ``vth`` on the source of one side of its common-gate pair, so
2.8 to 3.9 uA came out of the pin, and ``trig`` fell through a 1 uA sink. Its replacement
keeps ``vth`` on gates only, drives ``trig`` from a CMOS stage, and was designed in this
order. Figures in this section come from single ngspice runs of the discriminator in the
channel at the named corner (drawn core and bias tree from their extractions, schematic
shaper), with ``trig_release`` and ``walk`` read as their benches define them, unless a
section names ``signoff sim``.

An NMOS pair with ``out`` and ``vth`` on its gates was tried first, with a wide tail that
sits in triode at the low common mode. The baseline is only 0.42 to 0.49 V, so at ss_cold
and ff_cold a pair of 200 um a side carried 0.3 uA a side, its first stage had its pole at
11 to 14 MHz, and a 10 fC hit released ``trig`` 40 to 58 ns after ``out`` fell back through
the threshold. A pair that large also couples a fast rise of ``out`` into its drains through
50 fF of gate-drain capacitance, which delayed a 100 fC trigger by 20 ns, and a cascode that
stopped this starved the pair once ``out`` rose above 1 V. It was not kept.

The kept circuit returns to the common-gate pair, whose current is set by its gate bias and
not by the common mode, and gives it a copy of ``vth``. A slow servo (an NMOS pair of
100 um2 a side on ``vth`` and on the copy, a cascoded PMOS mirror and a follower) holds the
copy, ``reference``, within 0.5 mV of the pin at every corner. Four faults were met on the
way:

* Two integrators in the servo loop oscillated until a follower, with a resistor to
  ``vss``, was made to drive ``reference`` directly.
* The servo mirror's two drains sat 0.6 V apart, so channel-length modulation left
  ``reference`` 1 to 2.6 mV under ``vth``. The mirror's diode side now takes its gate one
  NMOS Vgs under its drain, which brings both drains to about 1.3 V and the offset under
  0.2 mV.
* A 10 mV supply step made ``reference`` ring by 5 to 10 mV, and at ff_cold that fired
  ``trig``. The servo's diode node now has its capacitor to ``vdd``, so the mirror's gate
  follows the supply, and the servo's output capacitor is twice as large. The ring is now
  0.7 to 0.9 mV.
* ``out`` couples into the common-gate bias through xm1's gate capacitance, and with the bias
  diode at 1 uA the bias lagged ``out`` by a few millivolts during the slow fall of a pulse.
  The diode now carries 5 uA.

The first PMOS loads and outputs of 1 x 0.5 um units gave 3.7 mV of trip sigma in 30
samples. The kit's pfet_01v8 carries about 3.5 mV of threshold sigma at 2.5 um2 (30 samples
of a pair of diodes), as large as the NMOS, so the loads and outputs were made 1 x 2 um
units with about 0.15 V of resistor degeneration, and the servo mirror 8 x 16 um. The trip
sigma then came to 1.4 to 1.5 mV (30 samples of a ramp on the schematic, and a sum over
the devices' sensitivities that agreed with it).

The drawn discriminator first released ``trig`` 28 to 50 ns after ``out`` fell through the
threshold, against 6 to 24 ns for the schematic (``signoff sim`` of ``trig_release``). Its
wiring puts 36 fF on ``decision``, 38 fF on each load node and 10 fF on ``flip``, which the
0.5 uA load of ``flip`` moved through the first inverter's threshold in 25 ns. ``flip`` now
has 4 uA, the first inverter switches near 0.6 V, and the 50 fF capacitors that had set the
load nodes' poles are gone, since the wiring does it. The clamp on ``decision`` then takes a
quarter of the load current at the trip, and the compensating current ``xpc`` returns part
of it, which leaves the trip 1.2 to 1.8 mV over ``vth`` on the drawn block. Each millivolt of
that offset brings the release 12 ns earlier and the 2 fC trigger about 4 ns later, and the
values that were run are:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - ``xpc``
     - Trip over ``vth``
     - ``trig_release``
     - 2 fC trigger delay
   * - w 1, l 1 (schematic with estimated wiring)
     - -0.6 to -1.5 mV
     - 29 to 55 ns
     - 46 to 60 ns
   * - none (schematic with estimated wiring)
     - +1.4 to +2.6 mV
     - 4 to 16 ns
     - 58 to 76 ns
   * - w 1, l 2 (drawn)
     - +1.8 to +2.4 mV
     - 7.6 to 18.6 ns
     - 57 to 80 ns
   * - w 1, l 1.5 (drawn, kept, before the hysteresis fix below)
     - +1.3 to +1.9 mV
     - 11.6 to 23.8 ns
     - 55 to 76 ns
   * - w 1, l 1.5 with the hysteresis fix (drawn, run I)
     - +1.2 to +1.8 mV
     - 13.5 to 27.0 ns
     - 56 to 76 ns

The hysteresis is a 1 % larger pull-up on ``decision`` while ``trig`` is high, 0.23 to
0.28 mV on the drawn block. The model's noisy records of run H gave no double trigger
without hysteresis, and each millivolt of it delays the release of a 10 fC hit by 12 ns,
because ``out`` falls back through the threshold at only 0.084 to 0.112 mV/ns. Its leg first
shared the degeneration resistor of ``xob``, so switching it on raised the drop on that
resistor and took most of its current back from ``xob``. The drawn block showed 0.06 to
0.10 mV, and 30 mismatch samples of ``disc_trip`` ranged from -0.05 to +0.15 mV, with the
release point above the trip point in some. The leg now has its own source on ``vdd``. The
same 30 samples then give 0.05 to 0.36 mV, and ``trig_release`` at ss_cold rose from 23.8 to
27.0 ns (``signoff sim`` on the drawn block).

The time walk from 2 to 100 fC is 36 to 49 ns against the 35 ns stretch goal (run I). The
100 fC trigger takes 19 to 27 ns, of which about 5 ns pass before ``out`` reaches the
threshold and the rest in the wiring of the common-gate stage's load nodes, ``decision`` and
``flip``. The 2 fC trigger takes 56 to 76 ns, about 30 ns to reach the threshold plus its
own 1.2 to 1.8 mV of trip offset, and then 20 to 35 ns at a few millivolts of overdrive. The
pulse itself accounts for about 27 ns of walk, so the discriminator adds 9 to 22 ns against
the 7 ns that the goal leaves it. The offset that shortens the release lengthens the walk,
and on this drawing a walk inside 35 ns and a release inside 30 ns at ss_cold were not found
together: with the offset near zero the walk was 30 to 35 ns and the release 29 to 55 ns
(schematic with estimated wiring).

CSA bias legs at ss_cold
------------------------

Operating points of the extracted core at ss_cold showed the folded cascode's gate
``vbp2`` 0.174 V above ``vss`` (its comment said 0.3 V), 25 mV across the cascode ``xmb2c``
of its diode leg against a vdsat of 78 mV, and 78 mV across the sink ``xmn3`` against
82 mV. Widening the diode ``xmb2`` alone raised ``vbp2`` but lifted the fold with it, which
left ``xmp1`` 3 mV at a diode width of 0.7 um, and a 5 um ``xmb2c`` of 0.5 um length left its
own sink ``xmb2s`` 30 mV at tt. Four times the fingers of ``xmp2`` take 70 mV off its
gate-source voltage, a short 7.5 um ``xmb2c`` keeps its threshold with less drain voltage,
the sink ``xmn4`` is twice as wide (400 um in 40 fingers) and its degeneration ``xrs`` half
as long. At ss_cold ``vbp2`` is now 0.248 V, ``xmb2c`` keeps 60 mV beyond vdsat and
``xmn3`` 69 mV, and ``xmp1`` keeps its 78 mV. The halved degeneration costs about 8 e of
ENC at ss_hot. ``Mp2`` drawn as one row of 80 fingers failed DRC on metal 1, because the
drawing procedures space fingers of 0.15 um length 5 nm closer than Magic's generator does,
so it is drawn as four stacked rows of 20.

Trip spread of the discriminator under mismatch
-----------------------------------------------

``make mismatch`` judges 30 samples of ``disc_trip`` against two goals of this project: the
trip within 3 mV of the threshold source in every sample, and a sigma of at most 1.6 mV, so
that five sigma fit between the threshold and both the baseline and a 2 fC peak. On this
version the trip lies -1.4 to +4.9 mV from the source with a sigma of 1.63 mV, and three
samples exceed 3 mV. The nominal trip lies 1.2 to 1.8 mV over the source, an offset kept for
the release of ``trig``, so the per-sample goal fails wherever a sample's own offset adds
more than about 1.4 mV. Four attempts are recorded:

1. PMOS loads and outputs of 1 x 0.5 um units without degeneration: 3.7 mV of sigma
   (schematic, 30 samples).
2. Units of 1 x 2 um with 0.15 V of degeneration and an 8 x 16 um servo mirror (this
   version): an estimate of 1.44 mV from the devices' sensitivities, and 1.21, 1.53 and
   1.63 mV in three sets of 30 samples that draw different values. Thirty samples give the
   sigma only within about 13 %.
3. The trip centred on the threshold with a larger compensating current (``xpc`` 1 x 1 um):
   -0.6 to -1.5 mV of nominal trip, but ``trig_release`` rose to 29 to 55 ns against its
   30 ns row (schematic with estimated wiring). Not kept.
4. ``xm1`` and ``xm2`` at twice their area: an estimate of 1.27 mV, but the release grew by
   4 ns, which takes the drawn block past 30 ns at ss_cold. Not kept.

The two goals stay listed in ``signoff/pending`` as ``mismatch_disc_trip``. The specification's
own offset row, the baseline and discriminator offset together, is 0.31 fC sigma against
1 fC (run I).
