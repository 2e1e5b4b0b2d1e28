* SCARF negative hit
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* 100 fC drawn out of in at 2 us, threshold 1 fC over the baseline
.param vth_level=1.2
idet in 0 pulse(0 {100f/4n} 2u 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 {vth_level}

.control
set num_threads=1
save v(out) v(trig) v(vdd) v(vth)

* baseline with the threshold out of the way
tran 1n 1.5u
meas tran baseline avg v(out) from=1u to=1.5u
let threshold = baseline + 0.008
set baseline_text = "$&baseline"
set threshold_text = "$&threshold"
alterparam vth_level = $&threshold
reset
tran 1n 22u 1.5u 10n

* time of the last sample more than 8 mV off the baseline, after the hit
let baseline = $baseline_text
let off = abs(v(out) - baseline) gt 0.008
let recovery_us = (vecmax(off*time) - 2.004u)*1e6
if recovery_us < 0
  let recovery_us = 0
end

* rising edges of trig through half the supply, and trig already high at the start
meas tran supply_level find v(vdd) at=1.9u
let high = v(trig) gt supply_level/2
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let rising = after*(1 - before)
let triggers = mean(rising)*(points - 1) + high[0]
meas tran lowest min v(out) from=2u to=22u
let lowest_mv = (lowest - baseline)*1000
echo "lowest_mv = $&lowest_mv"
echo "recovery_us = $&recovery_us"
echo "triggers = $&triggers"

* threshold at the pin against its source
meas tran vth_pin avg v(vth) from=1.5u to=1.9u
let vth_offset_mv = (vth_pin - $threshold_text)*1000
echo "vth_offset_mv = $&vth_offset_mv"
.endc
.end
