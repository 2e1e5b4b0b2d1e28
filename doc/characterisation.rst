======================
SCARF characterisation
======================

These tables come from ``make characterise``, which runs ``scripts/characterise.py``. Every run simulates the extracted core, discriminator and bias tree with the schematic shaper, with the core from ``make layout``. Corners are tt (1.8 V, 27 C) and ss_hot (1.62 V, 85 C, resistors and capacitors high). Each table names its corners. The detector is 20 pF with 1 nA of leakage into ``in`` unless a table sweeps one of them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - ENC at 20 pF (e rms)
     - 870
     - 935
   * - Leakage into in, last point inside 5 %
     - 300 nA
     - 300 nA
   * - Leakage out of in, last point inside 5 %
     - -10 nA
     - -10 nA
   * - Baseline shift with leakage, fitted inside 5 % (mV/nA)
     - 1.543
     - 1.756
   * - Undershoot after 100 fC, largest up to the limit into in (% of peak)
     - 0.0139 at 300 nA
     - 0.0357 at 300 nA
   * - Undershoot after 100 fC, largest up to the limit out of in (% of peak)
     - 0.00275 at 1 nA
     - 0.00639 at -1 nA
   * - Double pulse, least spacing for two triggers (ns)
     - 400
     - not run
   * - Double pulse, least spacing for the second peak within 5 % (ns)
     - 400
     - not run
   * - Nonlinearity, 1 to 100 fC in 1 fC steps (% of 800 mV)
     - 0.100
     - not run

Detector capacitance
====================

ENC comes from the ``noise`` bench (an estimate from ``.noise``), and gain and peaking time from the ``pulse`` bench at 10 fC, with ``cdet`` set by ``--at``. The 20 pF points print the same figures as plain runs of both benches at both corners. The data is in ``doc/characterisation_cdet.csv``.

.. list-table::
   :header-rows: 1

   * - Cdet (pF)
     - ENC (e rms) tt
     - ENC (e rms) ss_hot
     - Gain (mV/fC) tt
     - Gain (mV/fC) ss_hot
     - Peaking (ns) tt
     - Peaking (ns) ss_hot
   * - 0
     - 479
     - 518
     - 10.685
     - 10.049
     - 55.7
     - 65.0
   * - 5
     - 577
     - 623
     - 9.844
     - 9.348
     - 62.8
     - 73.5
   * - 10
     - 676
     - 728
     - 9.139
     - 8.750
     - 68.9
     - 80.9
   * - 15
     - 773
     - 832
     - 8.539
     - 8.232
     - 74.3
     - 87.4
   * - 20
     - 870
     - 935
     - 8.022
     - 7.780
     - 79.1
     - 93.3
   * - 25
     - 966
     - 1038
     - 7.571
     - 7.380
     - 83.4
     - 98.6
   * - 30
     - 1061
     - 1139
     - 7.173
     - 7.024
     - 87.4
     - 103.5

Leakage current
===============

The ``leakage_startup`` bench powers the channel up with the leakage rising alongside the supply, into ``in`` (negative values flow out of it), and gives the 10 fC amplitude of a hit 200 us later at each grid point. The change is taken against the nominal 1 nA at the same corner. A point where ``out`` spreads over more than 2 mV in the 50 us before the hit has not settled and counts as outside. The band is 5 %, and each side's limit is the last grid point before the first one outside it.

The ``undershoot`` bench starts from an operating point with ``leak`` set by ``--at``, sends 100 fC at 1 us, and gives how far ``out`` falls under its baseline afterwards, in % of the peak. The table below gives the largest undershoot between 1 nA and each side's limit, and where it occurs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Leakage
     - Last point inside 5 %
     - First point outside
     - Largest undershoot (%)
   * - tt
     - into in
     - 300 nA
     - 1000 nA
     - 0.0139 at 300 nA
   * - tt
     - out of in
     - -10 nA
     - -30 nA
     - 0.00275 at 1 nA
   * - ss_hot
     - into in
     - 300 nA
     - 1000 nA
     - 0.0357 at 300 nA
   * - ss_hot
     - out of in
     - -10 nA
     - -30 nA
     - 0.00639 at -1 nA

The baseline of ``out`` (``baseline_mv`` of ``leakage_startup``) follows the leakage because Mf carries it. A straight line fitted over the points from one limit to the other gives 1.543 mV per nA at tt and 1.756 mV per nA at ss_hot. Set ``vth`` from the baseline that you measure with the detector connected. The baseline and undershoot of every point are in ``doc/characterisation_leakage.csv`` along with the table below.

