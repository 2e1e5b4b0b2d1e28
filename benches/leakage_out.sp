* SCARF leakage out of in
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* 10 fC hit after 50 us of quiet
.param hit_at=1u
idet 0 in pulse(0 {10f/4n} {hit_at} 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
save v(out)

* reference height with 1 nA into in
tran 0.5n 2.5u 0.5u
meas tran reference_base find v(out) at=0.99u
meas tran reference_peak max v(out) from=1u to=2u
let reference_mv = (reference_peak - reference_base)*1000
set reference_text = "$&reference_mv"
set reference_base_text = "$&reference_base"

* 10 nA out of in from the operating point, hit at 52 us
alterparam leak = -10n
alterparam hit_at = 52u
reset
tran 1n 53.5u 0 5n
meas tran quiet_low min v(out) from=2u to=51.99u
meas tran quiet_high max v(out) from=2u to=51.99u
meas tran base find v(out) at=51.99u
meas tran peak max v(out) from=52u to=53u
let reference_mv = $reference_text
let amplitude_mv = (peak - base)*1000
let gain_change_pct = 100*(amplitude_mv/reference_mv - 1)
let spread_mv = (quiet_high - quiet_low)*1000
let baseline_shift_mv = (base - $reference_base_text)*1000
echo "reference_mv = $&reference_mv"
echo "amplitude_mv = $&amplitude_mv"
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "gain_change_pct = $&gain_change_pct"
echo "spread_mv = $&spread_mv"
.endc
.end
