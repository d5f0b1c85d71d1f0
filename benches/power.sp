* weicds active power: the whole channel reading mid-scale pixels
.param frame_len=10 read_slot=0 gain=0
.include channel.inc

vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)

* half-scale charge in every frame
.param nq=5e5 iq={nq*1.602177e-19/250n}
ipd pix vss pulse(0 {iq} {t_frame0 + 5*slot + 20n} 5n 5n 245n {frame_len*slot})

* two whole frames after the first one, so every control toggles inside the window
.csparam t_from={t_frame0 + frame_len*slot}
.csparam t_to={t_frame0 + 3*frame_len*slot}
.control
save vvdda#branch vrefo#branch vrefc#branch v(vdda)
tran 1n $&t_to
meas tran idda_avg avg vvdda#branch from=$&t_from to=$&t_to
meas tran irefo_avg avg vrefo#branch from=$&t_from to=$&t_to
meas tran irefc_avg avg vrefc#branch from=$&t_from to=$&t_to
meas tran vdda_level avg v(vdda) from=$&t_from to=$&t_to
let idda_ma = -idda_avg * 1e3
let active_mw = idda_ma * vdda_level
let vref_out_ua = -irefo_avg * 1e6
let vref_ctia_ua = -irefc_avg * 1e6
print active_mw idda_ma vref_out_ua vref_ctia_ua
.endc
.end
