* SCARF second-order shaper
.subckt scarf_shaper sum out fb vbn vbnc vdd vss

* input device
* 124 fingers of the CSA finger at its 2 uA, so sum sits at the CSA input level
xms1 drain1 sum vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=124 mult=124 ad=0.7 as=0.7 pd=5.28 ps=5.28

* input cascode
* 8 uA a finger holds drain1 near 0.16 V, one Vgs under vcas, and leaves the cascode 0.14 V at ss_cold
xmsc mirror vcas drain1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=30 mult=30 ad=0.7 as=0.7 pd=5.28 ps=5.28

* cascode gate filter
* vbnc is referenced to vss, so no node that follows vdd reaches sum through the input device
xrcas vbnc vcas vss sky130_fd_pr__res_high_po_0p35 l=1000
xccas vss vcas vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos mirror, 1:1
xmpd mirror mirror srcd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=23 mult=23 ad=0.7 as=0.7 pd=5.28 ps=5.28
xmpm stage1 mirror srcm vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=23 mult=23 ad=0.7 as=0.7 pd=5.28 ps=5.28
* about 0.06 V of degeneration, all that the cascode leaves at ss_cold, takes a third off the mirror's noise power
xrpd vdd srcd vss sky130_fd_pr__res_high_po_5p73 l=3
xrpm vdd srcm vss sky130_fd_pr__res_high_po_5p73 l=3

* first stage sink
* 1.5 kohm drops about 0.35 V, which brings the sink's noise power to a tenth of the input device's
xmn1s stage1 vsink sink1 vss sky130_fd_pr__nfet_01v8 w=110 l=1 ad=31.9 as=31.9 pd=220.58 ps=220.58
xrd sink1 vss vss sky130_fd_pr__res_high_po_5p73 l=25

* pmos reference
xmru pref vbnc refs vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrl refs vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one bias unit at 0.8 uA/sq keeps pref 0.35 V above vss at ss_cold
xmpr pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos gate filter
* The output load mirrors pgate 14 times, so the reference noise is filtered near 25 kHz.
xrpg pref pgate vss sky130_fd_pr__res_high_po_0p35 l=1000
xcpg vdd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink reference
* one bias unit into a 25th of the sink, so the sink and the input device carry 240 uA
xmps vref_sink pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr vref_sink vref_sink sinkr vss sky130_fd_pr__nfet_01v8 w=4.4 l=1 ad=1.28 as=1.28 pd=9.38 ps=9.38
* narrower than xrd to save area, its length set on the simulated current
xrdr sinkr vss vss sky130_fd_pr__res_high_po_1p41 l=154

* sink gate filter
xrsf vref_sink vsink vss sky130_fd_pr__res_high_po_0p35 l=1000
xcsf vss vsink vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output stage
* nmos common source at 7 uA a finger, so stage1 sits near 0.7 V and leaves the sink room for degeneration
xmo out stage1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=20 mult=20 ad=0.7 as=0.7 pd=5.28 ps=5.28
* The load is a current source on a vdd-referenced gate, because a pmos common source with its gate
* held by the Miller capacitor follows every vdd step into out. 140 uA drives the rising edge of 100 fC.
xmpo out pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=42 mult=42 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation
* 1.2 pF holds the loop gain at 2 MHz above 10 at ss_hot
xcc out comp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* 0.74 kohm, about twice 1/gm of xmo, for 71 to 76 degrees of margin
xrz comp stage1 vss sky130_fd_pr__res_high_po_1p41 l=2

* t-network
* fb is tied to out one level up, and only the loop-gain probe opens it
* Rs near 84 kohm and Cs near 0.55 pF, sized on the whole chain for 79 ns and 8 mV/fC at tt.
* They carry the whole shaping beyond the CSA pole, since Cpz reaches sum with no resistor.
xrs1 fb tee vss sky130_fd_pr__res_high_po_0p35 l=78
xrs2 tee sum vss sky130_fd_pr__res_high_po_0p35 l=78
xcs1 tee vss sky130_fd_pr__cap_mim_m3_1 w=16.15 l=16.15
xcs2 fb sum sky130_fd_pr__cap_mim_m3_1 w=16.15 l=16.15

* baseline pull-up
* A pmos diode to vss stands about 0.55 V above tee, and a resistor from it pulls the baseline
* 0.2 V under sum. The level comes from a current, so a vdd step does not reach out.
xmpx pullup pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdx vss vss pullup pullup sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpu vss pullup vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb pullup tee vss sky130_fd_pr__res_high_po_0p35 l=240
.ends scarf_shaper
