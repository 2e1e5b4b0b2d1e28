* SCARF chain bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* hits 5 us apart on in, then about 20 fC through the test capacitor (0.2 V on 100 fF)
.param vth_level=1.2 inj_at=22u
idet_2 0 in pulse(0 {2f/4n} 2u 2n 2n 2n 1)
idet_10 0 in pulse(0 {10f/4n} 7u 2n 2n 2n 1)
idet_50 0 in pulse(0 {50f/4n} 12u 2n 2n 2n 1)
idet_100 0 in pulse(0 {100f/4n} 17u 2n 2n 2n 1)
vinj inj_source 0 pwl(0 0 {inj_at} 0 {inj_at+2n} 0.2)
vvth vth_source 0 {vth_level}

* clamp on in, open except in the charge calibration
.param clamp_ohms=1e12 clamp_level=0.6
rclamp in clamp {clamp_ohms}
vclamp clamp 0 {clamp_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(trig) v(vdd) v(in) v(vth) i(vinj) i(vclamp)

* baseline with the threshold out of the way
tran 1n 1.5u
meas tran baseline avg v(out) from=1u to=1.5u
meas tran supply avg v(vdd) from=1u to=1.5u
meas tran in_level avg v(in) from=1u to=1.5u
let threshold = baseline + 0.008
set supply_text = "$&supply"
set baseline_text = "$&baseline"
set threshold_text = "$&threshold"

* Take the test charge as what the step pushes into in with in clamped, because the
* source's own current also charges the wiring of inj, which never reaches in.
alterparam clamp_ohms = 1
alterparam clamp_level = $&in_level
alterparam inj_at = 1u
reset
tran 0.5n 1.3u 0 2n
meas tran clamp_charge integ i(vclamp) from=0.99u to=1.2u
meas tran source_charge integ i(vinj) from=0.99u to=1.2u
let inj_charge_fc = clamp_charge*1e15
let source_charge_fc = -source_charge*1e15
set inj_charge_text = "$&inj_charge_fc"
echo "inj_charge_fc = $&inj_charge_fc"
echo "source_charge_fc = $&source_charge_fc"

* whole record with the clamp open
alterparam clamp_ohms = 1e12
alterparam inj_at = 22u
alterparam vth_level = $threshold_text
reset
tran 0.5n 27u 0 2n

* threshold at the pin against its source, before the first hit
meas tran vth_pin avg v(vth) from=1u to=1.9u
let vth_offset_mv = (vth_pin - $threshold_text)*1000
echo "vth_offset_mv = $&vth_offset_mv"

* hit list for the bad-hit count
echo "vdd $supply_text" > chain_hits.txt
echo "baseline $baseline_text" >> chain_hits.txt
echo "threshold $threshold_text" >> chain_hits.txt
echo "hit 1 2.004e-06 2 in" >> chain_hits.txt
echo "hit 2 7.004e-06 10 in" >> chain_hits.txt
echo "hit 3 12.004e-06 50 in" >> chain_hits.txt
echo "hit 4 17.004e-06 100 in" >> chain_hits.txt
echo "hit 5 22.001e-06 $inj_charge_text inj" >> chain_hits.txt
wrdata chain_wave.txt v(out) v(trig)
.endc
.end
