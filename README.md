# SCARF

SCARF is one readout channel for an industrial gas proportional counter, on SKY130 at 1.8 V.
A charge-sensitive amplifier (CSA) integrates the detector charge on a 1 pF MIM feedback
capacitor. A MOS feedback resistor (Mf) discharges it, and eight matched copies of Mf beside
an 8 pF capacitor turn the CSA's exponential tail back into a clean charge impulse for the
shaper (pole-zero cancellation). Mf and its copies share one gate, set by a replica that
stands on a reference finger of the input device, so the cancellation holds over process,
supply and temperature. A second-order shaper with T-network feedback gives the analog output
(7.9 mV/fC and 81 ns peaking at tt, run G below, extracted core), and a continuous-time discriminator on that output gives the
self-trigger. The aim is 1000 e rms ENC with 20 pF of detector capacitance.

```
            inj ─┤Ctest
  detector ─ in ─┬─[ CSA ]── csa_out ─┬─ Mpz (8) ─────────┬─[ shaper ]─┬─ out (2 pF)
  20 pF, 1 nA    └─ Mf ∥ Cf ──────────┘└─ Cpz ── Rx ──────┘   T-network └─[ disc ]─ trig
                     ▲ common gate  ◄── replica ◄── vref (one finger of M1)          ▲ vth
  iref ─[ bias tree, R-C filtered per branch ]── every block
```

Every block is a hand-written SPICE subcircuit on nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po. The whole channel is simulated on transistors. The core (`scarf_core`: the CSA
with its feedback and pole-zero network) is drawn, and every bench simulates its extraction.

The CSA is a folded cascode whose input device (900 fingers of 5 x 0.5 um, 1.8 mA) has an
NMOS cascode on its drain with a `vss`-referenced gate. Its load is a pair of nfet
inversion capacitors in series whose middle node is held to `vss`, so the CSA pole follows
the gate oxide and a step on `vdd` does not reach `csa_out`. The shaper's input device is
cascoded the same way, its baseline pull-up hangs from a `vss`-referenced level, and its
output stage is an nmos common source with a current-source load. The channel draws
5.07 mW at tt (run G below, on the extracted core).

A real-number SystemVerilog model of the channel (`model/scarf_channel.sv`, run in Icarus
Verilog) carries the CSA and pole-zero quadratic, the residual tail, the T-network shaper
with its zero and remaining closed-loop pole, the noise and the discriminator. Its
parameters are fitted at each corner from block runs on the same netlists, and its 10 fC
peak agrees with the extracted transistor channel within 0.53 % over the corners (run G).
It runs the long records at 250 kHz. The
datasheet, written as a user guide, is `doc/datasheet.rst`.

## Results

