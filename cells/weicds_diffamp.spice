* weicds_diffamp: resistive difference amplifier, vout = vref_out + (22/20)(bus_rst - bus_sig)

* Two-stage Miller OTA, NMOS input pair
.subckt weicds_diffamp_ota vdda vss vbn inp inn out

* local bias filter
* The tail and the sink bias take their gate from here and not from vbn, because every output
* swing coupled into the shared line and moved the followers' loads.
* 100 kOhm of 0.35 um high-po with 2 pF gives 200 ns, so a 1 V output move stays off vbn
xrf vbn vbn_quiet vss sky130_fd_pr__res_high_po w=0.35 l=107
* two 1 pF units
xcf1 vbn_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcf2 vbn_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* input pair
* 480/0.5 has the gate area of 240/1 but runs deeper in weak inversion at 150 uA, so gm rises
* from 2.3 to 2.75 mS at tt and the input stage's noise at vout falls with it
xm1 stage1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=480 l=0.5 nf=48 ad=139.2 as=139.2 pd=507.84 ps=507.84
* matched to xm1
xm2 mirror inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=480 l=0.5 nf=48 ad=139.2 as=139.2 pd=507.84 ps=507.84

* tail
* 30 n units, 300 uA at tt, also the slew current into the Miller capacitor
xm5 tail vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=2 nf=30 ad=43.5 as=43.5 pd=167.4 ps=167.4

* mirror load
* 75/1 for the same overdrive as before at 150 uA, so stage1 sits near 1.9 V at tt
xm3 mirror mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=75 l=1 nf=5 ad=21.75 as=21.75 pd=77.9 ps=77.9
* matched to xm3
xm4 stage1 mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=75 l=1 nf=5 ad=21.75 as=21.75 pd=77.9 ps=77.9

* supply ripple cancellation
* The Miller capacitor makes stage1 follow vdda, and the current that charges Cc and the stage1
* node for it came through the loop, so vdda reached vout at about -35 dB near 1 MHz. The
* capacitor holds the mirror gate back against vdda, so xm4 itself delivers s C vdda into
* stage1. 45/45 (about 4.1 pF) nulls the ripple near 1 MHz over the three corners, since it
* tracks Cc and not any gm.
xcm mirror cancel sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* About 0.7 kOhm. Without it the capacitor put a mirror pole near 40 MHz, under the crossover,
* which cost 7 to 10 deg of phase margin and 1.2 e- of noise. More resistance lets the ripple
* back in at ss_cold (-49 dB with 1.3 kOhm).
xrm cancel vss vss sky130_fd_pr__res_high_po w=1 l=1.2

* output stage
* 175/1 at 550 uA leaves stage1 80 mV under the mirror voltage, a systematic offset of 3 mV at
* tt that the dark level absorbs. A wider device raised the output noise through its gate
* capacitance.
xm6 out stage1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=175 l=1 nf=35 ad=50.75 as=50.75 pd=195.3 ps=195.3
* 55 units of 2/4, 550 uA at tt, for the falling edge at ss_cold with the larger Miller and
* output capacitors (45 units slewed there). At about 0.5 V overdrive its gm is half that of an
* n-unit mirror at the same current, and the sink's noise on the output falls with it.
xm7 out sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=110 l=4 nf=55 ad=31.9 as=31.9 pd=141.9 ps=141.9

