* SCARF bias tree
.subckt scarf_bias iref vbn_csa vbnc_csa vbn_pz vbnc_pz vbn_shaper vbnc_shaper vbn_disc vbnc_disc vdd vss
* The iref pin is also the cascode level that every vbnc branch filters.
* The tree draws nothing from vdd, and vdd is left unconnected inside the cell.
xref iref vbn vss scarf_bias_ref
xbranches vbn iref vbn_csa vbnc_csa vbn_pz vbnc_pz vbn_shaper vbnc_shaper vbn_disc vbnc_disc vss scarf_bias_branches
.ends scarf_bias

* reference leg
.subckt scarf_bias_ref iref vbn vss
* The cascode gate sits at the iref pin, one xshift drop above vbn, which holds the mirror drain near 0.2 V without a second leg.
* The iref pin rests at 0.86 to 0.93 V at the four sign-off corners and lower at ff, 85 C, which the source feeding it must allow.
* 20 kohm puts the mirror drain at 0.15 to 0.21 V over the corners
xshift iref vbn vss sky130_fd_pr__res_high_po_0p35 l=20
* block cascode size keeps both mirror drains equal
xcascode vbn iref mirror_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* block mirror size for a 1:1 ratio
xmirror mirror_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends scarf_bias_ref

* filtered branches of one channel
.subckt scarf_bias_branches vbn vbnc vbn_csa vbnc_csa vbn_pz vbnc_pz vbn_shaper vbnc_shaper vbn_disc vbnc_disc vss

* csa filters
* 330 kohm and 3.6 pF give 100 to 170 kHz before block load
xres_vbn_csa vbn vbn_csa vss sky130_fd_pr__res_high_po_0p35 l=330
xcap_vbn_csa_a vbn_csa vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap_vbn_csa_b vbn_csa vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xres_vbnc_csa vbnc vbnc_csa vss sky130_fd_pr__res_high_po_0p35 l=330
xcap_vbnc_csa_a vbnc_csa vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap_vbnc_csa_b vbnc_csa vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pole-zero filters
xres_vbn_pz vbn vbn_pz vss sky130_fd_pr__res_high_po_0p35 l=330
xcap_vbn_pz_a vbn_pz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap_vbn_pz_b vbn_pz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xres_vbnc_pz vbnc vbnc_pz vss sky130_fd_pr__res_high_po_0p35 l=330
xcap_vbnc_pz_a vbnc_pz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap_vbnc_pz_b vbnc_pz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* shaper filters
xres_vbn_shaper vbn vbn_shaper vss sky130_fd_pr__res_high_po_0p35 l=330
xcap_vbn_shaper_a vbn_shaper vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap_vbn_shaper_b vbn_shaper vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xres_vbnc_shaper vbnc vbnc_shaper vss sky130_fd_pr__res_high_po_0p35 l=330
xcap_vbnc_shaper_a vbnc_shaper vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap_vbnc_shaper_b vbnc_shaper vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* discriminator filters
xres_vbn_disc vbn vbn_disc vss sky130_fd_pr__res_high_po_0p35 l=330
xcap_vbn_disc_a vbn_disc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap_vbn_disc_b vbn_disc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xres_vbnc_disc vbnc vbnc_disc vss sky130_fd_pr__res_high_po_0p35 l=330
xcap_vbnc_disc_a vbnc_disc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap_vbnc_disc_b vbnc_disc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends scarf_bias_branches
