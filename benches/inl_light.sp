* weicds INL under constant light in 40-slot frames, the shortest that keep full scale in range
.param frame_len=40 read_slot=0 gain=0
.include channel.inc

vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})
vpd pd_src vss pwl(0 {vddl} 100n {vddl} 101n 0)

* The CTIA integrates from the end of reset, slot 2, to the next reset, but CDS sees only the
* frame_len-6 slots between the samples, so the CTIA output runs 37/34 of the CDS signal.
* Each frame has its own constant photocurrent, stepped at the end of slot 2 so that every read
* interval holds one level: 0 2.2 5 30 60 90 95.5% of 1.0 V of CDS signal on this corner's Cint.
.param cint={sw_cap_mim_ca*pow(8.8 + sw_cap_mim_dw*1e6, 2)}
.param i_full={cint*1.0/((frame_len - 6)*slot)}
.param t_step={t_frame0 + 3*slot}
.param frame={frame_len*slot}
vq pix pix_q 0
ipd pix_q vss pwl(0 0 {t_step} 0
+ {t_step + 1*frame} 0 {t_step + 1*frame + 5n} {0.022*i_full}
+ {t_step + 2*frame} {0.022*i_full} {t_step + 2*frame + 5n} {0.05*i_full}
+ {t_step + 3*frame} {0.05*i_full} {t_step + 3*frame + 5n} {0.3*i_full}
+ {t_step + 4*frame} {0.3*i_full} {t_step + 4*frame + 5n} {0.6*i_full}
+ {t_step + 5*frame} {0.6*i_full} {t_step + 5*frame + 5n} {0.9*i_full}
+ {t_step + 6*frame} {0.9*i_full} {t_step + 6*frame + 5n} {0.955*i_full})

.csparam tstop={t_frame0 + 7*frame_len*slot + (read_slot + 4)*slot}
.control
save v(vout) v(valid) v(xdut.xcore.gate_sig) v(xdut.bus_sig) i(vq) v(xdut.ctia_out)
tran 1n $&tstop
meas tran ctia_peak_v max v(xdut.ctia_out)
wrdata inl_record.txt v(vout) v(valid) v(xdut.xcore.gate_sig) v(xdut.bus_sig) i(vq)
.endc
.end
