* SCARF discriminator trip point bench
.include $ROOT/cells/scarf_bias.spice

* supply and bias tree, 10 uA into iref
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbn_csa vbnc_csa vbn_pz vbnc_pz vbn_shaper vbnc_shaper vbn_disc vbnc_disc vdd 0 scarf_bias

* threshold 8 mV over a 0.45 V baseline, through the 10 kohm of a simple threshold DAC
.param vth_level=0.458
rvth vth_source vth 10k
vvth vth_source 0 {vth_level}

* The control section cannot read a .param, so .csparam hands it the source level.
.csparam source_level={vth_level}

* out from the shaper's 1 kohm and 2 pF, 0.25 mV/us up through the threshold and back.
* Halving this slope moved the rising trip by 0.04 to 0.05 mV at the four corners on the
* extracted layout, so the comparator's delay adds well under 0.2 mV.
rout out_source out 1k
cout out 0 2p
vout out_source 0 pwl(0 {vth_level-0.015} 5u {vth_level-0.015} 125u {vth_level+0.015} 245u {vth_level-0.015})

xdisc out vth trig vbn_disc vbnc_disc vdd 0 scarf_disc
xload trig 0 0 vdd vdd trig_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out) v(vth) v(trig) v(vdd)
tran 20n 245u 0 20n

* input where trig crosses half the supply, against the source behind the 10 kohm
meas tran supply find v(vdd) at=1u
let trig_level = supply/2
let t_rise = 0
let t_fall = 0
meas tran t_rise when v(trig)=trig_level rise=1 from=5u
meas tran t_fall when v(trig)=trig_level fall=1 from=125u
meas tran out_rise find v(out) at=t_rise
meas tran out_fall find v(out) at=t_fall
meas tran vth_rise find v(vth) at=t_rise
meas tran vth_fall find v(vth) at=t_fall

* report only crossings that were found, since a failed meas leaves its zero in place
if t_rise = 0 or t_fall = 0
  echo "trig did not rise and fall on the ramp"
else
  let trip_error_mv = (out_rise - source_level)*1000
  let hysteresis_mv = (out_rise - out_fall)*1000
  let vth_offset_mv = (vth_rise - source_level)*1000
  echo "trip_error_mv = $&trip_error_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "vth_offset_mv = $&vth_offset_mv"
end
.endc
.end
