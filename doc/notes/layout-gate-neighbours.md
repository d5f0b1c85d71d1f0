# Control lines coupled to one follower gate more than the other

The drawn core read a dark pixel about 9 mV above vref_out, 2.0 V (frame bench, tt, v_dark_a
2.0093 V, v_dark_b 2.0090 V), and that level moved with vdda by 5.0 mV/V (v_dark_a at 3.0 and 3.6
V). In the follower bands each gate line had a different neighbour. gate_sig ran beside pre in
band B4 and beside pd_a_b in band B3, while gate_rst ran beside load_bias in both. Extraction gave
these couplings (fF, `make pex` on the layout before the change):

| Line | gate_rst | gate_sig | Difference |
|---|---|---|---|
| pre | 0.408 | 6.611 | 6.203 |
| pd_a_b | 0.559 | 4.303 | 3.744 |
| load_bias | 9.622 | 5.242 | 4.379 |
| vdda | 14.024 | 13.565 | 0.460 |
| vbn_quiet | 0.216 | 0.377 | 0.160 |

The fall of pre before each read put about 20 fC (6.2 fF times 3.3 V) on gate_sig alone, so reset
minus signal was never zero. pre swings to vdda, so the same charge gave the dark level its path
from the supply.

Fix: each gate line now runs between two vss lines in every band, in the m4 join column and where
the bank's gate rails come into the column. pre and pd_a_b have vss lines of their own on both
sides and reach only their switches. load_bias lies at the bottom of its bands, where its stubs
cross no gate line. The two gate lines swap places from band to band and run over the same length.
In the pairs of precharge switches and pull-ups, the gate_rst stub had the second switch's pre
(pd_a_b) stub 4 um to its right, and gate_sig had nothing there, which alone left 0.16 fF (0.19
fF). A dummy control stub right of the second switch, with the control rail run 8.5 um past both
gate stubs (Magic's halo is 8 um), removed it. The bank's vdda rail between the two gate rails
became vss, because the gate_rst switch strips crossed it and gate_sig's did not. The loads moved
4.4 um further from the bus, and the vbn filter capacitor 4.5 um further from the signal follower.
The core is 2 um wider (40988 um2 against 40689).

After the change `make pex` gives:

| Line | gate_rst | gate_sig | Difference |
|---|---|---|---|
| pre | 0.437 | 0.438 | 0.001 |
| pd_a_b | 0.528 | 0.525 | 0.002 |
| load_bias | 0.226 | 0.214 | 0.012 |
| vdda | 1.350 | 1.315 | 0.035 |
| vbn_quiet | 0.216 | 0.223 | 0.007 |

The select complements (sel_a_b, sel_b_b) were and stay matched within 0.001 fF. The gate lines
carry 101.2 fF (gate_rst) and 100.8 fF (gate_sig) of wiring, against 90.6 and 94.7 fF before,
because vss now lies beside them where the control lines were.

The frame bench at tt on the extracted core now reads v_dark_a 1.9998 V and v_dark_b 1.9994 V, and
the dark level moves 2.3 mV/V with vdda (`signoff sim signoff/weicds.toml frame --corner tt`, with
`--at vdd=3.0,3.6`). The gain fell from 0.9815 to 0.9789 uV/e- with the heavier gate lines.
core_step at ss_cold settles in 38.5 ns at worst against 38.1 ns before (`signoff sim
signoff/weicds_core.toml core_step --corner ss_cold`), and the channel's settle bench at ss_cold
in 47.4 ns against 48.5 ns.

The rows core_pre_coupling, core_pd_a_b_coupling and core_load_bias_coupling of the core's
configuration hold each difference to 0.1 fF.
