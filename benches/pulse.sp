* SCARF pulse bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* 10 fC hit at 1 us, 2 ns edges
.param q=10f
idet 0 in pulse(0 {q/4n} 1u 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
save v(out) v(in) v(xchan.csa_out) v(xchan.xcore.xpz.vref) v(xchan.xcore.xcsa.fold) v(xchan.xcore.xcsa.vbp1)
tran 0.2n 3u 0.5u

* levels before the hit
meas tran baseline find v(out) at=0.99u
meas tran vin find v(in) at=0.99u
meas tran vref find v(xchan.xcore.xpz.vref) at=0.99u
meas tran fold_v find v(xchan.xcore.xcsa.fold) at=0.99u
meas tran source_gate_v find v(xchan.xcore.xcsa.vbp1) at=0.99u
let vref_minus_in_mv = (vref - vin)*1000

* peak time as the mean of two crossings just under the peak
meas tran peak max v(out) from=1u to=2u
let near_peak = peak - 1e-6
meas tran t_rise when v(out)=near_peak rise=1 from=1u
meas tran t_fall when v(out)=near_peak fall=1 from=1u
let peaking_ns = ((t_rise + t_fall)/2 - 1.004e-6)*1e9
let amplitude_mv = (peak - baseline)*1000
echo "vref_minus_in_mv = $&vref_minus_in_mv"
echo "amplitude_mv = $&amplitude_mv"
echo "peaking_ns = $&peaking_ns"
.endc
.end
