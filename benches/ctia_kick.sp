CTIA settling after a hold-capacitor kick
.include ../cells/weicds_ctia.spice

* The kicked copies' hold capacitors start 1.0 V away from out, and each is compared with an
* identical copy whose hold capacitor starts at its own out level. Both see the same switch
* injection, so the difference is the settling error alone.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

vsup vdda 0 {vdd}

* bias, 10 uA scaled to the reference's own corner current (0.65x slow, 1.6x fast)
.param ibias = {vdd < 3.15 ? 6.5u : (vdd > 3.45 ? 16u : 10u)}

* timing: reset for two slots, charge for 160 ns, sample for two slots
.param t_rst = 333.3n
.param t_int = 340n
.param t_pre = 620n
.param t_on = 640n
.param t_slot2 = 333.3n
.param t_meas = 1.05u

* level-shifted lines with 2 ns edges
vrst rst 0 pulse({vdd} 0 {t_rst} 2n 2n 10u 20u)
vsam sam 0 pulse(0 {vdd} {t_on} 2n 2n {t_slot2 - 2n} 20u)
vsam_b sam_b 0 pulse({vdd} 0 {t_on} 2n 2n {t_slot2 - 2n} 20u)

* pre-charge, bench switch opened 20 ns before the sample switch closes
vpre pre 0 pulse(1 0 {t_pre} 1n 1n 10u 20u)
.model precharge sw vt=0.5 vh=0 ron=10 roff=1e15

* one copy: own bias diodes, so no kick reaches the others through vbn and vbp
.subckt kick_copy vdda out hold sam sam_b rst pre iph=0 offset=0
ibn vdda vbn {ibias}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibp vbp 0 {ibias}
xbp vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cbn vbn 0 50f
cbp vbp 0 50f
vref ref 0 0.4
rref ref inp 1k
xctia vdda 0 vbn vbp pix inp rst vdda vdda out weicds_ctia
cpd pix 0 0.2p
iph pix 0 pulse(0 {iph} {t_int} 2n 2n 156n 20u)

* sampling path as in the bank
xrs out sample 0 sky130_fd_pr__res_high_po w=0.69 l=24
cws sample 0 40f
xsn sample sam hold 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp sample sam_b hold vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xch1 hold 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xch2 hold 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xch3 hold 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xch4 hold 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* hold pre-charged to out plus the offset, tracking out until the switch opens
* The floor keeps hold above vss while out sits at the reset level, since a negative hold
* turns the switch's NMOS on and pulls out.
bpre start 0 v = max(v(out) + offset, 0.2)
spre start hold pre 0 precharge
.ends kick_copy

* kick up: out at 0.5 V, hold from 1.5 V
xup vdda out_up hold_up sam sam_b rst pre kick_copy iph=100n offset=1.0
xup_ref vdda out_up_ref hold_up_ref sam sam_b rst pre kick_copy iph=100n offset=0

* kick down: out at 1.4 V, hold from 0.4 V
xdn vdda out_dn hold_dn sam sam_b rst pre kick_copy iph=1u offset=-1.0
xdn_ref vdda out_dn_ref hold_dn_ref sam sam_b rst pre kick_copy iph=1u offset=0

.control
save v(out_up) v(hold_up) v(out_up_ref) v(hold_up_ref) v(out_dn) v(hold_dn) v(out_dn_ref) v(hold_dn_ref)
tran 0.2n 1.1u 0 0.5n

meas tran out_up_v find v(out_up_ref) at=630n
meas tran out_dn_v find v(out_dn_ref) at=630n

* error along the sample, for the settling shape
let err_up = v(hold_up) - v(hold_up_ref)
let err_dn = v(hold_dn) - v(hold_dn_ref)
meas tran e_up_100 find err_up at=740n
meas tran e_up_200 find err_up at=840n
meas tran e_up_300 find err_up at=940n
meas tran e_dn_100 find err_dn at=740n
meas tran e_dn_200 find err_dn at=840n
meas tran e_dn_300 find err_dn at=940n
let kick_up_100ns_mv = 1e3 * e_up_100
let kick_up_200ns_mv = 1e3 * e_up_200
let kick_up_300ns_mv = 1e3 * e_up_300
let kick_dn_100ns_mv = 1e3 * e_dn_100
let kick_dn_200ns_mv = 1e3 * e_dn_200
let kick_dn_300ns_mv = 1e3 * e_dn_300

* held values after the switch opens
meas tran e_up find err_up at=1.05u
meas tran e_dn find err_dn at=1.05u
let kick_up_error_mv = 1e3 * e_up
let kick_down_error_mv = 1e3 * e_dn
let kick_error_mv = max(abs(kick_up_error_mv), abs(kick_down_error_mv))
print out_up_v out_dn_v kick_up_100ns_mv kick_up_200ns_mv kick_up_300ns_mv
print kick_dn_100ns_mv kick_dn_200ns_mv kick_dn_300ns_mv
print kick_up_error_mv kick_down_error_mv kick_error_mv
.endc
.end
