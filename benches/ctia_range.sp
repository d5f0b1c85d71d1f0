CTIA gain ranges: Cint of each range from a charge step, and the range gate rail
.include ../cells/weicds_bias.spice
.include ../cells/weicds_ctia.spice

vsup vdda 0 {vdd}

* bias from the channel's reference, with the channel's mirror load on both lines
xbias vdda 0 0 vdda vbn vbp weicds_bias
.nodeset v(xbias.ncore)=1.0
cbn vbn 0 1.9p
cbp vbp vdda 3.6p

* reset for 0.5 us, then a 100 ns charge that steps each range's output by about 0.5 V
vrst rst 0 pulse({vdd} 0 0.5u 2n 2n 10u 20u)
.param q_unit=20f
.subckt range_copy vdda vbn vbp rst unit_b units_cd out units=1
vref ref 0 0.4
rref ref inp 1k
xctia vdda 0 vbn vbp pix inp rst unit_b units_cd out weicds_ctia
cpd pix 0 0.2p
iq pix 0 pulse(0 {units*q_unit/100n} 0.8u 2n 2n 98n 20u)
rsamp out samp 15k
chold samp 0 2p
.ends range_copy
xx1 vdda vbn vbp rst vdda vdda out_x1 range_copy units=4
xx2 vdda vbn vbp rst vdda 0 out_x2 range_copy units=2
xx4 vdda vbn vbp rst 0 0 out_x4 range_copy units=1

.control
save v(out_x1) v(out_x2) v(out_x4) v(xx1.xctia.gate_rail)
tran 0.5n 1.4u

* each range's step over its charge
meas tran before_x1 avg v(out_x1) from=0.7u to=0.78u
meas tran after_x1 avg v(out_x1) from=1.2u to=1.3u
meas tran before_x2 avg v(out_x2) from=0.7u to=0.78u
meas tran after_x2 avg v(out_x2) from=1.2u to=1.3u
meas tran before_x4 avg v(out_x4) from=0.7u to=0.78u
meas tran after_x4 avg v(out_x4) from=1.2u to=1.3u
let cint_x1_ff = 4 * 20 / (after_x1 - before_x1)
let cint_x2_ff = 2 * 20 / (after_x2 - before_x2)
let cint_x4_ff = 20 / (after_x4 - before_x4)
let ratio_x2_error_pct = (cint_x1_ff / cint_x2_ff / 2 - 1) * 100
let ratio_x4_error_pct = (cint_x1_ff / cint_x4_ff / 4 - 1) * 100
meas tran gate_rail_v avg v(xx1.xctia.gate_rail) from=0.7u to=0.78u
print cint_x1_ff cint_x2_ff cint_x4_ff ratio_x2_error_pct ratio_x4_error_pct gate_rail_v
.endc
.end
