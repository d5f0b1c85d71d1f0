* weicds core alone: bus settling after a 1.0 V step, drawn core against its own loads
.include ../cells/weicds_bias.spice

vvss vss 0 0
vvdda vdda vss {vdd}

* the CTIA output as a source, high while a hold capacitor takes the high level
* Each level gives a bus step just over 1.0 V after charge sharing and the follower's gain,
* which is lower on the reset side in this sequence, so its step needs the higher level.
* its 10 Ohm stands for the closed-loop output impedance of the CTIA
.param high_signal=1.54 high_reset=1.62
vctia ctia_src vss pwl(0 0.4 0.95u 0.4 0.96u {high_signal} 1.2u {high_signal} 1.21u 0.4
+ 2.85u 0.4 2.86u {high_reset} 3.5u {high_reset} 3.51u 0.4)
rctia ctia_src ctia_out 10

* Controls swing 0 to vdda with 2 ns edges through 1 kOhm, about what a level shifter drives.
* They come straight from sources so that the row judges the core alone; the level shifters
* have their own rows in the channel.
* Sequence as in the settle bench: signal step first (bank A signal gate up 1 V, then bank B
* down), then the reset step (bank B reset gate down 1 V, then bank A up).
.param e=2n
.param hi={vdd}
vpd pd_src vss pwl(0 {hi} 0.1u {hi} {0.1u+e} 0)
vpdb pd_b_src vss pwl(0 0 0.1u 0 {0.1u+e} {hi})
vs1 s1_src vss pwl(0 0 1.0u 0 {1.0u+e} {hi} 1.15u {hi} {1.15u+e} 0
+ 3.05u 0 {3.05u+e} {hi} 3.2u {hi} {3.2u+e} 0)
vs1b s1_b_src vss pwl(0 {hi} 1.0u {hi} {1.0u+e} 0 1.15u 0 {1.15u+e} {hi}
+ 3.05u {hi} {3.05u+e} 0 3.2u 0 {3.2u+e} {hi})
vr1 r1_src vss pwl(0 0 1.3u 0 {1.3u+e} {hi} 1.45u {hi} {1.45u+e} 0
+ 2.9u 0 {2.9u+e} {hi} 3.05u {hi} {3.05u+e} 0)
vr1b r1_b_src vss pwl(0 {hi} 1.3u {hi} {1.3u+e} 0 1.45u 0 {1.45u+e} {hi}
+ 2.9u {hi} {2.9u+e} 0 3.05u 0 {3.05u+e} {hi})
vr2 r2_src vss pwl(0 0 1.5u 0 {1.5u+e} {hi} 1.65u {hi} {1.65u+e} 0)
vr2b r2_b_src vss pwl(0 {hi} 1.5u {hi} {1.5u+e} 0 1.65u 0 {1.65u+e} {hi})
vs2 s2_src vss pwl(0 0 1.7u 0 {1.7u+e} {hi} 1.85u {hi} {1.85u+e} 0
+ 3.3u 0 {3.3u+e} {hi} 3.45u {hi} {3.45u+e} 0)
vs2b s2_b_src vss pwl(0 {hi} 1.7u {hi} {1.7u+e} 0 1.85u 0 {1.85u+e} {hi}
+ 3.3u {hi} {3.3u+e} 0 3.45u 0 {3.45u+e} {hi})
vpre pre_src vss pwl(0 0 1.9u 0 {1.9u+e} {hi} 2.0u {hi} {2.0u+e} 0)
vsela sel_a_src vss pwl(0 0 2.41u 0 {2.41u+e} {hi} 2.8u {hi} {2.8u+e} 0
+ 3.21u 0 {3.21u+e} {hi} 3.6u {hi} {3.6u+e} 0
+ 4.01u 0 {4.01u+e} {hi} 4.4u {hi})
vselab sel_a_b_src vss pwl(0 {hi} 2.41u {hi} {2.41u+e} 0 2.8u 0 {2.8u+e} {hi}
+ 3.21u {hi} {3.21u+e} 0 3.6u 0 {3.6u+e} {hi}
+ 4.01u {hi} {4.01u+e} 0 4.4u 0)
vselb sel_b_src vss pwl(0 0 2.05u 0 {2.05u+e} {hi} 2.4u {hi} {2.4u+e} 0
+ 2.81u 0 {2.81u+e} {hi} 3.2u {hi} {3.2u+e} 0
+ 3.61u 0 {3.61u+e} {hi} 4.0u {hi} {4.0u+e} 0)
vselbb sel_b_b_src vss pwl(0 {hi} 2.05u {hi} {2.05u+e} 0 2.4u 0 {2.4u+e} {hi}
+ 2.81u {hi} {2.81u+e} 0 3.2u 0 {3.2u+e} {hi}
+ 3.61u {hi} {3.61u+e} 0 4.0u 0 {4.0u+e} {hi})

rpd pd_src pd 1k
rpdb pd_b_src pd_b 1k
rs1 s1_src s1 1k
rs1b s1_b_src s1_b 1k
rr1 r1_src r1 1k
rr1b r1_b_src r1_b 1k
rr2 r2_src r2 1k
rr2b r2_b_src r2_b 1k
rs2 s2_src s2 1k
rs2b s2_b_src s2_b 1k
rpre pre_src pre 1k
rsela sel_a_src sel_a 1k
rselab sel_a_b_src sel_a_b 1k
rselb sel_b_src sel_b 1k
rselbb sel_b_b_src sel_b_b 1k

* the channel's reference biases vbn
xbias vdda vss pd pd_b vbn vbp weicds_bias

xcore vdda vss vbn ctia_out r1 r1_b s1 s1_b r2 r2_b s2 s2_b
+ sel_a sel_a_b sel_b sel_b_b pre pd_b bus_rst bus_sig weicds_core

* each bus: 3 pF and the difference amplifier's input leg, 46 squares of 4 um high-po (about
* 15 kOhm) to its virtual ground, which a stiff 1.8 V source stands for
cbr bus_rst vss 3p
cbs bus_sig vss 3p
xrlr bus_rst vground vss sky130_fd_pr__res_high_po w=4 l=184
xrls bus_sig vground vss sky130_fd_pr__res_high_po w=4 l=184
vground vground vss 1.8

.csparam vdd_half={vdd/2}

.control
save v(bus_rst) v(bus_sig) v(sel_a) v(sel_b)
tran 0.1n 4.4u
meas tran t_signal_rise when v(sel_a)=$&vdd_half rise=1
meas tran t_signal_fall when v(sel_b)=$&vdd_half rise=2
meas tran t_reset_fall when v(sel_b)=$&vdd_half rise=3
meas tran t_reset_rise when v(sel_a)=$&vdd_half rise=3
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
