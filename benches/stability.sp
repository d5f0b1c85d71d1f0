* weicds stability: CTIA and its gain boost in reset and integration, difference amplifier with 2 pF
.include ../cells/weicds_bias.spice
.include ../cells/weicds_ctia.spice
.include ../cells/weicds_diffamp.spice

vvss vss 0 0
vvdda vdda vss {vdd}

* one reference for each loop, so that no injection reaches another loop through the bias lines
* each starts from nodesets near its operating point, since a beta multiplier also has a
* zero-current solution
xbr vdda vss vss vdda vbn_r vbp_r weicds_bias
xbi vdda vss vss vdda vbn_i vbp_i weicds_bias
xba vdda vss vss vdda vbn_a vbp_a weicds_bias
xb2 vdda vss vss vdda vbn_2 vbp_2 weicds_bias
xb4 vdda vss vss vdda vbn_4 vbp_4 weicds_bias
.nodeset v(xbr.ncore)=1.0 v(xbi.ncore)=1.0 v(xba.ncore)=1.0 v(xb2.ncore)=1.0 v(xb4.ncore)=1.0
cbn_r vbn_r vss 1.9p
cbp_r vbp_r vdda 3.6p
cbn_i vbn_i vss 1.9p
cbp_i vbp_i vdda 3.6p
cbn_a vbn_a vss 1.9p
cbp_a vbp_a vdda 3.6p
cbn_2 vbn_2 vss 1.9p
cbp_2 vbp_2 vdda 3.6p
cbn_4 vbn_4 vss 1.9p
cbp_4 vbp_4 vdda 3.6p

* CTIA in reset: unity feedback through the switch, light load
vref_r ref_r vss 0.4
rref_r ref_r inp_r 1k
xreset vdda vss vbn_r vbp_r pix_r inp_r vdda vdda vdda out_r weicds_ctia
cpd_r pix_r vss 0.2p
cload_r out_r vss 0.3p

* CTIA integrating: feedback through Cint, photodiode on pix, sampling path and hold capacitor
* on out; the inductor only sets the DC level and is open above a few hundred hertz
vref_i ref_i vss 0.4
rref_i ref_i inp_i 1k
xint vdda vss vbn_i vbp_i pix_i inp_i vss vdda vdda out_i weicds_ctia
cpd_i pix_i vss 0.2p
cload_i out_i vss 0.3p
rsamp_i out_i samp_i 15k
chold_i samp_i vss 2p
lfb_i out_i pix_i 1e9

* the same at x2 and at x4
vref_2 ref_2 vss 0.4
rref_2 ref_2 inp_2 1k
xint2 vdda vss vbn_2 vbp_2 pix_2 inp_2 vss vdda vss out_2 weicds_ctia
cpd_2 pix_2 vss 0.2p
cload_2 out_2 vss 0.3p
rsamp_2 out_2 samp_2 15k
chold_2 samp_2 vss 2p
lfb_2 out_2 pix_2 1e9
vref_4 ref_4 vss 0.4
rref_4 ref_4 inp_4 1k
xint4 vdda vss vbn_4 vbp_4 pix_4 inp_4 vss vss vss out_4 weicds_ctia
cpd_4 pix_4 vss 0.2p
cload_4 out_4 vss 0.3p
rsamp_4 out_4 samp_4 15k
chold_4 samp_4 vss 2p
lfb_4 out_4 pix_4 1e9

* The CTIA loop closes inside the cell through Cint and the switch, so it can't be cut here.
* Two AC runs inject a test current at out and then at pix, which gives the 2x2 impedance
* matrix of the two nodes with every load in place and the closed-loop operating point kept.
* The loop gain is the return ratio of its non-reciprocal part,
* T = Zpo (Zpo - Zop) / (Zoo Zpp - Zpo^2).
iout_r vss out_r dc 0 ac 0
ipix_r vss pix_r dc 0 ac 0
iout_i vss out_i dc 0 ac 0
ipix_i vss pix_i dc 0 ac 0
iout_2 vss out_2 dc 0 ac 0
ipix_2 vss pix_2 dc 0 ac 0
iout_4 vss out_4 dc 0 ac 0
ipix_4 vss pix_4 dc 0 ac 0

* The gain-boost loop (fold_r, follower to shift_r, pair to casc_r, cascode back to fold_r) has
* no passive section, so two nodes can't separate its forward path from its return. Three runs
* inject at fold_r, shift_r and casc_r, and the loop gain is the return ratio of the
* non-reciprocal part of the shift_r to casc_r transadmittance,
* T = N Zsc / (1 - N Zsc), N = (Zff (Zsc - Zcs) + Zfs Zcf - Zfc Zsf) / det Z,
* where Zxy is the voltage at x for a unit current into y.
ifold_r vss xreset.fold_r dc 0 ac 0
ishift_r vss xreset.shift_r dc 0 ac 0
icasc_r vss xreset.casc_r dc 0 ac 0
ifold_i vss xint.fold_r dc 0 ac 0
ishift_i vss xint.shift_r dc 0 ac 0
icasc_i vss xint.casc_r dc 0 ac 0

