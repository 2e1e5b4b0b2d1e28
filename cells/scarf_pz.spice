* SCARF feedback and pole-zero network
.subckt scarf_pz in csa_out fb sum vbn vbnc vdd vss

* feedback resistor
* 2 x 10 um in weak inversion near 25 nA/sq, 20 um2 for 3 % matching to its copies
xmf in vgate fb vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pole-zero copies
* eight separate devices, so each draws its own mismatch
xmpz1 sum vgate csa_out vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz2 sum vgate csa_out vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz3 sum vgate csa_out vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz4 sum vgate csa_out vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz5 sum vgate csa_out vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz6 sum vgate csa_out vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz7 sum vgate csa_out vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz8 sum vgate csa_out vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pole-zero capacitor
* 32 units of 250 fF, eight times Cf
xcpz1 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz2 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz3 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz4 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz5 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz6 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz7 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz8 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz9 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz10 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz11 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz12 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz13 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz14 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz15 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz16 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz17 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz18 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz19 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz20 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz21 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz22 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz23 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz24 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz25 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz26 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz27 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz28 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz29 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz30 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz31 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz32 csa_out cpz sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* zero resistor
* 2.6 kohm into 7.7 pF, tau1 near 20 ns, sized with Rs and Cs on the whole chain
xrx cpz sum vss sky130_fd_pr__res_high_po_1p41 l=10

* reference diode
* one finger of M1 at M1's 2 uA, so vref lands on the CSA input level and model bin
xmv vref vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate replica
* 40 copies of Mf at 200 nA stand on vref and set the common gate
xmrep vgate vgate vref vss sky130_fd_pr__nfet_01v8 w=2 l=10 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos mirror
* 10 uA diode at 0.5 uA/sq keeps its gate 0.4 V above vss at ss_cold
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpdc pbias vbnc pbiass vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpds pbiass vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.8 uA, to which the replica adds its 200 nA
xmpv vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
* 200 nA for the replica
xmpr vgate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up assist
* Twenty times Mf, at the gate of Mf, sinks the 40 to 60 nA of the pull-up with csa_out near
* vref, which holds calm within 20 mV of csa_out. Once csa_out stands well above vref its
* current falls under the pull-up, calm rises, and the common gate is lifted until Cf has been
* discharged. Ten times Mf let the assist pulse with 1 nA drawn out of in at ss_cold, where in
* sits on vref.
xmad calm vgate csa_out vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
* two 8 um devices in series, because the kit has no bin for one 16 um pfet this narrow
xmac1 calm pbias pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmac2 pullup pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak long device, about 20 nA with calm at the operating 0.6 V and several uA with calm at vdd
xmax lift calm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 uA pull-up, a twentieth of the pmos mirror
xmap lift pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmas vgate lift vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends scarf_pz
