SCARF datasheet
===============

SCARF is one analog readout channel for a gas proportional counter, on SKY130 at 1.8 V. It
takes the charge of a detector pulse on ``in``, gives a shaped voltage pulse on ``out``
whose height is proportional to that charge, and raises ``trig`` when the pulse crosses a
threshold that you set on ``vth``. It is meant to be placed N times on one chip, with every
copy biased from one reference current.

* Charge gain 7.9 mV/fC with a peaking time of 81 ns at 20 pF of detector capacitance
* ENC 887 e rms at tt and 943 e rms at ss, 85 C with 20 pF
* Linear within 0.14 % of 800 mV from 1 to 100 fC
* Pole-zero cancellation by eight matched copies of the MOS feedback resistor, with an
  undershoot under 0.03 % of the peak
* Self-trigger with 3 to 5 mV of hysteresis, trigger delay under 86 ns for 2 fC
* 5.1 mW from 1.8 V, core area 0.16 mm\ :sup:`2`
* A real-number SystemVerilog model, fitted to the transistors at each corner, for chip
  simulation

The figures in this list come from run G on the extracted core, except the ENC at tt, which
comes from ``make characterise`` on the extracted core, and the area, from run C.

Figures on this page come from named runs. Run G is ``signoff run signoff/scarf.toml`` on
this version, and run C is ``signoff run signoff/scarf_core.toml`` on the same version. Both
simulate the extracted core (the project's capacitance-only extraction of the drawn
``scarf_core``) with the schematic shaper, discriminator and bias tree. ``make
characterise`` and ``make records`` are the sweeps and long records that CI does not run,
and their results are in ``doc/characterisation.rst`` and ``doc/records.rst``.

Block diagram
-------------

.. image:: block_diagram.png

The charge-sensitive amplifier (CSA) integrates the detector current on Cf, a 1 pF MIM
capacitor. Mf, a long nfet in weak inversion, discharges Cf with a time constant of a few
microseconds. Eight copies of Mf and Cpz (eight times Cf, in series with Rx) feed the
shaper's summing node, so the CSA's slow exponential becomes a short current pulse of eight
times the detector charge (pole-zero cancellation). Mf and its copies share one gate, which
a replica sets from ``vref``, a single finger of the input device at its own current
density, so the cancellation holds over process, supply and temperature.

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
     - about 0.6 V DC
     - detector electrode, positive charge only
   * - ``inj``
     - input
     - a step of Q / 100 fF
     - test charge through Ctest
   * - ``iref``
     - input
     - 10 uA into the pin, which rests at 0.86 to 0.93 V
     - reference current
   * - ``vth``
     - input
     - baseline plus threshold
     - discriminator threshold
   * - ``out``
     - output
     - baseline 0.39 to 0.50 V, +0.8 V at 100 fC
     - shaped pulse, into at most 2 pF
   * - ``trig``
     - output
     - 0 or ``vdd``
     - discriminator output, into one standard-cell input

Connecting SCARF
----------------

Feed ``iref`` with 10 uA from a current source that stays in compliance down to 0.85 V. The
channel draws its bias from it and from ``vdd`` alone, and is settled within 139 us of power
up at -40 C and 1.62 V (row ``startup``, run G).

Connect the detector directly to ``in``. The channel is characterised at 20 pF with 1 nA of
leakage into ``in``, and the tables below give gain, peaking and ENC from 0 to 30 pF. Keep
the leakage between 1 nA out of ``in`` and 100 nA into it (see the leakage section below).

Set ``vth`` through a source of 1 kohm or less, at the baseline of ``out`` plus the
threshold charge times the gain. The baseline is not trimmed: it lies between 0.39 and
0.50 V over the corners, so read it from ``out`` with no hits, or from a copy without a
detector. A threshold of 1 fC is 8 mV over the baseline, and the discriminator adds its own
offset of 0.4 mV at tt (model fit, run G). ``trig`` stays high until ``out`` falls 4.1 mV
under its rising trip point.

Load ``out`` with at most 2 pF, which the characterisation uses, and ``trig`` with one
standard-cell inverter (``sky130_fd_sc_hd__inv_1``). ``inj`` takes a voltage step through
50 ohm. Ctest is a 7 um MIM unit of about 100 fF, and the charge that reaches ``in`` follows
the MIM corner, so calibrate the test charge with ``in`` clamped rather than from the step.

Pulse shape
-----------

.. image:: pulse_shapes.png

