* SCARF bias branch currents

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u
xbias iref vbn_csa vbnc_csa vbn_pz vbnc_pz vbn_shaper vbnc_shaper vbn_disc vbnc_disc vdd 0 scarf_bias

* One cascoded leg a block, of the size that block hangs on its pair. Each drain is held at
* the level that the block's diode load gives it at tt, through a source that reads the current.
xcsa_cascode drain_csa vbnc_csa mid_csa 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcsa_mirror mid_csa vbn_csa 0 0 sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
vcsa drain_csa 0 dc 0.55
xpz_cascode drain_pz vbnc_pz mid_pz 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpz_mirror mid_pz vbn_pz 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpz drain_pz 0 dc 0.69
xshaper_cascode drain_shaper vbnc_shaper mid_shaper 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshaper_mirror mid_shaper vbn_shaper 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vshaper drain_shaper 0 dc 0.63
xdisc_cascode drain_disc vbnc_disc mid_disc 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdisc_mirror mid_disc vbn_disc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vdisc drain_disc 0 dc 0.69

.control
set num_threads=1
save i(vcsa) i(vpz) i(vshaper) i(vdisc)

* Start every figure at zero, so that a measure that finds nothing is caught below.
let current_csa = 0
let current_pz = 0
let current_shaper = 0
let current_disc = 0

* settle from the operating point, then read each leg
tran 10n 20u
meas tran current_csa find i(vcsa) at=20u
meas tran current_pz find i(vpz) at=20u
meas tran current_shaper find i(vshaper) at=20u
meas tran current_disc find i(vdisc) at=20u

* stop when any leg was not read
if current_csa = 0 | current_pz = 0 | current_shaper = 0 | current_disc = 0
  echo "error: a branch current was not measured"
  quit 1
end

* Error of each leg against iref times its width over the reference leg's, in percent. A
* source that feeds a leg reads the leg's current as negative.
let error_csa_pct = 100*(-current_csa/15u - 1)
let error_pz_pct = 100*(-current_pz/10u - 1)
let error_shaper_pct = 100*(-current_shaper/10u - 1)
let error_disc_pct = 100*(-current_disc/10u - 1)
let branch_error_pct = error_csa_pct
if abs(error_pz_pct) > abs(branch_error_pct)
  let branch_error_pct = error_pz_pct
end
if abs(error_shaper_pct) > abs(branch_error_pct)
  let branch_error_pct = error_shaper_pct
end
if abs(error_disc_pct) > abs(branch_error_pct)
  let branch_error_pct = error_disc_pct
end
echo "error_csa_pct = $&error_csa_pct"
echo "error_pz_pct = $&error_pz_pct"
echo "error_shaper_pct = $&error_shaper_pct"
echo "error_disc_pct = $&error_disc_pct"
echo "branch_error_pct = $&branch_error_pct"
.endc
.end
