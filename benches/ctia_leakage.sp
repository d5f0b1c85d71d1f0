CTIA summing-node leakage: each off switch on pix as the CTIA draws it, at the 0.4 V virtual ground
* pix is held at 0.4 V and each device's current into it is read, in fA (positive out of pix)

vsup vdda 0 {vdd}
vpix pix_src 0 0.4

* series range switch of a unit out of use, its top plate on vref_ctia, 2 mV below pix at most
* (x2 and x4)
vpark park_src 0 0.398
vs_series pix_src series 0
xseries series 0 park_src 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park switch of a unit in use, its drain on pix through the series switch (x1 and x2)
vs_park pix_src park 0
xpark park 0 park_src 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch, open, out at the dark level just above pix (every range)
vs_reset pix_src reset 0
vout_dark out 0 0.45
xreset out 0 reset 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let series_fa = i(vs_series) * 1e15
let park_fa = i(vs_park) * 1e15
let reset_fa = i(vs_reset) * 1e15
print series_fa park_fa reset_fa
.endc
.end
