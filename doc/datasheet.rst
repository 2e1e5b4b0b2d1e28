SCARF datasheet
===============

SCARF is one analog readout channel for a gas proportional counter, on SKY130 at 1.8 V. It
takes the charge of a detector pulse on ``in``, gives a shaped voltage pulse on ``out``
whose height is proportional to that charge, and raises ``trig`` when the pulse crosses a
threshold that you set on ``vth``. It is meant to be placed N times on one chip, with every
copy biased from one reference current.

* Charge gain 8.1 mV/fC with a peaking time of 79 ns at 20 pF of detector capacitance
* ENC 870 e rms at tt and 935 e rms at ss, 85 C with 20 pF
* Linear within 0.12 % of 800 mV from 1 to 100 fC, and within 0.10 % in 1 fC steps at tt
* Pole-zero cancellation by eight matched copies of the MOS feedback resistor, with an
  undershoot under 0.02 % of the peak for leakage from 10 nA out of ``in`` to 100 nA into it;
  the self-trigger holds with 1 nA into ``in`` only
* Self-trigger on a threshold input that draws no current, trigger delay under 77 ns for
  2 fC, and an output that drives 1 pF of route
* 5.2 mW from 1.8 V, drawn core, discriminator and bias tree 0.22 mm\ :sup:`2`
* A real-number SystemVerilog model, fitted to the transistors at each corner, for chip
  simulation

The figures in this list come from run I, except the ENC at tt, which comes from ``make
characterise``.

Figures on this page come from named runs. Run I is ``signoff run`` on
``signoff/scarf.toml``, ``scarf_core.toml``, ``scarf_disc.toml`` and ``scarf_bias.toml`` on
this version. Its channel benches simulate the drawn core, discriminator and bias tree from
their capacitance-only extractions with the schematic shaper, and each block's own
configuration simulates that block's extraction alone. ``make characterise``, ``make
crossings``, ``make mismatch`` and ``make records`` are the sweeps and long records that CI
does not run, on the same netlists, and their results are in ``doc/characterisation.rst``,
``doc/crossings.rst``, ``doc/mismatch.rst`` and ``doc/records.rst``.

Block diagram
-------------

.. image:: block_diagram.png

The charge-sensitive amplifier (CSA) integrates the detector current on Cf, a 1 pF MIM
capacitor. Mf, a long nfet near weak inversion in series with about 0.5 Mohm of poly
resistor, discharges Cf with a time constant of about a microsecond. Eight copies of Mf
behind a ninth of that resistance, and Cpz (eight times Cf), feed the shaper's summing node
directly, so the CSA's slow exponential becomes a short current pulse of eight times the
detector charge (pole-zero cancellation). Mf and its copies share one gate, which a replica
sets from ``vref``, a single finger of the input device at its own current density, so the
cancellation holds over process, supply and temperature. The replica gives each copy about
34 nA, so Mf carries leakage out of ``in`` as well as into it. A further 44 kohm in series
with Mf alone cancels the tail that the CSA's own rise time would leave.

The shaper is a feedback amplifier with a T-network of two resistors Rs and two capacitors
Cs, which gives a second-order pulse with a zero. Its baseline is set by a resistor from the
T-network's centre node. The discriminator compares ``out`` with a copy of ``vth`` in a
common-gate NMOS pair, whose current is set by its gate bias rather than by the low common
mode of the baseline. A slow servo holds the copy on ``vth``, which it senses on gates only,
so the pin draws no current. The pair's PMOS loads feed current mirrors into a clamped
decision node, and three inverters drive ``trig`` to the rails. A bias tree copies ``iref``
into every block, with a filtered gate line for each branch.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 32 44

   * - Port
     - Direction
     - Level
     - Use
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
     - one supply for every block
   * - ``in``
     - input
     - 0.58 to 0.67 V DC over the corners
     - detector electrode, positive charge only
   * - ``inj``
     - input
     - a step of Q / 100 fF
     - test charge through Ctest
   * - ``iref``
     - input
     - 10 uA into the pin, which rests at 0.86 to 0.93 V at the four corners and lower at
       ff and 85 C
     - reference current
   * - ``vth``
     - input
     - baseline plus a threshold of 1 fC as characterised (a few tens of fC fail), from a
       source of up to 10 kohm
     - discriminator threshold, on gates only
   * - ``out``
     - output
     - baseline 0.38 to 0.49 V with 1 nA of leakage, 0.56 mV lower for each degree warmer
       (so ``vth`` is set again when the temperature moves), +0.8 V at 100 fC
     - shaped pulse, into at most 2 pF
   * - ``trig``
     - output
     - 0 or ``vdd``
     - discriminator output, onto a route of up to 1 pF and the next gate

