* SCARF channel fixture

* supply and reference, ramped from zero when supply_start is 0
.param supply_start=1 leak=1n cdet=20p
vdd supply 0 pwl(0 {vdd*supply_start} 10u {vdd})

* supply step, up at step_at and down step_width later, 10 ns edges
.param step=0 step_at=1 step_width=10u
vstep vdd supply pwl(0 0 {step_at} 0 {step_at+10n} {step} {step_at+step_width} {step} {step_at+step_width+10n} 0)
iref vdd iref pwl(0 {10u*supply_start} 10u 10u)

* test injection, 50 ohm source
rinj inj_source inj 50

* threshold from a simple DAC, 10 kohm
rvth vth_source vth 10k

* detector with its leakage into in
cdet in 0 {cdet}
ileak 0 in {leak}

* loads, with trig on a route to the edge of the channel and the next gate
cout out 0 2p
ctrig trig 0 0.5p
xload trig 0 0 vdd vdd trig_b sky130_fd_sc_hd__inv_1

xchan in inj iref vth out trig vdd 0 scarf_channel
