* SCARF channel
.subckt scarf_channel in inj iref vth out trig vdd vss
xbias iref vbn_csa vbnc_csa vbn_pz vbnc_pz vbn_shaper vbnc_shaper vbn_disc vbnc_disc vdd vss scarf_bias
xcore in csa_out csa_out sum inj vbn_csa vbnc_csa vbn_pz vbnc_pz vdd vss scarf_core
xshaper sum out out vbn_shaper vbnc_shaper vdd vss scarf_shaper
xdisc out vth trig vbn_disc vbnc_disc vdd vss scarf_disc

* estimated wire loads
* about 0.2 fF/um of metal 2 over the routes of a 150 um wide channel, on the nets between
* blocks; csa_out lies inside the drawn core, whose extraction carries its wiring
cw_sum sum vss 30f
cw_out out vss 40f
cw_vbn_csa vbn_csa vss 30f
cw_vbnc_csa vbnc_csa vss 30f
cw_vbn_pz vbn_pz vss 30f
cw_vbnc_pz vbnc_pz vss 30f
cw_vbn_shaper vbn_shaper vss 30f
cw_vbnc_shaper vbnc_shaper vss 30f
cw_vbn_disc vbn_disc vss 40f
cw_vbnc_disc vbnc_disc vss 40f
cw_trig trig vss 10f
.ends scarf_channel
