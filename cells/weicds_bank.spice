* weicds four-sample bank
.subckt weicds_bank vdda vss ctia_out r1 r1_b s1 s1_b r2 r2_b s2 s2_b sel_a sel_a_b sel_b sel_b_b
+ gate_rst gate_sig

* sampling resistor, shared by the four paths
* 34.8 squares of 0.69 um high-po, 11.8 kOhm at tt, with the switch's 1.3 kOhm limit the
* CTIA's sampled noise bandwidth, 26 ns on 2 pF (30 ns with the CTIA's output resistance)
xrs ctia_out sample vss sky130_fd_pr__res_high_po w=0.69 l=24

* sampling switches
xr1 sample r1 r1_b ra vdda vss weicds_tgate
xs1 sample s1 s1_b sa vdda vss weicds_tgate
xr2 sample r2 r2_b rb vdda vss weicds_tgate
xs2 sample s2 s2_b sb vdda vss weicds_tgate

* hold capacitors, four 0.5 pF units each so that the drawn array can be common-centroid
xcra1 ra vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcra2 ra vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcra3 ra vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcra4 ra vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsa1 sa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsa2 sa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsa3 sa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsa4 sa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcrb1 rb vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcrb2 rb vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcrb3 rb vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcrb4 rb vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsb1 sb vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsb2 sb vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsb3 sb vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsb4 sb vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* bank select
xsra ra sel_a sel_a_b gate_rst vdda vss weicds_tgate
xssa sa sel_a sel_a_b gate_sig vdda vss weicds_tgate
xsrb rb sel_b sel_b_b gate_rst vdda vss weicds_tgate
xssb sb sel_b sel_b_b gate_sig vdda vss weicds_tgate
.ends weicds_bank

* transmission gate
.subckt weicds_tgate a on on_b b vdda vss
* the NMOS carries the 0.35 to 1.5 V range on its own
xn a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The PMOS sees full body effect from vdda and only helps at the top of the range. It has the
* NMOS's width, so the two gates' overlap charges largely cancel.
xp a on_b b vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends weicds_tgate
