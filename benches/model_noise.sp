* SCARF model block: output noise of the channel
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include $ROOT/cells/scarf_channel.spice
.include $ROOT/benches/channel_fixture.inc

idet 0 in dc 0 ac 1
vinj inj_source 0 0
vvth vth_source 0 1.2

.control
set num_threads=1

* output noise integrated from 100 Hz to 1 GHz, as the noise bench
noise v(out) idet dec 20 100 1g 1
setplot noise2
let output_noise_uv = onoise_total*1e6
echo "output_noise_uv = $&output_noise_uv"
.endc
.end