The pulse peaks 81 ns after the charge arrives at tt (run G) and is back at its baseline
about 400 ns after it (pulse shapes of ``make characterise``, extracted core). Its height is proportional to the charge from 1 to 100 fC. The peaking time
and gain move with the corners as the figure below shows (run G). The peaking time follows
the RC corner of the shaper and the pole-zero network, from 64.7 ns at ff_cold to 98.4 ns at
ss_hot, while the gain stays between -3.2 and +4.2 % of its typical value.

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
     - 887
     - 943 (ss_hot)
     - at most 1000 at ss_hot
     - extracted core; ss_hot in run G, tt in ``make characterise``
   * - Peaking time at 10 fC (ns)
     - 64.7
     - 81.1
     - 98.4
     - 60 to 100
     - extracted core, run G
   * - Charge gain (mV/fC)
     - 7.64
     - 7.89
     - 8.22
     - 6.8 to 9.2
     - extracted core, run G
   * - Peak nonlinearity, 1 to 100 fC (% of 800 mV)
     - 0.02
     - 0.08
     - 0.14
     - at most 1
     - extracted core, run G
   * - Undershoot after 100 fC (% of peak)
     - 0
     - 0
     - 0.022
     - at most 1
     - extracted core, run G
   * - Baseline and discriminator offset, sigma of 30 samples (fC)
     -
     - 0.32
     -
     - at most 1 at tt
     - extracted core with mismatch, run G
   * - Power at 1.8 V (mW)
     -
     - 5.07
     -
     - at most 6 at tt
     - extracted core, run G
   * - CSA loop phase margin, 0 and 20 pF (degrees)
     - 95.1
     - 95.8
     - 96.8
     - at least 50
     - extracted core, runs G and C
   * - Shaper loop phase margin (degrees)
     - 71.6
     - 75.4
     - 76.3
     - at least 50
     - extracted core, run G
   * - Shaper loop gain at 2 MHz, Cpz and Rx on its input
     - 11.4
     - 16.8
     - 26.1
     - at least 10 (project row)
     - extracted core, run G
   * - Start-up at -40 C and 1.62 V, 1 nA into and out of ``in`` (us)
     - 117
     - 126 and 129
     - 139
     - at most 200
     - extracted core, run G
   * - Bad hits in ``chain``, 2 to 100 fC and ``inj``
     - 0
     - 0
     - 0
     - 0
     - extracted core, run G
   * - Trigger delay of a 2 fC hit (ns)
     - 52.4
     - 67.6
     - 85.1
     - at most 100 (project row)
     - extracted core, run G
   * - Time walk, 2 to 100 fC (ns)
     - 40.8
     - 53.1
     - 67.2
     - at most 35 (stretch, missed)
     - extracted core, run G
   * - Supply step of 10 mV, excursion of ``out`` (mV)
     - 0.75
     - 1.13
     - 1.98
     - at most 4 (project row)
     - extracted core, run G
   * - Supply step of 10 mV, triggers
     - 0
     - 0
     - 0
     - 0 (project row)
     - extracted core, run G
   * - Discriminator hysteresis (mV)
     - 3.14
     - 4.10
     - 4.69
     - none
     - extracted core, ``model`` bench in run G
   * - Model against transistors, 10 fC peak (%)
     - 0.11
     - 0.30
     - 0.53
     - at most 3
     - model and extracted core, run G
   * - Baseline shift at 250 kHz, 1 to 100 fC (mV)
     -
     - 0.37
     - 0.28 (ss_hot)
     - none
     - model, ``make records``
   * - Hits piled up at 250 kHz (%)
     -
     - 9.0
     - 9.6 (ss_hot)
     - none
     - model, ``make records``

Detector capacitance
--------------------

.. image:: cdet_enc.png

.. image:: cdet_gain.png

.. image:: cdet_peaking.png

The CSA's pole and the pole-zero branch both slow down as the detector capacitance grows,
so the gain falls and the peaking time rises with it. The table gives the points of the
figures, from the ``noise`` and ``pulse`` benches with the detector capacitance swept
(``make characterise``, extracted core). The 20 pF points equal those of run G.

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
     - 494
     - 532
     - 10.59
     - 9.86
     - 64.9
     - 78.5
   * - 5
     - 591
     - 632
     - 9.75
     - 9.20
     - 70.0
     - 84.6
   * - 10
     - 690
     - 736
     - 9.03
     - 8.62
     - 74.2
     - 89.8
   * - 15
     - 789
     - 839
     - 8.40
     - 8.10
     - 77.9
     - 94.4
   * - 20
     - 887
     - 943
     - 7.86
     - 7.63
     - 81.1
     - 98.4
   * - 25
     - 985
     - 1047
     - 7.38
     - 7.22
     - 83.9
     - 102.0
   * - 30
     - 1083
     - 1150
     - 6.96
     - 6.85
     - 86.5
     - 105.2