The level of ``in`` comes from the ``chain`` bench of run I at the four corners, that of
``iref`` from operating points of the channel of run H, the previous version, whose bias tree
is unchanged, and the fall of ``out`` with temperature from its baselines at ss_cold and
ss_hot in run I, on the channel with its drawn blocks extracted.

Connecting SCARF
----------------

Feed ``iref`` with 10 uA from a current source that stays in compliance below the pin's
level, which is lower at ff and 85 C than the 0.86 to 0.93 V of the four corners. The
channel draws its bias from it and from ``vdd`` alone, and is settled within 121 us of power
up at -40 C and 1.62 V (row ``startup``, run I).

Connect the detector directly to ``in``. The channel is characterised at 20 pF with 1 nA of
leakage into ``in``, and the tables below give gain, peaking and ENC from 0 to 30 pF. The
gain and the undershoot hold for leakage from 10 nA out of ``in`` to 300 nA into it, but the
self-trigger holds with 1 nA into ``in`` only (see the leakage section below).

Set ``vth`` at the baseline of ``out`` plus the threshold charge times the gain. The trigger
is characterised with a 1 fC threshold. Thresholds of a few tens of fC fail: the threshold
servo cannot follow ``vth`` that far over the baseline, and hits below the threshold
trigger. The pin drives only gates. Its DC current is under 2 fA in simulation at every
corner (project row ``vth_current``, run I), so a threshold DAC of 10 kohm, which every
bench uses, moves the threshold by under 1 uV. The baseline is not trimmed, lies between
0.38 and 0.49 V over the corners and crossings with 1 nA of leakage, and moves with the
leakage, so read it from ``out`` with no hits and the detector connected. It also falls by
0.56 mV for each degree that the temperature rises (ss_cold against ss_hot, run I), so set
``vth`` again from the baseline whenever the temperature moves. A threshold of 1 fC is 8 mV
over the baseline, so some 14 degrees of cooling bring the baseline up to it, and a few more
leave ``trig`` high with no hit. The discriminator trips 1.2 to 1.8 mV over ``vth`` on a
slow ramp (row ``disc_trip_point``, run I), with a spread of 1.6 mV sigma between channels
(30 mismatch samples of ``disc_trip``, ``make mismatch``), and releases 0.23 to 0.28 mV
under its trip point. On a slow ramp ``trig`` toggles several times as ``out`` falls back
through the release point, while shaped pulses give one edge each way. The trip offset is
kept on purpose, because each millivolt of it releases ``trig`` 12 ns earlier after a hit.

Load ``out`` with at most 2 pF, which the characterisation uses. ``trig`` is driven by a
CMOS stage of a 1 um NMOS and a 2 um PMOS at the minimum length, and into 1 pF it rises in 5.2 to 9.0 ns and falls in 2.7 to 5.6 ns from 10 to 90 % (``trig_release``,
run I). The benches load it with 0.5 pF and one kit inverter, and the release row with
1 pF. Its edges return about 1 pF times the supply through ``vdd`` and ``vss``, so route
``trig`` away from ``in``, ``inj`` and ``sum`` of any channel. ``inj`` takes a voltage step through
50 ohm. Ctest is a 7 um MIM unit of about 100 fF, and the charge that reaches ``in`` follows
the MIM corner, so calibrate the test charge with ``in`` clamped rather than from the step.

Pulse shape
-----------

.. image:: pulse_shapes.png

