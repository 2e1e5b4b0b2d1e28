* SCARF model record: whole channel on the first hits of a record
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* hits of the record as 2 ns, 2 ns, 2 ns trapezoids
idet 0 in pwl(PWL_POINTS)
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.2n RECORD_STOP 0 1n
wrdata record_out.txt v(out)
.endc
.end
