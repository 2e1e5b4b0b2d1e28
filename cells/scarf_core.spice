* SCARF core
.subckt scarf_core in csa_out fb sum inj vbn_csa vbnc_csa vbn_pz vbnc_pz vdd vss
xcsa in csa_out fb inj vbn_csa vbnc_csa vdd vss scarf_csa
xpz in csa_out fb sum vbn_pz vbnc_pz vdd vss scarf_pz
.ends scarf_core
