* weicds read path supply rejection: vdda to vout while a dark pixel is read
.include ../cells/weicds_bias.spice
.include ../cells/weicds_sf.spice
.include ../cells/weicds_diffamp.spice

vvss vss 0 0
vvdda vdda vss dc {vdd} ac 1

* reference with its estimated mirror load
xbias vdda vss vss vdda vbn vbp weicds_bias
.nodeset v(xbias.ncore)=1.0
cbn vbn vss 1.9p
cbp vbp vdda 3.6p

* hold capacitors at the dark level
* Each 1 GH inductor only sets the DC level and is open above a few hundred hertz, so the hold
* node floats on its 2 pF in the band, as it does while sel is on.
vhold hold_src vss 0.42
lhr hold_src hold_rst 1e9
lhs hold_src hold_sig 1e9
xchr1 hold_rst vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xchr2 hold_rst vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xchr3 hold_rst vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xchr4 hold_rst vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xchs1 hold_sig vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xchs2 hold_sig vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xchs3 hold_sig vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xchs4 hold_sig vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* select switches as their on-resistance at the dark level
rsel_rst hold_rst gate_rst 1.25k
rsel_sig hold_sig gate_sig 1.25k
cwire_rst gate_rst vss 15f
cwire_sig gate_sig vss 15f

* followers, pre low and pd_a_b at vdda as in operation
xsf vdda vss vbn gate_rst gate_sig bus_rst bus_sig vss vdda weicds_sf
cbr bus_rst vss 3p
cbs bus_sig vss 3p

* reference and the amplifier with its load
vro ro vss 2.0
rro ro vref_out 100
xamp vdda vss vbn vbp bus_rst bus_sig vref_out vout weicds_diffamp
cload vout vss 2p

.control
save v(vout) v(bus_rst) v(bus_sig)
ac dec 40 1k 10meg

let vout_db = db(v(vout))
let rst_db = db(v(bus_rst))
let sig_db = db(v(bus_sig))
* the buses' difference as it reaches vout through the 22/20 gain
let mismatch_db = db(1.1 * (v(bus_rst) - v(bus_sig)))

meas ac vdda_vout_db_10k find vout_db at=10k
meas ac vdda_vout_db_100k find vout_db at=100k
meas ac vdda_vout_db_300k find vout_db at=300k
meas ac vdda_vout_db_1meg find vout_db at=1meg
meas ac vdda_vout_db_1130k find vout_db at=1.13meg
meas ac vdda_vout_db_3meg find vout_db at=3meg
meas ac vdda_vout_db_6meg find vout_db at=6meg

* worst over 10 kHz to 1 MHz, both ends included
* meas max with to=1meg can drop the last point of the sweep by rounding, so the band is a mask.
let in_band = (real(frequency) gt 9.99k) and (real(frequency) lt 1.001meg)
let out_band = 1000 * (1 - in_band)
let vdda_vout_db_worst = vecmax(vout_db * in_band - out_band)
let vdda_bus_rst_db_worst = vecmax(rst_db * in_band - out_band)
let vdda_bus_sig_db_worst = vecmax(sig_db * in_band - out_band)
let bus_mismatch_db_worst = vecmax(mismatch_db * in_band - out_band)

print vdda_vout_db_10k vdda_vout_db_100k vdda_vout_db_300k vdda_vout_db_1meg vdda_vout_db_1130k
print vdda_vout_db_3meg vdda_vout_db_6meg vdda_vout_db_worst
print vdda_bus_rst_db_worst vdda_bus_sig_db_worst bus_mismatch_db_worst
.endc
.end
