# SCARF

SCARF is one readout channel for an industrial gas proportional counter, on SKY130 at 1.8 V.
A charge-sensitive amplifier (CSA) integrates the detector charge on a 1 pF MIM feedback
capacitor. A MOS feedback resistor (Mf) discharges it, and eight matched copies of Mf beside
an 8 pF capacitor turn the CSA's exponential tail back into a clean charge impulse for the
shaper (pole-zero cancellation). Mf and its copies share one gate, set by a replica that
stands on a reference finger of the input device, so the cancellation holds over process,
supply and temperature. The replica gives each copy 34 nA at tt, so Mf carries leakage of
either sign: the gain and the undershoot hold from 10 nA out of `in` to 100 nA into it, but
the self-trigger is characterised with 1 nA into `in` only. With 100 nA or more into `in` it
fails (several triggers on one hit, or none), and at 300 nA the largest hits clip at the
supply. A second-order shaper with T-network
feedback gives the analog output (8.1 mV/fC and 79 ns peaking at tt, run I below), and a
continuous-time discriminator on that output gives the self-trigger. Its threshold input
`vth` drives only gates, and `trig` is driven by a CMOS stage that moves a route. The aim is
1000 e rms ENC with 20 pF of detector capacitance.

```
            inj ─┤Ctest
  detector ─ in ─┬─[ CSA ]── csa_out ─┬─ Rc ─ Mpz (8) ─┬─[ shaper ]─┬─ out (2 pF)
  20 pF, 1 nA    └─ Mf ─ Rm ─ R0 ─────┤└─ Cpz ─────────┘   T-network └─[ disc ]─ trig
                 └─ Cf ───────────────┘                                           ▲ vth
                     ▲ common gate  ◄── replica ◄── vref (one finger of M1)
  iref ─[ bias tree, R-C filtered per branch ]── every block
```

Every block is a hand-written SPICE subcircuit on nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po. The whole channel is simulated on transistors. The core (`scarf_core`: the CSA
with its feedback and pole-zero network), the discriminator (`scarf_disc`) and the bias tree
(`scarf_bias`) are drawn, and every bench simulates their extraction. The shaper is still
simulated from its schematic.

The CSA is a folded cascode whose input device (900 fingers of 5 x 0.5 um, 1.8 mA) has an
NMOS cascode on its drain with a `vss`-referenced gate. Its load is a pair of nfet
inversion capacitors in series whose middle node is held to `vss`, so the CSA pole follows
the gate oxide and a step on `vdd` does not reach `csa_out`. Cpz and the copies reach the
shaper's summing node directly. About 490 kohm in series with Mf and a ninth of that in
series with the eight copies hold their conductance down at large leakage, and 44 kohm more
in series with Mf alone cancels the tail that the CSA's own rise time leaves (see
`doc/design_notes.rst`). The shaper's input device is cascoded like the CSA's, its baseline
pull-up hangs from a `vss`-referenced level, and its output stage is an nmos common source
with a current-source load.

The discriminator compares `out` with a copy of `vth` in a common-gate NMOS pair, whose
current is set by its gate bias and not by the low common mode of the baseline. A slow servo
with an NMOS pair on `vth` holds the copy within 0.5 mV of the pin, so the pin draws only gate
leakage. The pair's degenerated PMOS loads feed current mirrors into a clamped decision node,
and three inverters drive `trig`. The channel draws 5.23 mW at tt (run I).

A real-number SystemVerilog model of the channel (`model/scarf_channel.sv`, run in Icarus
Verilog) carries the CSA and pole-zero quadratic, the residual tail, the T-network shaper
with its zero and remaining closed-loop pole, the noise and the discriminator. Its
parameters are fitted at each corner from block runs on the same netlists, and its 10 fC
peak agrees with the transistor channel within 0.52 % over the corners (run I).
It runs the long records at 250 kHz. The datasheet, written as a user guide, is
`doc/datasheet.rst`.

## Results

