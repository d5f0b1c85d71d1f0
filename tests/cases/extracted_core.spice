* extracted cell for the wiring tests, written by hand
.subckt weicds_core vdda vss gate_rst gate_sig bus_rst
X0 vss gate_rst bus_rst bus_rst sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
Cw1 bus_rst gate_rst 1.5e-14
Cw2 gate_rst vss 60f
Cw3 gate_sig vss 2.5e-14
Cw4 vdda gate_sig 0.02p
Cw5 vdda vss 1e-12
.ends weicds_core

.subckt weicds_other a b
Cw1 a gate_rst 1p
.ends weicds_other
