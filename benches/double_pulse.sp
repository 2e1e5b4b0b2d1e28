* SCARF double pulse bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* hit spacing, with the second hit off until the threshold is set
.param spacing=200n second=0 vth_level=1.2

* The control section cannot read a .param, so .csparam hands it the spacing.
.csparam spacing_s={spacing}

* 10 fC at 2 us and another 10 fC spacing later
idet_first 0 in pulse(0 {10f/4n} 2u 2n 2n 2n 1)
idet_second 0 in pulse(0 {second*10f/4n} {2u+spacing} 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 {vth_level}

.control
set num_threads=1
save v(out) v(trig) v(vdd)

* baseline and a single hit with the threshold out of the way
tran 0.2n 4u 1u
meas tran baseline avg v(out) from=1u to=2u
meas tran single_peak max v(out) from=2u to=4u
meas tran supply find v(vdd) at=1.9u
let single_mv = (single_peak - baseline)*1000
let threshold = baseline + 0.008
let trig_level = supply/2
set baseline_text = "$&baseline"
set single_text = "$&single_mv"
set threshold_text = "$&threshold"
set trig_text = "$&trig_level"
echo "single_mv = $&single_mv"

* both hits, threshold 8 mV over the baseline
alterparam vth_level = $threshold_text
alterparam second = 1
reset
let t_second = 2e-6 + spacing_s
let t_end = t_second + 2e-6
set second_text = "$&t_second"
set end_text = "$&t_end"
tran 0.2n $end_text 1u
meas tran second_peak max v(out) from=$second_text to=$end_text
let second_mv = (second_peak - $baseline_text)*1000
let second_error_pct = 100*(second_mv/$single_text - 1)

* rising edges of trig through half the supply after the baseline window
let high = v(trig) gt $trig_text
let count = length(high)
let steps = high[1,count-1] - high[0,count-2]
let up = steps gt 0.5
let rises = mean(up)*length(up)
echo "second_mv = $&second_mv"
echo "second_error_pct = $&second_error_pct"
echo "triggers = $&rises"
.endc
.end
