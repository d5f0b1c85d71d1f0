* weicds_ls: vddl to vdda level shifter with buffered true and complement outputs
.subckt weicds_ls vddl vdda vss in in_b out out_b

* pull-downs, wide because only vddl drives them
xmn1 n1 in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 n2 in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled loads, long so the pull-downs win at 1.62 V against 3.6 V
xmp1 n1 n2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 n2 n1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters, 150 fF in under 5 ns
xmo1p out n1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1n out n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2p out_b n2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2n out_b n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
