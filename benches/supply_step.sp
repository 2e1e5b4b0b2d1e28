* SCARF supply step bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* no signal, threshold 1 fC over the baseline
.param vth_level=1.2
idet 0 in dc 0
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

* 10 mV up at 2 us, down at 12 us
alterparam step = 0.01
alterparam step_at = 2u
alterparam step_width = 10u
reset
tran 0.5n 22u 1.5u

* largest excursion of out from the baseline
meas tran top max v(out) from=1.5u to=22u
meas tran bottom min v(out) from=1.5u to=22u
let baseline = $baseline_text
let excursion = top - baseline
if baseline - bottom > excursion
  let excursion = baseline - bottom
end
let excursion_mv = excursion*1000

* rising edges of trig through half the supply, and trig already high at the start
meas tran supply_level find v(vdd) at=1.9u
let high = v(trig) gt supply_level/2
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let rising = after*(1 - before)
let triggers = mean(rising)*(points - 1) + high[0]
echo "excursion_mv = $&excursion_mv"
echo "triggers = $&triggers"

* threshold at the pin against its source
meas tran vth_pin avg v(vth) from=1.5u to=1.9u
let vth_offset_mv = (vth_pin - $threshold_text)*1000
echo "vth_offset_mv = $&vth_offset_mv"
.endc
.end
