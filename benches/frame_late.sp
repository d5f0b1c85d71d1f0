* weicds late read: read slot frame_len-1, so each read crosses into the next frame
.param frame_len=10 read_slot=9 gain=0
.include channel.inc

vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)

* frames: 0 dark (bank A), 1 bright (B), 2 dark (A), 3 dark (B)
* the first read after wake-up starts in frame 0 and ends in frame 1
.param n2=8e5 i2={n2*1.602177e-19/250n}
.param tq={t_frame0 + 1*frame_len*slot + 5*slot + 20n}
ipd pix vss pwl(0 0 {tq} 0 {tq+5n} {i2} {tq+250n} {i2} {tq+255n} 0)

.csparam n2={n2}
.csparam tstop={t_frame0 + 4*frame_len*slot + (read_slot + 4)*slot}
.control
save v(vout) v(valid)
tran 1n $&tstop
meas tran v_dark0 find v(vout) when v(valid)=0.9 fall=1
meas tran v_bright find v(vout) when v(valid)=0.9 fall=2
meas tran v_dark2 find v(vout) when v(valid)=0.9 fall=3
meas tran v_dark3 find v(vout) when v(valid)=0.9 fall=4
let lag_mv = (v_dark2 - v_dark0) * 1e3
let bank_mv = (v_dark3 - v_dark2) * 1e3
let dark_spread_mv = (max(max(v_dark0, v_dark2), v_dark3) - min(min(v_dark0, v_dark2), v_dark3)) * 1e3
let gain_uv_per_e = (v_dark0 - v_bright) / n2 * 1e6
print lag_mv bank_mv dark_spread_mv gain_uv_per_e
.endc
.end
