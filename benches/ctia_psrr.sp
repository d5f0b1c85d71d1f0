* weicds CTIA supply rejection: vdda to the hold node while integrating, at the dark and full-scale levels
.include ../cells/weicds_bias.spice
.include ../cells/weicds_ctia.spice

vvss vss 0 0
vvdda vdda vss dc {vdd} ac 1

* one reference for each copy, with the channel's mirror load and wiring estimates on both lines
* each starts from a nodeset near its operating point, since a beta multiplier also has a
* zero-current solution
xbd vdda vss vss vdda vbn_d vbp_d weicds_bias
xbf vdda vss vss vdda vbn_f vbp_f weicds_bias
xbd4 vdda vss vss vdda vbn_d4 vbp_d4 weicds_bias
xbf4 vdda vss vss vdda vbn_f4 vbp_f4 weicds_bias
.nodeset v(xbd.ncore)=1.0 v(xbf.ncore)=1.0 v(xbd4.ncore)=1.0 v(xbf4.ncore)=1.0
cbn_d vbn_d vss 1.9p
cbp_d vbp_d vdda 3.6p
cwn_d vbn_d vss 50f
cwp_d vbp_d vss 50f
cbn_f vbn_f vss 1.9p
cbp_f vbp_f vdda 3.6p
cwn_f vbn_f vss 50f
cwp_f vbp_f vss 50f
cbn_d4 vbn_d4 vss 1.9p
cbp_d4 vbp_d4 vdda 3.6p
cwn_d4 vbn_d4 vss 50f
cwp_d4 vbp_d4 vss 50f
cbn_f4 vbn_f4 vss 1.9p
cbp_f4 vbp_f4 vdda 3.6p
cwn_f4 vbn_f4 vss 50f
cwp_f4 vbp_f4 vss 50f

* dark copy, out at the 0.4 V reset level
* The inductor sets the DC level only and is open above a few hundred hertz, so Cint alone
* closes the loop in the band of interest.
vref_d ref_d vss 0.4
rref_d ref_d inp_d 1k
xdark vdda vss vbn_d vbp_d pix_d inp_d vss vdda vdda out_d weicds_ctia
cpd_d pix_d vss 0.2p
cload_d out_d vss 0.3p
lfb_d out_d pix_d 1e9
xrs_d out_d sample_d vss sky130_fd_pr__res_high_po w=0.69 l=24
cws_d sample_d vss 40f
rsw_d sample_d hold_d 1k
chold_d hold_d vss 2p

* copy with bias lines that follow vdda and vss exactly, at the dark copy's levels
* The inductors pass the reference's DC levels and the 1 F capacitors tie the lines to their rails
* for AC, so this copy shows the CTIA's own rejection without the reference's.
vref_i ref_i vss 0.4
rref_i ref_i inp_i 1k
xideal vdda vss vbn_i vbp_i pix_i inp_i vss vdda vdda out_i weicds_ctia
lbn_i vbn_d vbn_i 1e9
cbn_i vbn_i vss 1
lbp_i vbp_d vbp_i 1e9
cbp_i vbp_i vdda 1
cpd_i pix_i vss 0.2p
cload_i out_i vss 0.3p
lfb_i out_i pix_i 1e9
xrs_i out_i sample_i vss sky130_fd_pr__res_high_po w=0.69 l=24
cws_i sample_i vss 40f
rsw_i sample_i hold_i 1k
chold_i hold_i vss 2p

* full-scale copy, out held 1.0 V above the reset level by a source in series with the inductor
vref_f ref_f vss 0.4
rref_f ref_f inp_f 1k
xfull vdda vss vbn_f vbp_f pix_f inp_f vss vdda vdda out_f weicds_ctia
cpd_f pix_f vss 0.2p
cload_f out_f vss 0.3p
lfb_f out_f lift_f 1e9
vlift_f lift_f pix_f 1.0
xrs_f out_f sample_f vss sky130_fd_pr__res_high_po w=0.69 l=24
cws_f sample_f vss 40f
rsw_f sample_f hold_f 1k
chold_f hold_f vss 2p

* dark and full-scale copies at x4, units b, c and d out of use
vref_d4 ref_d4 vss 0.4
rref_d4 ref_d4 inp_d4 1k
xdark4 vdda vss vbn_d4 vbp_d4 pix_d4 inp_d4 vss vss vss out_d4 weicds_ctia
cpd_d4 pix_d4 vss 0.2p
cload_d4 out_d4 vss 0.3p
lfb_d4 out_d4 pix_d4 1e9
xrs_d4 out_d4 sample_d4 vss sky130_fd_pr__res_high_po w=0.69 l=24
cws_d4 sample_d4 vss 40f
rsw_d4 sample_d4 hold_d4 1k
chold_d4 hold_d4 vss 2p
vref_f4 ref_f4 vss 0.4
rref_f4 ref_f4 inp_f4 1k
xfull4 vdda vss vbn_f4 vbp_f4 pix_f4 inp_f4 vss vss vss out_f4 weicds_ctia
cpd_f4 pix_f4 vss 0.2p
cload_f4 out_f4 vss 0.3p
lfb_f4 out_f4 lift_f4 1e9
vlift_f4 lift_f4 pix_f4 1.0
xrs_f4 out_f4 sample_f4 vss sky130_fd_pr__res_high_po w=0.69 l=24
cws_f4 sample_f4 vss 40f
rsw_f4 sample_f4 hold_f4 1k
chold_f4 hold_f4 vss 2p

.control
save v(hold_d) v(hold_f) v(hold_i) v(out_d) v(out_f) v(hold_d4) v(hold_f4)
op
let out_dark_v = v(out_d)
let out_full_v = v(out_f)
print out_dark_v out_full_v
ac dec 40 1k 10meg

let hold_dark_db = db(v(hold_d))
let hold_full_db = db(v(hold_f))
let hold_ideal_db = db(v(hold_i))

* named frequencies, dark level
meas ac vdda_hold_db_10k find hold_dark_db at=10k
meas ac vdda_hold_db_30k find hold_dark_db at=30k
meas ac vdda_hold_db_100k find hold_dark_db at=100k
meas ac vdda_hold_db_300k find hold_dark_db at=300k
meas ac vdda_hold_db_1000k find hold_dark_db at=1meg
meas ac vdda_hold_db_1130k find hold_dark_db at=1.13meg
meas ac vdda_hold_db_3000k find hold_dark_db at=3meg
meas ac vdda_hold_db_6000k find hold_dark_db at=6meg

* worst from 10 kHz to 1 MHz, each level and both
meas ac vdda_hold_db_worst_dark max hold_dark_db from=10k to=1meg
meas ac vdda_hold_db_worst_full max hold_full_db from=10k to=1meg
meas ac vdda_hold_db_worst_6m max hold_dark_db from=10k to=6meg
meas ac vdda_hold_db_worst_ideal_bias max hold_ideal_db from=10k to=1meg
let vdda_hold_db_worst = max(vdda_hold_db_worst_dark, vdda_hold_db_worst_full)
print vdda_hold_db_worst

* the same at x4
let hold_dark_x4_db = db(v(hold_d4))
let hold_full_x4_db = db(v(hold_f4))
meas ac vdda_hold_x4_db_worst_dark max hold_dark_x4_db from=10k to=1meg
meas ac vdda_hold_x4_db_worst_full max hold_full_x4_db from=10k to=1meg
let vdda_hold_x4_db_worst = max(vdda_hold_x4_db_worst_dark, vdda_hold_x4_db_worst_full)
print vdda_hold_x4_db_worst
.endc
.end