.. list-table::
   :header-rows: 1

   * - Leak (nA)
     - Amplitude (mV) tt
     - Change (%) tt
     - Spread of out (mV) tt
     - Undershoot (%) tt
     - Amplitude (mV) ss_hot
     - Change (%) ss_hot
     - Spread of out (mV) ss_hot
     - Undershoot (%) ss_hot
   * - -1000
     - 0.2559
     - -99.68
     - 0.0015
     - 3.0373
     - 0.2484
     - -99.68
     - 0.0031
     - 3.3711
   * - -300
     - 2.0339
     - -97.47
     - 0.0008
     - 1.4258
     - 1.8194
     - -97.67
     - 0.0015
     - 1.6179
   * - -100
     - 7.1243
     - -91.13
     - 0.0064
     - 0.54784
     - 6.1414
     - -92.12
     - 0.0114
     - 0.62589
   * - -30
     - 94.657
     - 17.80
     - 0.0891
     - 0.0086925
     - 37.613
     - -51.74
     - 0.3664
     - 0.1091
   * - -10
     - 79.212
     - -1.42
     - 0.0177
     - 0.0022906
     - 76.937
     - -1.28
     - 0.036
     - 0.00342
   * - -3
     - 79.327
     - -1.28
     - 0.0219
     - 0.0025797
     - 76.954
     - -1.25
     - 0.0578
     - 0.0049448
   * - -1
     - 80.001
     - -0.44
     - 0.023
     - 0.0026515
     - 77.759
     - -0.22
     - 0.0605
     - 0.0063874
   * - 0
     - 80.224
     - -0.16
     - 0.0235
     - 0.0026505
     - 77.877
     - -0.07
     - 0.0617
     - 0.0020098
   * - 1
     - 80.355
     - 0.00
     - 0.0238
     - 0.0027485
     - 77.931
     - 0.00
     - 0.0629
     - 0.0020347
   * - 10
     - 80.463
     - 0.13
     - 0.0267
     - 0.0033004
     - 77.967
     - 0.05
     - 0.0698
     - 0.0022759
   * - 30
     - 80.701
     - 0.43
     - 0.0318
     - 0.0042135
     - 78.08
     - 0.19
     - 0.0815
     - 0.0028595
   * - 50
     - 80.908
     - 0.69
     - 0.0357
     - 0.0048292
     - 78.191
     - 0.33
     - 0.0902
     - 0.0032997
   * - 100
     - 81.292
     - 1.17
     - 0.0419
     - 0.0058243
     - 78.193
     - 0.34
     - 0.1036
     - 0.0043488
   * - 300
     - 81.603
     - 1.55
     - 0.0497
     - 0.013936
     - 76.177
     - -2.25
     - 0.1199
     - 0.035685
   * - 1000
     - 0.007
     - -99.99
     - 0.03
     - 0
     - 0.005
     - -99.99
     - 0.05
     - 0

Double-pulse resolution
=======================

The ``double_pulse`` bench sends two 10 fC hits ``spacing`` apart at tt, with the threshold 8 mV over the baseline. The error compares the second peak over the baseline with a single hit in the same run (80.22 mV). Triggers counts the rising edges of ``trig``. The data is in ``doc/characterisation_double_pulse.csv``.

.. list-table::
   :header-rows: 1

   * - Spacing (ns)
     - Triggers
     - Second peak (mV)
     - Error (%)
   * - 100
     - 1
     - 129.07
     - +60.89
   * - 150
     - 1
     - 109.30
     - +36.25
   * - 200
     - 1
     - 96.23
     - +19.95
   * - 300
     - 1
     - 84.65
     - +5.51
   * - 400
     - 2
     - 81.42
     - +1.49
   * - 600
     - 2
     - 80.42
     - +0.24
   * - 1000
     - 2
     - 80.33
     - +0.13

.. list-table::
   :header-rows: 1

   * - Resolution
     - Least spacing (ns)
   * - two triggers
     - 400
   * - second peak within 5 %
     - 400

Each least spacing is the smallest one from which every wider spacing in the grid also passes.

Linearity
=========

The ``pulse`` bench runs at every charge from 1 to 100 fC in 1 fC steps at tt, and its ``amplitude_mv`` is fitted with a straight line. The first fit is the one that ``scripts/linearity_fit.py`` applies to the ``linearity`` bench, and the second is forced through the origin. Nonlinearity is the largest residual in % of the 800 mV full scale. The amplitudes and both residuals are in ``doc/characterisation_linearity.csv``.

.. list-table::
   :header-rows: 1

   * - Fit
     - Gain (mV/fC)
     - Intercept (mV)
     - Worst at (fC)
     - Nonlinearity (%)
   * - least squares with intercept
     - 8.0585
     - -0.794
     - 100
     - 0.100
   * - through the origin
     - 8.0467
     - +0.000
     - 100
     - 0.149

ENC by device
=============

