* core, extracted with parallel fingers merged
.subckt core in out sum vdd vss
X0 vss in a_10_20 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 mult=4
X1 out a_30_40 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
X2 a_10_20 xamp.bias2 out vss sky130_fd_pr__nfet_01v8 w=2 l=1
X3 a_50_60 vdd vss sky130_fd_pr__res_high_po_5p73 l=2.25
X4 vdd a_50_60 vss sky130_fd_pr__res_high_po_5p73 l=2.25
X5 a_30_40 a_30_40 a_50_60 vdd sky130_fd_pr__pfet_01v8 w=2 l=1
X6 out a_70_80 sum vss sky130_fd_pr__nfet_01v8 w=2 l=10 m=3 mult=3
X7 a_90_10 sum vss sky130_fd_pr__res_high_po_1p41 l=10
X8 a_70_80 a_11_12 vss sky130_fd_pr__res_high_po_0p35 l=50
X9 a_11_12 vss vss sky130_fd_pr__res_high_po_0p35 l=50
X10 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 m=2 mult=2
C0 out vss 1.5f
.ends core
