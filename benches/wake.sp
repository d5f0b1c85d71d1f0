* weicds wake-up: release of power-down to the first pixel within 1 mV of its settled value
.param frame_len=10 read_slot=0 gain=0
.include channel.inc

vclk clk_src vss pulse(0 {vddl} 0 1n 1n {slot/2 - 1n} {slot})

* asleep from the first ns, then released in the middle of a slot; frame 0 starts 13.5 slots
* later, on the first edge after release, one more synchroniser edge and twelve wake slots
* The sleep starts from an operating point solved in operation. 5 us after entry no printed node
* moves by more than 0.02 mV in a microsecond, so 10 us leaves a wide margin.
.param t_wake={60.5*slot}
vpd pd_src vss pwl(0 {vddl} {t_wake} {vddl} {t_wake + 1n} 0)

* the same mid-scale charge in every frame
.param nq=5e5 iq={nq*1.602177e-19/250n}
.param t_first={t_wake + 13.5*slot + 5*slot + 20n}
ipd pix vss pulse(0 {iq} {t_first} 5n 5n 245n {frame_len*slot})

* hold nodes, flat nets in the extracted core and inside xbank in the schematic
* Every name is tied to a -1 V marker through 1e15 Ohm (a few fA), so a name that the netlist
* lacks reads -1 V, and the control block never asks ngspice for a missing vector.
vabsent hold_absent vss -1
rflat_ra xdut.xcore.xbank_ra hold_absent 1e15
rflat_sa xdut.xcore.xbank_sa hold_absent 1e15
rflat_rb xdut.xcore.xbank_rb hold_absent 1e15
rflat_sb xdut.xcore.xbank_sb hold_absent 1e15
rnested_ra xdut.xcore.xbank.ra hold_absent 1e15
rnested_sa xdut.xcore.xbank.sa hold_absent 1e15
rnested_rb xdut.xcore.xbank.rb hold_absent 1e15
rnested_sb xdut.xcore.xbank.sb hold_absent 1e15

.csparam t_wake={t_wake}
.csparam t_drift={t_wake - 1u}
.csparam t_save={t_wake - 2u}
.csparam tstop={t_wake + 13.5*slot + 6*frame_len*slot + 4*slot}
.control
save v(vout) v(valid) v(xdut.bus_sig) v(xdut.bus_rst)
save v(xdut.xcore.xbank_ra) v(xdut.xcore.xbank_sa) v(xdut.xcore.xbank_rb) v(xdut.xcore.xbank_sb)
save v(xdut.xcore.xbank.ra) v(xdut.xcore.xbank.sa) v(xdut.xcore.xbank.rb) v(xdut.xcore.xbank.sb)
tran 1n $&tstop $&t_save
wrdata wake_record.txt v(vout) v(valid)

* hold nodes under whichever names the netlist has
let flat_sa = v(xdut.xcore.xbank_sa)
let nested_sa = v(xdut.xcore.xbank.sa)
if flat_sa[0] > -0.5
  let ra_node = v(xdut.xcore.xbank_ra)
  let sa_node = v(xdut.xcore.xbank_sa)
  let rb_node = v(xdut.xcore.xbank_rb)
  let sb_node = v(xdut.xcore.xbank_sb)
end
if nested_sa[0] > -0.5
  let ra_node = v(xdut.xcore.xbank.ra)
  let sa_node = v(xdut.xcore.xbank.sa)
  let rb_node = v(xdut.xcore.xbank.rb)
  let sb_node = v(xdut.xcore.xbank.sb)
end
let vout_node = v(vout)
let bus_sig_node = v(xdut.bus_sig)
let bus_rst_node = v(xdut.bus_rst)

* levels asleep, and their drift over the last microsecond before release
* Each drift is taken from the node less its own level, because meas keeps seven digits.
meas tran pd_vout_v find v(vout) at=$&t_wake
meas tran pd_bus_sig_v find v(xdut.bus_sig) at=$&t_wake
meas tran pd_bus_rst_v find v(xdut.bus_rst) at=$&t_wake
foreach name vout bus_sig bus_rst ra sa rb sb
  unlet level shifted before after
  meas tran level find {$name}_node at=$&t_drift
  let shifted = {$name}_node - level
  meas tran before find shifted at=$&t_drift
  meas tran after find shifted at=$&t_wake
  let drift_{$name}_mv = (after - before) * 1e3
end
let drift_bus_mv = max(abs(drift_bus_sig_mv), abs(drift_bus_rst_mv))
let drift_hold_mv = max(max(abs(drift_ra_mv), abs(drift_sa_mv)), max(abs(drift_rb_mv), abs(drift_sb_mv)))
print pd_vout_v pd_bus_sig_v pd_bus_rst_v
print drift_vout_mv drift_bus_sig_mv drift_bus_rst_mv drift_ra_mv drift_sa_mv drift_rb_mv drift_sb_mv
print drift_bus_mv drift_hold_mv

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
