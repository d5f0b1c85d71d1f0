* extracted cell with a garbled capacitor value, written by hand
.subckt weicds_core vdda vss pre
Cw0 gate_rst pre 1.0e-15
Cw1 gate_sig pre 6.6e-15x
Cw2 gate_sig vss 4.5e-14
.ends weicds_core
