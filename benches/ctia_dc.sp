CTIA ramp linearity and supply current
.include ../cells/weicds_bias.spice
.include ../cells/weicds_ctia.spice

* supplies, the CTIA under test on its own for the current
vsup vdda 0 {vdd}
vsup_main vdda_main 0 {vdd}

* bias from the channel's reference, so the current follows the process and the
* resistors at every corner and crossing, with the channel's mirror load on both lines
xbias vdda 0 0 vdda vbn vbp weicds_bias
.nodeset v(xbias.ncore)=1.0
cbn vbn 0 1.9p
cbp vbp vdda 3.6p

* reset for 0.3 us, level-shifted lines with 2 ns edges
vrst rst 0 pulse({vdd} 0 0.3u 2n 2n 10u 20u)

* photocurrent, 0.75 V/us on 160 fF, so out passes 2.0 V about 2.1 us after reset
.param iph = 120n

* CTIA under test, reset level 0.4 V
vref ref 0 0.4
rref ref inp 1k
xmain vdda_main 0 vbn vbp pix inp rst vdda_main vdda_main out weicds_ctia
cpd pix 0 0.2p
iph pix 0 {iph}
cpar out 0 0.3p
rsamp out samp 15k
chold samp 0 2p

* second copy reset to 0.2 V, so its ramp shows the low end of the output range below 0.4 V
vref_low ref_low 0 0.2
rref_low ref_low inp_low 1k
xlow vdda 0 vbn vbp pix_low inp_low rst vdda vdda out_low weicds_ctia
cpd_low pix_low 0 0.2p
iph_low pix_low 0 {iph}
cpar_low out_low 0 0.3p
rsamp_low out_low samp_low 15k
chold_low samp_low 0 2p

.control
save v(out) v(out_low) i(vsup_main)
tran 0.5n 3.3u 0 0.5n

* uniform grid
linearize v(out) v(out_low) i(vsup_main)
meas tran idd_avg avg i(vsup_main) from=0.5u to=2.5u
let ctia_idd_ua = -idd_avg * 1e6
let n = length(time)
let dt = time[1] - time[0]

* straight-line fit between 0.45 V and 1.5 V, largest deviation
meas tran t_lo when v(out)=0.45 rise=1
meas tran t_hi when v(out)=1.5 rise=1
let i_lo = floor(t_lo / dt) + 1
let i_hi = floor(t_hi / dt)
let x = time[i_lo, i_hi]
let y = v(out)[i_lo, i_hi]
let xm = mean(x)
let ym = mean(y)
let b = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let dev = y - ym - b * (x - xm)
let ctia_ramp_err_mv = 1e3 * vecmax(abs(dev))

* slope over 20 ns, against its value at 1.0 V
let h = 10
let s_main = (v(out)[2 * h, n - 1] - v(out)[0, n - 1 - 2 * h]) / (2 * h * dt)
let o_main = v(out)[h, n - 1 - h]
let s_low = (v(out_low)[2 * h, n - 1] - v(out_low)[0, n - 1 - 2 * h]) / (2 * h * dt)
let o_low = v(out_low)[h, n - 1 - h]
let m = length(s_main)

* index of the 1.0 V crossing in each copy
let k_main = 0
let k_low = 0
let k = 0
repeat 100000
  if k >= m - 1
    break
  end
  if o_main[k] < 1.0
    let k_main = k
  end
  if o_low[k] < 1.0
    let k_low = k
  end
  let k = k + 1
end
let mid_main = s_main[k_main]
let mid_low = s_low[k_low]

* upper end from the 0.4 V copy
let k = k_main
repeat 100000
  if k >= m - 1
    break
  end
  if abs(s_main[k + 1] / mid_main - 1) > 0.01
    break
  end
  let k = k + 1
end
let ctia_out_max_v = o_main[k]

* lower end from the 0.2 V copy
let k = k_low
repeat 100000
  if k <= 0
    break
  end
  if abs(s_low[k - 1] / mid_low - 1) > 0.01
    break
  end
  let k = k - 1
end
let ctia_out_min_v = o_low[k]

print ctia_ramp_err_mv ctia_out_min_v ctia_out_max_v ctia_idd_ua
.endc
.end