The figures below come from one run of `signoff run signoff/scarf.toml` on this version
(run I), read from `build/signoff/scarf/spec/values.csv`. It ended SIGNOFF PASS. Every bench
in it simulates the drawn core, discriminator and bias tree from their extractions (the
project's merged capacitance-only extraction of `scarf_core`, and signoff's
capacitance-only extraction of `scarf_disc` and `scarf_bias`) with the schematic shaper.
`signoff` labels each value "on the schematic" in its table all the same, and its notes list
the shaper as simulated from its SPICE netlist. The blocks' own rows come from
`signoff run signoff/scarf_core.toml`, `signoff/scarf_disc.toml` and `signoff/scarf_bias.toml`
on the same version, all part of run I, each on its own extracted block. Corners are tt
(1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C),
with resistors and capacitors high at ss and low at ff.

| Row | Limit | At tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| ENC, 20 pF, estimate from `.noise` | at most 1000 e rms at ss_hot | | 935 e at ss_hot | channel, run I | met |
| Peaking time at 10 fC | 60 to 100 ns | 79.1 ns | 65.0 ns at ff_cold, 93.3 ns at ss_hot | channel, run I | met |
| Charge gain | 6.8 to 9.2 mV/fC | 8.07 mV/fC | 7.81 at ss_hot, 8.36 at ss_cold | channel, run I | met |
| Peak nonlinearity, 1 to 100 fC | at most 1 % of 800 mV | 0.12 % | 0.12 % at tt | channel, run I | met |
| Undershoot after 100 fC | at most 1 % of peak | 0.003 % | 0.009 % at ff_cold | channel, run I | met |
| Baseline and discriminator offset, sigma of 30 samples | at most 1 fC at tt | 0.31 fC | tt only | channel with mismatch, run I | met |
| Power at 1.8 V | at most 6 mW at tt | 5.23 mW | tt only | channel, run I | met |
| CSA loop phase margin, 0 and 20 pF | at least 50 degrees | 92.2 and 92.3 degrees | 91.8 degrees at ss_hot, 20 pF | channel, run I | met |
| Shaper loop phase margin | at least 50 degrees | 71.7 degrees | 70.2 degrees at ff_cold | channel, run I | met |
| Start-up to a settled baseline, -40 C, 1.62 V | at most 200 us | 107 us (tt devices) | 121 us with ss devices | channel, run I | met |
| Bad hits in `chain`, tt | 0 | 0 | tt only | channel, run I | met |
| Bad hits in `chain`, every corner | 0 | 0 | 0 at every corner | channel, run I | met |
| Model against transistors, 10 fC peak | at most 3 % | 0.39 % | 0.52 % at ff_cold | model and channel, run I | met |
| Trigger delay of a 2 fC hit, threshold 1 fC at the pin (project row) | at most 100 ns | 65.3 ns | 76.2 ns at ss_hot | channel, run I | met |
| Supply step of 10 mV, excursion of `out` (project row) | at most 4 mV | 0.89 mV | 1.84 mV at ff_cold | channel, run I | met |
| Supply step of 10 mV, triggers (project row) | 0 | 0 | 0 at every corner | channel, run I | met |
| Shaper loop gain at 2 MHz (project row) | at least 10 | 15.7 | 11.3 at ss_hot | channel, run I | met |
| Gain change with 10 nA out of `in` (project row) | within 5 % | -1.23 % | -1.23 % at tt | channel, run I | met |
| Spread of `out` over 50 us with 10 nA out of `in` (project row) | at most 2 mV | 0 mV | 0.09 mV at ff_cold | channel, run I | met |
| Gain change with 100 nA into `in` (project row) | within 5 % | +1.39 % | +2.02 % at ff_cold | channel, run I | met |
| Undershoot after 100 fC with 100 nA into `in` (project row) | at most 1 % of peak | 0.012 % | 0.018 % at ff_cold | channel, run I | met |
| Triggers after a -100 fC hit (project row) | 0 | 0 | 0 at every corner | channel, run I | met |
| Recovery of `out` within 8 mV after a -100 fC hit (project row) | at most 10 us | 0.53 us | 0.64 us at ss_hot | channel, run I | met |
| DC current through the `vth` pin, channel idle (project row) | at most 80 nA | 0.6 fA | 1.5 fA at ss_cold | channel, run I | met |
| Release of `trig` into 1 pF after a 10 fC hit (project row) | at most 30 ns | 18.0 ns | 27.0 ns at ss_cold | channel, run I | met |
| Core loop phase margin, 0 and 20 pF | at least 50 degrees | | 91.8 to 93.5 degrees over the corners | extracted core alone, run I | met |
| Discriminator trip point against the threshold source behind 10 kohm (project row) | within 3 mV | +1.50 mV | +1.82 mV at ff_cold | extracted discriminator alone, run I | met |
| Bias branch current against its ratio to `iref` (project row) | within 5 % | +0.49 % | +1.01 % at ss_cold | extracted bias tree alone, run I | met |
| ENC stretch | at most 700 e rms | | 935 e at ss_hot | channel, run I | missed (stretch) |
| Time walk, 2 to 100 fC, threshold 1 fC at the pin | at most 35 ns | 42.3 ns | 49.2 ns at ss_hot | channel, run I | missed (stretch) |

