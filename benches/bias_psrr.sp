* weicds bias supply rejection: relative change of the n and p unit currents per volt of vdda
.include ../cells/weicds_bias.spice

vvss vss 0 0
vvdda vdda vss dc {vdd} ac 1

* a beta multiplier also has a zero-current solution, so the operating point starts near its own
xbias vdda vss vss vdda vbn vbp weicds_bias
.nodeset v(xbias.ncore)=1.0

* mirror load, estimate as in the other benches
cbn vbn vss 1.9p
cbp vbp vdda 3.6p
cwn vbn vss 50f
cwp vbp vss 50f

* n and p unit readers
* Each drain is held at a fixed voltage from the unit's own rail, as the cascoded units of the
* blocks hold theirs, so the readers show only what the gate does against that rail.
vmn dn vss 1.5
xun dn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmp vdda dp 1.5
xup dp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* a second copy on a 1 ms supply ramp, with pd_a held low, must end at the same current
vslow vdda_slow vss pwl(0 0 1m {vdd})
xslow vdda_slow vss vss vdda_slow vbn_slow vbp_slow weicds_bias
cbn_slow vbn_slow vss 1.9p
cbp_slow vbp_slow vdda_slow 3.6p
vmn_slow dn_slow vss 1.5
xun_slow dn_slow vbn_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
save vbn vbp vdda i(vmn) i(vmp) i(vmn_slow)
op
let in_dc = abs(i(vmn))
let ip_dc = abs(i(vmp))
let vbn_dc = v(vbn)
let vbp_dc = v(vdda) - v(vbp)
let iref_n_ua = in_dc * 1e6
let iref_p_ua = ip_dc * 1e6
print iref_n_ua iref_p_ua vbn_dc vbp_dc

* least drain voltage above vdsat over the mirrors, cascodes and cascode bias sources
let over_xmp1 = abs(@m.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - @m.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let over_xmp6 = abs(@m.xbias.xmp6.msky130_fd_pr__pfet_g5v0d10v5[vds]) - @m.xbias.xmp6.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let over_xmp3a = abs(@m.xbias.xmp3a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - @m.xbias.xmp3a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let over_xmp7 = abs(@m.xbias.xmp7.msky130_fd_pr__pfet_g5v0d10v5[vds]) - @m.xbias.xmp7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let over_xmp8 = abs(@m.xbias.xmp8.msky130_fd_pr__pfet_g5v0d10v5[vds]) - @m.xbias.xmp8.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let over_xmn2a = @m.xbias.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xbias.xmn2a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let over_xmn6 = @m.xbias.xmn6.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xbias.xmn6.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let over_xmn4a = @m.xbias.xmn4a.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xbias.xmn4a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let over_xmn7 = @m.xbias.xmn7.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xbias.xmn7.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let over_xmn9 = @m.xbias.xmn9.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xbias.xmn9.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let headroom_p = min(min(min(min(over_xmp1, over_xmp6), over_xmp3a), over_xmp7), over_xmp8)
let headroom_n = min(min(min(min(over_xmn2a, over_xmn6), over_xmn4a), over_xmn7), over_xmn9)
let headroom_v = min(headroom_p, headroom_n)
print headroom_v
ac dec 40 1k 10meg

* percent of the unit current per volt of vdda, and the gate against its rail in mV per volt
let n_pct = 100 * mag(i(vmn)) / op1.in_dc
let p_pct = 100 * mag(i(vmp)) / op1.ip_dc
let vbn_mv = 1000 * mag(v(vbn))
let vbp_mv = 1000 * mag(v(vdda) - v(vbp))

meas ac n_pct_10k find n_pct at=10k
meas ac n_pct_100k find n_pct at=100k
meas ac n_pct_300k find n_pct at=300k
meas ac n_pct_1000k find n_pct at=1meg
meas ac n_pct_3000k find n_pct at=3meg
meas ac n_pct_6000k find n_pct at=6meg
meas ac p_pct_10k find p_pct at=10k
meas ac p_pct_100k find p_pct at=100k
meas ac p_pct_300k find p_pct at=300k
meas ac p_pct_1000k find p_pct at=1meg
meas ac p_pct_3000k find p_pct at=3meg
meas ac p_pct_6000k find p_pct at=6meg
meas ac vbn_mv_10k find vbn_mv at=10k
meas ac vbn_mv_1000k find vbn_mv at=1meg
meas ac vbp_mv_10k find vbp_mv at=10k
meas ac vbp_mv_1000k find vbp_mv at=1meg

* worst from 10 kHz to 1 MHz, and to the pixel rate
meas ac n_pct_worst max n_pct from=10k to=1.0001meg
meas ac p_pct_worst max p_pct from=10k to=1.0001meg
meas ac n_pct_worst_6m max n_pct from=10k to=6meg
meas ac p_pct_worst_6m max p_pct from=10k to=6meg
let unit_pct_worst = max(n_pct_worst, p_pct_worst)
print unit_pct_worst

* slow ramp
tran 0.5u 1.2m
meas tran islow find i(vmn_slow) at=1.2m
let ramp_iref_ua = abs(islow) * 1e6
let ramp_ratio = abs(islow) / op1.in_dc
print ramp_iref_ua ramp_ratio
.endc
.end
