* SCARF model block: discriminator trip points
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* threshold at the channel's baseline plus 8 mV
.param vth_level=VTH_LEVEL
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn_csa vbnc_csa vbn_pz vbnc_pz vbn_shaper vbnc_shaper vbn_disc vbnc_disc vdd 0 scarf_bias
xdisc out vth trig vbn_disc vbnc_disc vdd 0 scarf_disc
rvth vth_source vth 10k
vvth vth_source 0 {vth_level}

* out from the shaper's level, 2 mV/us up through the threshold and back
rout out_source out 1k
cout out 0 2p
vout out_source 0 pwl(0 {vth_level-0.02} 5u {vth_level-0.02} 25u {vth_level+0.02} 45u {vth_level-0.02})
xload trig 0 0 vdd vdd trig_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out) v(vth) v(trig) v(vdd)
tran 10n 45u 0 20n
meas tran supply find v(vdd) at=1u
let trig_level = supply/2
meas tran t_rise when v(trig)=trig_level rise=1 from=5u
meas tran t_fall when v(trig)=trig_level fall=1 from=25u
meas tran out_rise find v(out) at=t_rise
meas tran out_fall find v(out) at=t_fall
meas tran vth_at find v(vth) at=t_rise
let trip_up_mv = (out_rise - vth_at)*1000
let trip_down_mv = (out_fall - vth_at)*1000
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
.endc
.end