"Channel" means the drawn core, discriminator and bias tree from their extractions with the
schematic shaper, as above. No row of `signoff run` is open. `signoff/pending` holds the
drawn shaper, the drawn channel and the four-channel array, which are later work, and one
result of `make mismatch` that is not met (see below). The time walk and the 700 e
ENC are stretch rows, which are printed and gate nothing. The hit through `inj` in `chain`
is judged against the charge that the step pushes into `in`, measured in a short run with
`in` clamped, because Ctest follows the MIM corner and the wiring of `inj` holds part of the
source's charge. The leakage and negative-hit benches start from an operating point. Every
bench that sets a threshold sets the source behind the fixture's 10 kohm to 8 mV (1 fC) over
the baseline and prints how far the pin sits from it (`vth_offset_mv`, under 1 uV in run I).

At ss_hot the ENC is led by M1 (768 e, of which 449 e is 1/f noise), the shaper's input
device (269 e), the PMOS source (188 e), Mf (138 e), the output sink `xmn3` (128 e) and the
source's four degeneration resistors (98 e each), from the per-device breakdown of the
`noise` bench in run I. The sink's degeneration was halved to give its cascode room at
ss_cold, which raised the total from 927 e to 935 e.

The crossings of the ranges and 30 mismatch samples run outside CI, by `make crossings`
and `make mismatch`. Their results are in `doc/crossings.rst` and `doc/mismatch.rst`.
Every row holds at the six crossings. There the peaking spans 64.7 to 92.4 ns, so with the
corners it keeps at least 4.7 ns to the lower limit and 6.7 ns to the upper one, `trig` is
released 9.7 to 22.4 ns after `out` falls back through the threshold, and a 2 fC hit
triggers after 59 to 78 ns. In 30 mismatch samples every hit of `chain` gives one trigger,
the 2 fC hit 53 to 75 ns after its charge, with the threshold 1 fC over each sample's
baseline at the pin. The undershoot stays at or below 0.070 % at ss_cold, the gain with
100 nA into `in` moves by 1.2 to 2.1 %, and the supply step moves `out` by at most 1.5 mV
with no trigger. The discriminator alone (`disc_trip`, 30 samples) trips -1.4 to +4.9 mV
from the threshold source, with a sigma of 1.63 mV, and releases 0.02 to 0.38 mV under its
trip point. Three samples lie more than 3 mV over the source, and the sigma misses the
sweep's 1.6 mV by 0.03 mV. These two misses are listed in `signoff/pending`
(`mismatch_disc_trip`), and `doc/design_notes.rst` records the attempts on them.
The datasheet sweeps (ENC, gain and peaking time against detector capacitance, the leakage
range with its undershoot and baseline shift, double-pulse resolution and linearity in 1 fC
steps) also run outside CI, by `make characterise`, and their results are in
`doc/characterisation.rst`.

