* SCARF trigger release
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* 10 fC at 2 us, threshold 1 fC over the baseline, 1 pF on trig with the fixture's 0.5 pF
.param vth_level=1.2
idet 0 in pulse(0 {10f/4n} 2u 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 {vth_level}
ctrig_route trig 0 0.5p

.control
set num_threads=1
save v(out) v(trig) v(vth) v(vdd)

* baseline with the threshold out of the way
tran 1n 1.5u
meas tran baseline avg v(out) from=1u to=1.5u
let threshold = baseline + 0.008
set threshold_text = "$&threshold"
alterparam vth_level = $&threshold
reset
tran 0.1n 3u 1.5u

* Start every time at zero, so that a crossing that is not found is caught below.
let t_out_fall = 0
let t_trig_fall = 0
let t_trig_rise = 0
meas tran supply find v(vdd) at=1.9u
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* out back through the pin's level after the peak, then trig through half the supply
meas tran t_out_fall when v(out)=v(vth) fall=1 from=2.1u
meas tran t_trig_rise when v(trig)=half rise=1 from=2u
meas tran t_trig_fall when v(trig)=half fall=1 from=2.1u
if t_out_fall = 0 or t_trig_fall = 0 or t_trig_rise = 0
  echo "error: out or trig did not cross its level"
  quit 1
end
let release_ns = (t_trig_fall - t_out_fall)*1e9

* edges of trig into 1 pF, 10 to 90 %
meas tran rise_start when v(trig)=low rise=1 from=2u
meas tran rise_end when v(trig)=high rise=1 from=2u
meas tran fall_start when v(trig)=high fall=1 from=2.1u
meas tran fall_end when v(trig)=low fall=1 from=2.1u
let rise_ns = (rise_end - rise_start)*1e9
let fall_ns = (fall_end - fall_start)*1e9
meas tran vth_pin avg v(vth) from=1.5u to=1.9u
let vth_offset_mv = (vth_pin - $threshold_text)*1000
echo "release_ns = $&release_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "vth_offset_mv = $&vth_offset_mv"
.endc
.end
