* SCARF discriminator
.subckt scarf_disc out vth trig vbn vbnc vdd vss

* bias reference
xmu pbias vbnc sink_mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xml sink_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.5 uA/sq keeps pbias at 0.4 V at ss_cold
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* threshold servo
* vth drives only the gates of xsv1 and xsv2, and the servo copies it onto reference, which
* carries the common-gate pair's current. The pair runs near vss at the baseline, so its
* tail mostly sits in triode and each side carries about 0.1 to 0.5 uA.
xst servo_common vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 100 um2 a side, about 0.7 mV of trip sigma from the pair's four halves together
xsv1 servo_da vth servo_common vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsr1 servo_db reference servo_common vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsr2 servo_db reference servo_common vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsv2 servo_da vth servo_common vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* long cascodes hold both pair drains at one level
xsca servo_a vbnc servo_da vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscb servo_out vbnc servo_db vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The mirror's diode side takes its gate one Vgs under its drain, so both mirror drains sit
* near 1.3 V. Plain diode drains 0.6 V apart gave 1 to 2.6 mV of servo offset.
xspd servo_a servo_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspm servo_out servo_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsgf vdd servo_a servo_gate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgs servo_gate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.2 pF makes servo_a the dominant pole of the diode loop. It returns to vdd, so the mirror's
* gate follows a supply step and its current does not move.
xcsa servo_a vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.8 pF sets the servo's bandwidth. Half of it let reference ring by 6 to 10 mV after a
* 10 mV supply step.
xcso servo_out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* buffered threshold
* The follower holds reference at about 5 kohm. The resistor sinks 31 uA, so the follower
* never starves while the pair and gate bias push 10 uA into reference.
xsf vdd servo_out reference vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs reference vss vss sky130_fd_pr__res_high_po_0p35 l=14
xcr reference vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* common-gate gate bias
* 5 uA through xmb keeps gate_bias within 0.2 mV of its level while out falls at 0.1 mV/ns
* and xm1's gate capacitance follows it.
xpr gate_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb gate_bias gate_bias reference vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcg gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=20

* common-gate pair
* each side 5 uA, 40 um2, about 0.6 mV of trip sigma from each
xm1 load_out gate_bias out vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 load_ref gate_bias reference vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos loads
* Each load is a diode whose gate sits one nfet Vgs under its drain, so the common-gate drains
* stay 0.4 V over out at ss_cold. About 0.15 V of degeneration divides the loads' mismatch by four.
xla load_out gate_out src_out vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb load_ref gate_ref src_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrla vdd src_out vss sky130_fd_pr__res_high_po_0p69 l=60
xrlb vdd src_ref vss sky130_fd_pr__res_high_po_0p69 l=60
xfa vdd load_out gate_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb vdd load_ref gate_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 uA drives the gates of the four times wider outputs in about 1.5 ns
xsfa gate_out vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsfb gate_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* current outputs, four times each load
xoa fold gate_out src_fold vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xob decision gate_ref src_decision vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xroa vdd src_fold vss sky130_fd_pr__res_high_po_0p69 l=15
xrob vdd src_decision vss sky130_fd_pr__res_high_po_0p69 l=15
* small nmos mirror, since its gates set the delay of a large hit
xfd fold fold src_fd vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfm decision fold src_fm vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfd src_fd vss vss sky130_fd_pr__res_high_po_0p69 l=15
xrfm src_fm vss vss sky130_fd_pr__res_high_po_0p69 l=15

* hysteresis
* About 1 % more pull-up while triggered, 0.23 to 0.28 mV on the drawn block. The noisy long records of the model show no
* double trigger without hysteresis, and every millivolt here delays the release of a 10 fC
* hit by 12 ns. The leg has its source on vdd, because on xob's resistor it took its current
* from xob and left the hysteresis at zero or below in mismatch samples.
xoh hysteresis gate_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw decision flip hysteresis vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage
* The diode clamps decision a little above the point where xcs sinks the load current, so the
* release starts from there and not from the rail. xcs is four clamps, so at the trip the clamp
* takes a quarter of the load's 4 uA. xpc returns part of that, which leaves the trip 1.2 to
* 1.8 mV over vth on the drawn block. That offset is kept, because each millivolt of it brings the release of a
* 10 fC hit 12 ns earlier and the trigger of a 2 fC hit about 4 ns later.
xcl decision decision vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs cascode decision vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode keeps flip's swing off decision
xcc flip vbnc cascode vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 uA moves the extracted flip node through the first inverter's threshold in a few ns
xpl flip pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc decision pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
* first inverter switches near 0.6 V, so flip needs less than half the supply to release
xi1p stage_a flip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n stage_a flip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p stage_b stage_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n stage_b stage_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* moves 1 pF through half the supply in 3 to 5 ns
xop trig stage_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon trig stage_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends scarf_disc