The pulse peaks 79 ns after the charge arrives at tt (run I) and is back at its baseline
within 1 % of the peak about 520 ns after it at 10 and 100 fC (pulse shapes of ``make characterise``). Its height is proportional to the charge
from 1 to 100 fC. The peaking time and gain move with the corners as the figure below shows
(run I). The peaking time follows the RC corner of the shaper and the CSA's pole, from
65.0 ns at ff_cold to 93.3 ns at ss_hot, while the gain stays between -3.2 and +3.5 % of its
typical value.

.. image:: corners.png

Electrical characteristics
--------------------------

Each row holds at every corner of the sign-off: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C),
ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with resistors and capacitors high at
ss and low at ff. The detector is 20 pF with 1 nA of leakage, ``out`` drives 2 pF, the
threshold is 1 fC over the baseline at the ``vth`` pin, which a source drives through
10 kohm, and ``trig`` drives 0.5 pF and a kit inverter. Min and max are over the corners that
the row names.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 17 26

   * - Characteristic
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Source
   * - ENC, 20 pF, estimate from ``.noise`` (e rms)
     -
     - 870
     - 935 (ss_hot)
     - at most 1000 at ss_hot
     - channel; ss_hot in run I, tt in ``make characterise``
   * - Peaking time at 10 fC (ns)
     - 65.0
     - 79.1
     - 93.3
     - 60 to 100
     - channel, run I
   * - Charge gain (mV/fC)
     - 7.81
     - 8.07
     - 8.36
     - 6.8 to 9.2
     - channel, run I
   * - Peak nonlinearity, 1 to 100 fC (% of 800 mV)
     - 0.08
     - 0.12
     - 0.12
     - at most 1
     - channel, run I
   * - Undershoot after 100 fC (% of peak)
     - 0.002
     - 0.003
     - 0.009
     - at most 1
     - channel, run I
   * - Baseline and discriminator offset, sigma of 30 samples (fC)
     -
     - 0.31
     -
     - at most 1 at tt
     - channel with mismatch, run I
   * - Power at 1.8 V (mW)
     -
     - 5.23
     -
     - at most 6 at tt
     - channel, run I
   * - CSA loop phase margin, 0 and 20 pF (degrees)
     - 91.8
     - 92.2
     - 93.5
     - at least 50
     - channel and extracted core alone, run I
   * - Shaper loop phase margin (degrees)
     - 70.2
     - 71.7
     - 73.9
     - at least 50
     - channel, run I
   * - Shaper loop gain at 2 MHz, Cpz and copies on its input
     - 11.3
     - 15.7
     - 23.0
     - at least 10 (project row)
     - channel, run I
   * - Start-up at -40 C and 1.62 V, 1 nA into and out of ``in`` (us)
     - 74.8
     - 107 and 83
     - 121
     - at most 200
     - channel, run I
   * - Bad hits in ``chain``, 2 to 100 fC and ``inj``
     - 0
     - 0
     - 0
     - 0
     - channel, run I
   * - Trigger delay of a 2 fC hit, threshold 1 fC at the pin (ns)
     - 55.7
     - 65.3
     - 76.2
     - at most 100 (project row)
     - channel, run I
   * - Trigger delay of a 100 fC hit (ns)
     - 19.3
     - 23.1
     - 27.0
     - none
     - channel, ``walk`` in run I
   * - Time walk, 2 to 100 fC (ns)
     - 36.4
     - 42.3
     - 49.2
     - at most 35 (stretch, missed)
     - channel, run I
   * - Release of ``trig`` into 1 pF after ``out`` falls through the threshold, 10 fC (ns)
     - 13.5
     - 18.0
     - 27.0
     - at most 30 (project row)
     - channel, run I
   * - DC current through the ``vth`` pin, channel idle (fA)
     - 0.09
     - 0.59
     - 1.50
     - at most 80 nA (project row)
     - channel, run I
   * - Supply step of 10 mV, excursion of ``out`` (mV)
     - 0.73
     - 0.89
     - 1.84
     - at most 4 (project row)
     - channel, run I
   * - Supply step of 10 mV, triggers
     - 0
     - 0
     - 0
     - 0 (project row)
     - channel, run I
   * - 10 fC gain change, 10 nA out of ``in`` against 1 nA in (%)
     - -1.23
     - -1.23
     - -0.74
     - within 5 (project row)
     - channel, run I
   * - Spread of ``out`` over 50 us, 10 nA out of ``in`` (mV)
     - 0
     - 0
     - 0.09
     - at most 2 (project row)
     - channel, run I
   * - 10 fC gain change, 100 nA into ``in`` (%)
     - +0.55
     - +1.39
     - +2.02
     - within 5 (project row)
     - channel, run I
   * - Undershoot after 100 fC, 100 nA into ``in`` (% of peak)
     - 0.012
     - 0.012
     - 0.018
     - at most 1 (project row)
     - channel, run I
   * - Triggers after a -100 fC hit
     - 0
     - 0
     - 0
     - 0 (project row)
     - channel, run I
   * - Recovery of ``out`` within 8 mV after a -100 fC hit (us)
     - 0.42
     - 0.53
     - 0.64
     - at most 10 (project row)
     - channel, run I
   * - Discriminator trip point against the threshold source behind 10 kohm, slow ramp (mV)
     - +1.22
     - +1.50
     - +1.82
     - within 3 (project row)
     - extracted discriminator alone, run I
   * - Discriminator hysteresis, slow ramp (mV); ``trig`` toggles several times as
       ``out`` falls back through the release point
     - 0.23
     - 0.28
     - 0.28
     - none
     - extracted discriminator alone, ``disc_trip`` in run I
   * - Bias branch current against its ratio to ``iref`` (%)
     - +0.07
     - +0.49
     - +1.01
     - within 5 (project row)
     - extracted bias tree alone, run I
   * - Model against transistors, 10 fC peak (%)
     - 0.24
     - 0.39
     - 0.52
     - at most 3
     - model and channel, run I
   * - Baseline shift at 250 kHz, 1 to 100 fC (mV)
     -
     - 0.18
     - 0.18 (ss_hot)
     - none
     - model, ``make records``
   * - Hits piled up at 250 kHz (%)
     -
     - 11.2
     - 12.1 (ss_hot)
     - none
     - model, ``make records``

