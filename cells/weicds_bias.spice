* weicds_bias: beta-multiplier current reference, 10 uA per unit at tt
.subckt weicds_bias vdda vss pd_a pd_a_b vbn vbp

* core, n side
* the core's devices are n and p units grown four times in W and L, the same W/L at 16 times
* the area, because the diode's 1/f noise reached the CTIA output through every bias line
* one n unit as the diode
xmn1 ncore ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* four n units against the resistor, K = 4
xmn2a ncasc ncore src vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2b ncasc ncore src vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2c ncasc ncore src vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2d ncasc ncore src vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode, so the four units' drains no longer follow vdda; narrow, because its drain junction
* on pcore is the main path from vss onto that node
xmn6 pcore ncb ncasc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10.8 kOhm sets 9.6 uA at tt with about 0.11 V across it
xr1 src vss vss sky130_fd_pr__res_high_po w=1 l=33.3

* core, p side
* p units, matched to the output mirrors
xmp1 pcasc pcore vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode, for the same reason on the p side; narrow for its drain junction on ncore
xmp6 ncore pcb pcasc vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 pcore pcore vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* vbn output
* the mirror load hangs on vbn and vbp, not on the core, so the core loop settles in
* tens of ns and each output is a plain mirror
* two p units give 20 uA into the vbn diode
xmp3a vbnc pcore vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp3b vbnc pcore vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode for both, twice the core's p cascode
xmp7 vbn pcb vbnc vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two n units as the diode, 5 uA/um like every n unit
xmn3a vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn3b vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbp output
* two n units give 20 uA into the vbp diode
xmn4a vbpc ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn4b vbpc ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode for both, twice the core's n cascode
xmn7 vbp ncb vbpc vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two p units as the diode
xmp4a vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp4b vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* supply ripple cancellation
* vbp follows vdda, so everything from vbp to vss (the line's 50 fF of wire, the CTIA's filter
* resistor, this cell's cascode drain) draws a current from the diode that moves the line at
* 1 MHz. This capacitor puts the same current into the cascode's source, so the diode does not
* see it. About 75 fF, to be sized again once the vbp line is drawn and extracted.
xcv vbpc vdda sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* The same for the core: about 9 fF against the junctions and overlaps from vss-side nodes onto
* pcore (xmn6, xmp8, xms1). It takes the core's own ripple at 1 MHz down about fourfold.
xcc ncasc vdda sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n cascode bias
* half a p unit's current, from the core like the outputs
xmp8 ncb pcore vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* an n unit under a wide diode puts the cascodes' sources about one unit's Vgs above vss
xmn8a ncb ncb nstack vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn8b nstack nstack vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* p cascode bias
* half an n unit's current, its gate on vbn so that its overlap stays off ncore
xmn9 pcb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The wide diode has its well on its own source, because with the body effect the stack left
* xmn9 in triode at ss_cold and 3.0 V. Half a p unit below it keeps 0.3 V over vdsat on xmp1
* and xmp3 at ff_hot.
xmp9a pcb pcb pstack pstack sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp9b pstack pstack vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up
* kick is precharged high in power-down and coupled high by a fast supply ramp, then
* discharged for good once ncore is up, so nothing flows here after start
* pulls pcore down so the core starts from above its operating point
xms1 pcore kick kmid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls pcb down too, because the p cascodes' bias comes from vbn and would hold them off
xms5 pcb kick kmid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* cascode gates, and the stack node, whose well would otherwise charge through a diode in
* subthreshold for microseconds
xmc5 ncb pd_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc6 pcb pd_a_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc7 pstack pd_a_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cascode sources. Left floating, they were kicked 0.4 V past the rails at entry and held
* there by their junctions.
xmc8 ncasc pd_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc9 vbpc pd_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc10 pcasc pd_a_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc11 vbnc pd_a_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
