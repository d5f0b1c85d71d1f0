* weicds bus settling: the core with its buses and the difference amplifier as load
.include ../cells/weicds.spice

vvss vss 0 0
vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
vrefc refc_src vss 0.4
rrefc refc_src vref_ctia 1k
vrefo refo_src vss 2.0
rrefo refo_src vref_out 100

* the CTIA output as a source, high while a hold capacitor takes the high level
* Each level gives a bus step just over 1.0 V after charge sharing and the follower's gain. The
* reset follower also feeds the amplifier's reference side, whose current bends it, so its
* step needs the higher level.
* its 10 Ohm stands for the closed-loop output impedance of the CTIA
.param high_signal=1.54 high_reset=1.64
vctia ctia_src vss pwl(0 0.4 0.95u 0.4 0.96u {high_signal} 1.2u {high_signal} 1.21u 0.4
+ 2.85u 0.4 2.86u {high_reset} 3.5u {high_reset} 3.51u 0.4)
rctia ctia_src ctia_out 10

* controls at vddl, each through a kit buffer and a level shifter
* signal step: s1 takes the high level, r1 r2 s2 0.4 V, one at a time so each settles as in
* a frame; one precharge, then bank B, bank A (signal gate up 1 V) and bank B (down 1 V)
* reset step: r1 and s1 take the high level while bank B is read, s2 while bank A is read,
* then bank B (reset gate down 1 V) and bank A (up 1 V), the signal gate high throughout
.param e=2n
vpd pd_src vss pwl(0 {vddl} 0.1u {vddl} {0.1u+e} 0)
vs1 s1_src vss pwl(0 0 1.0u 0 {1.0u+e} {vddl} 1.15u {vddl} {1.15u+e} 0
+ 3.05u 0 {3.05u+e} {vddl} 3.2u {vddl} {3.2u+e} 0)
vr1 r1_src vss pwl(0 0 1.3u 0 {1.3u+e} {vddl} 1.45u {vddl} {1.45u+e} 0
+ 2.9u 0 {2.9u+e} {vddl} 3.05u {vddl} {3.05u+e} 0)
vr2 r2_src vss pwl(0 0 1.5u 0 {1.5u+e} {vddl} 1.65u {vddl} {1.65u+e} 0)
vs2 s2_src vss pwl(0 0 1.7u 0 {1.7u+e} {vddl} 1.85u {vddl} {1.85u+e} 0
+ 3.3u 0 {3.3u+e} {vddl} 3.45u {vddl} {3.45u+e} 0)
vpre pre_src vss pwl(0 0 1.9u 0 {1.9u+e} {vddl} 2.0u {vddl} {2.0u+e} 0)
vsela sel_a_src vss pwl(0 0 2.41u 0 {2.41u+e} {vddl} 2.8u {vddl} {2.8u+e} 0
+ 3.21u 0 {3.21u+e} {vddl} 3.6u {vddl} {3.6u+e} 0
+ 4.01u 0 {4.01u+e} {vddl} 4.4u {vddl})
vselb sel_b_src vss pwl(0 0 2.05u 0 {2.05u+e} {vddl} 2.4u {vddl} {2.4u+e} 0
+ 2.81u 0 {2.81u+e} {vddl} 3.2u {vddl} {3.2u+e} 0
+ 3.61u 0 {3.61u+e} {vddl} 4.0u {vddl} {4.0u+e} 0)

xlpd pd_src pd_h pd_hb vdda vddl vss weicds_line
xls1 s1_src s1_h s1_hb vdda vddl vss weicds_line
xlr1 r1_src r1_h r1_hb vdda vddl vss weicds_line
xlr2 r2_src r2_h r2_hb vdda vddl vss weicds_line
xls2 s2_src s2_h s2_hb vdda vddl vss weicds_line
xlpre pre_src pre_h pre_hb vdda vddl vss weicds_line
xlsa sel_a_src sel_a_h sel_a_hb vdda vddl vss weicds_line
xlsb sel_b_src sel_b_h sel_b_hb vdda vddl vss weicds_line

* reference, core, buses and the difference amplifier with its 2 pF
xbias vdda vss pd_h pd_hb vbn vbp weicds_bias
xcore vdda vss vbn ctia_out r1_h r1_hb s1_h s1_hb r2_h r2_hb s2_h s2_hb
+ sel_a_h sel_a_hb sel_b_h sel_b_hb pre_h pd_hb bus_rst bus_sig weicds_core
xamp vdda vss vbn vbp bus_rst bus_sig vref_out vout weicds_diffamp
cbr bus_rst vss 3p
cbs bus_sig vss 3p
cwo ctia_out vss 20f
cload vout vss 2p

.csparam vdd_half={vdd/2}

.control
save v(bus_rst) v(bus_sig) v(sel_a_h) v(sel_b_h)
tran 0.1n 4.4u
meas tran t_signal_rise when v(sel_a_h)=$&vdd_half rise=1
meas tran t_signal_fall when v(sel_b_h)=$&vdd_half rise=2
meas tran t_reset_fall when v(sel_b_h)=$&vdd_half rise=3
meas tran t_reset_rise when v(sel_a_h)=$&vdd_half rise=3
meas tran signal_low_v find v(bus_sig) at=2.39u
meas tran signal_high_v find v(bus_sig) at=2.79u
meas tran reset_high_v find v(bus_rst) at=3.59u
meas tran reset_low_v find v(bus_rst) at=3.99u
let signal_step_v = signal_high_v - signal_low_v
let reset_step_v = reset_high_v - reset_low_v
print signal_step_v reset_step_v
wrdata settle_buses.txt v(bus_rst) v(bus_sig)
.endc
.end
