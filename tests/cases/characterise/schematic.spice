* test core
.subckt core in out sum vdd vss
xamp in out vdd vss amp
xnet out sum vss net
.ends core

.subckt amp in out vdd vss
xm1 drain in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 mult=4
xmload out bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xmcas out bias2 drain vss sky130_fd_pr__nfet_01v8 w=2 l=1
xrd1 vdd top vss sky130_fd_pr__res_high_po_5p73 l=2.25
xrd2 vdd top vss sky130_fd_pr__res_high_po_5p73 l=2.25
xmtop bias bias top vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends amp

.subckt net out sum vss
xmpz1 sum gate out vss sky130_fd_pr__nfet_01v8 w=2 l=10
xmpz2 sum gate out vss sky130_fd_pr__nfet_01v8 w=2 l=10
xmpz3 sum gate out vss sky130_fd_pr__nfet_01v8 w=2 l=10
xrx mid sum vss sky130_fd_pr__res_high_po_1p41 l=10
xrchain gate vss vss sky130_fd_pr__res_high_po_0p35 l=100
.ends net
