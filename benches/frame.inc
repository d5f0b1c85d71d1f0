* weicds frame bench body: dark, a charge and a bright frame, then the read measurements
.include channel.inc

vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})

* pd released in the first slot
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)

* frames: 0 dark (bank A), 1 dark (B), 2 n1 (A), 3 n2 bright (B), 4 dark (A)
* each charge is a photocurrent pulse of 250 ns (at half height) from the start of slot 5, between the
* reset and signal samples; 1e5 electrons is 64 nA for that time
* 20% and 80% of the range's full scale
.param full_e={gain < 1 ? 1e6 : (gain < 2 ? 5e5 : 2.5e5)}
.param n1={0.2*full_e} n2={0.8*full_e}
.param i1={n1*1.602177e-19/250n} i2={n2*1.602177e-19/250n}
.param tq1={t_frame0 + 2*frame_len*slot + 5*slot + 20n}
.param tq2={t_frame0 + 3*frame_len*slot + 5*slot + 20n}
ipd pix vss pwl(0 0 {tq1} 0 {tq1+5n} {i1} {tq1+250n} {i1} {tq1+255n} 0
+ {tq2} 0 {tq2+5n} {i2} {tq2+250n} {i2} {tq2+255n} 0)

.csparam n1={n1}
.csparam n2={n2}
.csparam tstop={t_frame0 + 5*frame_len*slot + (read_slot+4)*slot}

.control
save v(vout) v(valid) v(ready) v(sel_b)
tran 1n $&tstop

* the output is sampled at the end of valid
meas tran v_dark_a find v(vout) when v(valid)=0.9 fall=1
meas tran v_dark_b find v(vout) when v(valid)=0.9 fall=2
meas tran v_n1 find v(vout) when v(valid)=0.9 fall=3
meas tran v_n2 find v(vout) when v(valid)=0.9 fall=4
meas tran v_after find v(vout) when v(valid)=0.9 fall=5
meas tran t_ready when v(ready)=0.9 rise=1

* gain from one bank, dark against bright; lag from bank A, dark after bright against the first
let gain_uv_per_e = (v_dark_b - v_n2) / n2 * 1e6
let gain_n1_uv_per_e = (v_dark_a - v_n1) / n1 * 1e6
let lag_mv = (v_after - v_dark_a) * 1e3
let bank_offset_mv = (v_dark_b - v_dark_a) * 1e3
print gain_uv_per_e gain_n1_uv_per_e lag_mv bank_offset_mv

* sel of the read bank falls half a slot after the sample, and vout is flat at the sample
meas tran t_sample when v(valid)=0.9 fall=4
meas tran t_sel_fall when v(sel_b)=0.9 fall=2
let sel_after_sample_ns = (t_sel_fall - t_sample) * 1e9
let t_before = t_sample - 20n
meas tran v_before_sample find v(vout) at=$&t_before
let sample_drift_mv = (v_n2 - v_before_sample) * 1e3
let t_after_sel = t_sel_fall + 40n
meas tran v_after_sel find v(vout) at=$&t_after_sel
let sel_step_mv = (v_after_sel - v_n2) * 1e3
print sel_after_sample_ns sample_drift_mv sel_step_mv
.endc
.end
