Difference amplifier step response, bus_sig rising and falling by 1.0 V
.include ../cells/weicds_bias.spice
.include ../cells/weicds_diffamp.spice

* supply
vdda vdda 0 {vdd}

* bias from the channel's reference, so the current follows the process and the
* resistors at every corner and crossing, with the channel's mirror load on both lines
xbias vdda 0 0 vdda vbn vbp weicds_bias
.nodeset v(xbias.ncore)=1.0
cbn vbn 0 1.9p
cbp vbp vdda 3.6p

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
