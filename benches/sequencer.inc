* weicds sequencer, the RTL in Icarus through d_cosim
* in: clk rst_n pd at vddl, params frame_len, read_slot and gain; out: 1.8 V controls into the channel

xfl fl11 fl10 fl9 fl8 fl7 fl6 fl5 fl4 fl3 fl2 fl1 fl0 vss seq_word value={frame_len}
xrs rs11 rs10 rs9 rs8 rs7 rs6 rs5 rs4 rs3 rs2 rs1 rs0 vss seq_word value={read_slot}
xgn gn1 gn0 vss seq_pair value={gain}

aseq_in [clk rst_n pd fl11 fl10 fl9 fl8 fl7 fl6 fl5 fl4 fl3 fl2 fl1 fl0
+ rs11 rs10 rs9 rs8 rs7 rs6 rs5 rs4 rs3 rs2 rs1 rs0 gn1 gn0]
+ [d_clk d_rst_n d_pd dfl11 dfl10 dfl9 dfl8 dfl7 dfl6 dfl5 dfl4 dfl3 dfl2 dfl1 dfl0
+ drs11 drs10 drs9 drs8 drs7 drs6 drs5 drs4 drs3 drs2 drs1 drs0 dgn1 dgn0] seq_adc
aseq [d_clk d_rst_n d_pd dfl11 dfl10 dfl9 dfl8 dfl7 dfl6 dfl5 dfl4 dfl3 dfl2 dfl1 dfl0
+ drs11 drs10 drs9 drs8 drs7 drs6 drs5 drs4 drs3 drs2 drs1 drs0 dgn1 dgn0]
+ [d_rst d_r1 d_s1 d_r2 d_s2 d_pre d_sel_a d_sel_b d_pd_a d_unit_b d_units_cd d_ready d_valid
+ d_range1 d_range0] seq_rtl
aseq_out [d_rst d_r1 d_s1 d_r2 d_s2 d_pre d_sel_a d_sel_b d_pd_a d_unit_b d_units_cd d_ready d_valid
+ d_range1 d_range0]
+ [rst r1 s1 r2 s2 pre sel_a sel_b pd_a unit_b units_cd ready valid range1 range0] seq_dac

.model seq_adc adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/weicds_seq.vvp"] delay=100p
.model seq_dac dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.3n t_fall=0.3n)

* static words as 1.8 V levels
.subckt seq_word b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss value=0
vb11 b11 vss {vddl*seq_bit(value,11)}
vb10 b10 vss {vddl*seq_bit(value,10)}
vb9 b9 vss {vddl*seq_bit(value,9)}
vb8 b8 vss {vddl*seq_bit(value,8)}
vb7 b7 vss {vddl*seq_bit(value,7)}
vb6 b6 vss {vddl*seq_bit(value,6)}
vb5 b5 vss {vddl*seq_bit(value,5)}
vb4 b4 vss {vddl*seq_bit(value,4)}
vb3 b3 vss {vddl*seq_bit(value,3)}
vb2 b2 vss {vddl*seq_bit(value,2)}
vb1 b1 vss {vddl*seq_bit(value,1)}
vb0 b0 vss {vddl*seq_bit(value,0)}
.ends seq_word
.subckt seq_pair b1 b0 vss value=0
vb1 b1 vss {vddl*seq_bit(value,1)}
vb0 b0 vss {vddl*seq_bit(value,0)}
.ends seq_pair
.func seq_bit(v,k) {floor(v/pow(2,k)) - 2*floor(v/pow(2,k+1))}