"Channel" means the drawn core, discriminator and bias tree from their extractions with
the schematic shaper.

Detector capacitance
--------------------

.. image:: cdet_enc.png

.. image:: cdet_gain.png

.. image:: cdet_peaking.png

The CSA's pole slows down as the detector capacitance grows, so the gain falls and the
peaking time rises with it. The table gives the points of the figures, from the ``noise``
and ``pulse`` benches with the detector capacitance swept (``make characterise``). The
20 pF points equal those of run I.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Cdet (pF)
     - ENC tt (e)
     - ENC ss_hot (e)
     - Gain tt (mV/fC)
     - Gain ss_hot (mV/fC)
     - Peaking tt (ns)
     - Peaking ss_hot (ns)
   * - 0
     - 479
     - 518
     - 10.69
     - 10.05
     - 55.7
     - 65.0
   * - 5
     - 577
     - 623
     - 9.84
     - 9.35
     - 62.8
     - 73.5
   * - 10
     - 676
     - 728
     - 9.14
     - 8.75
     - 68.9
     - 80.9
   * - 15
     - 773
     - 832
     - 8.54
     - 8.23
     - 74.3
     - 87.4
   * - 20
     - 870
     - 935
     - 8.02
     - 7.78
     - 79.1
     - 93.3
   * - 25
     - 966
     - 1038
     - 7.57
     - 7.38
     - 83.4
     - 98.6
   * - 30
     - 1061
     - 1139
     - 7.17
     - 7.02
     - 87.4
     - 103.5

Leakage, double pulses and supply
---------------------------------

The feedback resistor Mf carries the detector's leakage of either sign, so the leakage sets
the level of ``csa_out`` and, through the pole-zero copies, the baseline of ``out``. The
baseline rises by about 1.5 mV at tt (1.8 mV at ss_hot) for each nA into ``in`` (``make characterise``), so you
must set ``vth`` from the baseline that you measure with the detector connected, not from a
figure of this page. The channel has no baseline holder.

