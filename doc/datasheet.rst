SCARF datasheet
===============

SCARF is one analog readout channel for a gas proportional counter, on SKY130 at 1.8 V. It
takes the charge of a detector pulse on ``in``, gives a shaped voltage pulse on ``out``
whose height is proportional to that charge, and raises ``trig`` when the pulse crosses a
threshold that you set on ``vth``. It is meant to be placed N times on one chip, with every
copy biased from one reference current.

* Charge gain 8.0 mV/fC with a peaking time of 79 ns at 20 pF of detector capacitance
* ENC 863 e rms at tt and 927 e rms at ss, 85 C with 20 pF
* Linear within 0.16 % of 800 mV from 1 to 100 fC
* Pole-zero cancellation by eight matched copies of the MOS feedback resistor, with an
  undershoot under 0.02 % of the peak for leakage from 10 nA out of ``in`` to 100 nA into it
* Self-trigger with 4 to 6 mV of hysteresis, trigger delay under 87 ns for 2 fC
* 5.1 mW from 1.8 V, drawn core, discriminator and bias tree 0.20 mm\ :sup:`2`
* A real-number SystemVerilog model, fitted to the transistors at each corner, for chip
  simulation

The figures in this list come from run H, except the ENC at tt, which comes from ``make
characterise``.

Figures on this page come from named runs. Run H is ``signoff run`` on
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
T-network's centre node. The discriminator compares ``out`` with ``vth`` in a common-gate
input pair and drives ``trig`` to the rails. A bias tree copies ``iref`` into every block,
with a filtered gate line for each branch.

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
     - 10 uA into the pin, which rests at 0.86 to 0.93 V over the corners
     - reference current
   * - ``vth``
     - input
     - baseline plus threshold
     - discriminator threshold
   * - ``out``
     - output
     - baseline 0.38 to 0.49 V with 1 nA of leakage, +0.8 V at 100 fC
     - shaped pulse, into at most 2 pF
   * - ``trig``
     - output
     - 0 or ``vdd``
     - discriminator output, into one standard-cell input

The levels of ``in`` and ``iref`` come from operating points of the channel of run H at the
four corners.

Connecting SCARF
----------------

Feed ``iref`` with 10 uA from a current source that stays in compliance down to 0.85 V. The
channel draws its bias from it and from ``vdd`` alone, and is settled within 136 us of power
up at -40 C and 1.62 V (row ``startup``, run H).

Connect the detector directly to ``in``. The channel is characterised at 20 pF with 1 nA of
leakage into ``in``, and the tables below give gain, peaking and ENC from 0 to 30 pF. Keep
the leakage between 10 nA out of ``in`` and 300 nA into it (see the leakage section below).

Set ``vth`` through a source of 1 kohm or less, at the baseline of ``out`` plus the
threshold charge times the gain. The baseline is not trimmed, lies between 0.38 and
0.49 V over the corners and crossings with 1 nA of leakage, and moves with the leakage, so
read it from ``out`` with no hits and the detector connected. A threshold of 1 fC is 8 mV
over the baseline, and the discriminator adds its own offset of 0.35 to 0.53 mV over the
corners (row ``disc_trip_point``, run H), with a spread of 2.0 mV sigma between channels
(30 mismatch samples of ``disc_trip``, design notes). ``trig`` stays high until ``out``
falls 4.6 to 5.8 mV under its rising trip point (``model`` bench, run H).

Load ``out`` with at most 2 pF, which the characterisation uses, and ``trig`` with one
standard-cell inverter (``sky130_fd_sc_hd__inv_1``). ``inj`` takes a voltage step through
50 ohm. Ctest is a 7 um MIM unit of about 100 fF, and the charge that reaches ``in`` follows
the MIM corner, so calibrate the test charge with ``in`` clamped rather than from the step.

Pulse shape
-----------

.. image:: pulse_shapes.png

The pulse peaks 79 ns after the charge arrives at tt (run H) and is back at its baseline
within 1 % of the peak about 520 ns after it at 10 and 100 fC (pulse shapes of ``make characterise``). Its height is proportional to the charge
from 1 to 100 fC. The peaking time and gain move with the corners as the figure below shows
(run H). The peaking time follows the RC corner of the shaper and the CSA's pole, from
65.4 ns at ff_cold to 93.5 ns at ss_hot, while the gain stays between -2.9 and +3.8 % of its
typical value.

.. image:: corners.png

Electrical characteristics
--------------------------

