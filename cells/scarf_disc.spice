* SCARF discriminator
.subckt scarf_disc out vth trig vbn vbnc vdd vss

* bias reference
xmu pbias vbnc sink_mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xml sink_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.4 uA/sq keeps pbias at 0.4 V at ss_cold
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gate bias replica on vth
* About 0.6 uA, so vth carries up to 4 uA. Half of that left the drawn discriminator 1 ns
* short of a 2 fC trigger within 100 ns at ss_hot, with 10 fF of wiring on sense.
xpr gate_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
* narrow copy of xm2, sets about five times its current in each input unit
xmb gate_bias gate_bias vth vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.4 pF holds gate_bias on vth while out moves
xcg gate_bias vth sky130_fd_pr__cap_mim_m3_1 w=10 l=20

* common-gate input pair
* sense side is two units of the vth side to double the signal current
xm1a sense gate_bias out vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b sense gate_bias out vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 reference gate_bias vth vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
* 0.8 uA/sq at most, so mirror stays above 0.36 V at ss_cold
xm3 reference mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a sense mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b sense mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower puts reference one Vgs above mirror, so xm2 stays saturated on a 0.55 V baseline
xmf vdd reference mirror vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsf mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF makes reference the dominant pole of the follower loop
xcc reference vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* idle clamp on sense
* Keeps sense a few hundred mV under reference when idle, and is off at the trip point.
* It was doubled with the input pair, which otherwise pulls sense lower at idle and slows
* the trip at ss_cold.
xpk clamp_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl clamp_feed vdd sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis
* sinks about a tenth of the mirror current from reference while trig is high, 4 to 5.3 mV
xph hysteresis_bias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnh hysteresis_bias hysteresis_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh hysteresis_sink hysteresis_bias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38
xsw reference trig hysteresis_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* trips with sense equal to reference, where both input branches see the same drain voltages
xm5 decision sense tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 vdd reference tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5 decision pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
* decision stops at tail, not at vss, so the pull-down is a 1 uA sink rather than a switched nfet
xp7 trig decision vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn7 trig vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends scarf_disc
