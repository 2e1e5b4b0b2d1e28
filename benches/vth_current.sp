* SCARF threshold pin current
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* idle channel, threshold 1 fC over the baseline
.param vth_level=1.2
idet 0 in dc 0
vinj inj_source 0 0
vvth vth_source 0 {vth_level}

.control
set num_threads=1
save v(out) v(vth) i(vvth)

* baseline with the threshold out of the way
tran 1n 1.5u
meas tran baseline avg v(out) from=1u to=1.5u
let threshold = baseline + 0.008
set threshold_text = "$&threshold"
alterparam vth_level = $&threshold
reset
tran 2n 3u

* DC current through the pin, and the pin against its source
meas tran pin_current avg i(vvth) from=2u to=3u
meas tran vth_pin avg v(vth) from=2u to=3u
let current_na = abs(pin_current)*1e9
let signed_current_na = -pin_current*1e9
let vth_offset_mv = (vth_pin - $threshold_text)*1000
echo "current_na = $&current_na"
echo "signed_current_na = $&signed_current_na"
echo "vth_offset_mv = $&vth_offset_mv"
.endc
.end
