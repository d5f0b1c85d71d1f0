CTIA loop gain in reset and in integration
.include ../cells/weicds_ctia.spice

* supply
vsup vdda 0 {vdd}

* bias, one set for each copy so that the two injections do not meet
* 10 uA scaled to the reference's own corner current (0.65x slow, 1.6x fast)
.param ibias = {vdd < 3.15 ? 6.5u : (vdd > 3.45 ? 16u : 10u)}
ibn_r vdda vbn_r {ibias}
xbn_r vbn_r vbn_r 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibp_r vbp_r 0 {ibias}
xbp_r vbp_r vbp_r vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cbn_r vbn_r 0 50f
cbp_r vbp_r 0 50f
ibn_i vdda vbn_i {ibias}
xbn_i vbn_i vbn_i 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibp_i vbp_i 0 {ibias}
xbp_i vbp_i vbp_i vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cbn_i vbn_i 0 50f
cbp_i vbp_i 0 50f

* reset: unity feedback through the switch, light load
vref_r ref_r 0 dc 0.4
rref_r ref_r inp_r 1k
xreset vdda 0 vbn_r vbp_r pix_r inp_r vdda 0 out_r weicds_ctia
cpd_r pix_r 0 0.2p
cload_r out_r 0 0.3p

* integration: feedback through Cint, photodiode on pix, sampling path on out
* the inductor only closes the DC loop, and is open above a few hundred hertz
vref_i ref_i 0 dc 0.4
rref_i ref_i inp_i 1k
xint vdda 0 vbn_i vbp_i pix_i inp_i 0 vdda out_i weicds_ctia
cpd_i pix_i 0 0.2p
cload_i out_i 0 0.3p
rsamp_i out_i samp_i 15k
chold_i samp_i 0 2p
.param out_level = 0.4
lfb_i out_i fb_i 1e9
vlevel_i fb_i pix_i dc {out_level - 0.4}

* loop-gain probes
* The loop closes inside the cell through Cint and the switch, so it cannot be cut from here.
* Two AC runs inject a test current at out and then at pix, which gives the 2x2 impedance
* matrix Z of the two nodes with every load in place and the closed-loop operating point kept.
* Its inverse Y holds the amplifier's forward transconductance as the non-reciprocal part
* Yop - Ypo, and the loop gain is the return ratio of that part with everything else in place,
* T = -(Yop - Ypo) Ypo / (Yoo Ypp - Ypo^2) = Zpo (Zpo - Zop) / (Zoo Zpp - Zpo^2).
iout_r 0 out_r dc 0 ac 0
ipix_r 0 pix_r dc 0 ac 0
iout_i 0 out_i dc 0 ac 0
ipix_i 0 pix_i dc 0 ac 0

.control
save v(out_r) v(pix_r) v(out_i) v(pix_i)

* injection at out
alter @iout_r[acmag] = 1
alter @iout_i[acmag] = 1
ac dec 40 1 10g

* injection at pix
alter @iout_r[acmag] = 0
alter @iout_i[acmag] = 0
alter @ipix_r[acmag] = 1
alter @ipix_i[acmag] = 1
ac dec 40 1 10g

* loop gains, crossover and margins
let t_r = ac1.v(pix_r) * (ac1.v(pix_r) - v(out_r)) / (ac1.v(out_r) * v(pix_r) - ac1.v(pix_r) ^ 2)
let t_i = ac1.v(pix_i) * (ac1.v(pix_i) - v(out_i)) / (ac1.v(out_i) * v(pix_i) - ac1.v(pix_i) ^ 2)
let g_r = db(t_r)
let g_i = db(t_i)
let ph_r = cph(t_r) * 180 / pi
let ph_i = cph(t_i) * 180 / pi
meas ac f_r when g_r=0 fall=last
meas ac f_i when g_i=0 fall=last
meas ac a_r find ph_r at=f_r
meas ac a_i find ph_i at=f_i
let ctia_pm_reset_deg = 180 + a_r
let ctia_pm_int_deg = 180 + a_i
let ctia_pm_deg = min(ctia_pm_reset_deg, ctia_pm_int_deg)
let ctia_ugf_reset_mhz = f_r / 1e6
let ctia_ugf_int_mhz = f_i / 1e6
let ctia_dc_gain_db = g_r[0]
print ctia_pm_reset_deg ctia_pm_int_deg ctia_pm_deg
print ctia_ugf_reset_mhz ctia_ugf_int_mhz ctia_dc_gain_db
.endc
.end