This is the per-device output of ``scripts/noise_breakdown.py`` for the plain ``noise`` run at ss_hot with 20 pF, whose total is 935.4 e rms. ``make layout`` names each device of the extracted core after the schematic device that it stands for, with its block in front (``xcore.xcsa_xm1`` is ``xm1`` in ``xcsa``). The segments of a series resistor are numbered along it (``xcsa_xrb1_1`` to ``xcsa_xrb1_40``), and copies merged into one device carry the name that they share (``xpz_xmpz``). ``signoff`` extracts ``xbias``, ``xdisc`` from its own layout and renumbers the devices, so those rows name the block only. The data is in ``doc/characterisation_enc_devices.csv``.

.. list-table::
   :header-rows: 1

   * - Device
     - ENC (e rms)
     - Thermal (e rms)
     - 1/f (e rms)
   * - xcore.xcsa_xm1
     - 767.7
     - 622.8
     - 448.9
   * - xshaper.xms1
     - 269.4
     - 250.2
     - 100.0
   * - xcore.xcsa_xmp1
     - 188.4
     - 178.5
     - 60.0
   * - xcore.xpz_xmf
     - 137.9
     - 137.9
     - 0.4
   * - xcore.xcsa_xmn3
     - 128.1
     - 110.1
     - 65.4
   * - xcore.xcsa_xrd1
     - 98.4
     - 98.4
     - 0.0
   * - xcore.xcsa_xrd2
     - 98.4
     - 98.4
     - 0.0
   * - xcore.xcsa_xrd3
     - 98.4
     - 98.4
     - 0.0
   * - xcore.xcsa_xrd4
     - 98.4
     - 98.4
     - 0.0
   * - xcore.xcsa_xrs
     - 95.6
     - 95.6
     - 0.0
   * - xshaper.xmpm
     - 88.8
     - 87.6
     - 14.5
   * - xshaper.xmpd
     - 86.5
     - 85.3
     - 14.5
   * - xshaper.xrpm
     - 86.1
     - 86.1
     - 0.0
   * - xshaper.xrpd
     - 84.7
     - 84.7
     - 0.0
   * - xshaper.xrs2
     - 78.2
     - 78.2
     - 0.0
   * - others (424 devices)
     - 241.4
     - 222.6
     - 92.1

Plots
=====

``make plots`` runs ``scripts/datasheet_plots.py``, which draws these tables into PNG files in ``doc/``. The pulse shapes come from the ``pulse_shape`` runs in ``build/characterise/`` and are drawn only when those runs are present. The corner plot reads ``build/signoff/scarf/spec/values.csv``, which ``signoff run signoff/scarf.toml`` leaves, and names that file in its footer. The baseline plot is drawn once ``doc/records_baseline.csv`` (columns ``rate_khz`` and ``baseline_shift_mv``) is there.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``block_diagram.png``
     - the channel's blocks and signals
   * - ``pulse_shapes.png``
     - ``out`` for 1 to 100 fC at tt
   * - ``cdet_enc.png``, ``cdet_gain.png``, ``cdet_peaking.png``
     - ENC, gain and peaking time against detector capacitance at tt and ss_hot
   * - ``corners.png``
     - peaking time and gain at the four corners
   * - ``enc_devices.png``
     - ENC by device at ss_hot
   * - ``baseline_rate.png``
     - baseline shift against hit rate

Commands
========

``make characterise`` ran these, one after the other, from the project's root. Each runs at most 4 simulations at a time.

::

   signoff sim signoff/scarf.toml pulse noise --corner tt,ss_hot -j 4 --out build/characterise/plain
   signoff sim signoff/scarf.toml pulse noise --corner tt,ss_hot -j 4 --out build/characterise/cdet --at cdet=0,5p,10p,15p,20p,25p,30p
   signoff sim signoff/scarf.toml leakage_startup --corner tt,ss_hot -j 4 --out build/characterise/leakage --at leak_ramped=-1000n,-300n,-100n,-30n,-10n,-3n,-1n,0,1n,10n,30n,50n,100n,300n,1000n
   signoff sim signoff/scarf.toml undershoot --corner tt,ss_hot -j 4 --out build/characterise/undershoot --at leak=-1000n,-300n,-100n,-30n,-10n,-3n,-1n,0,1n,10n,30n,50n,100n,300n,1000n
   signoff sim signoff/scarf.toml double_pulse --corner tt -j 4 --out build/characterise/double_pulse --at spacing=100n,150n,200n,300n,400n,600n,1000n
   signoff sim signoff/scarf.toml pulse_shape --corner tt -j 4 --out build/characterise/pulse_shape --at q=1f,2f,5f,10f,20f,50f,100f
   signoff sim signoff/scarf.toml pulse --corner tt -j 4 --out build/characterise/linearity --at q=1f,...,100f

Failures
========

Every simulation gave its figures.