The 10 fC gain stays within 5 % of its value at 1 nA from 10 nA out of ``in`` to 300 nA
into it, at tt and at ss_hot, and ``out`` settles within 0.12 mV before each hit over that
range. At 30 nA out of ``in`` Mf runs into the replica current of each copy (34 nA at tt)
and the gain leaves the band, and at 1000 nA into ``in`` the baseline rises past 1.5 V.
The undershoot after 100 fC stays under 0.036 % of the peak from 10 nA out to 300 nA in.
These figures come from ``make characterise``: the ``leakage_startup`` bench, which powers
the channel up with the leakage rising alongside the supply and hits it 200 us later, and
the ``undershoot`` bench from an operating point, on a grid of 1, 3, 10, 30, 100, 300 and
1000 nA each way with 50 nA into ``in`` as well.

The leakage rows of the sign-off hold at every corner (run I). With 10 nA out of ``in`` the
10 fC gain moves by -0.7 to -1.2 % against its value with 1 nA into it, and ``out`` stays
within 0.09 mV over the 50 us before the hit. With 100 nA into ``in`` the gain moves by +0.5
to +2.0 % and the undershoot after 100 fC is at most 0.018 % of the peak.

These leakage ranges hold for the gain and the undershoot only. The self-trigger is
characterised with 1 nA into ``in``. With 100 nA or more into ``in``, and ``vth`` set 1 fC
over the raised baseline, it fails: one hit gives several triggers, or none. At 300 nA the
baseline lies at 0.89 V at tt and 0.94 V at ss_hot (``make characterise``), and the largest
hits clip at the supply.

A hit of the wrong sign (charge drawn out of ``in``) takes ``out`` down to about ``vss``
for a few hundred nanoseconds. Mf and its copies saturate together at the replica current
while Cf discharges, so the pole-zero network still cancels, and ``out`` is back within
8 mV of its baseline 0.42 to 0.64 us after a -100 fC hit, with no trigger, at every corner
(project rows ``negative_hit_triggers`` and ``negative_hit_recovery``, run I). The charge
of such a hit is not measured.

Two hits of 10 fC at tt give two triggers when they are 400 ns apart, and the second then
reads 1.5 % high. At 300 ns they give one trigger and the second reads 5.5 % high. The
sweep's spacings were 100, 150, 200, 300, 400, 600 and 1000 ns, so the double-pulse
resolution lies between 300 and 400 ns for both the triggers and a second peak within 5 %
(``make characterise``).

A 10 mV step on ``vdd`` with 10 ns edges moves ``out`` by 0.73 to 1.84 mV over the corners,
with no trigger (project rows ``supply_step_excursion`` and ``supply_step_triggers``,
run I).

Noise
-----

.. image:: enc_devices.png

The ENC at 20 pF is an estimate from ``.noise`` of the whole channel, integrated from 100 Hz
to 1 GHz at ``out`` and divided by the gain of a 10 fC hit. At ss_hot it is 935 e rms
(run I). The input device M1 gives 768 e of it (623 e thermal, 449 e 1/f), the shaper's
input device 269 e, the CSA's PMOS source 188 e, Mf 138 e, the output sink ``xmn3`` 128 e,
and each of the source's four degeneration resistors 98 e. The ENC rises by about 19 e per pF of
detector capacitance, from 479 e at 0 pF to 1061 e at 30 pF at tt (``make characterise``).

Rate
----

.. image:: baseline_rate.png

The channel is DC coupled from ``in`` to ``out``, and the pole-zero network brings each
pulse back to its baseline, so that a second hit 600 ns after a first of the same charge
reads within 0.24 % of a lone hit at tt (``make characterise``). At
250 kHz on average, with charges spread evenly from 1 to 100 fC, the level of ``out`` under
each arriving hit is 0.18 mV over the quiet baseline at tt and at ss_hot, and rises to
2.5 mV at 1 MHz. 11.2 % of the hits at tt (12.1 % at ss_hot) land on the tail of an earlier
pulse and peak more than 5 % off their charge. The mean of ``out`` over the record is
18.4 mV over the baseline at tt, most of it the area of the pulses themselves, which is the
shift that an AC-coupled stage after ``out`` would see.

