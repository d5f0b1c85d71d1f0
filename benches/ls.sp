weicds level shifter delay and idle current
.include ../cells/weicds_ls.spice

* supplies
vddl vddl 0 {vddl}
vdda vdda 0 {vdd}

* logic drive, 2 ns edges into the kit buffers
vin din 0 pulse(0 {vddl} 20n 2n 2n 200n 400n)
xbuf din 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
xinv in 0 0 vddl vddl in_b sky130_fd_sc_hd__inv_2

* shifter on its own supply branch
vsense vdda vls 0
xls vddl vls 0 in in_b out out_b weicds_ls

* transmission-gate load
cout out 0 150f
cout_b out_b 0 150f

.control
save in in_b out out_b vddl vdda i(vsense)
tran 0.05n 600n
let xin = v(in) / v(vddl)
let xout = v(out) / v(vdda)
let xoutb = v(out_b) / v(vdda)
meas tran t_in_rise when xin=0.5 rise=1
meas tran t_in_fall when xin=0.5 fall=1
meas tran t_out_rise when xout=0.5 rise=1
meas tran t_out_fall when xout=0.5 fall=1
meas tran t_outb_rise when xoutb=0.5 rise=1
meas tran t_outb_fall when xoutb=0.5 fall=1
meas tran tr_start when xout=0.1 rise=1
meas tran tr_end when xout=0.9 rise=1
meas tran tf_start when xout=0.9 fall=1
meas tran tf_end when xout=0.1 fall=1
meas tran i_high avg i(vsense) from=150n to=210n
meas tran i_low avg i(vsense) from=350n to=410n
let delay_rise_ns = max(t_out_rise - t_in_rise, t_outb_rise - t_in_fall) * 1e9
let delay_fall_ns = max(t_out_fall - t_in_fall, t_outb_fall - t_in_rise) * 1e9
let edge_rise_ns = (tr_end - tr_start) * 1e9
let edge_fall_ns = (tf_end - tf_start) * 1e9
let static_na = max(abs(i_high), abs(i_low)) * 1e9
print delay_rise_ns delay_fall_ns edge_rise_ns edge_fall_ns static_na
.endc
.end
