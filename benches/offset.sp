* SCARF offset bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* no signal; vth ramps 30 mV up through the baseline and back, 1.5 mV/us
.param vth_level=1.2 ramp_base=0.3
idet 0 in dc 0
vinj inj_source 0 0
vvth vth_source 0 pwl(0 {vth_level} 1u {vth_level} 2u {ramp_base-0.03} 4u {ramp_base-0.03} 44u {ramp_base+0.03} 84u {ramp_base-0.03})

.control
set num_threads=1
save v(out) v(trig) v(vth) v(vdd)

* baseline with the threshold out of the way
tran 1n 1u
meas tran baseline avg v(out) from=0.5u to=1u
alterparam ramp_base = $&baseline
reset
tran 5n 84u 0 20n

* threshold where trig falls on the way up and rises on the way down
meas tran supply find v(vdd) at=3u
let trig_level = supply/2
meas tran t_off when v(trig)=trig_level fall=last from=4u to=44u
meas tran t_on when v(trig)=trig_level rise=last from=44u to=84u
meas tran vth_up find v(vth) at=t_off
meas tran vth_down find v(vth) at=t_on
let hysteresis_mv = (vth_up - vth_down)*1000

* switching centre against the typical baseline of 0.4304 V, in fC at 8 mV/fC
let offset_fc = ((vth_up + vth_down)/2 - 0.4304)/0.008
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_fc = $&offset_fc"
.endc
.end
