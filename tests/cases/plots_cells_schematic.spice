* The cells of bench settle
* weicds_core
.subckt weicds_core vdda vss vbn
.ends