* difference amplifier at the dark level, buses as their followers' 500 Ohm with 3 pF
vrst rst_drive vss 1.6
rrst rst_drive bus_rst 500
crst bus_rst vss 3p
vsig sig_drive vss 1.6
rsig sig_drive bus_sig 500
csig bus_sig vss 3p
vrefo refo_drive vss 2.0
rrefo refo_drive vref_out 100

* The amplifier's loop is broken between the OTA output and vout by a Middlebrook probe, so
* the deck repeats the top of weicds_diffamp (OTA, network and its wire estimate).
xota vdda vss vbn_a inp inn ota_out weicds_diffamp_ota
vprobe vout ota_out dc 0 ac 0
iprobe vss vout dc 0 ac 0
xnetwork vss bus_rst bus_sig vref_out vout inp inn weicds_diffamp_network
cwire_vout vout vss 30f
cload vout vss 2p

.control
save v(out_r) v(pix_r) v(out_i) v(pix_i) v(out_2) v(pix_2) v(out_4) v(pix_4) v(vout) v(ota_out) i(vprobe)
save v(xreset.fold_r) v(xreset.shift_r) v(xreset.casc_r) v(xint.fold_r) v(xint.shift_r) v(xint.casc_r)

* CTIA, injection at out, then at pix
alter @iout_r[acmag] = 1
alter @iout_i[acmag] = 1
alter @iout_2[acmag] = 1
alter @iout_4[acmag] = 1
ac dec 40 1 10g
set ctia_out_plot = $curplot
alter @iout_r[acmag] = 0
alter @iout_i[acmag] = 0
alter @iout_2[acmag] = 0
alter @iout_4[acmag] = 0
alter @ipix_r[acmag] = 1
alter @ipix_i[acmag] = 1
alter @ipix_2[acmag] = 1
alter @ipix_4[acmag] = 1
ac dec 40 1 10g
let zpo_r = {$ctia_out_plot}.v(pix_r)
let zoo_r = {$ctia_out_plot}.v(out_r)
let zpo_i = {$ctia_out_plot}.v(pix_i)
let zoo_i = {$ctia_out_plot}.v(out_i)
let t_r = zpo_r * (zpo_r - v(out_r)) / (zoo_r * v(pix_r) - zpo_r ^ 2)
let t_i = zpo_i * (zpo_i - v(out_i)) / (zoo_i * v(pix_i) - zpo_i ^ 2)
let g_r = db(t_r)
let g_i = db(t_i)
let ph_r = cph(t_r) * 180 / pi
let ph_i = cph(t_i) * 180 / pi
meas ac ctia_ugf_reset_hz when g_r=0 fall=last
meas ac ctia_ugf_int_hz when g_i=0 fall=last
meas ac ctia_phase_reset find ph_r at=ctia_ugf_reset_hz
meas ac ctia_phase_int find ph_i at=ctia_ugf_int_hz
let ctia_pm_reset_deg = 180 + ctia_phase_reset
let ctia_pm_int_deg = 180 + ctia_phase_int
let ctia_pm_deg = min(ctia_pm_reset_deg, ctia_pm_int_deg)
let ctia_dc_gain_db = g_r[0]
print ctia_pm_reset_deg ctia_pm_int_deg ctia_pm_deg ctia_dc_gain_db

* integrating at x2 and x4
let zpo_2 = {$ctia_out_plot}.v(pix_2)
let zoo_2 = {$ctia_out_plot}.v(out_2)
let zpo_4 = {$ctia_out_plot}.v(pix_4)
let zoo_4 = {$ctia_out_plot}.v(out_4)
let t_2 = zpo_2 * (zpo_2 - v(out_2)) / (zoo_2 * v(pix_2) - zpo_2 ^ 2)
let t_4 = zpo_4 * (zpo_4 - v(out_4)) / (zoo_4 * v(pix_4) - zpo_4 ^ 2)
let g_2 = db(t_2)
let g_4 = db(t_4)
let ph_2 = cph(t_2) * 180 / pi
let ph_4 = cph(t_4) * 180 / pi
meas ac ctia_ugf_x2_hz when g_2=0 fall=last
meas ac ctia_ugf_x4_hz when g_4=0 fall=last
meas ac ctia_phase_x2 find ph_2 at=ctia_ugf_x2_hz
meas ac ctia_phase_x4 find ph_4 at=ctia_ugf_x4_hz
let ctia_pm_x2_deg = 180 + ctia_phase_x2
let ctia_pm_x4_deg = 180 + ctia_phase_x4
let ctia_pm_ranges_deg = min(ctia_pm_x2_deg, ctia_pm_x4_deg)
print ctia_pm_x2_deg ctia_pm_x4_deg ctia_pm_ranges_deg
alter @ipix_r[acmag] = 0
alter @ipix_i[acmag] = 0
alter @ipix_2[acmag] = 0
alter @ipix_4[acmag] = 0

