* weicds_diffamp: resistive difference amplifier, vout = vref_out + (22/20)(bus_rst - bus_sig)

* Two-stage Miller OTA, NMOS input pair
.subckt weicds_diffamp_ota vdda vss vbn inp inn out

* local bias filter
* The tail and the sink take their gate from here and not from vbn, because the sink's gate-drain
* capacitance coupled every output swing into the shared line and moved the followers' loads.
* 100 kOhm of 0.35 um high-po with 2 pF gives 200 ns, so a 1 V output move stays off vbn
xrf vbn vbn_quiet vss sky130_fd_pr__res_high_po w=0.35 l=107
* two 1 pF units, enough to hold the sink gate against its own gate-drain charge
xcf1 vbn_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcf2 vbn_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* input pair
* 240/1 keeps 150 uA near weak inversion, for gm against the larger Miller capacitor
xm1 stage1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=253.92 ps=253.92
* matched to xm1
xm2 mirror inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=253.92 ps=253.92

* tail
* 30 n units, 300 uA at tt, also the slew current into the Miller capacitor
xm5 tail vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=2 nf=30 ad=43.5 as=43.5 pd=167.4 ps=167.4

* mirror load
* 75/1 for the same overdrive as before at 150 uA, so stage1 sits near 1.9 V at tt
xm3 mirror mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=75 l=1 nf=5 ad=21.75 as=21.75 pd=77.9 ps=77.9
* matched to xm3
xm4 stage1 mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=75 l=1 nf=5 ad=21.75 as=21.75 pd=77.9 ps=77.9

* output stage
* 7/3 times xm4 for the 350/150 current ratio, so stage1 sits at the mirror voltage
xm6 out stage1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=175 l=1 nf=35 ad=50.75 as=50.75 pd=195.3 ps=195.3
* 35 n units, 350 uA at tt, sinks the falling edge (load, network and Miller currents) at ss_cold
xm7 out vbn_quiet vss vss sky130_fd_pr__nfet_g5v0d10v5 w=175 l=2 nf=35 ad=50.75 as=50.75 pd=195.3 ps=195.3

* Miller compensation
* 3.2 pF with gm1 near 2 mS puts the loop crossover near 75 MHz. The input stage's share of the
* output noise falls with this capacitor, and the sink still carries its current at ss_cold.
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* About 0.7 kOhm. The zero resistor's own noise and the sink noise it raises at the output were
* the largest OTA terms at 1.45 kOhm, and the larger capacitor keeps the margin without it.
xrz stage1 comp vss sky130_fd_pr__res_high_po w=1 l=1.2
.ends weicds_diffamp_ota

* Matched resistor network and feedback capacitors
* Every resistor is the same 4/8 unit of about 752 Ohm, 20 in each input leg and 22 in each
* feedback leg, so the 22/20 ratio holds across corners and mismatch stays low. The 22nd unit
* makes up the charge sharing onto the follower gates (0.968) and the loaded followers (0.95).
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

* input leg, bus_rst to inp, 20 units
xrrst1 bus_rst rst_1 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst2 rst_1 rst_2 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst3 rst_2 rst_3 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst4 rst_3 rst_4 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst5 rst_4 rst_5 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst6 rst_5 rst_6 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst7 rst_6 rst_7 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst8 rst_7 rst_8 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst9 rst_8 rst_9 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst10 rst_9 rst_10 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst11 rst_10 rst_11 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst12 rst_11 rst_12 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst13 rst_12 rst_13 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst14 rst_13 rst_14 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst15 rst_14 rst_15 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst16 rst_15 rst_16 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst17 rst_16 rst_17 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst18 rst_17 rst_18 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst19 rst_18 rst_19 vss sky130_fd_pr__res_high_po w=4 l=8
xrrst20 rst_19 inp vss sky130_fd_pr__res_high_po w=4 l=8

* reference leg, inp to vref_out, 22 units
xrfbp1 inp fbp_1 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp2 fbp_1 fbp_2 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp3 fbp_2 fbp_3 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp4 fbp_3 fbp_4 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp5 fbp_4 fbp_5 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp6 fbp_5 fbp_6 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp7 fbp_6 fbp_7 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp8 fbp_7 fbp_8 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp9 fbp_8 fbp_9 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp10 fbp_9 fbp_10 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp11 fbp_10 fbp_11 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp12 fbp_11 fbp_12 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp13 fbp_12 fbp_13 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp14 fbp_13 fbp_14 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp15 fbp_14 fbp_15 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp16 fbp_15 fbp_16 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp17 fbp_16 fbp_17 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp18 fbp_17 fbp_18 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp19 fbp_18 fbp_19 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp20 fbp_19 fbp_20 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp21 fbp_20 fbp_21 vss sky130_fd_pr__res_high_po w=4 l=8
xrfbp22 fbp_21 vref_out vss sky130_fd_pr__res_high_po w=4 l=8

* feedback capacitors
* two 1.06 pF units, 2.12 pF across 16.5 kOhm for a 35 ns output time constant
xcfn1 inn vout sky130_fd_pr__cap_mim_m3_1 w=22.85 l=22.85
xcfn2 inn vout sky130_fd_pr__cap_mim_m3_1 w=22.85 l=22.85
* One unit on the reference side, returned to vss. Returned to vref_out it passed the reference's
* own source noise to inp over the whole loop bandwidth. With two units inp charged slowly enough
* that the current into the reset leg held the reset bus off its level for 80 ns at tt.
xcfp inp vss sky130_fd_pr__cap_mim_m3_1 w=22.85 l=22.85
.ends weicds_diffamp_network

.subckt weicds_diffamp vdda vss vbn vbp bus_rst bus_sig vref_out vout
* vbp has no load here because every current source in the OTA is an NMOS mirror of vbn.
xota vdda vss vbn inp inn vout weicds_diffamp_ota
xnetwork vss bus_rst bus_sig vref_out vout inp inn weicds_diffamp_network

* wire load
* estimate, output route to the next stage
cwire_vout vout vss 30f
.ends weicds_diffamp
