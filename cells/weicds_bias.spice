* weicds_bias: beta-multiplier current reference, 10 uA per unit at tt
.subckt weicds_bias vdda vss pd_a pd_a_b vbn vbp

* core, n side
* the core's devices are n and p units grown four times in W and L, the same W/L at 16 times
* the area, because the diode's 1/f noise reached the CTIA output through every bias line
* one n unit as the diode
xmn1 ncore ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* four n units against the resistor, K = 4
xmn2a pcore ncore src vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2b pcore ncore src vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2c pcore ncore src vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2d pcore ncore src vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 11 kOhm sets 10 uA at tt with about 0.11 V across it
xr1 src vss vss sky130_fd_pr__res_high_po w=1 l=34.7

* core, p side
* p units, matched to the output mirrors
xmp1 ncore pcore vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2 pcore pcore vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* vbn output
* the mirror load hangs on vbn and vbp, not on the core, so the core loop settles in
* tens of ns and each output is a plain mirror
* two p units give 20 uA into the vbn diode
xmp3a vbn pcore vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp3b vbn pcore vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* two n units as the diode, 5 uA/um like every n unit
xmn3a vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn3b vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbp output
* two n units give 20 uA into the vbp diode
xmn4a vbp ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn4b vbp ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two p units as the diode
xmp4a vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp4b vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
* kick is precharged high in power-down and coupled high by the supply ramp, then
* discharged for good once ncore is up, so nothing flows here after start
* pulls pcore down so the core starts from above its operating point
xms1 pcore kick kmid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* opens the kick path in power-down
xms2 kmid pd_a_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* discharges kick once ncore is up
xms3 kick ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge in power-down
xms4 kick pd_a_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten times the parasitics on kick, so the ramp lifts it near vdda
xck kick vdda sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* power-down clamps
* core nodes carry only device capacitance
xmc1 ncore pd_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 pcore pd_a_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls 2 pF of mirror gates to vss in tens of ns
xmc3 vbn pd_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls 4 pF of mirror gates to vdda in tens of ns
xmc4 vbp pd_a_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