With the noise on, 239 of the 2468 hits of 2 fC or more at tt arrive while ``trig`` is still
high from an earlier pulse and give no edge of their own, and in 4 cases the next hit
arrives before a hit's edge and the two share one edge. No other hit is lost, and no trigger
is doubled or spurious, with the discriminator's hysteresis or without it.
These figures come from the model (``make records``), and the figure above plots the
baseline shift against the rate at both corners.

Layout
------

.. image:: scarf_core.png

.. image:: scarf_disc.png

.. image:: scarf_bias.png

Three of the four blocks are drawn, each by one Magic script from the kit's device
generators. The shaper is not drawn yet, so the channel's area is not known.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Area (um\ :sup:`2`)
     - Contents
   * - ``scarf_core``
     - 168,360
     - the CSA, its feedback with the series resistors and the pole-zero network; the MIM
       array of Cf and Cpz and the two nfet load capacitors take most of it
   * - ``scarf_disc``
     - 20,142
     - the threshold servo and the comparator, each matched group interdigitated between
       dummies; 0.75 pF of MIM and 0.2 mm of poly resistor take most of it
   * - ``scarf_bias``
     - 28,484
     - the reference leg and one channel's eight R-C filtered branches, as two cells

The areas are signoff's figures of run I. Each block passes DRC in the kit's KLayout deck
and Magic's rules and matches its schematic in LVS.

Real-number model
-----------------

``model/scarf_channel.sv`` is a real-number SystemVerilog model of the channel for chip
simulation in Icarus Verilog (``iverilog -g2012``). It takes the detector current and gives
``out`` as a real voltage and ``trig`` as a logic signal. Each section is a module that
updates once per sample clock, by the bilinear transform of its transfer function:

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Module
     - Transfer function
     - Parameters
   * - ``scarf_csa_pz``
     - Isum = -N [ (1 - eps) / (1 + s a1 + s\ :sup:`2` a2) + eps / (1 + s tauf) ] Idet
     - ``GAIN`` (N), ``A1``, ``A2``, ``EPS``, ``TAUF``
   * - ``scarf_shaper``
     - Vout = -RT (1 + s tauz) / ((1 + s taus)\ :sup:`2` (1 + s tauc)) Isum
     - ``RT``, ``TAUS``, ``TAUZ``, ``TAUC``
   * - ``scarf_noise``
     - white input current of density ``NOISE_DENSITY``, Gaussian from a seed
     - ``NOISE_DENSITY``, ``SEED``
   * - ``scarf_disc``
     - ``trig`` rises above ``vth`` + offset and falls below it less the hysteresis
     - ``DISC_OFFSET``, ``HYSTERESIS``
   * - ``scarf_channel``
     - out = baseline + Vout, with the noise added to Idet
     - the above, ``BASELINE`` and ``DT``

The ``model`` bench of ``signoff/scarf.toml`` fits the parameters at each corner from block
runs on the same netlists as the transistor benches: the core with the real shaper on its
summing node (a current probe between them gives Isum), the shaper with the real Cpz and
copies on its input (a test current at the summing node), a slow ramp through the
discriminator's threshold, and ``.noise`` of the whole channel. It writes them to
``model_parameters.txt`` in its run folder, runs the model on a 10 fC hit, runs the whole
transistor channel on the same hit, and prints the difference of the two peaks as
``peak_error_pct``. The fitted parameters of run I are:

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - N (``GAIN``)
     - 8.276
     - 8.283
     - 8.227
     - 8.303
   * - a1 (ns)
     - 62.6
     - 67.0
     - 52.3
     - 57.2
   * - a2 (ns\ :sup:`2`)
     - 301
     - 398
     - 221
     - 217
   * - eps (%)
     - 2.76
     - 1.75
     - 1.04
     - 5.10
   * - tauf (us)
     - 1.25
     - 1.60
     - 1.01
     - 0.92
   * - RT (kohm)
     - 180.9
     - 205.6
     - 193.3
     - 155.2
   * - taus (ns)
     - 53.1
     - 68.0
     - 63.9
     - 40.2
   * - tauz (ns)
     - 31.5
     - 40.1
     - 37.3
     - 24.2
   * - tauc (ns)
     - 1.67
     - 1.91
     - 1.45
     - 1.49
   * - Baseline (V)
     - 0.4274
     - 0.4166
     - 0.4869
     - 0.4498
   * - Noise density (pA/sqrt(Hz))
     - 0.555
     - 0.550
     - 0.472
     - 0.558
   * - Discriminator offset (mV)
     - 1.79
     - 1.73
     - 1.06
     - 1.94
   * - Hysteresis (mV)
     - 0.48
     - 0.51
     - 0.44
     - 0.43
   * - Peak error at 10 fC (%)
     - 0.39
     - 0.28
     - 0.24
     - 0.52

