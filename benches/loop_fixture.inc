* SCARF loop fixture

* channel blocks with the feedback pins brought out
xbias iref vbn_csa vbnc_csa vbn_pz vbnc_pz vbn_shaper vbnc_shaper vbn_disc vbnc_disc vdd 0 scarf_bias
xcore in csa_out csa_fb sum inj vbn_csa vbnc_csa vbn_pz vbnc_pz vdd 0 scarf_core
xshaper sum out out_fb vbn_shaper vbnc_shaper vdd 0 scarf_shaper
xdisc out vth trig vbn_disc vbnc_disc vdd 0 scarf_disc

* wire loads as in scarf_channel
cw_sum sum 0 30f
cw_out out 0 40f

* supplies, detector and loads
vdd vdd 0 {vdd}
iref vdd iref 10u
rinj inj 0 50
cdet in 0 {cdet}
ileak 0 in 1n
vvth vth 0 0.9
cout out 0 2p
xload trig 0 0 vdd vdd trig_b sky130_fd_sc_hd__inv_1
