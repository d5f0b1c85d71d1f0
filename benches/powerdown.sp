* weicds power-down: entered while pre is high, with the clock stopped on the same edge
.param frame_len=10 read_slot=0 gain=0
.include channel.inc

* the clock is gated off by a kit AND gate as pd rises
vclk clk_run vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
.param t_sleep={t_frame0 + frame_len*slot + (frame_len - 1)*slot + 0.75*slot}
ven clk_en vss pwl(0 {vddl} {t_sleep} {vddl} {t_sleep + 1n} 0)
xgate clk_run clk_en vss vss vddl vddl clk_src sky130_fd_sc_hd__and2_1
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0 {t_sleep} 0 {t_sleep + 1n} {vddl})

* one half-scale charge so that a pixel is read before power-down
.param nq=5e5 iq={nq*1.602177e-19/250n}
ipd pix vss pwl(0 0 {t_frame0 + 5*slot + 20n} 0 {t_frame0 + 5*slot + 25n} {iq}
+ {t_frame0 + 5*slot + 270n} {iq} {t_frame0 + 5*slot + 275n} 0)

* currents averaged over the last 2 us of 6 us asleep, on all three supply pins
.csparam t_pre={t_sleep - 10n}
.csparam t_from={t_sleep + 4u}
.csparam t_to={t_sleep + 6u}
.csparam t_probe={t_sleep + 5.9u}
.control
save vvdda#branch vrefo#branch vrefc#branch v(pre) v(pd_a) v(xdut.xcore.gate_rst)
tran 1n $&t_to
meas tran pre_at_entry find v(pre) at=$&t_pre
meas tran idda_avg avg vvdda#branch from=$&t_from to=$&t_to
meas tran irefo_avg avg vrefo#branch from=$&t_from to=$&t_to
meas tran irefc_avg avg vrefc#branch from=$&t_from to=$&t_to
meas tran gate_rst_v find v(xdut.xcore.gate_rst) at=$&t_probe
let vdda_ua = -idda_avg * 1e6
let vref_out_ua = abs(irefo_avg) * 1e6
let vref_ctia_ua = abs(irefc_avg) * 1e6
let idd_ua = abs(vdda_ua) + vref_out_ua + vref_ctia_ua
print idd_ua vdda_ua vref_out_ua vref_ctia_ua
.endc
.end
