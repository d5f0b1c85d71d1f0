* weicds channel in its bench: supplies, references, clock, photodiode and loads
* each bench adds the clock source clk_src, pd_src and the photocurrent ipd

.include ../cells/weicds.spice
.include sequencer.inc

.param slot=166.667n
* frame 0 starts on the 14th rising clock edge when pd falls within the first slot:
* two synchroniser edges and twelve wake slots
.param t_frame0={14*slot + 1n}

* supplies and references through their source impedances
vvss vss 0 0
vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
vrefc refc_src vss 0.4
rrefc refc_src vref_ctia 1k
vrefo refo_src vss 2.0
rrefo refo_src vref_out 100

* clock and sequencer inputs through kit buffers
xclk clk_src vss vss vddl vddl clk sky130_fd_sc_hd__buf_4
vrstn rstn_src vss pwl(0 0 20n 0 21n {vddl})
xrstn rstn_src vss vss vddl vddl rst_n sky130_fd_sc_hd__buf_2
xpd pd_src vss vss vddl vddl pd sky130_fd_sc_hd__buf_2

* photodiode capacitance
cpd pix vss 0.2p

* channel and its output load
xdut vdda vddl vss pix vref_ctia vref_out vout rst r1 s1 r2 s2 pre sel_a sel_b pd_a unit_b units_cd
+ weicds
cload vout vss 2p
