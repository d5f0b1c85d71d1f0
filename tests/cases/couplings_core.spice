* extracted cell for the coupling tests, written by hand in the form signoff extract writes
* pre: gate_rst 1.0 + 0.5 = 1.5 fF (both orders), gate_sig 2.25 + 0.25 (an rc piece) = 2.5 fF
* load_bias (xsf_load_bias): gate_rst 3.0 fF, gate_sig 1.2 fF, written in the other order
* pd_a_b: 0.8 fF to each; vbn_quiet: 0.3 fF to gate_rst and nothing to gate_sig
* pre_b and gate_rst_n look like the nets asked for and must not count
.subckt weicds_core vdda vss pre pd_a_b pre_b
+ bus_rst bus_sig
X0 bus_rst gate_rst vss bus_rst sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X1 gate_sig pre vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 ghost vss sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
Cw0 gate_rst pre 1.0e-15
Cw1 pre gate_rst 0.5f
Cw2 gate_sig pre 2.25e-15
Cw3 gate_sig__1 pre 0.25f
Cw4 gate_rst xsf_load_bias 3e-15
Cw5 xsf_load_bias gate_sig 1.2fF
Cw6 gate_rst pd_a_b 8e-16
Cw7 pd_a_b gate_sig 0.0008p
Cw8 gate_rst xsf_vbn_quiet 3e-16
Cw9 gate_rst pre_b 7e-15
Cw10 gate_rst_n pre 5e-15
Cw11 gate_sig vss 4.5e-14
Cw12 gate_rst vss 4e-14
Cw13 pre vss 1e-14
.ends weicds_core

* another cell whose capacitors must not count
.subckt weicds_sf gate_rst gate_sig pre
Cw0 gate_rst pre 1p
Cw1 gate_sig pre 2p
.ends weicds_sf
