* SCARF model block: core into the shaper
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include PROBED_CHANNEL
.include $ROOT/benches/channel_fixture.inc

* 10 fC hit at 1 us through a current probe, threshold out of the way
.param test_charge=0
idet 0 detector pulse(0 {10f/4n} 1u 2n 2n 2n 1)
vdetector detector in 0
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdetector) i(v.xchan.vprobe) v(out)
tran 0.1n 16u 0.5u 2n
wrdata model_core.txt i(vdetector) i(v.xchan.vprobe) v(out)
.endc
.end
