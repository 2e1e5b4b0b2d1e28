* SCARF charge-sensitive amplifier
.subckt scarf_csa in csa_out fb inj vbn vbnc vdd vss

* input device
* 900 fingers of 5 x 0.5 um at 2 uA each, 1.8 mA for gm against the 20 pF detector
* mult scales the mismatch draw to the whole 4500 um device
xm1 input_drain in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=900 mult=900 ad=0.7 as=0.7 pd=5.28 ps=5.28

* input cascode
* Holds M1's drain near 0.28 V from a vss-referenced gate, so a step on vdd no longer
* reaches in through M1's 1 pF of gate-drain capacitance.
xmc fold vcascode input_drain vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=134 mult=134 ad=0.7 as=0.7 pd=5.28 ps=5.28

* pmos source
* 120 fingers near 17 uA give M1 its 1.8 mA and the folded branch its 0.2 mA at tt
xmp1 fold vbp1 source_top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=120 mult=120 ad=0.7 as=0.7 pd=5.28 ps=5.28
* 50 ohm, 0.1 V of degeneration, which halves the source's noise current
xrd1 vdd source_top vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrd2 vdd source_top vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrd3 vdd source_top vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrd4 vdd source_top vss sky130_fd_pr__res_high_po_5p73 l=2.25

* folded cascode
* Short L for its low threshold, and 80 fingers at 2.5 uA each for a small overdrive. With the
* fold 0.38 V under vdd its gate sits 0.25 V above vss at ss_cold, enough for the cascode xmb2c.
xmp2 csa_out vbp2 fold vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=80 ad=0.7 as=0.7 pd=5.28 ps=5.28

* output sink, 0.2 mA
* twice xmn3's width, so its smaller gate-source drop lifts the sink node by 25 mV for xmn3
xmn4 csa_out vbnc sink vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6
xmn3 sink vsink sink_bottom vss sky130_fd_pr__nfet_01v8 w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6
* 285 ohm, 0.06 V of degeneration, so xmn3 keeps 70 mV beyond vdsat at ss_cold. The cut from
* 0.1 V costs about 8 e of ENC at ss_hot.
xrs sink_bottom vss vss sky130_fd_pr__res_high_po_5p73 l=3.75

* sink reference
* one source finger into a 15 um slice of the sink on 13 times its resistor
xrsrt vdd sink_ref_top vss sky130_fd_pr__res_high_po_0p35 l=6.1
xmsr sink_ref vbp1 sink_ref_top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnr sink_ref sink_ref sink_ref_bottom vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* halved with xrs, to hold the ratio
xrsr sink_ref_bottom vss vss sky130_fd_pr__res_high_po_0p35 l=3.05

* sink gate filter
xrsf sink_ref vsink vss sky130_fd_pr__res_high_po_0p35 l=100
xcsf vss vsink vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source gate bias
* one source finger on 120 times the degeneration, over a slice of xmp2 so its drain sits at the fold level
xrdb1 vdd bias1_top vss sky130_fd_pr__res_high_po_0p35 l=6.1
xmb1 bias1f bias1 bias1_top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* six fingers of xmp2 at its 2.5 uA each
xmb1k bias1 vbp2 bias1f vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=6 ad=0.7 as=0.7 pd=5.28 ps=5.28
* 15 uA from one plain device, because the gate sits only 0.19 V above vss at ss_cold
xmb1s bias1 vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* source gate filter
* 1 Mohm into 20 pF puts the reference noise corner near 8 kHz, because the chain
* has no DC block and passes the reference noise between 10 kHz and 1 MHz
xrb1 bias1 vbp1 vss sky130_fd_pr__res_high_po_0p35 l=1000
xcb1 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=20 m=5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* cascode gate bias
* narrow short diode at 15 uA on the degeneration drop, so the fold sits 0.38 V under vdd
xrdb2 vdd bias2_top vss sky130_fd_pr__res_high_po_0p35 l=6.1
* 0.55 um, a model bin, for the same fold level under the wider xmp2
xmb2 bias2 bias2 bias2_top vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
* Short and narrow for a high threshold, so at ss_cold it holds 60 mV beyond vdsat with its
* drain at 0.25 V and still leaves xmb2s 60 mV.
xmb2c bias2 vbnc bias2s vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xmb2s bias2s vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* cascode gate filter
* the cascode passes its gate noise as current, set by the fold node resistance
xrb2 bias2 vbp2 vss sky130_fd_pr__res_high_po_0p35 l=1000
xcb2 vdd vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input cascode gate bias
* one finger of xmc at 15 uA over 16 kohm, which leaves M1 about 0.28 V of drain
xrdbc vdd cascode_top vss sky130_fd_pr__res_high_po_0p35 l=6.1
xmbc cascode_feed vbp1 cascode_top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcd cascode_feed cascode_feed shift vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrshift shift vss vss sky130_fd_pr__res_high_po_0p35 l=16

* input cascode gate filter
xrbc cascode_feed vcascode vss sky130_fd_pr__res_high_po_0p35 l=1000
xcbc vss vcascode vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* feedback capacitor
* four 250 fF units of the common-centroid array
* fb is tied to csa_out one level up, and only the loop-gain probe opens it
xcf1 fb in sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf2 fb in sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf3 fb in sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcf4 fb in sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* test capacitor
* 100 fF, so a 1 V step on inj is 100 fC
xct inj in sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* load capacitor
* Two 77 pF nfet inversion capacitors in series give 38 pF that follows the gate oxide, which
* holds the CSA pole near 27 ns with M1's gm. The middle node is inverted from vdd through
* 200 kohm and held to vss, so a supply step reaches csa_out only as a 30 us ramp.
xcl csa_out vload csa_out vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=23 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcl2 vss vload vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=23 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrl vdd vload vss sky130_fd_pr__res_high_po_0p35 l=200
.ends scarf_csa