* gain boost, injection at fold_r, shift_r, then casc_r
alter @ifold_r[acmag] = 1
alter @ifold_i[acmag] = 1
ac dec 40 1 10g
set fold_plot = $curplot
alter @ifold_r[acmag] = 0
alter @ifold_i[acmag] = 0
alter @ishift_r[acmag] = 1
alter @ishift_i[acmag] = 1
ac dec 40 1 10g
set shift_plot = $curplot
alter @ishift_r[acmag] = 0
alter @ishift_i[acmag] = 0
alter @icasc_r[acmag] = 1
alter @icasc_i[acmag] = 1
ac dec 40 1 10g
let zff_r = {$fold_plot}.v(xreset.fold_r)
let zsf_r = {$fold_plot}.v(xreset.shift_r)
let zcf_r = {$fold_plot}.v(xreset.casc_r)
let zfs_r = {$shift_plot}.v(xreset.fold_r)
let zss_r = {$shift_plot}.v(xreset.shift_r)
let zcs_r = {$shift_plot}.v(xreset.casc_r)
let zfc_r = v(xreset.fold_r)
let zsc_r = v(xreset.shift_r)
let zcc_r = v(xreset.casc_r)
let zff_i = {$fold_plot}.v(xint.fold_r)
let zsf_i = {$fold_plot}.v(xint.shift_r)
let zcf_i = {$fold_plot}.v(xint.casc_r)
let zfs_i = {$shift_plot}.v(xint.fold_r)
let zss_i = {$shift_plot}.v(xint.shift_r)
let zcs_i = {$shift_plot}.v(xint.casc_r)
let zfc_i = v(xint.fold_r)
let zsc_i = v(xint.shift_r)
let zcc_i = v(xint.casc_r)
let det_r = zff_r * (zss_r * zcc_r - zsc_r * zcs_r) - zfs_r * (zsf_r * zcc_r - zsc_r * zcf_r) + zfc_r * (zsf_r * zcs_r - zss_r * zcf_r)
let det_i = zff_i * (zss_i * zcc_i - zsc_i * zcs_i) - zfs_i * (zsf_i * zcc_i - zsc_i * zcf_i) + zfc_i * (zsf_i * zcs_i - zss_i * zcf_i)
let n_r = (zff_r * (zsc_r - zcs_r) + zfs_r * zcf_r - zfc_r * zsf_r) / det_r
let n_i = (zff_i * (zsc_i - zcs_i) + zfs_i * zcf_i - zfc_i * zsf_i) / det_i
let tb_r = n_r * zsc_r / (1 - n_r * zsc_r)
let tb_i = n_i * zsc_i / (1 - n_i * zsc_i)
let gb_r = db(tb_r)
let gb_i = db(tb_i)
let phb_r = cph(tb_r) * 180 / pi
let phb_i = cph(tb_i) * 180 / pi
meas ac boost_ugf_reset_hz when gb_r=0 fall=last
meas ac boost_ugf_int_hz when gb_i=0 fall=last
meas ac boost_phase_reset find phb_r at=boost_ugf_reset_hz
meas ac boost_phase_int find phb_i at=boost_ugf_int_hz
let boost_pm_reset_deg = 180 + boost_phase_reset
let boost_pm_int_deg = 180 + boost_phase_int
let boost_pm_deg = min(boost_pm_reset_deg, boost_pm_int_deg)
let boost_dc_gain_reset_db = gb_r[0]
let boost_dc_gain_int_db = gb_i[0]
print boost_pm_reset_deg boost_pm_int_deg boost_pm_deg boost_ugf_reset_hz boost_ugf_int_hz
print boost_dc_gain_reset_db boost_dc_gain_int_db
alter @icasc_r[acmag] = 0
alter @icasc_i[acmag] = 0

* difference amplifier, voltage then current injection
alter @vprobe[acmag] = 1
ac dec 40 1 10g
let tv = -v(ota_out) / v(vout)
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 10g
let ti = i(vprobe) / (1 - i(vprobe))
let tvc = {$voltage_plot}.tv
* Middlebrook's combination, exact with loading on both sides of the break
let t = (tvc * ti - 1) / (tvc + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac diffamp_ugf_hz when tdb=0 fall=1
meas ac diffamp_phase find tph at=diffamp_ugf_hz
let diffamp_pm_deg = 180 + diffamp_phase
let diffamp_dc_gain_db = tdb[0]

* gain margin
* The highest loop gain wherever the phase lies beyond -180 deg counts as well as the gain at
* the first phase crossing, so that a shelf near 0 dB above the crossover is seen. The crossing
* is interpolated because the sampled points alone read up to 1 dB optimistic. Should the phase
* never pass -180 deg by 10 GHz, the margin below the loop gain at 10 GHz stands in for it.
let past = tph le -180
let top = length(tdb) - 1
let diffamp_gm_db = -tdb[top]
if vecmax(past) gt 0
  meas ac diffamp_phase_cross_hz when tph=-180 cross=1
  meas ac diffamp_cross_gain_db find tdb at=diffamp_phase_cross_hz
  let diffamp_gm_db = min(-diffamp_cross_gain_db, -vecmax(tdb * past - 1000 * (1 - past)))
end
print diffamp_pm_deg diffamp_gm_db diffamp_dc_gain_db
.endc
.end
