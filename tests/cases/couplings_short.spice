* extracted cell whose capacitor line lost its value, written by hand
.subckt weicds_core vdda vss pre
Cw0 gate_rst pre 1.0e-15
Cw1 gate_sig pre
Cw2 gate_sig vss 4.5e-14
.ends weicds_core
