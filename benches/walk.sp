* SCARF time walk bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* 2 fC at 2 us and 100 fC at 7 us, threshold 1 fC over the baseline
.param vth_level=1.2
idet_small 0 in pulse(0 {2f/4n} 2u 2n 2n 2n 1)
idet_large 0 in pulse(0 {100f/4n} 7u 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 {vth_level}

.control
set num_threads=1
save v(out) v(trig) v(vdd) v(vth)

* baseline with the threshold out of the way
tran 1n 1.5u
meas tran baseline avg v(out) from=1u to=1.5u
let threshold = baseline + 0.008
set threshold_text = "$&threshold"
alterparam vth_level = $&threshold
reset
tran 0.2n 12u 1.5u

* threshold at the pin against its source
meas tran vth_pin avg v(vth) from=1.5u to=1.9u
let vth_offset_mv = (vth_pin - $threshold_text)*1000
echo "vth_offset_mv = $&vth_offset_mv"

* trigger delay after each hit's charge midpoint
meas tran half_vdd find v(vdd) at=1.9u
let trig_level = half_vdd/2
meas tran t_small when v(trig)=trig_level rise=1 from=2u to=7u
meas tran t_large when v(trig)=trig_level rise=1 from=7u to=12u
let delay_small_ns = (t_small - 2.004u)*1e9
let delay_large_ns = (t_large - 7.004u)*1e9
let walk_ns = delay_small_ns - delay_large_ns
echo "delay_small_ns = $&delay_small_ns"
echo "delay_large_ns = $&delay_large_ns"
echo "walk_ns = $&walk_ns"
.endc
.end
