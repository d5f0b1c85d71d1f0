* weicds one product frame: 1200 slots with a half-scale charge, then its read in slot 0
.param frame_len=1200 read_slot=0 gain=0
.include channel.inc

vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)

* 5e5 electrons spread over the CDS interval as a constant photocurrent
.param nq=5e5 i_light={nq*1.602177e-19/((frame_len - 6)*slot)}
ipd pix vss pwl(0 0 {t_frame0 + 4.5*slot} 0 {t_frame0 + 4.5*slot + 5n} {i_light}
+ {t_frame0 + (frame_len - 2.5)*slot} {i_light} {t_frame0 + (frame_len - 2.5)*slot + 5n} 0)

.csparam tstop={t_frame0 + frame_len*slot + (read_slot + 4)*slot}
.control
save v(vout) v(valid) v(ready) v(xdut.ctia_out) vvdda#branch
tran 2n $&tstop
meas tran pixel_v find v(vout) when v(valid)=0.9 fall=1
meas tran t_valid when v(valid)=0.9 fall=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran ctia_peak_v max v(xdut.ctia_out)
meas tran idda_avg avg vvdda#branch from=5u to=150u
let idda_ma = -idda_avg * 1e3
let valid_us = t_valid * 1e6
let ready_us = t_ready * 1e6
print pixel_v valid_us ready_us ctia_peak_v idda_ma
.endc
.end
