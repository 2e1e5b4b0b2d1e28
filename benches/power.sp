* SCARF power bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* idle channel, threshold about 3 fC over the typical baseline, where the threshold servo
* carries its working current
idet 0 in dc 0
vinj inj_source 0 0
vvth vth_source 0 0.45

.control
set num_threads=1
save i(vdd) v(vdd)
tran 10n 20u 0 20n

* supply power averaged over the second half of an idle transient
let supply_power = -i(vdd)*v(vdd)
meas tran average_power avg supply_power from=10u to=20u
let power_mw = average_power*1000
echo "power_mw = $&power_mw"
.endc
.end