* sink bias
* n unit, 10 uA
xbn bias_p vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* p units, 1:1 mirror
xbp bias_p bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbpo sink_diode bias_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one sink unit as the diode, W/L 0.5 for the high overdrive
xbd sink_diode sink_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The sink's gate has its own filter, so its gate-drain charge stays off vbn_quiet and vbn. On
* the shared node it held the signal bus about 1 mV off for 100 ns at ss_cold.
* About 40 kOhm with 2 pF keeps the diode's noise off the sink above a few MHz. 100 kOhm left
* the gate 0.1 V short 2 us after power-down release at ss_cold, and the sink slewed.
xrs sink_diode sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=43
xcs1 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs2 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* sink off in power-down
* The sink diode alone would let the gate decay in subthreshold for microseconds after vbn
* falls, and the output stage drew 2.7 uA in the powerdown bench (ff_hot). An inverter on
* vbn_quiet pulls the gate down once the reference is off.
* weak pull-up, 1.2 uA at tt and 1.6 uA at ff_hot against the n side in operation
xps pd_sense vbn_quiet vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two n units, well above the pull-up while vbn is up
xns pd_sense vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pull-down, small, so its leakage stays far under the sink diode's current
xnpd sink_gate pd_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage off and output to vss in power-down
* Power-down left stage1 near its operating level, so xm6 stayed on while only xm4's subthreshold
* current lifted stage1, and vout, inn and the signal bus crept up by 35 to 50 mV for every e-fold
* of time asleep. An inverter on pd_sense drives a pull-up on stage1, and a pull-down holds vout.
xpsi pd_run pd_sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsi pd_run pd_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsu stage1 pd_run vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpo out pd_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller compensation
* 4.8 pF with gm1 near 2.75 mS puts the loop crossover near 50 MHz. The input stage's share of
* the output noise falls with this capacitor.
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=49 l=49
* About 0.7 kOhm. The zero resistor's own noise and the sink noise it raises at the output were
* the largest OTA terms at 1.45 kOhm.
xrz stage1 comp vss sky130_fd_pr__res_high_po w=1 l=1.2

* output capacitor
* 2 pF beside the 2 pF load lowers the output stage's noise above the loop crossover, where it
* acts like kT/C on the output node
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
.ends weicds_diffamp_ota

* Matched resistor network and feedback capacitors
* The signal side uses a 4/8 unit of about 752 Ohm, 20 in the input leg and 22 in the feedback
* leg. The reference side uses an 8/8 unit of half that, 10 and 11 of them. Each side's ratio is
* exactly 22/20 and holds across corners, and only the ratios set the transfer. The 22nd unit
* makes up the charge sharing onto the follower gates (0.937 on the drawn core) and the loaded
* followers (0.95).
* The reference side runs at a quarter of the signal side's impedance, because its resistors'
* noise reaches vout through inp with the full non-inverting gain. The lower impedance also
* settles the reset bus faster.
.subckt weicds_diffamp_network vss bus_rst bus_sig vref_out vout inp inn

* input leg, bus_sig to inn, 20 units for 15.0 kOhm
xrsig1 bus_sig sig_1 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig2 sig_1 sig_2 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig3 sig_2 sig_3 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig4 sig_3 sig_4 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig5 sig_4 sig_5 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig6 sig_5 sig_6 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig7 sig_6 sig_7 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig8 sig_7 sig_8 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig9 sig_8 sig_9 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig10 sig_9 sig_10 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig11 sig_10 sig_11 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig12 sig_11 sig_12 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig13 sig_12 sig_13 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig14 sig_13 sig_14 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig15 sig_14 sig_15 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig16 sig_15 sig_16 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig17 sig_16 sig_17 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig18 sig_17 sig_18 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig19 sig_18 sig_19 vss sky130_fd_pr__res_high_po w=4 l=8
xrsig20 sig_19 inn vss sky130_fd_pr__res_high_po w=4 l=8

* feedback leg, inn to vout, 22 units for 16.5 kOhm
xrfbn1 inn fbn_1 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn2 fbn_1 fbn_2 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn3 fbn_2 fbn_3 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn4 fbn_3 fbn_4 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn5 fbn_4 fbn_5 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn6 fbn_5 fbn_6 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn7 fbn_6 fbn_7 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn8 fbn_7 fbn_8 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn9 fbn_8 fbn_9 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn10 fbn_9 fbn_10 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn11 fbn_10 fbn_11 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn12 fbn_11 fbn_12 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn13 fbn_12 fbn_13 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn14 fbn_13 fbn_14 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn15 fbn_14 fbn_15 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn16 fbn_15 fbn_16 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn17 fbn_16 fbn_17 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn18 fbn_17 fbn_18 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn19 fbn_18 fbn_19 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn20 fbn_19 fbn_20 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn21 fbn_20 fbn_21 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbn22 fbn_21 vout vss sky130_fd_pr__res_high_po w=4 l=8

