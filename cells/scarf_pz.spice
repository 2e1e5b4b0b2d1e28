* SCARF feedback and pole-zero network
.subckt scarf_pz in csa_out fb sum vbn vbnc vdd vss

* feedback resistor
* 2 x 10 um at 34 nA a copy, 20 um2 for 3 % matching to its copies
xmf in vgate mf_source vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback series resistors
* Eight 62 um units (about 490 kohm) in series with Mf, and one unit in series with the
* eight copies, hold the conductance of both near 1.5 uS at 100 nA of leakage, where Mf
* alone reaches 5 uS and the gain moves by 6 %.
xr0_1 mf_chain1 mf_chain2 vss sky130_fd_pr__res_high_po_0p35 l=62
xr0_2 mf_chain2 mf_chain3 vss sky130_fd_pr__res_high_po_0p35 l=62
xr0_3 mf_chain3 mf_chain4 vss sky130_fd_pr__res_high_po_0p35 l=62
xr0_4 mf_chain4 mf_chain5 vss sky130_fd_pr__res_high_po_0p35 l=62
xr0_5 mf_chain5 mf_chain6 vss sky130_fd_pr__res_high_po_0p35 l=62
xr0_6 mf_chain6 mf_chain7 vss sky130_fd_pr__res_high_po_0p35 l=62
xr0_7 mf_chain7 mf_chain8 vss sky130_fd_pr__res_high_po_0p35 l=62
xr0_8 mf_chain8 fb vss sky130_fd_pr__res_high_po_0p35 l=62
xrc copy_source csa_out vss sky130_fd_pr__res_high_po_0p35 l=62

* rise-time compensation
* About 44 kohm in Mf's path alone, near the CSA rise time over Cf. The CSA's finite speed
* leaves part of each hit on the detector capacitance while Cf discharges, a tail that grows
* with Mf's conductance, and this resistor slows Mf's discharge by the same fraction.
xrm mf_source mf_chain1 vss sky130_fd_pr__res_high_po_0p35 l=45

* pole-zero copies
* eight separate devices, so each draws its own mismatch
xmpz1 sum vgate copy_source vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz2 sum vgate copy_source vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz3 sum vgate copy_source vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz4 sum vgate copy_source vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz5 sum vgate copy_source vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz6 sum vgate copy_source vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz7 sum vgate copy_source vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpz8 sum vgate copy_source vss sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pole-zero capacitor
* 32 units of 250 fF, eight times Cf, straight onto sum so the branch matches Cf and Mf
* at every leakage
xcpz1 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz2 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz3 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz4 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz5 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz6 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz7 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz8 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz9 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz10 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz11 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz12 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz13 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz14 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz15 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz16 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz17 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz18 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz19 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz20 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz21 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz22 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz23 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz24 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz25 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz26 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz27 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz28 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz29 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz30 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz31 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpz32 csa_out sum sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* reference diode
* one finger of M1 at M1's 2 uA, so vref lands on the CSA input level and model bin
xmv vref vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate replica
* 40 copies of Mf at 1.37 uA stand on vref and set the common gate, so Mf carries up to
* 34 nA out of in before it saturates
xmrep vgate vgate vref vss sky130_fd_pr__nfet_01v8 w=2 l=10 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos mirror
* 10 uA diode at 0.5 uA/sq keeps its gate 0.4 V above vss at ss_cold
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpdc pbias vbnc pbiass vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpds pbiass vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.6 uA, to which the replica adds its 1.37 uA
xmpv vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1.5 ad=0.23 as=0.23 pd=2.18 ps=2.18
* replica current
xmpr vgate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78

.ends scarf_pz
