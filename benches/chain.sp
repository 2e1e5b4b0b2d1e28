* SCARF chain bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* hits 5 us apart on in, then about 20 fC through the test capacitor (0.2 V on 100 fF)
.param vth_level=1.2
idet_2 0 in pulse(0 {2f/4n} 2u 2n 2n 2n 1)
idet_10 0 in pulse(0 {10f/4n} 7u 2n 2n 2n 1)
idet_50 0 in pulse(0 {50f/4n} 12u 2n 2n 2n 1)
idet_100 0 in pulse(0 {100f/4n} 17u 2n 2n 2n 1)
vinj inj_source 0 pwl(0 0 22u 0 22.002u 0.2)
vvth vth_source 0 {vth_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(out) v(trig) v(vdd) i(vinj)

* baseline with the threshold out of the way
tran 1n 1.5u
meas tran baseline avg v(out) from=1u to=1.5u
meas tran supply avg v(vdd) from=1u to=1.5u
let threshold = baseline + 0.008
set supply_text = "$&supply"
set baseline_text = "$&baseline"
set threshold_text = "$&threshold"
alterparam vth_level = $&threshold
reset
tran 0.5n 27u 0 2n

* charge the test step delivered, which follows the MIM corner of Ctest
meas tran source_charge integ i(vinj) from=21.99u to=22.2u
let inj_charge_fc = -source_charge*1e15
echo "inj_charge_fc = $&inj_charge_fc"

* hit list for the bad-hit count
echo "vdd $supply_text" > chain_hits.txt
echo "baseline $baseline_text" >> chain_hits.txt
echo "threshold $threshold_text" >> chain_hits.txt
echo "hit 1 2.004e-06 2 in" >> chain_hits.txt
echo "hit 2 7.004e-06 10 in" >> chain_hits.txt
echo "hit 3 12.004e-06 50 in" >> chain_hits.txt
echo "hit 4 17.004e-06 100 in" >> chain_hits.txt
echo "hit 5 22.001e-06 $&inj_charge_fc inj" >> chain_hits.txt
wrdata chain_wave.txt v(out) v(trig)
.endc
.end
