* weicds charge amplifier (CTIA), folded cascode with PMOS inputs
.subckt weicds_ctia vdda vss vbn vbp pix vref_ctia rst unit_b units_cd out

* vbp filter
* The reference's vbp follows vdda by only 97.5% at 1 MHz, and every p unit here turns that error
* into current. 20 kOhm and 10 pF to vdda hold the CTIA's own gates on vdda above 0.6 MHz, and
* their 0.26 us settle well inside the wake-up time.
xrf vbp vbp_f vss sky130_fd_pr__res_high_po w=1 l=62
xcf vbp_f vdda sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* sink bias
* one p unit into a diode at 1/13.7 of the sinks' W/L, so each sink runs at 137 uA
xnsd sink_bias sink_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28.3 l=2 nf=1 ad=8.207 as=8.207 pd=57.18 ps=57.18
* p unit, 10 uA
xpsb psb_top vbp_f vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode, so the unit's drain no longer moves with vdda
xpsbc sink_bias casc_p psb_top vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS cascode bias
* W/L 3 puts the sinks' drains at about 1.6 times their saturation voltage: 0.15 V at tt,
* 0.10 V at ss_cold and 0.21 V at ff_hot
xncd casc_n casc_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=3 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* p unit, 10 uA
xpcb pcb_top vbp_f vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcbc casc_n casc_p pcb_top vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS cascode bias
* W/L 1 leaves the mirror about 0.45 V, enough for its output resistance
xpcd casc_p casc_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* n unit, 10 uA
xncb casc_p vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail
* 20 p units, 200 uA, for input gm against the folding sinks' noise and for kick recovery
xtail tail_top vbp_f vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* The tail node now carries the pair's wells, so its current must not follow vdda. The cascode
* takes the tail's output conductance out of that, with 0.4 V left across the tail at tt.
xtc tail casc_p tail_top vdda sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* input pair, bodies on the tail
* With the wells on vdda, the gate-to-body capacitance (40 to 50 fF) put vdda straight onto pix.
* On the tail they carry only the tail's own movement, which the cascoded tail keeps small.
* 50 um2 each gave the lowest CTIA noise with the wells on the tail, W/L 200 keeps weak inversion.
* The smaller gate also couples less of the tail's movement into pix.
xinp fold_l vref_ctia tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=6 ad=14.5 as=19.33 pd=101.74 ps=135.65
xinn fold_r pix tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=6 ad=14.5 as=19.33 pd=101.74 ps=135.65

* folding sinks, 137 uA
* 774 um2 each keeps their 1/f noise low. W/L 194 lowers their gm, and with it their thermal
* noise at the input, while the drains still sit near 0.2 V at ff_hot for the output cascode.
xsnl fold_l sink_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=387 l=2 nf=12 ad=56.1 as=65.5 pd=390.5 ps=455.6
xsnr fold_r sink_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=387 l=2 nf=12 ad=56.1 as=65.5 pd=390.5 ps=455.6

