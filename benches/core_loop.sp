* SCARF core loop bench
.include $ROOT/cells/scarf_bias.spice
.include $ROOT/cells/scarf_shaper.spice
.include $ROOT/cells/scarf_disc.spice
.include $ROOT/benches/loop_fixture.inc
.param probe_v=1 probe_i=0

* probe at the CSA output, the other loop closed
vprobe csa_fb csa_out dc 0 ac {probe_v}
iprobe 0 csa_fb dc 0 ac {probe_i}
vsense probe_amp csa_out 0
vtie out_fb out 0

.control
set num_threads=1
.endc
.include $ROOT/benches/loop_gain.inc
.end