Four circuit faults are planted as patches in `tests/faults/`, and each run must catch
them. Doubling the shaper's Miller capacitor fails `shaper_loop_gain` (5.8 at ss_hot in
run I). Drawing four copies of Mf on the pole-zero branch instead of eight, in the schematic
and the layout alike, moves the model's pole-zero residual and fails `undershoot` at every
corner (2.7 to 3.0 % of the peak in run I). Leaving out the copies' share of the series
resistance, in the schematic and the layout alike, fails `leakage_in_gain` at every corner
(+18.9 to +27.7 % in run I). Returning the discriminator's gate-bias diode to the `vth` pin
instead of the buffered threshold, in the schematic and the layout alike, fails
`vth_current` at every corner (3.5 to 4.0 uA in run I). The layout fault of
`signoff/scarf_core.toml` leaves a capacitor column unwired and fails LVS.

The long records run on the model, by `make records`, and their results are in
`doc/records.rst`. At 250 kHz on average with charges from 1 to 100 fC, the level of `out`
under each arriving hit is 0.18 mV over the baseline at tt and at ss_hot, and 11.2 % and
12.1 % of the hits peak more than 5 % off their charge. No trigger is lost, doubled or
spurious with the noise on, and none is doubled without hysteresis either. Of the hits of
1 to 3 fC, 89 of 946 at tt and 101 of 937 at ss_hot give no trigger, because the model
carries the discriminator's trip of 1.1 to 1.9 mV over the threshold. The model ran 173
times faster than the transistor channel at tt and 78 times at ss_hot, in wall-clock time
on a machine shared with other simulations, so the ratio moves from run to run.

## Running it

You need the `signoff` command, ngspice, Magic, Icarus Verilog (`iverilog` and `vvp`),
Python 3 with NumPy, KLayout's Python module (in `$PYTHON_EXE`) and GNU make. `signoff` is the project's
sign-off tool: it runs the benches at every corner and judges each figure against the
specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | runs `make layout`, then the `chain` bench at tt on the drawn blocks, and prints each hit's charge, its peak and the charge that the peak gives at 8 mV/fC, its triggers with the delay of the first, and the bad-hit count |
| `make layout` | draws the core into `build/layout/scarf_core.gds`, extracts it with parallel fingers merged into `build/layout/scarf_core.spice`, draws the discriminator and the bias tree into `build/layout/scarf_disc.gds` and `scarf_bias.gds`, and redraws `doc/scarf_core.png`, `doc/scarf_disc.png` and `doc/scarf_bias.png` |
| `make test` | runs `make layout`, then `signoff run` on each configuration in `signoff/`, then the script tests, and ends on an `N passed, N failed` line |
| `make crossings` | runs the shortest bench of each block, and the leakage and negative-hit benches, on the channel at six crossings of the ranges (`sweeps/crossings.toml`) and writes `doc/crossings.rst`, failures too |
| `make mismatch` | runs 30 fixed-seed mismatch samples of `undershoot` at tt and ss_cold, and of `leakage_in`, `chain`, `supply_step` and the discriminator's `disc_trip` at tt (`sweeps/mismatch.toml`), and writes `doc/mismatch.rst`, failures too |
| `make records` | fits the model at tt and ss_hot with the `model` bench, runs its long records, near-threshold records, rate sweep and 1 fC linearity steps, and one short record on the extracted channel for the speed ratio, then writes `doc/records.rst` and `doc/records_baseline.csv`, failures too |
| `make characterise` | runs the datasheet sweeps on the channel (detector capacitance, leakage with the baseline and undershoot it brings, double pulses, pulse shapes and 1 fC linearity steps) with `signoff sim`, four simulations at a time, and writes `doc/characterisation.rst` and its tables `doc/characterisation_*.csv`, failures too |
| `make plots` | draws the datasheet figures in `doc/*.png` from those tables, from the pulse shapes in `build/characterise/` and from the `values.csv` of the last `signoff run signoff/scarf.toml` (needs matplotlib) |

