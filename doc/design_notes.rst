SCARF design notes
==================

Each design failure met while building the channel is kept here with its cause and fix.
The figures come from the schematic, in runs of the named bench at the named corner
(``signoff sim``), made on the design as it stood at that step. The current figures are
those of run A in the README.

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
second loop around the output stage had positive gain. The output sink now has its own
200 kohm and 1.25 pF gate filter.

Shaper phase margin of 47 degrees
---------------------------------

With 1 pF of Miller capacitance the shaper loop crossed over at 92 MHz with 47 degrees,
and the pulse depended on the output stage current. The output stage now runs at
300 uA and the Miller capacitor is 1.5 pF, which gave 74 degrees at tt. After the load
capacitor change below, the margin is 107 to 115 degrees over the corners. The loop gain
comes from ``shaper_loop`` by double injection at the output.

Shaper output polarity
----------------------

A shaper made of the CSA cell followed by a second inverting stage does not invert, so
its T-network would close a positive loop. A source follower after the CSA cell cannot
reach the 1.2 V that 100 fC needs at ss_cold. The first stage is therefore the scaled
CSA input device with a 1:1 PMOS mirror, which does not invert, followed by an inverting
PMOS common-source stage with Miller compensation.

Bias noise in the 10 kHz to 1 MHz band
--------------------------------------

The first ``noise`` run gave 2050 e at tt. The chain from detector to ``out`` is a
second-order low-pass with no DC block, so reference noise on the PMOS gates passed in
the 10 kHz to 1 MHz band. The cascode gate reference alone gave 1220 e and the source
gate reference 450 e. Both gates now have 1 Mohm filters into 20 pF and 10 pF pfet
capacitors, and ENC at tt fell to 1068 e.

ENC still above the limit
-------------------------

ENC stays over the 1000 e of the specification at ss_hot. Four attempts are recorded,
each from the ``noise`` bench on the schematic core.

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

At ss_hot the largest terms are M1 (797 e, of which 472 e is 1/f noise), the CSA output
sink (421 e), the PMOS source (387 e) and Rx (317 e). The PMOS source has no headroom for
degeneration at ss_cold, where its gate sits at 0.33 V. The output sink is next in line.
A longer, narrower sink needs more compliance than ``csa_out`` has at ss_hot.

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

Supply rejection is poor in both versions. An ac source on ``vdd`` reaches ``out`` with
+18 dB at 2.5 MHz in the first one and +22 dB at 4 MHz in the present one (plain ngspice
ac runs of the tt ``pulse`` deck). The specification has no supply rejection row, and the paths are not yet
traced. The baseline resistor to ``vdd`` alone gives the -13 dB seen at 10 kHz.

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
node and the source's degenerated top inside the PMOS source array.
