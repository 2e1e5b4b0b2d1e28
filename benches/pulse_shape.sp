* SCARF pulse shape bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* one hit of q at 1 us, 2 ns edges, as in the pulse bench
.param q=10f
idet 0 in pulse(0 {q/4n} 1u 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out)
tran 0.2n 3u 0.5u

* amplitude for a check against the pulse bench, and the waveform for the plots
meas tran baseline find v(out) at=0.99u
meas tran peak max v(out) from=1u to=2u
let amplitude_mv = (peak - baseline)*1000
echo "amplitude_mv = $&amplitude_mv"
wrdata pulse_shape.txt v(out)
.endc
.end