Leakage, double pulses and supply
---------------------------------

The feedback resistor Mf carries the detector's leakage, so the leakage sets the level of
``csa_out`` and, through the pole-zero copies, the baseline of ``out`` (about 1.2 mV per nA
into ``in`` at tt). The 10 fC gain stays within 5 % of its value at 1 nA for leakage into
``in`` up to 100 nA at tt (+3.9 %) and at ss_hot (+3.1 %), and leaves the band at 300 nA.
Leakage out of ``in`` is limited to 1 nA at tt and 3 nA at ss_hot. Beyond that, Mf holds
``csa_out`` above ``vref``, the start-up assist takes this for a charged Cf, and the channel
pulses by itself, with ``out`` swinging by 0.2 V or more. These figures come from the
``leakage_startup`` bench, which powers the channel up with the leakage rising alongside the
supply and hits it 200 us later (``make characterise``, extracted core, grid 1, 3, 10, 30,
100, 300 and 1000 nA each way).

Two hits of 10 fC at tt give two triggers when they are 300 ns apart, and the second then
reads 0.96 % high. At 200 ns they give one trigger and the second reads 7.0 % high. The
sweep's spacings were 100, 150, 200, 300, 400, 600 and 1000 ns, so the double-pulse
resolution lies between 200 and 300 ns for both the triggers and a second peak within 5 %
(``make characterise``, extracted core).

A 10 mV step on ``vdd`` with 10 ns edges moves ``out`` by 0.75 to 1.98 mV over the corners,
with no trigger (project rows ``supply_step_excursion`` and ``supply_step_triggers``,
run G).

Noise
-----

.. image:: enc_devices.png

The ENC at 20 pF is an estimate from ``.noise`` of the whole channel, integrated from 100 Hz
to 1 GHz at ``out`` and divided by the gain of a 10 fC hit. At ss_hot it is 943 e rms
(run G). The input device M1 gives 747 e of it (604 e thermal, 440 e 1/f), Rx 354 e, the
shaper's input device 222 e, the CSA's PMOS source 182 e, and each of its four degeneration
resistors and the shaper's Rs 95 e. The ENC rises by about 20 e per pF of detector
capacitance, from 494 e at 0 pF to 1083 e at 30 pF at tt (``make characterise``).

Rate
----

.. image:: baseline_rate.png

The channel is DC coupled from ``in`` to ``out``, and the pole-zero network brings each
pulse back to its baseline, so that a second hit 400 ns after a first of the same charge
reads within 0.11 % of a lone hit at tt (``make characterise``). At 250 kHz on average, with charges
spread evenly from 1 to 100 fC, the level of ``out`` under each arriving hit is 0.37 mV over
the quiet baseline at tt and 0.28 mV at ss_hot, and rises to 2.4 mV at 1 MHz. 9.0 % of the
hits at tt (9.6 % at ss_hot) land on the tail of an earlier pulse and peak more than 5 %
off their charge. The mean of ``out`` over the record is 14.3 mV over the baseline at tt,
most of it the area of the pulses themselves, which is the shift that an AC-coupled stage
after ``out`` would see.

With the noise on, 210 of the 2468 hits of 2 fC or more at tt arrive while ``trig`` is still
high from an earlier pulse and give no edge of their own, and 6 arrive within 19 ns of the
next hit and share its edge. No other hit is lost, and no trigger is doubled or spurious.
These figures come from the model (``make records``), and the figure above plots the
baseline shift against the rate at both corners.

Layout
------

.. image:: scarf_core.png

