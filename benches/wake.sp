* weicds wake-up: release of power-down to the first pixel within 1 mV of its settled value
.param frame_len=10 read_slot=0
.include channel.inc

vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})

* asleep for 1 us, then released in the middle of a slot; frame 0 starts 13.5 slots later,
* on the first edge after release, one more synchroniser edge and twelve wake slots
.param t_wake={6.5*slot}
vpd pd_src vss pwl(0 {vddl} {t_wake} {vddl} {t_wake + 1n} 0)

* the same mid-scale charge in every frame
.param nq=5e5 iq={nq*1.602177e-19/250n}
.param t_first={t_wake + 13.5*slot + 5*slot + 20n}
ipd pix vss pulse(0 {iq} {t_first} 5n 5n 245n {frame_len*slot})

.csparam t_wake={t_wake}
.csparam tstop={t_wake + 13.5*slot + 6*frame_len*slot + 4*slot}
.control
save v(vout) v(valid)
tran 1n $&tstop
wrdata wake_record.txt v(vout) v(valid)

* pixels read at the end of each valid pulse, the sixth taken as settled
meas tran t1 when v(valid)=0.9 fall=1
meas tran t2 when v(valid)=0.9 fall=2
meas tran t3 when v(valid)=0.9 fall=3
meas tran t4 when v(valid)=0.9 fall=4
meas tran t5 when v(valid)=0.9 fall=5
meas tran t6 when v(valid)=0.9 fall=6
meas tran v1 find v(vout) when v(valid)=0.9 fall=1
meas tran v2 find v(vout) when v(valid)=0.9 fall=2
meas tran v3 find v(vout) when v(valid)=0.9 fall=3
meas tran v4 find v(vout) when v(valid)=0.9 fall=4
meas tran v5 find v(vout) when v(valid)=0.9 fall=5
meas tran v6 find v(vout) when v(valid)=0.9 fall=6
let first_error_mv = (v1 - v6) * 1e3
let fourth_error_mv = (v4 - v6) * 1e3

* the first of the pixels within 1 mV, counted from release
let wake_us = (t6 - t_wake) * 1e6
if abs(v5 - v6) lt 1m
  let wake_us = (t5 - t_wake) * 1e6
end
if abs(v4 - v6) lt 1m
  let wake_us = (t4 - t_wake) * 1e6
end
if abs(v3 - v6) lt 1m
  let wake_us = (t3 - t_wake) * 1e6
end
if abs(v2 - v6) lt 1m
  let wake_us = (t2 - t_wake) * 1e6
end
if abs(v1 - v6) lt 1m
  let wake_us = (t1 - t_wake) * 1e6
end
let first_valid_us = (t1 - t_wake) * 1e6
print wake_us first_valid_us first_error_mv fourth_error_mv
.endc
.end
