* SCARF leakage bench: power-up with the leakage, then a 10 fC hit
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* The fixture's leakage is switched off, and this one rises with the supply, because a
* detector's leakage cannot flow before its node is biased. A fixed source at zero supply
* would drive in to kilovolts through gmin alone.
.param supply_start=0 leak=0 leak_ramped=1n
ileak_ramped 0 in pwl(0 0 10u {leak_ramped})

* hit at 200 us, threshold out of the way
idet 0 in pulse(0 {10f/4n} 200u 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1
save v(out) v(in)
tran 1n 202u 0 2n

* levels just before the hit, the spread of out over the 50 us before it, and the height
meas tran in_v find v(in) at=199.9u
meas tran quiet_low min v(out) from=150u to=199.9u
meas tran quiet_high max v(out) from=150u to=199.9u
let ripple_mv = (quiet_high - quiet_low)*1000
meas tran baseline find v(out) at=199.9u
meas tran peak max v(out) from=200u to=201u
let amplitude_mv = (peak - baseline)*1000
let baseline_mv = baseline*1000
echo "baseline_mv = $&baseline_mv"
echo "ripple_mv = $&ripple_mv"
echo "amplitude_mv = $&amplitude_mv"
.endc
.end