* NMOS cascodes, 37 uA
* W/L 80 runs them near weak inversion, so they need about 0.1 V
xcnl mirror casc_n fold_l vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xcnr out casc_r fold_r vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* gain boost of the output cascode
* The 5 V sink and cascode need several times their saturation voltage for a high output
* resistance, which the 0.4 V reset level does not leave, so an auxiliary amplifier holds
* fold_r at the level of fold_l. Two PMOS followers lift both nodes into an NMOS pair.
* The boost's input noise sits in series with fold_r, where it drives the right sink's output
* conductance (about 100 uS at 0.15 V), so the amplifier runs at 4 times the current of a unit.
* followers, W/L 20, bodies on their sources so that both shifts match
xbfr vss fold_r shift_r shift_r sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbfl vss fold_l shift_l shift_l sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two p units, 20 uA each
xbsr shift_r vbp_f vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbsl shift_l vbp_f vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair, W/L 40 near weak inversion for the most gm at 20 uA
xbpr casc_r shift_r boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xbpl boost_load shift_l boost_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* four n units, 40 uA
xbtl boost_tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* boost compensation
* 0.65 pF holds the boost loop's crossover below the fold_r pole, 74 deg at worst over the
* three corners and 62.5 deg at ss, -20 C, 3.0 V with low passives (0.45 pF left 54)
xcbst casc_r vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* mirror load, p unit size, low gm against the pair
xbll boost_load boost_load vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xblr blr_top boost_load vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Cascode on the output side only. Without it a vdda ripple changes the output device's drain
* voltage and not the diode's, the boost moves fold_r against fold_l, and the right sink turns that
* into an input error (about 5 dB worse at ff_hot).
xblc casc_r casc_p blr_top vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS mirror, low-voltage cascode
* W/L 20 at L 1, a small gate area keeps the mirror pole well above the loop's crossover
xpml top_l mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpmr top_r mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* W/L 40 keeps the top of the range above 2.3 V at ss_cold
xpcl mirror casc_p top_l vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpcr out casc_p top_r vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* integration capacitor, four 40 fF units
* 4.32 um squares, 40 fF each at tt. Unit a is always in use, b joins it for x2, and c and d
* for x1.
xcia pix out sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcib top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcic top_c bottom_c sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcid top_d bottom_d sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* range switches, top plates
* A unit out of use leaves pix and has its top plate on vref_ctia, so that it neither raises the
* noise gain nor floats, and so that every off switch on pix sees pix's own level across it.
* Parked on vss, the 0.4 V across each off switch leaked 57 pA at ff_hot, a dark charge of 70,000
* e- a switch in the 1200-slot frame. An on switch's channel couples its gate line into pix, so
* the series switches are W 1, whose 8 kOhm with a unit still puts the pole near 500 MHz.
xsub top_b use_b pix vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsuc top_c use_cd pix vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsud top_d use_cd pix vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb top_b park_b vref_ctia vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspc top_c park_cd vref_ctia vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspd top_d park_cd vref_ctia vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range switches, bottom plates
* A parked unit also leaves out and has its bottom plate on vss, so that the output's swing
* never kicks vref_ctia, which every column shares. Transmission gates at vdda, because out
* runs to the CTIA's rail in overload; out is driven, so their gates' ripple does not matter.
xbnb out unit_b bottom_b vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpb out unit_b_n bottom_b vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnc out units_cd bottom_c vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpc out units_cd_n bottom_c vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnd out units_cd bottom_d vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpd out units_cd_n bottom_d vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbqb bottom_b unit_b_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbqc bottom_c units_cd_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbqd bottom_d units_cd_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* complements at vdda for the gates above
xinbp unit_b_n unit_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinbn unit_b_n unit_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xincp units_cd_n units_cd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xincn units_cd_n units_cd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* range gate rail
* The switches' gates swing between vss and a rail of two NMOS diodes, so that an on switch,
* whose channel is part of the summing node, carries no vdda ripple onto pix. A p unit feeds it,
* so it is off in power-down. 1 pF holds it while a gate line switches.
* The rail's noise reaches pix through the on switches (20 uV at the hold at tt with W/L 20 at
* L 1), so the diodes are 320 um2 each against their 1/f noise, at the same W/L.
xpgr gate_top vbp_f vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpgrc gate_rail casc_p gate_top vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xngr1 gate_rail gate_rail gate_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xngr2 gate_mid gate_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xcgr gate_rail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* range gate drivers on the rail, the range lines at vdda in
xipbp park_b unit_b gate_rail gate_rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipbn park_b unit_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiubp use_b park_b gate_rail gate_rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiubn use_b park_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipcp park_cd units_cd gate_rail gate_rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipcn park_cd units_cd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiucp use_cd park_cd gate_rail gate_rail sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiucn use_cd park_cd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 pF on each in-use line, against the kT/C that a driver's on-resistance leaves on the bare
* gates, still charges within 20 ns while rst is high
xcgb use_b vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcgc use_cd vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* reset switch
* W 2 is the smallest that keeps 60 deg in reset, where its resistance and the pix load add a
* pole to the loop. Its injection, a few mV on out, is a fixed offset that CDS removes.
* NMOS only. A PMOS half never conducts at the 0.4 V reset level, and its overlap to rst_b and its
* well tied pix to vdda while integrating.
xrsn out rst pix vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output compensation
* The reset loop has four times the integrating loop's feedback factor, so it gets a larger
* capacitor. Keeping out light while integrating lets it recover quickly from the kick of a
* hold capacitor closing onto it.
* 2.7 pF alone while integrating. It narrows the band of the wideband noise that reaches the
* hold capacitor and keeps the margin that the longer sinks' drain capacitance took.
xccomp out vss sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7
* 5 pF more in reset holds the reset crossover near 30 MHz, below the folding and mirror poles
xccrst out comp_bot sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* bottom-plate switch, 150 Ohm puts the series zero far above the crossover
xswc comp_bot rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* wiring estimates
cwp pix vss 10f
cwo out vss 10f
.ends weicds_ctia
