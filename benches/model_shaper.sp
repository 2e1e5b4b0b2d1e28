* SCARF model block: shaper with the pole-zero branch on its input
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include PROBED_CHANNEL
.include $ROOT/benches/channel_fixture.inc

* 40 fC drawn from the summing node at 1 us, in the sense of a detector hit
.param test_charge=40f
idet 0 in 0
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(v.xchan.vprobe) v(out)
tran 0.1n 4u 0.5u 1n
wrdata model_shaper.txt i(v.xchan.vprobe) v(out)
.endc
.end