`.ci/run` installs what is missing and calls `make test`. On a clean clone of commit
a7731ff with 8 cores and an empty `HOME` it took 10 min 16 s of wall time and 54 min 55 s of
CPU time (user 53 min 39 s, sys 1 min 16 s), and a clean clone of ed1ab32, whose circuit is
the same, 10 min 0 s and 53 min 14 s. The run of ed1ab32 ended on `123 passed, 0 failed` with every
configuration at SIGNOFF PASS, and its `values.csv` equalled run I's but for the offset
sigma in its fourth digit, the two `leakage_out` figures at ff_cold in their third, and the
`vth_current` figures, which are numerical noise of 0.1 to 1.5 fA. The
discriminator is extracted by `signoff` finger by finger, and its 59 devices take about
half of `signoff/scarf.toml`'s 50 CPU minutes. A clean clone of 79180d7, which changed only
documents and one comment, took 7 min 2 s and 37 min 15 s (user 36 min 15 s, sys 1 min 0 s)
with 8 cores and an empty `HOME`, and ended on `123 passed, 0 failed` with every
configuration at SIGNOFF PASS. Later commits changed only documents.

## Ports of `scarf_channel`

| Port | Direction | Level | Use |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V | one supply |
| `in` | input | 0.58 to 0.67 V DC over the corners | detector, positive charge |
| `inj` | input | step of Q / 100 fF | test charge through Ctest |
| `iref` | input | 10 uA into the pin, which rests at 0.86 to 0.93 V at the four corners and lower at ff and 85 C | reference current |
| `vth` | input | baseline plus a threshold of 1 fC as characterised (a few tens of fC fail), from a source of up to 10 kohm | discriminator threshold, on gates only (under 2 fA in simulation, row at most 80 nA) |
| `out` | output | baseline 0.42 to 0.49 V over the corners (run I) and 0.38 to 0.49 V with the crossings (`make crossings`), 0.56 mV lower for each degree warmer (some 14 degrees use up a 1 fC threshold, so `vth` is set again when the temperature moves), +0.8 V at 100 fC, and about 1.5 mV higher for each nA of leakage into `in` | shaper output into 2 pF |
| `trig` | output | 0 or `vdd`, into 1 pF a rise of 5 to 9 ns and a fall of 3 to 6 ns (10 to 90 %, run I) | discriminator output, onto a route and the next gate |

The level of `in` comes from the `chain` bench of run I at the four corners (0.584 to
0.673 V), that of `iref` from operating points of the channel of run H, the previous version,
whose bias tree is unchanged, the fall of `out` with temperature from its baselines at
ss_cold and ss_hot in run I, and the shift of `out` with leakage from `make characterise`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `model/` | the real-number SystemVerilog model of the channel and its testbench |
| `cells/` | one subcircuit a file: `scarf_csa`, `scarf_pz`, `scarf_shaper`, `scarf_disc`, `scarf_bias`, and the levels above them, `scarf_core` and `scarf_channel` |
| `benches/` | plain ngspice decks, one a bench, with the shared channel and loop fixtures |
| `scripts/` | figures computed outside ngspice (bad hits, linearity fit, settling time, noise breakdown), the model's fit, comparison bench and long records, the sweep table, the characterisation driver, the datasheet plots and the test run |
| `sweeps/` | the crossing and mismatch configurations, which CI does not run |
| `tests/` | tests of the measurement scripts and of the model, their recorded inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `layout/` | the Magic drawing scripts of the core, the discriminator and the bias tree with their shared procedures (`draw.tcl`), the core's extraction script and netlist merger, and the picture script |
| `doc/` | the datasheet, the design review table, the design notes, the crossing, mismatch, characterisation and long-record results, the datasheet figures and the pictures of the drawn blocks |

