* SCARF undershoot bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* 100 fC hit at 1 us, tail watched for 20 us
idet 0 in pulse(0 {100f/4n} 1u 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
save v(out)
tran 1n 21u 0.5u 5n

meas tran baseline find v(out) at=0.99u
meas tran peak max v(out) from=1u to=2u
meas tran tail_low min v(out) from=1.5u to=21u
meas tran tail_high max v(out) from=3u to=21u

* undershoot is the deepest point under the baseline, zero if the tail never crosses it
let amplitude = peak - baseline
let amplitude_mv = 1000*amplitude
let below = baseline - tail_low
let undershoot_pct = 100*below/amplitude
if undershoot_pct < 0
  let undershoot_pct = 0
end
let tail_above_pct = 100*(tail_high - baseline)/amplitude
echo "amplitude_mv = $&amplitude_mv"
echo "tail_above_pct = $&tail_above_pct"
echo "undershoot_pct = $&undershoot_pct"
.endc
.end
