* SCARF leakage into in
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* 10 fC at 1 us, then 100 fC at 3 us with its tail watched for 20 us
.param large=0
idet_small 0 in pulse(0 {10f/4n} 1u 2n 2n 2n 1)
idet_large 0 in pulse(0 {large/4n} 3u 2n 2n 2n 1)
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

* 100 nA into in
alterparam leak = 100n
alterparam large = 100f
reset
tran 1n 23u 0.5u 5n
meas tran base find v(out) at=0.99u
meas tran peak max v(out) from=1u to=2u
meas tran large_base find v(out) at=2.99u
meas tran large_peak max v(out) from=3u to=4u
meas tran tail_low min v(out) from=3.5u to=23u
let reference_mv = $reference_text

let amplitude_mv = (peak - base)*1000
let gain_change_pct = 100*(amplitude_mv/reference_mv - 1)
let baseline_shift_mv = (base - $reference_base_text)*1000

* undershoot is the deepest point under the baseline, zero if the tail never crosses it
let undershoot_pct = 100*(large_base - tail_low)/(large_peak - large_base)
if undershoot_pct < 0
  let undershoot_pct = 0
end
echo "reference_mv = $&reference_mv"
echo "amplitude_mv = $&amplitude_mv"
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "gain_change_pct = $&gain_change_pct"
echo "undershoot_pct = $&undershoot_pct"
.endc
.end
