* SCARF charge-sensitive amplifier
.subckt scarf_csa in csa_out fb inj vbn vbnc vdd vss

* input device
* 600 fingers of 5 x 0.5 um at 2 uA each, past the weak-inversion knee for gm at 1.2 mA
* mult scales the mismatch draw to the whole 3000 um device
xm1 fold in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=600 mult=600 ad=0.7 as=0.7 pd=5.28 ps=5.28

* pmos source
* 94 fingers at 15 uA (1.5 uA/sq) keep |Vgs| near 1.3 V at ss_cold, so the gate stays 0.3 V up
xmp1 fold vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=94 mult=94 ad=0.7 as=0.7 pd=5.28 ps=5.28

* folded cascode
* short L for its low threshold, 0.3 uA/sq so the gate stays above 0.3 V with the fold 0.25 V under vdd
xmp2 csa_out vbp2 fold vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=20 ad=0.7 as=0.7 pd=5.28 ps=5.28

* output sink, 0.2 mA
* 20 bias units, so a 100 fC hit at ss_cold has current to spare
xmn4 csa_out vbnc sink vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6
xmn3 sink vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6

* sink gate decoupling
* nfet capacitor, so the noise of the bias tree's line resistor stops near 10 kHz
xcvbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source gate bias
* one finger of xmp1 over a slice of xmp2, so its drain sits at the fold level as in xmp1
xmb1 bias1f bias1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1k bias1 vbp2 bias1f vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58
* 15 uA, 1.5 bias units
xmb1c bias1 vbnc bias1s vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmb1s bias1s vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* source gate filter
* 1 Mohm into 20 pF puts the reference noise corner near 8 kHz, because the chain
* has no DC block and passes the reference noise between 10 kHz and 1 MHz
xrb1 bias1 vbp1 vss sky130_fd_pr__res_high_po_0p35 l=1000
* pfet capacitor, inverted with its gate 1.3 V under vdd
xcb1 vdd vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=20 m=5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* cascode gate bias
* narrow short diode at 15 uA, about 5 uA/sq, sits 0.25 V further from vdd than xmp2
xmb2 bias2 bias2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb2c bias2 vbnc bias2s vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmb2s bias2s vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* cascode gate filter
* the cascode passes its gate noise as current, set by the fold node resistance
xrb2 bias2 vbp2 vss sky130_fd_pr__res_high_po_0p35 l=1000
xcb2 vdd vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
* 27 pF nfet inversion capacitor, which follows the gate oxide and not the MIM or poly corner.
* With Cf on MIM it holds the CSA pole near 30 ns, so peaking moves less than Rs Cs over corners.
xcl csa_out vload csa_out vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load gate supply filter
* about 190 ohm against the 27 pF puts the corner near 30 MHz, above the shaping band
xrl vdd vload vss sky130_fd_pr__res_high_po_5p73 l=1
.ends scarf_csa
