* SCARF model block: whole channel on the comparison hit
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* 10 fC hit at 1 us, 2 ns edges
idet 0 in pulse(0 {10f/4n} 1u 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.1n 3u 0.5u 1n
wrdata model_channel.txt v(out)
.endc
.end