The CSA and the shaper each bring their feedback network out on a pin of its own (`fb`),
which `scarf_channel` ties to the amplifier output. The loop benches open that tie with a
double-injection probe.

## Drawn blocks

![Drawn core](doc/scarf_core.png)

| Block | Area (run I) | Configuration | Its own row |
|---|---|---|---|
| `scarf_core` | 168,360 um2 | `signoff/scarf_core.toml` | CSA loop phase margin of the extracted core, 0 and 20 pF |
| `scarf_disc` | 20,142 um2 | `signoff/scarf_disc.toml` | trip point on a slow ramp against the threshold source behind 10 kohm, within 3 mV |
| `scarf_bias` | 28,484 um2 | `signoff/scarf_bias.toml` | each branch's current against its ratio to `iref`, within 5 % |

Each configuration passes DRC (KLayout's deck and Magic's rules), LVS, the extraction check
and its row at every corner, and ends SIGNOFF PASS in run I. The core's also catches its
planted layout fault. The drawn core measures about 0.17 mm2, most of it the two 77 pF
halves of the load capacitor (46 nfet units of 20 x 20 um) and the 8 x 8 array of MIM units.
The discriminator draws the threshold servo's pair, the common-gate pair with its bias
diode, the PMOS loads, the current outputs and the NMOS mirror each as one interdigitated
group between dummies, with the matched resistors side by side, and keeps `decision`, `flip`
and the output inverters in a channel under its first two rows, away from `out`, `vth` and
`reference`. Its 0.75 pF of MIM and 0.2 mm of poly resistor take most of its 0.02 mm2. The bias tree is two cells, the reference leg and one channel's eight R-C filtered
branches, so that an array can share one reference leg among several channels' branches.

![Drawn discriminator](doc/scarf_disc.png)

![Drawn bias tree](doc/scarf_bias.png)

`layout/scarf_core.tcl` draws the core from the kit's device generators in Magic. Every
device count and size sits in the table at the top of the script, one row a device, with the
placement row, finger width and length, fingers, stacked rows, copies and nets. To redraw
the core after a size change, you edit that row (or add one for a new device, on a net name
of your choice) and run `make layout`. The nets of a device must agree with the schematic,
or LVS in `signoff run signoff/scarf_core.toml` fails. Fingers keep the schematic's width
where they can, because the kit's models shift with width.

The rows are, from the bottom: the two halves of the load capacitor, the gate filter
capacitors, the resistors, the input cascode with the cascode and sink filter capacitors,
the output sink and NMOS bias legs, the n-well row (PMOS source with its reference finger at
the centre, folded cascode and PMOS bias legs), the replica, Mf with its copies, the input device M1 with the `vref` finger at its centre, and the capacitor
array with Cf at its centre and Ctest beside it. Each row's nets rise on metal 3 to metal 4
tracks above the row, and nets that leave their row run on metal 3 lines at the right, where
the ports and the probed inner nets (`xpz.vref`, `xcsa.fold`, `xcsa.vbp1`) are labelled.
The nets in the script's `shielded` list (`in`, `sum` and the source gate `xcsa.vbp1`) run
between supply wires.

The simulated netlist is the project's own extraction: capacitance only, with the parallel
fingers of each device merged into one instance that carries their count as `m`, and the
`mult` that gives it the mismatch of the schematic device it stands for. `signoff` checks
that it matches the schematic and holds Magic's capacitance. Each instance is named after
that schematic device, with its block in front (`Xcsa_xm1` is `xm1` in `xcsa`), so the
`.noise` output of the `noise` bench names the schematic's devices. The name comes from the
drawn cell that holds the device, and a resistor's series segments are numbered along it
(`Xcsa_xrb1_1` to `Xcsa_xrb1_40`). Copies that Magic merges into one instance carry the name
that they share (`Xpz_xmpz`), and shorted dummies are `Xdummy1` and so on.
