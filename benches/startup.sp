* SCARF start-up bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* no signal, threshold above the baseline
idet 0 in dc 0
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(xchan.csa_out)

* supply and iref ramped from zero over 10 us, leakage into in
alterparam supply_start=0
alterparam leak=1n
reset
tran 20n 250u 0 50n
wrdata startup_leak_in.txt v(out) v(xchan.csa_out)

* the same with the leakage drawn out of in
alterparam leak=-1n
reset
tran 20n 250u 0 50n
wrdata startup_leak_out.txt v(out) v(xchan.csa_out)
.endc
.end