The drawn core holds the CSA, its feedback and the pole-zero network on 159,610 um\
:sup:`2` (run C). The MIM capacitor array (Cf, Cpz and their dummy ring) and the pair of
nfet load capacitors on ``csa_out`` take most of it. The shaper, discriminator and bias tree
are not drawn yet, so the channel's area is not known.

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
Rx on its input (a test current at the summing node), a slow ramp through the
discriminator's threshold, and ``.noise`` of the whole channel. It writes them to
``model_parameters.txt`` in its run folder, runs the model on a 10 fC hit, runs the whole
transistor channel on the same hit, and prints the difference of the two peaks as
``peak_error_pct``. The fitted parameters of run G are:

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - N (``GAIN``)
     - 7.968
     - 8.003
     - 8.002
     - 7.955
   * - tau1 (ns)
     - 22.2
     - 29.0
     - 27.4
     - 16.5
   * - tauL (ns)
     - 69.3
     - 72.4
     - 53.9
     - 64.7
   * - tauP (ns)
     - -12.7
     - -11.7
     - -5.2
     - -13.2
   * - eps (%)
     - 3.57
     - 2.22
     - 1.46
     - 6.03
   * - tauf (us)
     - 2.93
     - 3.40
     - 3.49
     - 2.35
   * - RT (kohm)
     - 145.8
     - 165.6
     - 155.5
     - 125.3
   * - taus (ns)
     - 28.9
     - 36.7
     - 33.9
     - 22.2
   * - tauz (ns)
     - 20.6
     - 25.2
     - 22.1
     - 16.9
   * - tauc (ns)
     - 3.09
     - 3.40
     - 2.46
     - 2.92
   * - Baseline (V)
     - 0.4303
     - 0.4185
     - 0.4874
     - 0.4538
   * - Noise density (pA/sqrt(Hz))
     - 0.637
     - 0.619
     - 0.524
     - 0.654
   * - Discriminator offset (mV)
     - 0.44
     - 0.49
     - 0.54
     - 0.43
   * - Hysteresis (mV)
     - 4.10
     - 3.47
     - 3.14
     - 4.69
   * - Peak error at 10 fC (%)
     - 0.30
     - 0.42
     - 0.53
     - 0.11

The fit gives the quadratic's coefficients a1 (in seconds) and a2 (in seconds squared)
directly, without splitting them into time constants. The pole-zero branch has no
resistor of its own, and the quadratic carries the CSA's pole together with the settling
of the summing node, which the shaper holds with a finite loop gain. The bench prints them
as ``a1_ns`` and ``a2_ns2``. eps and tauf describe the residual tail of the pole-zero
cancellation, whose current has the same sign as the pulse and decays over a few
microseconds.

The noise is an estimate from ``.noise``: its density is chosen so that the model's output
noise from 100 Hz to 1 GHz equals the transistors' total at the same corner. In a 1 ms run
without hits the model gives 1118 uV rms at tt against 1117 uV from ``.noise``
(``make records``). The density is white, so the 1/f share of the transistors' noise is not
reproduced in the spectrum, only in the total.

To run the model, compile it with the parameters of a corner, for example
``iverilog -g2012 -Pscarf_channel_tb.GAIN=7.968 ... model/scarf_channel.sv
model/scarf_channel_tb.sv``, and run ``vvp`` with ``+hits=FILE``, a list of
``time_ns charge_fc`` lines. The testbench writes ``out`` and ``trig`` (``+wave=FILE``) and
each hit's level and peak with the edges of ``trig`` (``+events=FILE``).

The model is linear. Against the transistors' peaks in 1 fC steps from 1 to 100 fC at tt
(``make characterise``), the model's peaks (gain 7.884 mV/fC, ``make records``) lie 0.29 to
0.33 % high, so the transistors' own nonlinearity of 0.024 % adds little. The model has no
swing limit, no large-signal behaviour of Mf, no supply or temperature dependence within
one set of parameters, no start-up and no discriminator delay. Its trigger times are
therefore earlier than the transistors' by the discriminator's delay. At 1 ns steps it runs
a 10 ms record in 350 to 560 s, 39 to 50 times faster than the extracted channel
(``make records``, wall-clock time on a shared machine, so the ratio moves from run to
run).

What SCARF does not do
----------------------

* It reads positive charge only, flowing into ``in``. The range of 1 to 100 fC is
  characterised for that sign alone, negative charge was not simulated, and the
  discriminator fires only on pulses above the baseline.
* It has no logic of its own: no counter, no register and no digital interface. There is
  therefore no synthesis flow and no logic fault in the project.
* The time walk from 2 to 100 fC is 41 to 67 ns, which misses the stretch goal of 35 ns, and
  the ENC misses the stretch goal of 700 e. Both are printed by every run and gate nothing.
* The baseline is not trimmed, and the threshold must be set from each channel's own
  baseline.
* Leakage of more than 1 nA drawn out of ``in`` (3 nA at ss_hot) makes the start-up assist
  pulse, so a detector whose leakage flows that way needs a later version of the core.
