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
     - 863
     - 927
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
     - 0.0135 at 300 nA
     - 0.0239 at 300 nA
   * - Undershoot after 100 fC, largest up to the limit out of in (% of peak)
     - 0.00217 at 1 nA
     - 0.00299 at -1 nA
   * - Double pulse, least spacing for two triggers (ns)
     - 400
     - not run
   * - Double pulse, least spacing for the second peak within 5 % (ns)
     - 400
     - not run
   * - Nonlinearity, 1 to 100 fC in 1 fC steps (% of 800 mV)
     - 0.099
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
     - 477
     - 515
     - 10.600
     - 9.998
     - 56.1
     - 65.3
   * - 5
     - 574
     - 618
     - 9.754
     - 9.295
     - 63.2
     - 73.8
   * - 10
     - 671
     - 722
     - 9.048
     - 8.694
     - 69.3
     - 81.2
   * - 15
     - 767
     - 825
     - 8.448
     - 8.176
     - 74.7
     - 87.7
   * - 20
     - 863
     - 927
     - 7.931
     - 7.723
     - 79.5
     - 93.5
   * - 25
     - 958
     - 1028
     - 7.480
     - 7.324
     - 83.8
     - 98.8
   * - 30
     - 1052
     - 1128
     - 7.083
     - 6.968
     - 87.8
     - 103.7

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
     - 0.0135 at 300 nA
   * - tt
     - out of in
     - -10 nA
     - -30 nA
     - 0.00217 at 1 nA
   * - ss_hot
     - into in
     - 300 nA
     - 1000 nA
     - 0.0239 at 300 nA
   * - ss_hot
     - out of in
     - -10 nA
     - -30 nA
     - 0.00299 at -1 nA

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
     - 0.2607
     - -99.67
     - 0.0018
     - 3.0342
     - 0.2513
     - -99.68
     - 0.0035
     - 3.3627
   * - -300
     - 2.0594
     - -97.41
     - 0.0011
     - 1.4382
     - 1.8333
     - -97.63
     - 0.002
     - 1.632
   * - -100
     - 7.2509
     - -90.87
     - 0.0062
     - 0.55226
     - 6.1983
     - -91.99
     - 0.0105
     - 0.63159
   * - -30
     - 88.837
     - 11.84
     - 0.0074
     - 0.011832
     - 37.237
     - -51.87
     - 0.3814
     - 0.11129
   * - -10
     - 78.282
     - -1.45
     - 0.0175
     - 0.0013974
     - 76.373
     - -1.28
     - 0.0289
     - 0.0017089
   * - -3
     - 78.409
     - -1.29
     - 0.0229
     - 0.0018936
     - 76.394
     - -1.26
     - 0.0565
     - 0.0015478
   * - -1
     - 79.062
     - -0.47
     - 0.0241
     - 0.0019796
     - 77.101
     - -0.34
     - 0.0597
     - 0.00299
   * - 0
     - 79.262
     - -0.22
     - 0.0247
     - 0.0020163
     - 77.327
     - -0.05
     - 0.0611
     - 0.0013401
   * - 1
     - 79.434
     - 0.00
     - 0.025
     - 0.0021656
     - 77.367
     - 0.00
     - 0.0625
     - 0.0013914
   * - 10
     - 79.564
     - 0.16
     - 0.0281
     - 0.0028483
     - 77.409
     - 0.05
     - 0.0703
     - 0.0018021
   * - 30
     - 79.82
     - 0.49
     - 0.0335
     - 0.0039834
     - 77.524
     - 0.20
     - 0.0827
     - 0.0025699
   * - 50
     - 80.041
     - 0.76
     - 0.0376
     - 0.0047916
     - 77.635
     - 0.35
     - 0.0916
     - 0.0031688
   * - 100
     - 80.451
     - 1.28
     - 0.0439
     - 0.0060672
     - 77.83
     - 0.60
     - 0.1052
     - 0.0043927
   * - 300
     - 80.646
     - 1.53
     - 0.052
     - 0.013472
     - 73.538
     - -4.95
     - 0.1227
     - 0.023926
   * - 1000
     - 0.008
     - -99.99
     - 0.04
     - 0
     - 0.007
     - -99.99
     - 0.064
     - 0

Double-pulse resolution
=======================

The ``double_pulse`` bench sends two 10 fC hits ``spacing`` apart at tt, with the threshold 8 mV over the baseline. The error compares the second peak over the baseline with a single hit in the same run (79.31 mV). Triggers counts the rising edges of ``trig``. The data is in ``doc/characterisation_double_pulse.csv``.

.. list-table::
   :header-rows: 1

   * - Spacing (ns)
     - Triggers
     - Second peak (mV)
     - Error (%)
   * - 100
     - 1
     - 127.87
     - +61.23
   * - 150
     - 1
     - 108.36
     - +36.63
   * - 200
     - 1
     - 95.40
     - +20.29
   * - 300
     - 1
     - 83.85
     - +5.73
   * - 400
     - 2
     - 80.61
     - +1.64
   * - 600
     - 2
     - 79.57
     - +0.33
   * - 1000
     - 2
     - 79.47
     - +0.20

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
     - 7.9747
     - -0.842
     - 100
     - 0.099
   * - through the origin
     - 7.9621
     - +0.000
     - 100
     - 0.151

ENC by device
=============

This is the per-device output of ``scripts/noise_breakdown.py`` for the plain ``noise`` run at ss_hot with 20 pF, whose total is 926.9 e rms. ``make layout`` names each device of the extracted core after the schematic device that it stands for, with its block in front (``xcore.xcsa_xm1`` is ``xm1`` in ``xcsa``). The segments of a series resistor are numbered along it (``xcsa_xrb1_1`` to ``xcsa_xrb1_40``), and copies merged into one device carry the name that they share (``xpz_xmpz``). ``signoff`` extracts ``xbias``, ``xdisc`` from its own layout and renumbers the devices, so those rows name the block only. The data is in ``doc/characterisation_enc_devices.csv``.

.. list-table::
   :header-rows: 1

   * - Device
     - ENC (e rms)
     - Thermal (e rms)
     - 1/f (e rms)
   * - xcore.xcsa_xm1
     - 765.9
     - 620.7
     - 448.6
   * - xshaper.xms1
     - 272.2
     - 252.9
     - 100.7
   * - xcore.xcsa_xmp1
     - 186.9
     - 177.2
     - 59.2
   * - xcore.xpz_xmf
     - 137.8
     - 137.8
     - 0.4
   * - xcore.xcsa_xrd1
     - 97.8
     - 97.8
     - 0.0
   * - xcore.xcsa_xrd2
     - 97.8
     - 97.8
     - 0.0
   * - xcore.xcsa_xrd3
     - 97.8
     - 97.8
     - 0.0
   * - xcore.xcsa_xrd4
     - 97.8
     - 97.8
     - 0.0
   * - xshaper.xmpm
     - 89.8
     - 88.6
     - 14.6
   * - xshaper.xmpd
     - 87.4
     - 86.2
     - 14.6
   * - xshaper.xrpm
     - 87.0
     - 87.0
     - 0.0
   * - xcore.xcsa_xrs
     - 86.7
     - 86.7
     - 0.0
   * - xshaper.xrpd
     - 85.6
     - 85.6
     - 0.0
   * - xshaper.xrs2
     - 78.7
     - 78.7
     - 0.0
   * - xcore.xcsa_xmn3
     - 73.4
     - 65.9
     - 32.2
   * - others (280 devices)
     - 238.1
     - 218.7
     - 93.0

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