The figures below come from one run of `signoff run signoff/scarf.toml` on this version
(run G), read from `build/signoff/scarf/spec/values.csv`. It ended SIGNOFF PASS. Every bench in it simulates the
extracted core (the project's capacitance-only extraction of the drawn `scarf_core`) with
the schematic shaper, discriminator and bias tree. `signoff` labels each value "on the
schematic" in its table all the same, and its notes list the shaper, discriminator and bias
tree as simulated from their SPICE netlists. The core's own rows come from
`signoff run signoff/scarf_core.toml` on the same version (run C). Corners are tt (1.8 V,
27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with
resistors and capacitors high at ss and low at ff.

| Row | Limit | At tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| ENC, 20 pF, estimate from `.noise` | at most 1000 e rms at ss_hot | | 943 e at ss_hot | extracted core, run G | met |
| Peaking time at 10 fC | 60 to 100 ns | 81.1 ns | 64.7 ns at ff_cold, 98.4 ns at ss_hot | extracted core, run G | met |
| Charge gain | 6.8 to 9.2 mV/fC | 7.89 mV/fC | 7.64 at ss_hot, 8.22 at ss_cold | extracted core, run G | met |
| Peak nonlinearity, 1 to 100 fC | at most 1 % of 800 mV | 0.08 % | 0.14 % at ff_cold | extracted core, run G | met |
| Undershoot after 100 fC | at most 1 % of peak | 0 % | 0.022 % at ss_cold | extracted core, run G | met |
| Baseline and discriminator offset, sigma of 30 samples | at most 1 fC at tt | 0.32 fC | tt only | extracted core with mismatch, run G | met |
| Power at 1.8 V | at most 6 mW at tt | 5.07 mW | tt only | extracted core, run G | met |
| CSA loop phase margin, 0 and 20 pF | at least 50 degrees | 95.8 and 95.9 degrees | 95.1 degrees at ss_cold, 0 pF | extracted core, run G | met |
| Shaper loop phase margin | at least 50 degrees | 75.4 degrees | 71.6 degrees at ss_cold | extracted core, run G | met |
| Start-up to a settled baseline, -40 C, 1.62 V | at most 200 us | 129 us (tt devices) | 139 us with ss devices | extracted core, run G | met |
| Bad hits in `chain`, tt | 0 | 0 | tt only | extracted core, run G | met |
| Bad hits in `chain`, every corner | 0 | 0 | 0 at every corner | extracted core, run G | met |
| Trigger delay of a 2 fC hit (project row) | at most 100 ns | 67.6 ns | 85.1 ns at ss_hot | extracted core, run G | met |
| Supply step of 10 mV, excursion of `out` (project row) | at most 4 mV | 1.13 mV | 1.98 mV at ff_cold | extracted core, run G | met |
| Supply step of 10 mV, triggers (project row) | 0 | 0 | 0 at every corner | extracted core, run G | met |
| Shaper loop gain at 2 MHz (project row) | at least 10 | 16.8 | 11.4 at ss_hot | extracted core, run G | met |
| Core loop phase margin, 0 and 20 pF | at least 50 degrees | | 95.1 to 96.8 degrees over the corners | extracted core, run C | met |
| Model against transistors, 10 fC peak | at most 3 % | 0.30 % | 0.53 % at ss_cold | model and extracted core, run G | met |
| ENC stretch | at most 700 e rms | | 943 e at ss_hot | extracted core, run G | missed (stretch) |
| Time walk, 2 to 100 fC, threshold 1 fC | at most 35 ns | 53.1 ns | 67.2 ns at ss_hot | extracted core, run G | missed (stretch) |

No row is open. `signoff/pending` holds only the four-channel array, which is later work of
the specification. The time walk and the 700 e ENC are stretch rows, which are printed and
gate nothing. The hit through `inj` in `chain`
is judged against the charge that the step pushes into `in`, measured in a short run with
`in` clamped, because Ctest follows the MIM corner and the wiring of `inj` holds part of the
source's charge.

At ss_hot the ENC of the extracted core is led by M1 (747 e, of which 440 e is 1/f noise),
Rx (354 e), the shaper's input device (222 e), the PMOS source (182 e) and its four
degeneration resistors (95 e each), from the per-device breakdown of the `noise` bench in
run G. The first channel gave 1131 e on the schematic, with M1 at 797 e, the CSA output
sink at 421 e and the PMOS source at 387 e.

The crossings of the ranges and 30 mismatch samples run outside CI, by `make crossings`
and `make mismatch`. Their results are in `doc/crossings.rst` and `doc/mismatch.rst`.
Every row holds at the five crossings. Every mismatch sample holds.
The datasheet sweeps (ENC, gain and peaking time against detector capacitance, the leakage
range, double-pulse resolution and linearity in 1 fC steps) also run outside CI, by
`make characterise`, and their results are in `doc/characterisation.rst`.

Two circuit faults are planted as patches in `tests/faults/`, and each run must catch them.
Doubling the shaper's Miller capacitor fails `shaper_loop_gain`. Drawing four copies of Mf
on the pole-zero branch instead of eight, in the schematic and the layout alike, moves the
model's pole-zero residual and fails `undershoot` at every corner (1.26 to 1.97 % of the
peak in run G). The layout fault of run C leaves a capacitor column unwired and fails LVS.

The long records run on the model, by `make records`, and their results are in
`doc/records.rst`. At 250 kHz on average with charges from 1 to 100 fC, the level of `out`
under each arriving hit is 0.37 mV over the baseline at tt and 0.28 mV at ss_hot, and 9.0 %
and 9.6 % of the hits peak more than 5 % off their charge. No trigger is lost, doubled or
spurious with the noise on. The model ran 50 times faster than the extracted channel at tt
and 39 times at ss_hot, in wall-clock time on a shared machine.

## Running it

You need the `signoff` command, ngspice, Magic, Icarus Verilog (`iverilog` and `vvp`),
Python 3 with NumPy, KLayout's Python module (in `$PYTHON_EXE`) and GNU make. `signoff` is the project's
sign-off tool: it runs the benches at every corner and judges each figure against the
specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | runs the `chain` bench at tt and prints its figures |
| `make layout` | draws the core into `build/layout/scarf_core.gds`, extracts it with parallel fingers merged into `build/layout/scarf_core.spice`, draws the discriminator into `build/layout/scarf_disc.gds`, and redraws `doc/scarf_core.png` and `doc/scarf_disc.png` |
| `make test` | runs `make layout`, then `signoff run` on each configuration in `signoff/`, then the script tests, and ends on an `N passed, N failed` line |
| `make crossings` | runs the shortest bench of each block on the extracted core at five crossings of the ranges (`sweeps/crossings.toml`) and writes `doc/crossings.rst`, failures too |
| `make mismatch` | runs 30 fixed-seed mismatch samples of `undershoot`, `chain` and `supply_step` at tt (`sweeps/mismatch.toml`) and writes `doc/mismatch.rst`, failures too |
| `make records` | fits the model at tt and ss_hot with the `model` bench, runs its long records, near-threshold records, rate sweep and 1 fC linearity steps, and one short record on the extracted channel for the speed ratio, then writes `doc/records.rst` and `doc/records_baseline.csv`, failures too |
| `make characterise` | runs the datasheet sweeps on the extracted core (detector capacitance, leakage with the baseline and undershoot it brings, double pulses, pulse shapes and 1 fC linearity steps) with `signoff sim`, four simulations at a time, and writes `doc/characterisation.rst` and its tables `doc/characterisation_*.csv`, failures too |
| `make plots` | draws the datasheet figures in `doc/*.png` from those tables, from the pulse shapes in `build/characterise/` and from the `values.csv` of the last `signoff run signoff/scarf.toml` (needs matplotlib) |

`.ci/run` installs what is missing and calls `make test`. On a clean clone with 8 cores it
took 11 min 19 s, and its `values.csv` equalled run G's but for the fifth digit of the
offset and start-up figures.

## Ports of `scarf_channel`

| Port | Direction | Level | Use |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V | one supply |
| `in` | input | about 0.6 V DC | detector, positive charge |
| `inj` | input | step of Q / 100 fF | test charge through Ctest |
| `iref` | input | 10 uA into the pin, which rests at 0.86 to 0.93 V | reference current |
| `vth` | input | baseline plus threshold | discriminator threshold |
| `out` | output | baseline 0.39 to 0.50 V over the corners and crossings (run G and `make crossings`, extracted core), +0.8 V at 100 fC | shaper output into 2 pF |
| `trig` | output | 0 or `vdd` | discriminator output |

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
| `layout/` | the Magic drawing scripts of the core and the discriminator with their shared procedures (`draw.tcl`), the core's extraction script and netlist merger, and the picture script |
| `doc/` | the datasheet, the design review table, the design notes, the crossing, mismatch, characterisation and long-record results, the datasheet figures and the pictures of the drawn core and discriminator |

The CSA and the shaper each bring their feedback network out on a pin of its own (`fb`),
which `scarf_channel` ties to the amplifier output. The loop benches open that tie with a
double-injection probe.

## Core layout

![Drawn core](doc/scarf_core.png)

The drawn core measures 159,610 um2 (`scarf_core.area_um2` in run C), about 0.16 mm2. Most
of it is the two 77 pF halves of the load capacitor (46 nfet units of 20 x 20 um) and the
8 x 8 array of MIM units. Run C passes DRC (KLayout's deck and Magic's rules), LVS, the
extraction check, the core loop row at every corner and the planted layout fault, and ends
SIGNOFF PASS.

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
the centre, folded cascode and PMOS bias legs), the replica and start-up devices, Mf with
its copies, the input device M1 with the `vref` finger at its centre, and the capacitor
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
