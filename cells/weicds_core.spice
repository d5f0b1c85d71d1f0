* weicds drawn core: four-sample bank and the two followers
.include weicds_bank.spice
.include weicds_sf.spice

.subckt weicds_core vdda vss vbn ctia_out r1 r1_b s1 s1_b r2 r2_b s2 s2_b
+ sel_a sel_a_b sel_b sel_b_b pre pd_a_b bus_rst bus_sig
xbank vdda vss ctia_out r1 r1_b s1 s1_b r2 r2_b s2 s2_b sel_a sel_a_b sel_b sel_b_b gate_rst gate_sig
+ weicds_bank
xsf vdda vss vbn gate_rst gate_sig bus_rst bus_sig pre pd_a_b weicds_sf
.ends weicds_core
