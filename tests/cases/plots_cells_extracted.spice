* The cells of bench inl
* weicds_core, extracted by Magic
.subckt weicds_core vdda vss vbn
.ends