Each row holds at every corner of the sign-off: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C),
ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with resistors and capacitors high at
ss and low at ff. The detector is 20 pF with 1 nA of leakage, ``out`` drives 2 pF and the
threshold is 1 fC over the baseline. Min and max are over the corners that the row names.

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
     - 863
     - 927 (ss_hot)
     - at most 1000 at ss_hot
     - channel; ss_hot in run H, tt in ``make characterise``
   * - Peaking time at 10 fC (ns)
     - 65.4
     - 79.5
     - 93.5
     - 60 to 100
     - channel, run H
   * - Charge gain (mV/fC)
     - 7.76
     - 7.99
     - 8.30
     - 6.8 to 9.2
     - channel, run H
   * - Peak nonlinearity, 1 to 100 fC (% of 800 mV)
     - 0.07
     - 0.11
     - 0.16
     - at most 1
     - channel, run H
   * - Undershoot after 100 fC (% of peak)
     - 0.001
     - 0.002
     - 0.003
     - at most 1
     - channel, run H
   * - Baseline and discriminator offset, sigma of 30 samples (fC)
     -
     - 0.47
     -
     - at most 1 at tt
     - channel with mismatch, run H
   * - Power at 1.8 V (mW)
     -
     - 5.08
     -
     - at most 6 at tt
     - channel, run H
   * - CSA loop phase margin, 0 and 20 pF (degrees)
     - 92.1
     - 92.4
     - 93.9
     - at least 50
     - channel and extracted core alone, run H
   * - Shaper loop phase margin (degrees)
     - 70.4
     - 72.1
     - 74.3
     - at least 50
     - channel, run H
   * - Shaper loop gain at 2 MHz, Cpz and copies on its input
     - 11.3
     - 15.8
     - 23.2
     - at least 10 (project row)
     - channel, run H
   * - Start-up at -40 C and 1.62 V, 1 nA into and out of ``in`` (us)
     - 74.9
     - 121 and 83
     - 135
     - at most 200
     - channel, run H
   * - Bad hits in ``chain``, 2 to 100 fC and ``inj``
     - 0
     - 0
     - 0
     - 0
     - channel, run H
   * - Trigger delay of a 2 fC hit (ns)
     - 65.4
     - 71.7
     - 86.6
     - at most 100 (project row)
     - channel, run H
   * - Time walk, 2 to 100 fC (ns)
     - 55.8
     - 59.8
     - 72.1
     - at most 35 (stretch, missed)
     - channel, run H
   * - Supply step of 10 mV, excursion of ``out`` (mV)
     - 0.55
     - 1.06
     - 1.97
     - at most 4 (project row)
     - channel, run H
   * - Supply step of 10 mV, triggers
     - 0
     - 0
     - 0
     - 0 (project row)
     - channel, run H
   * - 10 fC gain change, 10 nA out of ``in`` against 1 nA in (%)
     - -1.27
     - -1.27
     - -0.78
     - within 5 (project row)
     - channel, run H
   * - Spread of ``out`` over 50 us, 10 nA out of ``in`` (mV)
     - 0
     - 0
     - 0
     - at most 2 (project row)
     - channel, run H
   * - 10 fC gain change, 100 nA into ``in`` (%)
     - +0.81
     - +1.51
     - +2.18
     - within 5 (project row)
     - channel, run H
   * - Undershoot after 100 fC, 100 nA into ``in`` (% of peak)
     - 0.013
     - 0.014
     - 0.018
     - at most 1 (project row)
     - channel, run H
   * - Triggers after a -100 fC hit
     - 0
     - 0
     - 0
     - 0 (project row)
     - channel, run H
   * - Recovery of ``out`` within 8 mV after a -100 fC hit (us)
     - 0.43
     - 0.52
     - 0.63
     - at most 10 (project row)
     - channel, run H
   * - Discriminator trip point against ``vth``, slow ramp (mV)
     - +0.35
     - +0.37
     - +0.53
     - within 3 (project row)
     - extracted discriminator alone, run H
   * - Discriminator hysteresis (mV)
     - 4.6
     - 5.4
     - 5.8
     - none
     - channel, ``model`` bench in run H
   * - Bias branch current against its ratio to ``iref`` (%)
     - +0.07
     - +0.49
     - +1.01
     - within 5 (project row)
     - extracted bias tree alone, run H
   * - Model against transistors, 10 fC peak (%)
     - 0.20
     - 0.37
     - 0.49
     - at most 3
     - model and channel, run H
   * - Baseline shift at 250 kHz, 1 to 100 fC (mV)
     -
     - 0.24
     - 0.24 (ss_hot)
     - none
     - model, ``make records``
   * - Hits piled up at 250 kHz (%)
     -
     - 11.4
     - 12.4 (ss_hot)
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
20 pF points equal those of run H.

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
     - 476
     - 515
     - 10.60
     - 10.00
     - 56.1
     - 65.3
   * - 5
     - 574
     - 618
     - 9.75
     - 9.29
     - 63.2
     - 73.8
   * - 10
     - 671
     - 722
     - 9.05
     - 8.69
     - 69.3
     - 81.2
   * - 15
     - 767
     - 825
     - 8.45
     - 8.18
     - 74.7
     - 87.7
   * - 20
     - 863
     - 927
     - 7.93
     - 7.72
     - 79.5
     - 93.5
   * - 25
     - 958
     - 1028
     - 7.48
     - 7.32
     - 83.8
     - 98.8
   * - 30
     - 1052
     - 1128
     - 7.08
     - 6.97
     - 87.8
     - 103.7

