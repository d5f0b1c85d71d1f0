* extracted cell with two inner nets called load_bias, written by hand
.subckt weicds_core vdda vss
Cw0 gate_rst xsf_load_bias 1e-15
Cw1 gate_sig xsfb_load_bias 1e-15
.ends weicds_core
