* weicds INL bench body: the channel, thirteen charges up to 110% of full scale and the record
.include channel.inc

vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)

* charges as fractions of 1.0 V on this corner's Cint at the range (the CTIA's 4.32 um MIM units),
* so that points fall near 2%, 5% and 95% of the output at every corner; the read path's gain on
* the drawn core lies between 0.97 and 0.99, so 0.955 and 0.965 keep a point between 93.5% and 95%
.param units={gain < 1 ? 4 : (gain < 2 ? 2 : 1)}
.param cint={units*sw_cap_mim_ca*pow(4.32 + sw_cap_mim_dw*1e6, 2)}
.param q_full={cint*1.0}

* each charge is a photocurrent pulse of 250 ns from the start of slot 5 of its frame
.subckt charge pix vss frame=1 fraction=0
ipulse pix vss pulse(0 {fraction*q_full/250n} {t_frame0 + frame*frame_len*slot + 5*slot + 20n} 5n 5n 245n 1)
.ends charge
vq pix pix_q 0
xq1 pix_q vss charge frame=1 fraction=0.022
xq2 pix_q vss charge frame=2 fraction=0.05
xq3 pix_q vss charge frame=3 fraction=0.1
xq4 pix_q vss charge frame=4 fraction=0.2
xq5 pix_q vss charge frame=5 fraction=0.35
xq6 pix_q vss charge frame=6 fraction=0.5
xq7 pix_q vss charge frame=7 fraction=0.65
xq8 pix_q vss charge frame=8 fraction=0.8
xq9 pix_q vss charge frame=9 fraction=0.9
xq10 pix_q vss charge frame=10 fraction=0.955
xq11 pix_q vss charge frame=11 fraction=0.965
xq12 pix_q vss charge frame=12 fraction=1.0
xq13 pix_q vss charge frame=13 fraction=1.1

.csparam tstop={t_frame0 + 14*frame_len*slot + (read_slot + 4)*slot}
.control
save v(vout) v(valid) v(xdut.xcore.gate_sig) v(xdut.bus_sig) i(vq)
tran 1n $&tstop
wrdata inl_record.txt v(vout) v(valid) v(xdut.xcore.gate_sig) v(xdut.bus_sig) i(vq)
.endc
.end