Leakage, double pulses and supply
---------------------------------

The feedback resistor Mf carries the detector's leakage of either sign, so the leakage sets
the level of ``csa_out`` and, through the pole-zero copies, the baseline of ``out``. The
baseline rises by about 1.5 mV at tt (1.8 mV at ss_hot) for each nA into ``in`` (``make characterise``), so you
must set ``vth`` from the baseline that you measure with the detector connected, not from a
figure of this page. The channel has no baseline holder.

The 10 fC gain stays within 5 % of its value at 1 nA from 10 nA out of ``in`` to 300 nA
into it, at tt and at ss_hot, and ``out`` settles within 0.13 mV before each hit over that
range. At 30 nA out of ``in`` Mf runs into the replica current of each copy (34 nA at tt)
and the gain leaves the band, and at 1000 nA into ``in`` the baseline rises past 1.5 V.
The undershoot after 100 fC stays under 0.025 % of the peak from 10 nA out to 300 nA in.
These figures come from ``make characterise``: the ``leakage_startup`` bench, which powers
the channel up with the leakage rising alongside the supply and hits it 200 us later, and
the ``undershoot`` bench from an operating point, on a grid of 1, 3, 10, 30, 100, 300 and
1000 nA each way with 50 nA into ``in`` as well.

The leakage rows of the sign-off hold at every corner (run H). With 10 nA out of ``in`` the
10 fC gain moves by -0.8 to -1.3 % against its value with 1 nA into it, and ``out`` stays
flat over the 50 us before the hit. With 100 nA into ``in`` the gain moves by +0.8 to
+2.2 % and the undershoot after 100 fC is at most 0.018 % of the peak.

A hit of the wrong sign (charge drawn out of ``in``) takes ``out`` down to about ``vss``
for a few hundred nanoseconds. Mf and its copies saturate together at the replica current
while Cf discharges, so the pole-zero network still cancels, and ``out`` is back within
8 mV of its baseline 0.43 to 0.63 us after a -100 fC hit, with no trigger, at every corner
(project rows ``negative_hit_triggers`` and ``negative_hit_recovery``, run H). The charge
of such a hit is not measured.

Two hits of 10 fC at tt give two triggers when they are 400 ns apart, and the second then
reads 1.6 % high. At 300 ns they give one trigger and the second reads 5.7 % high. The
sweep's spacings were 100, 150, 200, 300, 400, 600 and 1000 ns, so the double-pulse
resolution lies between 300 and 400 ns for both the triggers and a second peak within 5 %
(``make characterise``). The longer shaping of this version moved it from between 200 and
300 ns.

A 10 mV step on ``vdd`` with 10 ns edges moves ``out`` by 0.55 to 1.97 mV over the corners,
with no trigger (project rows ``supply_step_excursion`` and ``supply_step_triggers``,
run H).

Noise
-----

.. image:: enc_devices.png

The ENC at 20 pF is an estimate from ``.noise`` of the whole channel, integrated from 100 Hz
to 1 GHz at ``out`` and divided by the gain of a 10 fC hit. At ss_hot it is 927 e rms
(run H). The input device M1 gives 766 e of it (621 e thermal, 449 e 1/f), the shaper's
input device 272 e, the CSA's PMOS source 187 e, Mf 138 e, and
each of the source's four degeneration resistors 98 e. The ENC rises by about 19 e per pF of detector
capacitance, from 477 e at 0 pF to 1052 e at 30 pF at tt (``make characterise``).

