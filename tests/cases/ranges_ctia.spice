* range switches of a CTIA, with the lines around them
.subckt weicds_ctia vdda vss vbn vbp pix vref_ctia rst unit_b units_cd out
xcia pix out sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcib top_b out sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xsub top_b use_b pix vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsuc top_c use_cd pix vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsud top_d use_cd pix vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb top_b park_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsn out rst pix vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends weicds_ctia
.subckt weicds_bias vdda vss pd_a pd_a_b vbn vbp
.ends weicds_bias
