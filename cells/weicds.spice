* weicds channel
.include weicds_bias.spice
.include weicds_ctia.spice
.include weicds_core.spice
.include weicds_diffamp.spice
.include weicds_ls.spice

.subckt weicds vdda vddl vss pix vref_ctia vref_out vout rst r1 s1 r2 s2 pre sel_a sel_b pd_a
+ unit_b units_cd

* control lines, sequencer buffers at vddl, then shifted to vdda
xlrst rst rst_h rst_hb vdda vddl vss weicds_line
xlr1 r1 r1_h r1_hb vdda vddl vss weicds_line
xls1 s1 s1_h s1_hb vdda vddl vss weicds_line
xlr2 r2 r2_h r2_hb vdda vddl vss weicds_line
xls2 s2 s2_h s2_hb vdda vddl vss weicds_line
xlpre pre pre_h pre_hb vdda vddl vss weicds_line
xlsa sel_a sel_a_h sel_a_hb vdda vddl vss weicds_line
xlsb sel_b sel_b_h sel_b_hb vdda vddl vss weicds_line
xlpd pd_a pd_h pd_hb vdda vddl vss weicds_line
xlub unit_b unit_b_h unit_b_hb vdda vddl vss weicds_line
xlucd units_cd units_cd_h units_cd_hb vdda vddl vss weicds_line

* blocks
xbias vdda vss pd_h pd_hb vbn vbp weicds_bias
xctia vdda vss vbn vbp pix vref_ctia rst_h unit_b_h units_cd_h ctia_out weicds_ctia
xcore vdda vss vbn ctia_out r1_h r1_hb s1_h s1_hb r2_h r2_hb s2_h s2_hb
+ sel_a_h sel_a_hb sel_b_h sel_b_hb pre_h pd_hb bus_rst bus_sig weicds_core
xamp vdda vss vbn vbp bus_rst bus_sig vref_out vout weicds_diffamp

* wiring estimates
* the buses run the length of the sensor, 3 pF each
cbr bus_rst vss 3p
cbs bus_sig vss 3p
cwo ctia_out vss 20f
cwn vbn vss 50f
cwp vbp vss 50f
.ends weicds

* one control line: kit buffer and inverter at vddl into a level shifter
.subckt weicds_line in out out_b vdda vddl vss
xbuf in vss vss vddl vddl low sky130_fd_sc_hd__buf_2
xinv in vss vss vddl vddl low_b sky130_fd_sc_hd__inv_2
xshift vddl vdda vss low low_b out out_b weicds_ls
.ends weicds_line