Rate
----

.. image:: baseline_rate.png

The channel is DC coupled from ``in`` to ``out``, and the pole-zero network brings each
pulse back to its baseline, so that a second hit 600 ns after a first of the same charge
reads within 0.33 % of a lone hit at tt (``make characterise``). At
250 kHz on average, with charges spread evenly from 1 to 100 fC, the level of ``out`` under
each arriving hit is 0.24 mV over the quiet baseline at tt and at ss_hot, and rises to
3.1 mV at 1 MHz. 11.4 % of the hits at tt (12.4 % at ss_hot) land on the tail of an earlier
pulse and peak more than 5 % off their charge. The mean of ``out`` over the record is
18.4 mV over the baseline at tt, most of it the area of the pulses themselves, which is the
shift that an AC-coupled stage after ``out`` would see.

With the noise on, 306 of the 2468 hits of 2 fC or more at tt arrive while ``trig`` is still
high from an earlier pulse and give no edge of their own, and in 4 cases the next hit
arrives before a hit's edge and the two share one edge. No other hit is lost, and no trigger is doubled or spurious.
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
     - 167,350
     - the CSA, its feedback with the series resistors and the pole-zero network; the MIM
       array of Cf and Cpz and the two nfet load capacitors take most of it
   * - ``scarf_disc``
     - 7,209
     - the comparator, with its input pair and mirror interdigitated between dummies
   * - ``scarf_bias``
     - 28,484
     - the reference leg and one channel's eight R-C filtered branches, as two cells

The areas are signoff's figures of run H. Each block passes DRC in the kit's KLayout deck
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
``peak_error_pct``. The fitted parameters of run H are:

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - N (``GAIN``)
     - 8.277
     - 8.286
     - 8.227
     - 8.306
   * - a1 (ns)
     - 63.2
     - 67.4
     - 53.1
     - 57.8
   * - a2 (ns\ :sup:`2`)
     - 302
     - 396
     - 222
     - 219
   * - eps (%)
     - 3.48
     - 2.26
     - 1.29
     - 5.99
   * - tauf (us)
     - 1.29
     - 1.68
     - 1.13
     - 0.93
   * - RT (kohm)
     - 180.9
     - 205.6
     - 193.3
     - 155.3
   * - taus (ns)
     - 53.1
     - 68.0
     - 63.8
     - 40.2
   * - tauz (ns)
     - 31.5
     - 40.0
     - 37.2
     - 24.2
   * - tauc (ns)
     - 1.65
     - 1.90
     - 1.44
     - 1.48
   * - Baseline (V)
     - 0.4272
     - 0.4163
     - 0.4868
     - 0.4496
   * - Noise density (pA/sqrt(Hz))
     - 0.549
     - 0.544
     - 0.467
     - 0.553
   * - Discriminator offset (mV)
     - 0.59
     - 0.68
     - 0.78
     - 0.53
   * - Hysteresis (mV)
     - 5.36
     - 4.87
     - 4.63
     - 5.84
   * - Peak error at 10 fC (%)
     - 0.37
     - 0.25
     - 0.20
     - 0.49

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
(``make characterise``, nonlinearity 0.099 %), the model's peaks (gain 7.960 mV/fC, ``make
records``) lie -0.18 to +0.42 % off. The model has no
swing limit, no large-signal behaviour of Mf, no supply or temperature dependence within
one set of parameters, no start-up and no discriminator delay. Its trigger times are
therefore earlier than the transistors' by the discriminator's delay. At 1 ns steps it runs
a 10 ms record in 243 to 323 s, 41 to 54 times faster than the transistor channel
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
* The time walk from 2 to 100 fC is 56 to 72 ns, which misses the stretch goal of 35 ns, and
  the ENC misses the stretch goal of 700 e. Both are printed by every run and gate nothing.
* The baseline is not trimmed and not held against leakage, so the threshold must be set
  from each channel's own baseline with its detector connected.
* With the threshold 1 fC over the baseline, a 2 fC hit gave no trigger in three of 30
  mismatch samples at tt and two triggers in one (``make mismatch``). The discriminator's
  first stage is too slow for a few millivolts of overdrive on its drawn wiring.
* The shaper is not drawn, so the channel's area and the wiring between blocks are estimates.
