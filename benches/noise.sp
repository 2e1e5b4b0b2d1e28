* SCARF noise bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

* 10 fC hit for the gain, and the ac input of the noise analysis
idet 0 in dc 0 ac 1 pulse(0 {10f/4n} 1u 2n 2n 2n 1)
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1

* output noise integrated from 100 Hz to 1 GHz, with each device's share
noise v(out) idet dec 20 100 1g 1
setplot noise2
print all > noise_devices.txt
let output_noise = onoise_total

* output volts per electron at the peak
save v(out)
tran 0.5n 2.5u 0.5u
meas tran baseline find v(out) at=0.99u
meas tran peak max v(out) from=1u to=2u
let volts_per_electron = (peak - baseline)/(10e-15/1.602177e-19)
let output_noise_uv = noise2.output_noise*1e6
echo "output_noise_uv = $&output_noise_uv"
echo "volts_per_electron $&volts_per_electron" > noise_gain.txt
.endc
.end
