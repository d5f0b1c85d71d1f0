Difference amplifier step response, bus_sig rising and falling by 1.0 V
.include ../cells/weicds_diffamp.spice

* Bias current follows the reference's corner spread (0.65x slow, 1.6x fast), read from the supply.
.param ibias = {vdd < 3.15 ? 6.5u : (vdd > 3.45 ? 16u : 10u)}

* supplies
vbias vbias 0 {vdd}
vdda vdda 0 {vdd}

* bias
ibn vbias vbn {ibias}
xmbn vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibp vbp 0 {ibias}
xmbp vbp vbp vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* buses, follower output impedance
vrst rst_drive 0 1.6
rrst rst_drive bus_rst 500
crst bus_rst 0 3p
vsig sig_drive 0 pwl(0 1.6 50n 1.6 51n 2.6 450n 2.6 451n 1.6)
rsig sig_drive bus_sig 500
csig bus_sig 0 3p

* reference
vref ref_drive 0 2.0
rref ref_drive vref_out 100

xdut vdda 0 vbn vbp bus_rst bus_sig vref_out vout weicds_diffamp

* load
cload vout 0 2p

.control
set noaskquit
tran 50p 850n 0 50p

* settled levels before the rise, before the fall and at the end
meas tran vout_dark avg v(vout) from=30n to=49n
meas tran vout_light avg v(vout) from=430n to=449n
meas tran vout_end avg v(vout) from=830n to=849n
meas tran bus_dark avg v(bus_sig) from=30n to=49n
meas tran bus_light avg v(bus_sig) from=430n to=449n
meas tran bus_end avg v(bus_sig) from=830n to=849n
let diffamp_gain = (vout_dark - vout_light)/(bus_light - bus_dark)

* last sample outside 1 mV of the settled level, rise at 50 ns, fall at 450 ns
let index = vector(length(time))
let rise = (time gt 50n) and (time lt 449n)
let fall = time gt 450n

let outside = rise*(abs(v(vout) - vout_light) gt 1m)
let diffamp_settle_ns = (time[vecmax(outside*index)] - 50n)*1e9
let outside = rise*(abs(v(bus_sig) - bus_light) gt 1m)
let bus_settle_ns = (time[vecmax(outside*index)] - 50n)*1e9
let outside = fall*(abs(v(vout) - vout_end) gt 1m)
let diffamp_settle_fall_ns = (time[vecmax(outside*index)] - 450n)*1e9
let outside = fall*(abs(v(bus_sig) - bus_end) gt 1m)
let bus_settle_fall_ns = (time[vecmax(outside*index)] - 450n)*1e9

let diffamp_inn_swing_mv = (vecmax(v(xdut.inn)) - vecmin(v(xdut.inn)))*1e3
print diffamp_gain diffamp_settle_ns bus_settle_ns diffamp_settle_fall_ns bus_settle_fall_ns diffamp_inn_swing_mv
.endc
.end
