======================
SCARF characterisation
======================

These tables come from ``make characterise``, which runs ``scripts/characterise.py``. Every run simulates the extracted core with the schematic shaper, discriminator and bias tree, with the core from ``make layout``. Corners are tt (1.8 V, 27 C) and ss_hot (1.62 V, 85 C, resistors and capacitors high). Each table names its corners. The detector is 20 pF with 1 nA of leakage into ``in`` unless a table sweeps one of them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - ENC at 20 pF (e rms)
     - 887
     - 943
   * - Leakage into in, last point inside 5 %
     - 100 nA
     - 100 nA
   * - Leakage out of in, last point inside 5 %
     - -1 nA
     - -3 nA
   * - Double pulse, least spacing for two triggers (ns)
     - 300
     - not run
   * - Double pulse, least spacing for the second peak within 5 % (ns)
     - 300
     - not run
   * - Nonlinearity, 1 to 100 fC in 1 fC steps (% of 800 mV)
     - 0.024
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
     - 494
     - 532
     - 10.593
     - 9.859
     - 64.9
     - 78.5
   * - 5
     - 591
     - 632
     - 9.754
     - 9.204
     - 70.0
     - 84.6
   * - 10
     - 690
     - 736
     - 9.030
     - 8.617
     - 74.2
     - 89.8
   * - 15
     - 789
     - 839
     - 8.405
     - 8.095
     - 77.9
     - 94.4
   * - 20
     - 887
     - 943
     - 7.861
     - 7.632
     - 81.1
     - 98.4
   * - 25
     - 985
     - 1047
     - 7.384
     - 7.218
     - 83.9
     - 102.0
   * - 30
     - 1083
     - 1150
     - 6.963
     - 6.848
     - 86.5
     - 105.2

Leakage current
===============

The ``leakage_startup`` bench powers the channel up with the leakage rising alongside the supply, into ``in`` (negative values flow out of it), and gives the 10 fC amplitude of a hit 200 us later at each grid point. The change is taken against the nominal 1 nA at the same corner. A point where ``out`` spreads over more than 2 mV in the 50 us before the hit has not settled and counts as outside. The band is 5 %, and each side's limit is the last grid point before the first one outside it. The data is in ``doc/characterisation_leakage.csv``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Leakage
     - Last point inside 5 %
     - First point outside
   * - tt
     - into in
     - 100 nA
     - 300 nA
   * - tt
     - out of in
     - -1 nA
     - -3 nA (out moves by 240 mV)
   * - ss_hot
     - into in
     - 100 nA
     - 300 nA
   * - ss_hot
     - out of in
     - -3 nA
     - -10 nA (out moves by 185 mV)

.. list-table::
   :header-rows: 1

   * - Leak (nA)
     - Amplitude (mV) tt
     - Change (%) tt
     - Spread of out (mV) tt
     - Amplitude (mV) ss_hot
     - Change (%) ss_hot
     - Spread of out (mV) ss_hot
   * - -1000
     - 0.002982
     - -100.00
     - 2e-05
     - 0.003986
     - -99.99
     - 1.9e-05
   * - -300
     - -189.64
     - -340.86
     - 453.31
     - 6.2964
     - -91.76
     - 197.61
   * - -100
     - 78.649
     - -0.11
     - 665.27
     - 78.076
     - 2.13
     - 197.71
   * - -30
     - 78.254
     - -0.61
     - 615.01
     - 156.53
     - 104.76
     - 252.25
   * - -10
     - 77.82
     - -1.16
     - 358.36
     - 76.273
     - -0.22
     - 184.97
   * - -3
     - 77.735
     - -1.27
     - 239.94
     - 75.75
     - -0.91
     - 0.0879
   * - -1
     - 77.638
     - -1.39
     - 0.0417
     - 75.528
     - -1.20
     - 0.0977
   * - 0
     - 78.639
     - -0.12
     - 0.0416
     - 76.525
     - 0.11
     - 0.097
   * - 1
     - 78.734
     - 0.00
     - 0.0414
     - 76.444
     - 0.00
     - 0.0966
   * - 10
     - 78.758
     - 0.03
     - 0.043
     - 76.327
     - -0.15
     - 0.0995
   * - 30
     - 79.386
     - 0.83
     - 0.0445
     - 76.766
     - 0.42
     - 0.1034
   * - 50
     - 80.121
     - 1.76
     - 0.0447
     - 77.38
     - 1.22
     - 0.1038
   * - 100
     - 81.781
     - 3.87
     - 0.0443
     - 78.83
     - 3.12
     - 0.1031
   * - 300
     - 86.619
     - 10.01
     - 0.042
     - 83.045
     - 8.64
     - 0.0982
   * - 1000
     - 94.257
     - 19.72
     - 0.036
     - 0.002
     - -100.00
     - 0

