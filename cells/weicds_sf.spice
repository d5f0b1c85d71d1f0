* weicds source followers onto the reset and signal buses
.subckt weicds_sf vdda vss vbn gate_rst gate_sig bus_rst bus_sig pre pd_a_b

* load bias
* vbn is filtered here, because the difference amplifier's slewing kicks the shared line by a
* few mV for about 100 ns, which moved both bus levels by 10 mV through the loads
* 100 kOhm of 0.35 um high-po with 1 pF gives a 100 ns time constant
xrf vbn vbn_quiet vss sky130_fd_pr__res_high_po w=0.35 l=107
xcf vbn_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* eight n units give 80 uA into a wide diode, so the loads run at a low overdrive and keep
* their saturation inside the 0.2 V left above a 2.7 V bus at 3.0 V
* A bus step kicks load_bias through the loads' gate-drain overlap, and the diode's resistance
* sets how long both buses feel it. At 40 uA the kick still held the reset bus 1 mV off for
* about 60 ns at ss_cold on the drawn core, and 80 uA halves that resistance.
xnb1 load_bias vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb2 load_bias vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb3 load_bias vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb4 load_bias vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb5 load_bias vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb6 load_bias vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb7 load_bias vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb8 load_bias vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* W/L 160 against 750 in each load sets 4.7 x 80 uA = 375 uA per follower
xpd load_bias load_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=16 ad=23.2 as=24.65 pd=197.8 ps=210.4
* pulls the load gates off in power-down, when the n units stop
xpo load_bias pd_a_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset follower
* 375 uA at tt, 245 uA at ss_cold, so each bus still slews at 60 V/us when the amplifier's
* reference side takes up to 60 uA of it at the top of a reset step
xlr bus_rst load_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1 nf=30 ad=108.75 as=116 pd=810 ps=850
* W/L 400 keeps the overdrive near 0.15 V at the 245 uA of ss_cold, for headroom
xfr vss gate_rst bus_rst bus_rst sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=220 ps=240

* signal follower
xls bus_sig load_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=750 l=1 nf=30 ad=108.75 as=116 pd=810 ps=850
xfs vss gate_sig bus_sig bus_sig sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=220 ps=240

* gate precharge to vss, before each read
* Precharging to vref_ctia dumped the gate charge into the CTIA's reference through its 1 kOhm,
* and a read slot next to a sample moved that sample by 5 mV. Any fixed level makes the charge
* sharing a fixed gain loss, so the gates go to vss.
* small, since its charge lands on the gate and is then shared with 2 pF
xprr gate_rst pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprs gate_sig pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate pull-ups in power-down, so no current runs from vref_out through the resistors and a follower
xpur gate_rst pd_a_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpus gate_sig pd_a_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends weicds_sf
