* SCARF second-order shaper
.subckt scarf_shaper sum out fb vbn vbnc vdd vss

* input device
* 80 fingers of the CSA finger at its 2 uA, so sum sits at the CSA input level
xms1 mirror sum vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=80 mult=80 ad=0.7 as=0.7 pd=5.28 ps=5.28

* pmos mirror, 1:1
* 10 uA per finger (1 uA/sq) keeps the diode gate 0.35 V above vss at ss_cold
xmpd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=16 ad=0.7 as=0.7 pd=5.28 ps=5.28
xmpm stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=16 ad=0.7 as=0.7 pd=5.28 ps=5.28

* first stage sink
* 16 bias units, which set 160 uA in xms1 through the mirror
xmn1c stage1 vbnc sink1 vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
xmn1s sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* output stage
* pmos common source at 0.3 uA/sq, so stage1 stays near 0.45 V at ss_cold
* 300 uA puts the output pole above the loop crossover with 2 pF and the discriminator
xmo out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=100 ad=0.7 as=0.7 pd=5.28 ps=5.28
* sink without cascode, for a baseline down to 0.3 V
xmno out vbn_out vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58

* output sink gate filter
* The output sink has its own gate line, because out couples through its Cgd onto a shared
* vbn and moves the first stage sink, which closes a positive loop around the second stage.
xrno vbn vbn_out vss sky130_fd_pr__res_high_po_0p35 l=200
xcno vbn_out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* miller compensation
xcc out comp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrz comp stage1 vss sky130_fd_pr__res_high_po_1p41 l=1

* t-network
* fb is tied to out one level up, and only the loop-gain probe opens it
* Rs = 65 kohm and Cs = 0.28 pF, sized on the whole chain for 78 ns and 8 mV/fC at tt
xrs1 fb tee vss sky130_fd_pr__res_high_po_0p35 l=65
xrs2 tee sum vss sky130_fd_pr__res_high_po_0p35 l=65
xcs1 tee vss sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xcs2 fb sum sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8

* baseline resistor
* 5 Rs to vdd pulls the baseline about 0.2 V under sum, for headroom at ss_cold
xrb vdd tee vss sky130_fd_pr__res_high_po_0p35 l=325
.ends scarf_shaper
