* weicds overload recovery: dark pixels after pixels at 1.5, 3 and 10 times full scale
.param frame_len=10 read_slot=0 gain=0
.include channel.inc

vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)

* frames: 0 to 3 dark, 4 at 1.5x (bank A), 9 at 3x (B), 14 at 10x (A), every other frame dark
* Frames 0 and 1 follow the wake-up, so the quiet levels come from frames 2 and 3.
* Each charge is a 250 ns photocurrent pulse from slot 5, as in the frame bench, and full scale
* is 1e6 electrons. Once the CTIA clips, nothing in the bench holds pix but the n+ junction of the
* reset switch, which catches it a diode drop below vss (-0.69 V at ss_cold in the 10x pulse)
* and takes the rest of the charge. The kit's photodiode junction is left out because it stalled
* some overload runs.
.param full=1e6
.param i1={1.5*full*1.602177e-19/250n} i2={3*full*1.602177e-19/250n} i3={10*full*1.602177e-19/250n}
.param tq1={t_frame0 + 4*frame_len*slot + 5*slot + 20n}
.param tq2={t_frame0 + 9*frame_len*slot + 5*slot + 20n}
.param tq3={t_frame0 + 14*frame_len*slot + 5*slot + 20n}
ipd pix vss pwl(0 0 {tq1} 0 {tq1+5n} {i1} {tq1+250n} {i1} {tq1+255n} 0
+ {tq2} 0 {tq2+5n} {i2} {tq2+250n} {i2} {tq2+255n} 0
+ {tq3} 0 {tq3+5n} {i3} {tq3+250n} {i3} {tq3+255n} 0)

.csparam tstop={t_frame0 + 19*frame_len*slot + (read_slot + 4)*slot}

.control
save v(vout) v(valid)
tran 1n $&tstop

* the pixel of frame k is sampled at the end of valid pulse k+1
meas tran quiet_a find v(vout) when v(valid)=0.9 fall=3
meas tran quiet_b find v(vout) when v(valid)=0.9 fall=4
meas tran dark5 find v(vout) when v(valid)=0.9 fall=6
meas tran dark6 find v(vout) when v(valid)=0.9 fall=7
meas tran dark7 find v(vout) when v(valid)=0.9 fall=8
meas tran dark8 find v(vout) when v(valid)=0.9 fall=9
meas tran dark10 find v(vout) when v(valid)=0.9 fall=11
meas tran dark11 find v(vout) when v(valid)=0.9 fall=12
meas tran dark12 find v(vout) when v(valid)=0.9 fall=13
meas tran dark13 find v(vout) when v(valid)=0.9 fall=14
meas tran dark15 find v(vout) when v(valid)=0.9 fall=16
meas tran dark16 find v(vout) when v(valid)=0.9 fall=17
meas tran dark17 find v(vout) when v(valid)=0.9 fall=18
meas tran dark18 find v(vout) when v(valid)=0.9 fall=19

* each dark pixel against the quiet level of its own bank (even frames A, odd B)
let frame5_mv = abs(dark5 - quiet_b) * 1e3
let frame6_mv = abs(dark6 - quiet_a) * 1e3
let frame7_mv = abs(dark7 - quiet_b) * 1e3
let frame8_mv = abs(dark8 - quiet_a) * 1e3
let frame10_mv = abs(dark10 - quiet_a) * 1e3
let frame11_mv = abs(dark11 - quiet_b) * 1e3
let frame12_mv = abs(dark12 - quiet_a) * 1e3
let frame13_mv = abs(dark13 - quiet_b) * 1e3
let frame15_mv = abs(dark15 - quiet_b) * 1e3
let frame16_mv = abs(dark16 - quiet_a) * 1e3
let frame17_mv = abs(dark17 - quiet_b) * 1e3
let frame18_mv = abs(dark18 - quiet_a) * 1e3
print frame5_mv frame6_mv frame7_mv frame8_mv frame10_mv frame11_mv frame12_mv frame13_mv frame15_mv frame16_mv frame17_mv frame18_mv

* worst of the next two pixels of each bank
let after_1p5x_mv = max(max(frame5_mv, frame6_mv), max(frame7_mv, frame8_mv))
let after_3x_mv = max(max(frame10_mv, frame11_mv), max(frame12_mv, frame13_mv))
let after_10x_mv = max(max(frame15_mv, frame16_mv), max(frame17_mv, frame18_mv))
let overload_mv = max(max(after_1p5x_mv, after_3x_mv), after_10x_mv)
print after_1p5x_mv after_3x_mv after_10x_mv overload_mv
.endc
.end
