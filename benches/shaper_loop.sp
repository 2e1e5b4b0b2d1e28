* SCARF shaper loop bench
.include $ROOT/cells/scarf_core.spice
.include $ROOT/benches/loop_fixture.inc
.param probe_v=1 probe_i=0 cdet=20p

* probe at the shaper output, the other loop closed
vprobe out_fb out dc 0 ac {probe_v}
iprobe 0 out_fb dc 0 ac {probe_i}
vsense probe_amp out 0
vtie csa_fb csa_out 0

.control
set num_threads=1
.endc
.include $ROOT/benches/loop_gain.inc
.end
