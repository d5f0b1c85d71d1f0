weicds bias start-up from a supply ramp and from power-down release
.include ../cells/weicds_bias.spice
.include ../cells/weicds_ls.spice

* supplies
vddl vddl 0 {vddl}
vdda vdda 0 {vdd}
vref1 vdda1 0 pwl(0 0 1u {vdd})
vref2 vdda2 vdda 0
vls vdda3 vdda 0

* copy 1, from the supply ramp with pd_a held low
xbias1 vdda1 0 0 vdda1 vbn1 vbp1 weicds_bias

* copy 2, from pd_a released through a real shifter at 1 us, asserted again at 3.2 us
vpd pdin 0 pwl(0 {vddl} 1u {vddl} 1.001u 0 3.2u 0 3.201u {vddl})
xbuf pdin 0 0 vddl vddl pdl sky130_fd_sc_hd__buf_2
xinv pdl 0 0 vddl vddl pdl_b sky130_fd_sc_hd__inv_2
xls vddl vdda3 0 pdl pdl_b pd_a pd_a_b weicds_ls
xbias2 vdda2 0 pd_a pd_a_b vbn2 vbp2 weicds_bias

* mirror load, estimate
* 130 units at 1.3 fF/um2 on each line (13 fF per n unit, 26 fF per p unit) plus 0.2 pF of wire
cn1 vbn1 0 1.9p
cp1 vbp1 vdda1 3.6p
cn2 vbn2 0 1.9p
cp2 vbp2 vdda 3.6p

* n unit and p unit readers
vmn1 dn1 0 1.5
xun1 dn1 vbn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmn2 dn2 0 1.5
xun2 dn2 vbn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmp2 dp2 0 1.5
xup2 dp2 vbp2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up counts from the start of the ramp and from the logic edge on pdin, and ends
* when the n unit stays within 1% of its final current
.control
save vbn1 vbp1 vbn2 vbp2 pd_a i(vmn1) i(vmn2) i(vmp2) i(vref1) i(vref2) xbias1.kick xbias2.kick xbias1.pcore xbias2.pcore
tran 2n 4u
let in1 = -i(vmn1)
let in2 = -i(vmn2)
meas tran if1 find in1 at=4u
meas tran if2 find in2 at=3.1u
meas tran ip2 find i(vmp2) at=3.1u
let e1 = abs(in1 / if1 - 1)
let e2 = abs(in2 / if2 - 1) * (time lt 3.1u)
let e3 = abs(i(vmp2) / ip2 - 1) * (time lt 3.1u)
meas tran tlast1 when e1=0.01 cross=last
meas tran tlast2 when e2=0.01 cross=last
meas tran tlast3 when e3=0.01 cross=last
meas tran irun avg i(vref2) from=2.9u to=3.1u
meas tran ipd avg i(vref2) from=3.6u to=4u
let start_ramp_us = tlast1 * 1e6
let start_pd_us = (tlast2 - 1u) * 1e6
let start_p_pd_us = (tlast3 - 1u) * 1e6
let start_us = max(start_ramp_us, start_pd_us)
let iref_ua = if2 * 1e6
let ipunit_ua = ip2 * 1e6
let ipd_na = -ipd * 1e9
let irun_ua = -irun * 1e6
print start_us start_ramp_us start_pd_us start_p_pd_us iref_ua ipunit_ua ipd_na irun_ua
.endc
.end
