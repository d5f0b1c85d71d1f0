* weicds bank A to bank B offset: one mid-scale charge read through each bank
.param frame_len=10 read_slot=0 gain=0
.include channel.inc

vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)

* the same charge in every frame, 250 ns from the start of slot 5; frames 2 (bank A) and 3 (B)
* are compared, since each of their hold capacitors already holds that level and the first
* frames after wake-up carry the larger kicks of filling empty capacitors
.param nq=5e5 iq={nq*1.602177e-19/250n}
ipd pix vss pulse(0 {iq} {t_frame0 + 5*slot + 20n} 5n 5n 245n {frame_len*slot})

.csparam tstop={t_frame0 + 4*frame_len*slot + (read_slot + 4)*slot}
.control
save v(vout) v(valid)
tran 1n $&tstop
meas tran v_a find v(vout) when v(valid)=0.9 fall=3
meas tran v_b find v(vout) when v(valid)=0.9 fall=4
let a_b_mv = (v_a - v_b) * 1e3
print a_b_mv
.endc
.end