* reference side, bus_rst to inp, 10 units of twice the width (3.77 kOhm)
xrrst1 bus_rst rst_1 vss sky130_fd_pr__res_high_po w=8 l=8
xrrst2 rst_1 rst_2 vss sky130_fd_pr__res_high_po w=8 l=8
xrrst3 rst_2 rst_3 vss sky130_fd_pr__res_high_po w=8 l=8
xrrst4 rst_3 rst_4 vss sky130_fd_pr__res_high_po w=8 l=8
xrrst5 rst_4 rst_5 vss sky130_fd_pr__res_high_po w=8 l=8
xrrst6 rst_5 rst_6 vss sky130_fd_pr__res_high_po w=8 l=8
xrrst7 rst_6 rst_7 vss sky130_fd_pr__res_high_po w=8 l=8
xrrst8 rst_7 rst_8 vss sky130_fd_pr__res_high_po w=8 l=8
xrrst9 rst_8 rst_9 vss sky130_fd_pr__res_high_po w=8 l=8
xrrst10 rst_9 inp vss sky130_fd_pr__res_high_po w=8 l=8

* reference side, inp to vref_out, 11 units (4.15 kOhm)
xrfbp1 inp fbp_1 vss sky130_fd_pr__res_high_po w=8 l=8
xrfbp2 fbp_1 fbp_2 vss sky130_fd_pr__res_high_po w=8 l=8
xrfbp3 fbp_2 fbp_3 vss sky130_fd_pr__res_high_po w=8 l=8
xrfbp4 fbp_3 fbp_4 vss sky130_fd_pr__res_high_po w=8 l=8
xrfbp5 fbp_4 fbp_5 vss sky130_fd_pr__res_high_po w=8 l=8
xrfbp6 fbp_5 fbp_6 vss sky130_fd_pr__res_high_po w=8 l=8
xrfbp7 fbp_6 fbp_7 vss sky130_fd_pr__res_high_po w=8 l=8
xrfbp8 fbp_7 fbp_8 vss sky130_fd_pr__res_high_po w=8 l=8
xrfbp9 fbp_8 fbp_9 vss sky130_fd_pr__res_high_po w=8 l=8
xrfbp10 fbp_9 fbp_10 vss sky130_fd_pr__res_high_po w=8 l=8
xrfbp11 fbp_10 vref_out vss sky130_fd_pr__res_high_po w=8 l=8

* feedback capacitors
* two 1.06 pF units, 2.12 pF across 16.5 kOhm for a 35 ns output time constant
xcfn1 inn vout sky130_fd_pr__cap_mim_m3_1 w=22.85 l=22.85
xcfn2 inn vout sky130_fd_pr__cap_mim_m3_1 w=22.85 l=22.85
* 2.1 pF on the reference side, returned to vss. Returned to vref_out it passed the reference's
* own source noise to inp over the whole loop bandwidth. The low-impedance legs charge it in
* 4.2 ns. With full-impedance legs, 2.12 pF held the reset bus off its level for 80 ns at tt.
xcfp inp vss sky130_fd_pr__cap_mim_m3_1 w=32.3 l=32.3
.ends weicds_diffamp_network

.subckt weicds_diffamp vdda vss vbn vbp bus_rst bus_sig vref_out vout
* vbp has no load here because every current source in the OTA is an NMOS mirror of vbn.
xota vdda vss vbn inp inn vout weicds_diffamp_ota
xnetwork vss bus_rst bus_sig vref_out vout inp inn weicds_diffamp_network

* wire load
* estimate, output route to the next stage
cwire_vout vout vss 30f
.ends weicds_diffamp
