# CTIA: measuring the gain-boost loop

The boost loop runs from fold_r through the follower xbfr to shift_r, through the pair xbpr to
casc_r, and back through the cascode xcnr to fold_r. It closes inside the cell, so the
stability bench reaches it only with test currents at internal nodes (xint.fold_r and so on).

The two-node return ratio that the main CTIA loop uses assumes that the path back from out to
pix is passive. In the boost loop neither path between casc_r and fold_r is passive, because
the pair drives casc_r from fold_r and the cascode drives fold_r from casc_r as a source
follower. On those two nodes the ratio read 3.4 dB with -180 deg at low frequency, which is no
loop gain at all (same run).

The bench now injects at three nodes, fold_r, shift_r and casc_r, in three AC runs. Their 3x3
impedance matrix is inverted, and the loop gain is the return ratio of the non-reciprocal part
of the shift_r to casc_r transadmittance, which is the pair's gain. The path from casc_r back to
shift_r then passes through fold_r, which is kept, so what remains between shift_r and casc_r
in reverse is the pair's gate-drain capacitance and other reciprocal coupling. The main loop
stays closed in both copies, in reset and in integration.

To check it, a bench-only copy of the cell had the gate of xbpr split from shift_r with a
Middlebrook probe (voltage and current injection) in the break, beside the product cell, both at
tt with 0.45 pF on casc_r (one run of that deck through signoff sim, schematic). They agree as
follows.

| Figure | Three-node ratio | Middlebrook probe |
|---|---|---|
| Low-frequency gain | 19.44 dB | 19.44 dB |
| Crossover, reset / integration | 47.9 / 42.9 MHz | 47.4 / 42.3 MHz |
| Phase margin, reset / integration | 54.1 / 62.3 deg | 52.7 / 61.1 deg |

The gains agree within 0.2 dB up to 30 MHz and part only above 300 MHz, where the loop gain is
below -35 dB. The probe reads about 1.3 deg less margin than the return ratio, which the
design covers with more than 10 deg above the 60 deg row.