The fit gives the quadratic's coefficients a1 (in seconds) and a2 (in seconds squared)
directly, without splitting them into time constants. The pole-zero branch has no
resistor of its own, and the quadratic carries the CSA's pole together with the settling
of the summing node, which the shaper holds with a finite loop gain. The bench prints them
as ``a1_ns`` and ``a2_ns2``. eps and tauf describe the residual tail of the pole-zero
cancellation, whose current has the same sign as the pulse and decays over about a
microsecond.

The noise is an estimate from ``.noise``: its density is chosen so that the model's output
noise from 100 Hz to 1 GHz equals the transistors' total at the same corner. In a 1 ms run
without hits the model gives 1100 uV rms at tt against 1096 uV from ``.noise``
(``make records``). The density is white, so the 1/f share of the transistors' noise is not
reproduced in the spectrum, only in the total.

To run the model, compile it with the parameters of a corner, for example
``iverilog -g2012 -Pscarf_channel_tb.GAIN=8.277 ... model/scarf_channel.sv
model/scarf_channel_tb.sv``, and run ``vvp`` with ``+hits=FILE``, a list of
``time_ns charge_fc`` lines. The testbench writes ``out`` and ``trig`` (``+wave=FILE``) and
each hit's level and peak with the edges of ``trig`` (``+events=FILE``).

The model is linear. Against the transistors' peaks in 1 fC steps from 1 to 100 fC at tt
(``make characterise``, nonlinearity 0.100 %), the model's peaks (gain 8.053 mV/fC, ``make
records``) lie -0.07 to +0.43 % off. The model has no
swing limit, no large-signal behaviour of Mf, no supply or temperature dependence within
one set of parameters, no start-up, no discriminator delay and none of the toggles of
``trig`` on a slow ramp through the release point. Its trigger times are
therefore earlier than the transistors' by the discriminator's delay. At 1 ns steps it runs
a 10 ms record in 188 to 198 s, 78 to 173 times faster than the transistor channel
(``make records``, wall-clock time on a shared machine, so the ratio moves from run to
run).

What SCARF does not do
----------------------

* It measures positive charge only, flowing into ``in``. The range of 1 to 100 fC is
  characterised for that sign alone. A hit of the other sign is only shown to leave no
  trigger and to recover within a microsecond, and the discriminator fires only on pulses
  above the baseline.
* It has no logic of its own: no counter, no register and no digital interface. There is
  therefore no synthesis flow and no logic fault in the project.
* The time walk from 2 to 100 fC is 36 to 49 ns with the threshold at the pin, which misses
  the stretch goal of 35 ns, and the ENC misses the stretch goal of 700 e. Both are printed by
  every run and gate nothing. The walk is limited by the discriminator's 20 to 35 ns at a few
  millivolts of overdrive on its drawn wiring, and by the trip offset of 1.2 to 1.8 mV that
  keeps the release of ``trig`` inside 30 ns.
* The baseline is not trimmed and not held against leakage, so the threshold must be set
  from each channel's own baseline with its detector connected.
* The release of ``trig`` moves by about 12 ns for each millivolt of a channel's own trip
  offset, whose spread is 1.6 mV sigma, so the 30 ns of the release row hold for
  the nominal channel and not for every channel.
* The shaper is not drawn, so the channel's area and the wiring between blocks are estimates.