Double-pulse resolution
=======================

The ``double_pulse`` bench sends two 10 fC hits ``spacing`` apart at tt, with the threshold 8 mV over the baseline. The error compares the second peak over the baseline with a single hit in the same run (78.61 mV). Triggers counts the rising edges of ``trig``. The data is in ``doc/characterisation_double_pulse.csv``.

.. list-table::
   :header-rows: 1

   * - Spacing (ns)
     - Triggers
     - Second peak (mV)
     - Error (%)
   * - 100
     - 1
     - 112.68
     - +43.35
   * - 150
     - 1
     - 92.87
     - +18.14
   * - 200
     - 1
     - 84.12
     - +7.01
   * - 300
     - 2
     - 79.36
     - +0.96
   * - 400
     - 2
     - 78.69
     - +0.11
   * - 600
     - 2
     - 78.63
     - +0.03
   * - 1000
     - 2
     - 78.64
     - +0.05

.. list-table::
   :header-rows: 1

   * - Resolution
     - Least spacing (ns)
   * - two triggers
     - 300
   * - second peak within 5 %
     - 300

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
     - 7.8592
     - -0.004
     - 100
     - 0.024
   * - through the origin
     - 7.8592
     - +0.000
     - 100
     - 0.024

ENC by device
=============

This is the per-device output of ``scripts/noise_breakdown.py`` for the plain ``noise`` run at ss_hot with 20 pF, whose total is 943.3 e rms. Each extracted device of the core is named after the schematic device that it stands for, found by model, size and connections. The data is in ``doc/characterisation_enc_devices.csv``.

.. list-table::
   :header-rows: 1

   * - Device
     - ENC (e rms)
     - Thermal (e rms)
     - 1/f (e rms)
   * - xcore.xcsa.xm1
     - 746.9
     - 603.8
     - 439.5
   * - xcore.xpz.xrx
     - 354.2
     - 354.2
     - 0.0
   * - xshaper.xms1
     - 221.5
     - 201.9
     - 91.0
   * - xcore.xcsa.xmp1
     - 181.8
     - 172.4
     - 57.6
   * - xcore.xcsa.xrd4
     - 95.1
     - 95.1
     - 0.0
   * - xcore.xcsa.xrd1
     - 95.1
     - 95.1
     - 0.0
   * - xcore.xcsa.xrd2
     - 95.1
     - 95.1
     - 0.0
   * - xcore.xcsa.xrd3
     - 95.1
     - 95.1
     - 0.0
   * - xshaper.xrs2
     - 94.7
     - 94.7
     - 0.0
   * - xcore.xcsa.xrs
     - 84.3
     - 84.3
     - 0.0
   * - xcore.xpz.xmf
     - 74.5
     - 74.5
     - 0.6
   * - xshaper.xmpm
     - 74.4
     - 73.2
     - 13.5
   * - xshaper.xmpd
     - 71.8
     - 70.5
     - 13.5
   * - xshaper.xrpm
     - 71.5
     - 71.5
     - 0.0
   * - xcore.xcsa.xmn3
     - 71.4
     - 64.1
     - 31.5
   * - others (241 devices)
     - 213.7
     - 196.7
     - 82.5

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
   signoff sim signoff/scarf.toml double_pulse --corner tt -j 4 --out build/characterise/double_pulse --at spacing=100n,150n,200n,300n,400n,600n,1000n
   signoff sim signoff/scarf.toml pulse_shape --corner tt -j 4 --out build/characterise/pulse_shape --at q=1f,2f,5f,10f,20f,50f,100f
   signoff sim signoff/scarf.toml pulse --corner tt -j 4 --out build/characterise/linearity --at q=1f,...,100f

Failures
========

Every simulation gave its figures.

